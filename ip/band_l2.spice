* Band-setting values, L2

* 1227.60 MHz = 300 f_IF, LO 299 f_IF
.param l2_n_rf=300

* tank
* The L1 MIM stays, and Ld grows by the square of the band ratio to 13.2 nH.
* The rppd across, with the inductors' loss, sets 470 ohm a side: tank Q 4.6 at 102 ohm, as at L1.
.param l2_ld=13.2n
.param l2_ctank_side=17.8u
.param l2_rq_len=13.1u

* off-chip network, one fixed set for every corner
* lattice balun 50 to 200 ohm at the band, Lg with Ls resonating Cgs + Cex
* The L1 loop scaled to the band gives Lg = 47.7 nH, which put the match at 1180 MHz. At 44 nH
* the worst S11 of the four corners is least.
.param l2_l_balun=12.96n l2_c_balun=1.296p l2_l_gate=44n
