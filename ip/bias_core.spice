* Bodlyn bias core

.subckt bias_core iref imix_i imix_q icm_i icm_q vcas vdd vss

* beta multiplier, K = 4
xm1 vn vn vss vss sg13_lv_nmos w=10u l=2u ng=2 $ gm/ID 14.6 at 10 uA, L 2 um for matching
xm2 x vn rs vss sg13_lv_nmos w=10u l=2u ng=2 m=4 $ K = 4 copies of xm1
xrs rs vss vss rppd w=1u l=26u b=0 $ 6.8 kOhm sets 10 uA, gm1 Rs about 1
xm3 vn vp vdd vdd sg13_lv_pmos w=36u l=3u ng=4 $ gm/ID 12 at 10 uA, gds/ID 0.023 at 0.9 V
xm4 vp vp vdd vdd sg13_lv_pmos w=36u l=3u ng=4 $ same as xm3

* regulated cascode on xm2
* A plain cascode let the core current move 1.8 % from 1.08 to 1.32 V, so
* xma drives the cascode gate and holds xm2's drain near vn.
xm2c vp g x vss sg13_lv_nmos w=4u l=1u ng=1 $ gm/ID 13 at 10 uA, Vds 0.2 V at ss_cold 1.08 V
xma g x vss vss sg13_lv_nmos w=1.25u l=2u ng=1 $ xm1 density, holds x near vn
xmpa g vp vdd vdd sg13_lv_pmos w=4.5u l=3u ng=1 $ 1.25 uA load for xma

* cascode reference
* vcas sits near 1.0 V at tt, above the plain 0.87 V, because the core current falls
* by a third at ss_cold and xrv must still hold the LNA input pair 20 mV over its 0.3 V
* line there, at the code an ss part fuses (about 19). It can rise no further: at ff and
* 1.08 V xmpv is already out of saturation, so vcas follows the supply and each kOhm more
* adds about 0.04 % to the LNA current's move with supply. xmv sits on xrv to share the
* cascode's body bias.
xmpv vcas vp vdd vdd sg13_lv_pmos w=36u l=3u ng=4 $ 10 uA
xmv vcas vcas vr vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ 12.5 uA/um, gm/ID 11.5 as the LNA cascode
xrv vr vss vss rppd w=1u l=169u b=0 $ 43.9 kOhm

* output sources
xmref iref vp vdd vdd sg13_lv_pmos w=36u l=3u ng=4 m=2 $ 20 uA
xmmixi imix_i vp vdd vdd sg13_lv_pmos w=36u l=3u ng=4 m=2 $ 20 uA
xmmixq imix_q vp vdd vdd sg13_lv_pmos w=36u l=3u ng=4 m=2 $ 20 uA
xmcmi icm_i vp vdd vdd sg13_lv_pmos w=36u l=3u ng=4 $ 10 uA
xmcmq icm_q vp vdd vdd sg13_lv_pmos w=36u l=3u ng=4 $ 10 uA

* start-up
* With xmst held off, the core stays off after a supply ramp at tt, ss_cold and
* ss_hot, and starts from leakage only at ff_hot.
xmpu s vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 $ 0.07 to 0.2 uA pull-up
xmsn s vn vss vss sg13_lv_nmos w=2u l=2u ng=1 $ sinks 2 uA at vn, well over xmpu
xmst vp s vn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ injects vp to vn, Vgs = -vn once running
.ends bias_core
