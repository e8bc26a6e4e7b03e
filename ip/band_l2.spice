* Band-setting values, L2

* 1227.60 MHz = 300 f_IF, LO 299 f_IF
.param l2_n_rf=300

* tank
.param l2_ld=8n
.param l2_ctank_side=17.8u
.param l2_rq_len=10.2u

* off-chip network, one fixed set for every corner
.param l2_l_balun=12.96n l2_c_balun=1.296p l2_l_gate=47.7n
