Bodlyn I/Q mixers with the LO running, RF at the band

.include ../ip/mixer.spice
.include ../ip/cmfb.spice
.include ../ip/bias_core.spice
.include drive.spice
.include drive_probes.spice
.include iq_circuit.spice

* LO as in the top bench, rail to rail, Q lagging I by 90 degrees
vloip lo_ip_s 0 pulse({vdd} 0 {tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloin lo_in_s 0 pulse(0 {vdd} {tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloqp lo_qp_s 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloqn lo_qn_s 0 pulse({vdd} 0 {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})

.control
op
.include band_control.spice
.include iq_currents.spice

* Run no transient for a dead part, so its raw file is never written.
if op1.alive
  save v(rf_p) v(rf_n) v(if_ip) v(if_in) v(if_qp) v(if_qn)

  * settle 0.08 us, then one IF period, as the top bench does
  option trtol=10
  tran 16p 0.325u 0.080u 16p
  write iq_transient.raw v(rf_p) v(rf_n) v(if_ip) v(if_in) v(if_qp) v(if_qn)
  rusage time trantime
else
  echo "no figure: a block runs below half its typical current"
end
.endc
.end
