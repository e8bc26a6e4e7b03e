Bodlyn model block run: LNA into both mixers with the LO held

.include ../ip/bodlyn.spice
.include network.spice
.include trim_pins.spice
.include drive.spice
.include drive_probes.spice

.param rf_ac=1 if_ac=0

* supplies
vlna vdd_lna 0 {vsup}
vmix vdd_mix 0 {vsup}
vbias vdd_bias 0 {vsup}

* RF from 50 ohm through the off-chip network
vrf src 0 dc 0 ac {rf_ac} sin(0 {vsrc_peak} {frf})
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

* IF loads, driven with opposite AC currents for their impedance
cifip if_ip 0 2p
cifin if_in 0 2p
cifqp if_qp 0 2p
cifqn if_qn 0 2p
iifip 0 if_ip dc 0 ac {if_ac}
iifin 0 if_in dc 0 ac {if_ac} 180
iifqp 0 if_qp dc 0 ac {if_ac}
iifqn 0 if_qn dc 0 ac {if_ac} 180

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

  * pins, tank and each mixer's gate against the source
  * Only ports and the gates' labelled nets are read, because extraction renames the mixer's devices.
  let pins = (v(rf_p) - v(rf_n)) / v(src)
  let tank = (v(xdut.lna_p) - v(xdut.lna_n)) / v(src)
  let gate_i = (v(xdut.xmix_i.gate_p) - v(xdut.xmix_i.gate_n)) / v(src)
  let gate_q = (v(xdut.xmix_q.gate_p) - v(xdut.xmix_q.gate_n)) / v(src)
  let pins_re = real(pins)
  let pins_im = imag(pins)
  let tank_re = real(tank)
  let tank_im = imag(tank)
  let gate_i_re = real(gate_i)
  let gate_i_im = imag(gate_i)
  let gate_q_re = real(gate_q)
  let gate_q_im = imag(gate_q)
  print pins_re pins_im tank_re tank_im
  print gate_i_re gate_i_im gate_q_re gate_q_im

  * drive the IF outputs with opposite currents, near DC and at the IF
  alterparam rf_ac = 0
  alterparam if_ac = 1
  reset
  ac lin 1 10k 10k
  let z_dc_i = (v(if_ip) - v(if_in)) / 2
  let z_dc_q = (v(if_qp) - v(if_qn)) / 2
  let z_dc_i_re = real(z_dc_i)
  let z_dc_i_im = imag(z_dc_i)
  let z_dc_q_re = real(z_dc_q)
  let z_dc_q_im = imag(z_dc_q)
  print z_dc_i_re z_dc_i_im z_dc_q_re z_dc_q_im
  ac lin 1 4.092meg 4.092meg
  let z_if_i = (v(if_ip) - v(if_in)) / 2
  let z_if_q = (v(if_qp) - v(if_qn)) / 2
  let z_if_i_re = real(z_if_i)
  let z_if_i_im = imag(z_if_i)
  let z_if_q_re = real(z_if_q)
  let z_if_q_im = imag(z_if_q)
  print z_if_i_re z_if_i_im z_if_q_re z_if_q_im

  * step the RF level with the LO held
  alterparam if_ac = 0
  set count = 0
  foreach level -50 -45 -40 -35 -30 -25 -20 -15 -10
    alterparam prf_dbm = $level
    reset
    tran 16p 12n 4n 16p
    write lna_{$count}.raw v(src) v(rf_p) v(rf_n) v(xdut.lna_p) v(xdut.lna_n)
    let next = $count + 1
    set count = "$&next"
  end
  echo "lna_runs = $count"
end
.endc
.end
