* Stand-in blocks for bench/pins.sp: known pin capacitances, a held-high LO pin 20 fF more

.subckt mixer rf_p rf_n lo_p lo_n if_p if_n vbp ib vdd vss
rdraw vdd vss {1.2 / mixer_ma * 1e3}
clo_p lo_p vss c='v(lo_p) > 0.6 ? 80f : 60f'
clo_n lo_n vss c='v(lo_n) > 0.6 ? 60f : 40f'
rl_p vdd if_p 4.4k
rl_n vdd if_n 4.4k
cif_p if_p vss 30f
cif_n if_n vss 30f
.ends mixer

.subckt cmfb if_p if_n vbp ib vdd vss
.ends cmfb

.subckt bias_core iref imix_i imix_q icm_i icm_q vcas vdd vss
.ends bias_core

.subckt sg13_lv_nmos d g s b w=1u l=1u
rleak d s 1g
.ends sg13_lv_nmos
