Bodlyn I/Q gain balance at 4.092 MHz with the switches held

.include ../ip/mixer.spice
.include ../ip/cmfb.spice
.include ../ip/bias_core.spice
.include drive.spice
.include drive_probes.spice

* supply each block on its own
vmix_i vdd_mix_i 0 {vdd}
vmix_q vdd_mix_q 0 {vdd}
vcm_i vdd_cm_i 0 {vdd}
vcm_q vdd_cm_q 0 {vdd}
vbias vdd_bias 0 {vdd}

* drive both mixers from the tank's DC level through its real part
vrf_p src_p 0 dc {vdd} ac 0.5
vrf_n src_n 0 dc {vdd} ac 0.5 180
rtank_p src_p rf_p 300
rtank_n src_n rf_n 300
xw_rf_p rf_p 0 cparasitic c=40f
xw_rf_n rf_n 0 cparasitic c=40f

* hold lo_p high on both mixers
vlo_high lo_high_s 0 {vdd}
vlo_low lo_low_s 0 0
rlo_ip lo_high_s lo_ip 50
rlo_in lo_low_s lo_in 50
rlo_qp lo_high_s lo_qp 50
rlo_qn lo_low_s lo_qn 50

* place the mixers and their loops
xmix_i rf_p rf_n lo_ip lo_in if_ip if_in vbp_i imix_i vdd_mix_i 0 mixer
xmix_q rf_p rf_n lo_qp lo_qn if_qp if_qn vbp_q imix_q vdd_mix_q 0 mixer
xcm_i if_ip if_in vbp_i icm_i vdd_cm_i 0 cmfb
xcm_q if_qp if_qn vbp_q icm_q vdd_cm_q 0 cmfb

* bias from the core, iref into a dummy diode
xbias iref imix_i imix_q icm_i icm_q vcas vdd_bias 0 bias_core
xiref_load iref iref 0 0 sg13_lv_nmos w=2u l=0.5u

* load each IF output
cif_ip if_ip 0 2p
cif_in if_in 0 2p
cif_qp if_qp 0 2p
cif_qn if_qn 0 2p

* start the bias core near its running state
.nodeset v(xbias.vn)=0.31 v(xbias.vp)=0.73 v(vcas)=0.89

* shunt every node with 1 pS
* The extracted R_b segments and the loops' sense strings left .op singular in a
* mismatch sample at ss_cold, where gmin stepping then failed.
.option rshunt=1e12

.control
op
.include band_control.spice

* read block currents at the operating point
let i_mix_i_ma = -1e3 * i(vmix_i)
let i_mix_q_ma = -1e3 * i(vmix_q)
let i_cmfb_i_ma = -1e3 * i(vcm_i)
let i_cmfb_q_ma = -1e3 * i(vcm_q)
let i_bias_ma = -1e3 * i(vbias)
print i_mix_i_ma i_mix_q_ma i_cmfb_i_ma i_cmfb_q_ma i_bias_ma

* require half the typical current in every block
let alive = (i_mix_i_ma gt 0.6) and (i_mix_q_ma gt 0.6)
let alive = alive and (i_cmfb_i_ma gt 0.016) and (i_cmfb_q_ma gt 0.016)
let alive = alive and (i_bias_ma gt 0.055)

* measure both mixers at the IF
ac lin 1 4.092meg 4.092meg
if op1.alive
  let gain_i_db = db((v(if_ip) - v(if_in)) / (v(rf_p) - v(rf_n)))
  let gain_q_db = db((v(if_qp) - v(if_qn)) / (v(rf_p) - v(rf_n)))
  let imbalance_db = abs(gain_i_db - gain_q_db)
  print gain_i_db gain_q_db imbalance_db
else
  echo "no figure: a block runs below half its typical current"
end
.endc
.end
