* LNA core

.subckt lna_core g_p g_n s_p s_n d_p d_n ib vcas vss

* input pair, four units a side for a common-centroid layout
* 128 um at 1.5 mA: gm/ID 12.5, fT 17 GHz, gm 18.5 mS, 2 um fingers
XM1a d_p g_p s_p vss sg13_lv_nmos w=32u l=0.13u ng=16
XM1b d_p g_p s_p vss sg13_lv_nmos w=32u l=0.13u ng=16
XM1c d_p g_p s_p vss sg13_lv_nmos w=32u l=0.13u ng=16
XM1d d_p g_p s_p vss sg13_lv_nmos w=32u l=0.13u ng=16
XM2a d_n g_n s_n vss sg13_lv_nmos w=32u l=0.13u ng=16
XM2b d_n g_n s_n vss sg13_lv_nmos w=32u l=0.13u ng=16
XM2c d_n g_n s_n vss sg13_lv_nmos w=32u l=0.13u ng=16
XM2d d_n g_n s_n vss sg13_lv_nmos w=32u l=0.13u ng=16

* PCSNIM gate-source caps
* 115 fF with the drawn core's wiring brings Cgs + Cex to about 0.33 pF, a loaded input Q of 1.5
* at 100 ohm a side. The side gives the least worst S11 over the corners and crossings.
XCex1 g_p s_p cap_cmim w=8.7u l=8.7u
XCex2 g_n s_n cap_cmim w=8.7u l=8.7u

* bias diode under its replica cascode
* MB is 1:16.4 of M1, so 92 uA gives 1.5 mA a side with the DC drop across Ls
* MBC runs at the density of M3 (9.4 uA/um), so MB and M1 see one Vds
XMB mb_d ib vss vss sg13_lv_nmos w=7.8u l=0.13u ng=4
XMBC ib vcas mb_d vss sg13_lv_nmos w=9.8u l=0.13u ng=5

* gate feeds
* 48 kohm keeps the bias-feed noise near 0.1 dB
XRb1 ib g_p vss rppd w=0.5u l=92u b=0
XRb2 ib g_n vss rppd w=0.5u l=92u b=0

.ends lna_core
