* Cascode LNA with tank

.subckt lna g_p g_n out_p out_n ib vcas vdd vss

Xcore g_p g_n s_p s_n d_p d_n ib vcas vss lna_core

* cascodes
* 9.4 uA/um (gm/ID 13) keeps Vgs of M3 under the vcas diode's, so M1 keeps about 0.33 V
XM3 out_p vcas d_p vss sg13_lv_nmos w=160u l=0.13u ng=80
XM4 out_n vcas d_n vss sg13_lv_nmos w=160u l=0.13u ng=80
XCcas vcas vss cap_cmim w=36u l=36u

* source degeneration
* 2.4 nH gives about 88 ohm real part a side at the pins
XLs1 s_p vss inductor l=2.4n
XLs2 s_n vss inductor l=2.4n

* tank
* Its values are the band's, with the reasons beside them.
XLd1 vdd out_p inductor l={tank_ld}
XLd2 vdd out_n inductor l={tank_ld}
XCtank out_p out_n cap_cmim w={tank_c_side} l={tank_c_side}
XRq out_p out_n vss rppd w=2u l={tank_rq_len} b=0

* supply decoupling
XCdec vdd vss cap_cmim w=58u l=58u

* wire loads
XWo1 out_p vss cparasitic c=20f
XWo2 out_n vss cparasitic c=20f
.ends lna
