* Bodlyn trim mirror

.subckt trim_mirror iin ib t4 t3 t2 t1 t0 vdd vss

* input diode with wide-swing cascode bias
xrb iin b vss rppd w=1u l=21u b=0 $ 5.4 kOhm puts the leg drains at about 0.2 V
xmcr b iin c vss sg13_lv_nmos w=1u l=2u ng=1 m=20 $ cascode unit, gm/ID 15 at 1 uA
xmr c b sr vss sg13_lv_nmos w=0.5u l=4u ng=1 m=20 $ 20 units of 1 uA, gm/ID 8, L 4 um for matching
xswr sr vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=20 $ always-on copy of the leg switch

* fixed 33 units
xswf sf vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=33 $ switch unit, under 2 mV at 1 uA
xmuf cf b sf vss sg13_lv_nmos w=0.5u l=4u ng=1 m=33
xmcf sum iin cf vss sg13_lv_nmos w=1u l=2u ng=1 m=33

* binary legs of 1 to 16 units
xsw0 s0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmu0 c0 b s0 vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1
xmc0 sum iin c0 vss sg13_lv_nmos w=1u l=2u ng=1 m=1
xsw1 s1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
xmu1 c1 b s1 vss sg13_lv_nmos w=0.5u l=4u ng=1 m=2
xmc1 sum iin c1 vss sg13_lv_nmos w=1u l=2u ng=1 m=2
xsw2 s2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
xmu2 c2 b s2 vss sg13_lv_nmos w=0.5u l=4u ng=1 m=4
xmc2 sum iin c2 vss sg13_lv_nmos w=1u l=2u ng=1 m=4
xsw3 s3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8
xmu3 c3 b s3 vss sg13_lv_nmos w=0.5u l=4u ng=1 m=8
xmc3 sum iin c3 vss sg13_lv_nmos w=1u l=2u ng=1 m=8
xsw4 s4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16
xmu4 c4 b s4 vss sg13_lv_nmos w=0.5u l=4u ng=1 m=16
xmc4 sum iin c4 vss sg13_lv_nmos w=1u l=2u ng=1 m=16

* PMOS output, 1:2
xmpd sum sum vdd vdd sg13_lv_pmos w=10u l=4u ng=2 m=20 $ 46 uA at code 13, gm/ID 12, gds/ID 0.04
xmpo ib sum vdd vdd sg13_lv_pmos w=10u l=4u ng=2 m=40 $ 2 uA a unit into ib
.ends trim_mirror
