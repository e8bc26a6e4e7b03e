* Bodlyn mixer common-mode loop

.subckt cmfb if_p if_n vbp ib vdd vss

* sense the IF common mode at 0.8 of its level
* The divider keeps the input pair above the tail's headroom and below vbp at ss_cold.
xrs_p if_p sense vss rppd w=0.5u l=192u b=0 ; 100 kOhm units, 25 x R_L
xrs_n if_n sense vss rppd w=0.5u l=192u b=0
xrg_1 sense sense_g vss rppd w=0.5u l=192u b=0
xrg_2 sense_g vss vss rppd w=0.5u l=192u b=0

* divide vdd to 0.8 x 0.75 vdd
xrr_1 vdd ref_1 vss rppd w=0.5u l=192u b=0 ; same units as the sense divider, so the ratio tracks
xrr_2 ref_1 ref vss rppd w=0.5u l=192u b=0
xrr_3 ref ref_3 vss rppd w=0.5u l=192u b=0
xrr_4 ref_3 ref_4 vss rppd w=0.5u l=192u b=0
xrr_5 ref_4 vss vss rppd w=0.5u l=192u b=0

* mirror ib into two tails
xmd_1 ib ib vss vss sg13_lv_nmos w=3.7u l=4u ng=1 ; 5 uA a unit, 15 um2 for 1 % current match
xmd_2 ib ib vss vss sg13_lv_nmos w=3.7u l=4u ng=1
xmt_a src_a ib vss vss sg13_lv_nmos w=3.7u l=4u ng=1
xmt_b src_b ib vss vss sg13_lv_nmos w=3.7u l=4u ng=1

* compare sense with reference
xma load sense src_a vss sg13_lv_nmos w=4u l=1u ng=1 ; gm/ID 17 at 5 uA, low Vgs for the tail
xmb vbp ref src_b vss sg13_lv_nmos w=4u l=1u ng=1
xrd src_a src_b vss rppd w=0.5u l=192u b=0 ; 100 kOhm cuts Gm to about 16 uS

* fold the difference onto vbp
xpa load load vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ; Vsg near the bleed's, so the pair balances where the bleed needs vbp
xpb vbp load vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* compensate against vdd
* The cap goes to vdd so that a supply step moves vbp with the bleed sources.
xcc vbp vdd cap_cmim w=52u l=52u ; 4.1 pF, unity gain 4 to 6 MHz
.ends cmfb
