Bodlyn model block run: mixer current into the held switches

.include ../ip/bodlyn.spice
.include network.spice
.include trim_pins.spice
.include drive.spice
.include drive_probes.spice

* supplies
vlna vdd_lna 0 {vsup}
vmix vdd_mix 0 {vsup}
vbias vdd_bias 0 {vsup}

* RF from 50 ohm through the off-chip network
vrf src 0 dc 0 ac 1 sin(0 {vsrc_peak} {frf})
rsrc src rf_in 50
xnet rf_in rf_p rf_n network

* LO held with lo_p high on both mixers
vloip lo_ip_s 0 {vsup}
vloin lo_in_s 0 0
vloqp lo_qp_s 0 {vsup}
vloqn lo_qn_s 0 0
rloip lo_ip_s lo_ip 50
rloin lo_in_s lo_in 50
rloqp lo_qp_s lo_qp 50
rloqn lo_qn_s lo_qn 50

* IF pins at AC ground through sense sources
* The capacitors are open at DC, so the common-mode loops still set the operating point. The
* output is at the RF here, where 1 nF is 0.1 ohm; with 1 uF the level runs at ss_cold stopped on
* a timestep too small in the sense sources' branches.
vsip if_ip if_ip_held 0
vsin if_in if_in_held 0
vsqp if_qp if_qp_held 0
vsqn if_qn if_qn_held 0
cheldip if_ip_held 0 1n
cheldin if_in_held 0 1n
cheldqp if_qp_held 0 1n
cheldqn if_qn_held 0 1n

xdut rf_p rf_n lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn t4 t3 t2 t1 t0
+ vdd_lna vdd_mix vdd_bias 0 bodlyn

* operating-point aids: nodesets and the node shunt
.include model_op.spice

.control
.include trim_control.spice
.include model_control.spice

if alive = 1
  * drive the RF port at the carrier
  * $& gives six digits, which hold 1575.42 MHz exactly; a carrier with more digits would be rounded.
  ac lin 1 $&frf $&frf

  * switch current over gate voltage
  let gm_i = (i(vsip) - i(vsin)) / (v(xdut.xmix_i.gate_p) - v(xdut.xmix_i.gate_n))
  let gm_q = (i(vsqp) - i(vsqn)) / (v(xdut.xmix_q.gate_p) - v(xdut.xmix_q.gate_n))
  let gm_i_re = real(gm_i)
  let gm_i_im = imag(gm_i)
  let gm_q_re = real(gm_q)
  let gm_q_im = imag(gm_q)
  print gm_i_re gm_i_im gm_q_re gm_q_im

  * step the RF level
  set count = 0
  foreach level -60 -57.5 -55 -52.5 -50 -47.5 -45 -42.5 -40 -37.5 -35 -32.5 -30 -27.5 -25 -22.5
    alterparam prf_dbm = $level
    reset
    tran 16p 12n 4n 16p
    write mixer_{$count}.raw v(xdut.xmix_i.gate_p) v(xdut.xmix_i.gate_n) i(vsip) i(vsin) v(xdut.xmix_q.gate_p) v(xdut.xmix_q.gate_n) i(vsqp) i(vsqn)
    let next = $count + 1
    set count = "$&next"
  end
  echo "mixer_runs = $count"
end
.endc
.end
