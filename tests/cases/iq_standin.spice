* Stand-in blocks for the I/Q benches: each mixer's held gain is set through its bias pins

.param standin_gain_i=1 standin_gain_q=1 standin_quad_i=0 standin_quad_q=0 standin_bias_ohm=12k

* Held, the mixer drives (v(ib) mS) (1 + j v(vbp)) times the RF difference into its IF pair,
* the sign following the LO pins. The quadrature part is the current of 1 pF on the RF.
.subckt mixer rf_p rf_n lo_p lo_n if_p if_n vbp ib vdd vss
rdraw vdd vss 1k
rl_p vdd if_p 1k
rl_n vdd if_n 1k
erf copy vss rf_p rf_n 1
vquad copy quad 0
cquad quad vss 1p
bout if_n if_p i=(v(lo_p) > v(lo_n) ? 1 : -1) * v(ib) * 1e-3 * (v(rf_p, rf_n) + v(vbp) * i(vquad) * {1 / (6.283185307179586 * frf * 1e-12)})
.ends mixer

* the loop carries its channel's quadrature setting from the core to the mixer
.subckt cmfb if_p if_n vbp ib vdd vss
rdraw vdd vss 20k
evbp vbp vss ib vss 1
.ends cmfb

.subckt bias_core iref imix_i imix_q icm_i icm_q vcas vdd vss
rdraw vdd vss {standin_bias_ohm}
vgain_i imix_i vss {standin_gain_i}
vgain_q imix_q vss {standin_gain_q}
vquad_i icm_i vss {standin_quad_i}
vquad_q icm_q vss {standin_quad_q}
vcas vcas vss 0.9
vxbias_vn vn vss 0.31
vxbias_vp vp vss 0.73
.ends bias_core

.subckt sg13_lv_nmos d g s b w=1u l=1u
rleak d s 1g
.ends sg13_lv_nmos

.subckt cparasitic a b c=1f
c1 a b {c}
.ends cparasitic
