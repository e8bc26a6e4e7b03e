Bodlyn model block run: IF load and its clipping with the LO running

.include ../ip/bodlyn.spice
.include network.spice
.include trim_pins.spice
.include drive.spice
.include drive_probes.spice

.param if_dc=0 clip_step=0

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

* injected current, one level or eight 40 ns steps into clipping
.subckt steps from to
isteps from to pwl(0 {if_dc} 40n {if_dc}
+ 40.1n {if_dc+clip_step} 80n {if_dc+clip_step} 80.1n {if_dc+2*clip_step} 120n {if_dc+2*clip_step}
+ 120.1n {if_dc+3*clip_step} 160n {if_dc+3*clip_step} 160.1n {if_dc+4*clip_step} 200n {if_dc+4*clip_step}
+ 200.1n {if_dc+5*clip_step} 240n {if_dc+5*clip_step} 240.1n {if_dc+6*clip_step} 280n {if_dc+6*clip_step}
+ 280.1n {if_dc+7*clip_step} 320n {if_dc+7*clip_step})
.ends steps

* IF loads with the current injected in opposite senses
cifip if_ip 0 2p
cifin if_in 0 2p
cifqp if_qp 0 2p
cifqn if_qn 0 2p
xifip 0 if_ip steps
xifin if_in 0 steps
xifqp 0 if_qp steps
xifqn if_qn 0 steps

* the same current into 1 ohm, written beside the IF in every raw file
xprobe 0 if_dc_probe steps
rdc_probe if_dc_probe 0 1

xdut rf_p rf_n lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn t4 t3 t2 t1 t0
+ vdd_lna vdd_mix vdd_bias 0 bodlyn

* operating-point aids: nodesets and the node shunt
.include model_op.spice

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
  * One run holds every step, because an operating point deep in clipping can fail to converge.
  * The quad is symmetric, so one sense suffices.
  alterparam if_dc = 10e-6
  alterparam clip_step = 30e-6
  reset
  tran 16p 320n 0 16p
  write clip.raw v(if_ip) v(if_in) v(if_qp) v(if_qn) v(if_dc_probe)
end
.endc
.end
