Bodlyn model block run: IF load and its clipping with the LO running

.include ../ip/bodlyn.spice
.include network.spice
.include trim_pins.spice
.include drive.spice
.include drive_probes.spice

.param if_dc=0

* supplies
vlna vdd_lna 0 {vsup}
vmix vdd_mix 0 {vsup}
vbias vdd_bias 0 {vsup}

* RF source at rest
vrf src 0 dc 0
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

* IF loads with opposite DC currents injected
cifip if_ip 0 2p
cifin if_in 0 2p
cifqp if_qp 0 2p
cifqn if_qn 0 2p
iifip 0 if_ip dc {if_dc}
iifin if_in 0 dc {if_dc}
iifqp 0 if_qp dc {if_dc}
iifqn if_qn 0 dc {if_dc}

* injected current, written beside the IF in every raw file
vdc_probe if_dc_probe 0 {if_dc}
rdc_probe if_dc_probe 0 1meg

xdut rf_p rf_n lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn t4 t3 t2 t1 t0
+ vdd_lna vdd_mix vdd_bias 0 bodlyn

* start the operating point near the running core
.nodeset v(xdut.xbias.vn)=0.31 v(xdut.xbias.vp)=0.73 v(xdut.vcas)=1.0 v(xdut.ib)=0.57

.control
.include trim_control.spice
.include model_control.spice

if alive = 1
  * read R_IF from small currents in both senses
  * The IF settles over tens of ns, so these runs are 60 ns long.
  set count = 0
  foreach current 10e-6 -10e-6
    alterparam if_dc = $current
    reset
    tran 16p 60n 0 16p
    write load_{$count}.raw v(if_ip) v(if_in) v(if_qp) v(if_qn) v(if_dc_probe)
    let next = $count + 1
    set count = "$&next"
  end
  echo "load_runs = $count"

  * step the current up into clipping
  * The quad is symmetric, so one sense suffices; 30 ns runs settle within 0.5 % of 60 ns ones.
  set count = 0
  foreach current 10e-6 30e-6 50e-6 70e-6 90e-6 110e-6 130e-6 150e-6 175e-6 200e-6
    alterparam if_dc = $current
    reset
    tran 16p 30n 0 16p
    write clip_{$count}.raw v(if_ip) v(if_in) v(if_qp) v(if_qn) v(if_dc_probe)
    let next = $count + 1
    set count = "$&next"
  end
  echo "clip_runs = $count"
end
.endc
.end
