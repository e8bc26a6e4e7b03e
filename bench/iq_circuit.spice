* I and Q mixers on a shared RF drive, without their LO sources

* supply each block on its own
vmix_i vdd_mix_i 0 {vdd}
vmix_q vdd_mix_q 0 {vdd}
vcm_i vdd_cm_i 0 {vdd}
vcm_q vdd_cm_q 0 {vdd}
vbias vdd_bias 0 {vdd}

* drive both mixers from the tank's DC level through its real part
* The AC source serves the held benches and the sine the running one, at the band.
.param iq_rf_peak=1m
vrf_p src_p 0 dc {vdd} ac 0.5 sin({vdd} {iq_rf_peak} {frf})
vrf_n src_n 0 dc {vdd} ac 0.5 180 sin({vdd} {iq_rf_peak} {frf} 0 0 180)
rtank_p src_p rf_p 300
rtank_n src_n rf_n 300
xw_rf_p rf_p 0 cparasitic c=40f
xw_rf_n rf_n 0 cparasitic c=40f

* feed each LO pin through 50 ohm from its source node
rlo_ip lo_ip_s lo_ip 50
rlo_in lo_in_s lo_in 50
rlo_qp lo_qp_s lo_qp 50
rlo_qn lo_qn_s lo_qn 50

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
