* Band selection

* The deck's drive sets band: 1 for L1, 2 for L2. Nothing else names a frequency.
.include band_l1.spice
.include band_l2.spice

* frequency plan
.param f_if=4.092e6
.param n_rf={band == 2 ? l2_n_rf : l1_n_rf}
.param f_band={n_rf * f_if}
.param w_band={6.283185307179586 * f_band}

* tank
.param tank_ld={band == 2 ? l2_ld : l1_ld}
.param tank_c_side={band == 2 ? l2_ctank_side : l1_ctank_side}
.param tank_rq_len={band == 2 ? l2_rq_len : l1_rq_len}

* off-chip network
.param net_l_balun={band == 2 ? l2_l_balun : l1_l_balun}
.param net_c_balun={band == 2 ? l2_c_balun : l1_c_balun}
.param net_l_gate={band == 2 ? l2_l_gate : l1_l_gate}
