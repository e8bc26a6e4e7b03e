Bodlyn model block run: mixer switched by the running LO

.include ../ip/bodlyn.spice
.include network.spice
.include trim_pins.spice
.include drive.spice
.include drive_probes.spice

.param rf_phase=0

* supplies
vlna vdd_lna 0 {vsup}
vmix vdd_mix 0 {vsup}
vbias vdd_bias 0 {vsup}

* RF at the LO frequency, so the commuted current is at DC
vrf src 0 dc 0 sin(0 {vsrc_peak} {1/tlo} 0 0 {rf_phase})
rsrc src rf_in 50
xnet rf_in rf_p rf_n network

* LO as in the top bench, rail to rail through 50 ohm, Q lagging I by 90 degrees
vloip lo_ip_s 0 pulse({vsup} 0 {tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloin lo_in_s 0 pulse(0 {vsup} {tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloqp lo_qp_s 0 pulse(0 {vsup} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloqn lo_qn_s 0 pulse({vsup} 0 {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
rloip lo_ip_s lo_ip 50
rloin lo_in_s lo_in 50
rloqp lo_qp_s lo_qp 50
rloqn lo_qn_s lo_qn 50

* IF pins at AC ground through sense sources
* The 1 uF capacitors are open at DC, so the common-mode loops still set the operating point.
vsip if_ip if_ip_held 0
vsin if_in if_in_held 0
vsqp if_qp if_qp_held 0
vsqn if_qn if_qn_held 0
cheldip if_ip_held 0 1u
cheldin if_in_held 0 1u
cheldqp if_qp_held 0 1u
cheldqn if_qn_held 0 1u

xdut rf_p rf_n lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn t4 t3 t2 t1 t0
+ vdd_lna vdd_mix vdd_bias 0 bodlyn

* operating-point aids: nodesets and the node shunt
.include model_op.spice

.control
.include trim_control.spice
.include model_control.spice

if alive = 1
  * step the RF phase against the LO
  set count = 0
  foreach phase 0 90 180 270
    alterparam rf_phase = $phase
    reset

    * Step at most 8 ps. At 16 ps the runs at ss_cold stopped on a timestep too small in the
    * sense sources' branches, and at tt the commuted current read 0.2 % low.
    tran 8p 10n 0 8p
    write switching_{$count}.raw v(rf_p) v(rf_n) v(xdut.lna_p) v(xdut.lna_n) v(xdut.xmix_i.gate_p) v(xdut.xmix_i.gate_n) i(vsip) i(vsin) v(xdut.xmix_q.gate_p) v(xdut.xmix_q.gate_n) i(vsqp) i(vsqn)
    let next = $count + 1
    set count = "$&next"
  end
  echo "switching_runs = $count"
end
.endc
.end
