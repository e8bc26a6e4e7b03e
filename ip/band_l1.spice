* Band-setting values, L1

* 1575.42 MHz = 385 f_IF, LO 384 f_IF
.param l1_n_rf=385

* tank
* 8 nH with 0.48 pF MIM across and about 0.31 pF a side of loads resonates at 1575 MHz.
* The rppd across sets 370 ohm a side (tank Q 4.6), so MIM at +-10 % costs under 1 dB.
.param l1_ld=8n
.param l1_ctank_side=17.8u
.param l1_rq_len=10.2u

* off-chip network, one fixed set for every corner
* lattice balun 50 to 200 ohm at the band, Lg with Ls resonating Cgs + Cex
.param l1_l_balun=10.10n l1_c_balun=1.010p l1_l_gate=28n
