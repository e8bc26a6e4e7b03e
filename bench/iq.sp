Bodlyn I/Q gain balance at 4.092 MHz with the switches held

.include ../ip/mixer.spice
.include ../ip/cmfb.spice
.include ../ip/bias_core.spice
.include drive.spice
.include drive_probes.spice
.include iq_circuit.spice

* hold lo_p high on both mixers
vlo_high lo_high_s 0 {vdd}
vlo_low lo_low_s 0 0
vlo_ip lo_ip_s lo_high_s 0
vlo_in lo_in_s lo_low_s 0
vlo_qp lo_qp_s lo_high_s 0
vlo_qn lo_qn_s lo_low_s 0

* sense each IF pin into a capacitor, open until the band is read below
vsense_ip if_ip held_ip 0
vsense_in if_in held_in 0
vsense_qp if_qp held_qp 0
vsense_qn if_qn held_qn 0
chold_ip held_ip 0 0
chold_in held_in 0 0
chold_qp held_qp 0 0
chold_qn held_qn 0 0

* drive each IF pair differentially, off until the loads are read below
iload_i if_in if_ip dc 0 ac 0
iload_q if_qn if_qp dc 0 ac 0

.control
op
.include band_control.spice
.include iq_currents.spice

* keep the supply for the low LO state below
let vsupply = v(vdd_mix_i)
set vsupply = "$&vsupply"

* measure both mixers at the IF
ac lin 1 4.092meg 4.092meg
if op1.alive
  let gain_i_db = db((v(if_ip) - v(if_in)) / (v(rf_p) - v(rf_n)))
  let gain_q_db = db((v(if_qp) - v(if_qn)) / (v(rf_p) - v(rf_n)))
  let imbalance_db = abs(gain_i_db - gain_q_db)
  print gain_i_db gain_q_db imbalance_db

  * Each analysis below makes a plot of its own, ac2 to ac5, and the channels are put
  * together from them by name at the end.

  * short the IF pins at the band, lo_p held high
  alter chold_ip = 1n
  alter chold_in = 1n
  alter chold_qp = 1n
  alter chold_qn = 1n
  ac lin 1 $frf $frf
  let g_i = (i(vsense_ip) - i(vsense_in)) / (v(rf_p) - v(rf_n))
  let g_q = (i(vsense_qp) - i(vsense_qn)) / (v(rf_p) - v(rf_n))

  * and with lo_p held low
  alter vlo_high dc = 0
  alter vlo_low dc = $vsupply
  ac lin 1 $frf $frf
  let g_i = (i(vsense_ip) - i(vsense_in)) / (v(rf_p) - v(rf_n))
  let g_q = (i(vsense_qp) - i(vsense_qn)) / (v(rf_p) - v(rf_n))

  * read each IF load, lo_p held low, then high
  alter chold_ip = 0
  alter chold_in = 0
  alter chold_qp = 0
  alter chold_qn = 0
  alter vrf_p acmag = 0
  alter vrf_n acmag = 0
  alter iload_i acmag = 1
  alter iload_q acmag = 1
  ac lin 1 4.092meg 4.092meg
  let z_i = v(if_ip) - v(if_in)
  let z_q = v(if_qp) - v(if_qn)
  alter vlo_high dc = $vsupply
  alter vlo_low dc = 0
  ac lin 1 4.092meg 4.092meg
  let z_i = v(if_ip) - v(if_in)
  let z_q = v(if_qp) - v(if_qn)

  * commutate each channel's current into its load
  * A square wave of +-1 gives 2/pi at the IF, and the load is the mean of the two held
  * admittances. Half the difference of the two sensed pins is the current that circulates
  * through the load, so the factors of 2 cancel.
  let chan_i = (ac2.g_i - ac3.g_i) / (1 / ac5.z_i + 1 / ac4.z_i) / pi
  let chan_q = (ac2.g_q - ac3.g_q) / (1 / ac5.z_q + 1 / ac4.z_q) / pi
  let chan_i_db = db(chan_i)
  let chan_q_db = db(chan_q)
  let chan_i_deg = 180 / pi * ph(chan_i)
  let chan_q_deg = 180 / pi * ph(chan_q)
  print chan_i_db chan_i_deg chan_q_db chan_q_deg

  * image rejection from the gain and phase error of Q against I
  * The held switches carry none of the LO's quarter period, so the channels are ideally equal.
  * With the LO running and Q's LO a quarter period late, W and U are (I + Q) / 2 and (I - Q) / 2, so
  * |W / U|^2 is the textbook (1 + 2 g cos p + g^2) / (1 - 2 g cos p + g^2) of g and p below.
  let ratio = chan_q / chan_i
  let gain_error_db = abs(db(ratio))
  let phase_error_deg = abs(180 / pi * ph(ratio))
  let irr_db = db((chan_i + chan_q) / (chan_i - chan_q))
  print gain_error_db phase_error_deg irr_db
else
  echo "no figure: a block runs below half its typical current"
end
.endc
.end
