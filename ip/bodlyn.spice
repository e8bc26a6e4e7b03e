* Bodlyn receive front end

.include inductors.spice
.include lna_core.spice
.include lna.spice
.include mixer.spice
.include cmfb.spice
.include bias_core.spice
.include trim_mirror.spice

.subckt bodlyn rf_p rf_n lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn t4 t3 t2 t1 t0
+ vdd_lna vdd_mix vdd_bias vss

* LNA and tank
xlna rf_p rf_n lna_p lna_n ib vcas vdd_lna vss lna

* I and Q mixers on the tank
xmix_i lna_p lna_n lo_ip lo_in if_ip if_in vbp_i imix_i vdd_mix vss mixer
xmix_q lna_p lna_n lo_qp lo_qn if_qp if_qn vbp_q imix_q vdd_mix vss mixer

* common-mode loops
xcm_i if_ip if_in vbp_i icm_i vdd_mix vss cmfb
xcm_q if_qp if_qn vbp_q icm_q vdd_mix vss cmfb

* bias and trim
xbias iref imix_i imix_q icm_i icm_q vcas vdd_bias vss bias_core
xtrim iref ib t4 t3 t2 t1 t0 vdd_bias vss trim_mirror

* estimated wire loads between blocks
xw_lna_p lna_p vss cparasitic c=40f
xw_lna_n lna_n vss cparasitic c=40f
xw_lo_ip lo_ip vss cparasitic c=30f
xw_lo_in lo_in vss cparasitic c=30f
xw_lo_qp lo_qp vss cparasitic c=30f
xw_lo_qn lo_qn vss cparasitic c=30f
xw_if_ip if_ip vss cparasitic c=20f
xw_if_in if_in vss cparasitic c=20f
xw_if_qp if_qp vss cparasitic c=20f
xw_if_qn if_qn vss cparasitic c=20f
xw_ib ib vss cparasitic c=10f
xw_vcas vcas vss cparasitic c=10f
.ends bodlyn
