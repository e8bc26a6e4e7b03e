* Bodlyn mixer common-mode loop

.subckt cmfb if_p if_n vbp ib vdd vss

* sense 19/25.5 of the IF common mode
* Every resistor is one 10 kOhm rppd unit, so the divider ratios track over process.
* The loop holds 0.7451 of the common mode at 0.6 vdd, which puts the IF at 0.8053 vdd.
xrs_p1 if_p sense_p1 vss rppd w=0.5u l=19.2u b=0 ; 13 units a side, 130 kOhm, 30 x R_L
xrs_p2 sense_p1 sense_p2 vss rppd w=0.5u l=19.2u b=0
xrs_p3 sense_p2 sense_p3 vss rppd w=0.5u l=19.2u b=0
xrs_p4 sense_p3 sense_p4 vss rppd w=0.5u l=19.2u b=0
xrs_p5 sense_p4 sense_p5 vss rppd w=0.5u l=19.2u b=0
xrs_p6 sense_p5 sense_p6 vss rppd w=0.5u l=19.2u b=0
xrs_p7 sense_p6 sense_p7 vss rppd w=0.5u l=19.2u b=0
xrs_p8 sense_p7 sense_p8 vss rppd w=0.5u l=19.2u b=0
xrs_p9 sense_p8 sense_p9 vss rppd w=0.5u l=19.2u b=0
xrs_p10 sense_p9 sense_p10 vss rppd w=0.5u l=19.2u b=0
xrs_p11 sense_p10 sense_p11 vss rppd w=0.5u l=19.2u b=0
xrs_p12 sense_p11 sense_p12 vss rppd w=0.5u l=19.2u b=0
xrs_p13 sense_p12 sense vss rppd w=0.5u l=19.2u b=0
xrs_n1 if_n sense_n1 vss rppd w=0.5u l=19.2u b=0
xrs_n2 sense_n1 sense_n2 vss rppd w=0.5u l=19.2u b=0
xrs_n3 sense_n2 sense_n3 vss rppd w=0.5u l=19.2u b=0
xrs_n4 sense_n3 sense_n4 vss rppd w=0.5u l=19.2u b=0
xrs_n5 sense_n4 sense_n5 vss rppd w=0.5u l=19.2u b=0
xrs_n6 sense_n5 sense_n6 vss rppd w=0.5u l=19.2u b=0
xrs_n7 sense_n6 sense_n7 vss rppd w=0.5u l=19.2u b=0
xrs_n8 sense_n7 sense_n8 vss rppd w=0.5u l=19.2u b=0
xrs_n9 sense_n8 sense_n9 vss rppd w=0.5u l=19.2u b=0
xrs_n10 sense_n9 sense_n10 vss rppd w=0.5u l=19.2u b=0
xrs_n11 sense_n10 sense_n11 vss rppd w=0.5u l=19.2u b=0
xrs_n12 sense_n11 sense_n12 vss rppd w=0.5u l=19.2u b=0
xrs_n13 sense_n12 sense vss rppd w=0.5u l=19.2u b=0
xrg_1 sense sense_1 vss rppd w=0.5u l=19.2u b=0 ; 19 units, 190 kOhm
xrg_2 sense_1 sense_2 vss rppd w=0.5u l=19.2u b=0
xrg_3 sense_2 sense_3 vss rppd w=0.5u l=19.2u b=0
xrg_4 sense_3 sense_4 vss rppd w=0.5u l=19.2u b=0
xrg_5 sense_4 sense_5 vss rppd w=0.5u l=19.2u b=0
xrg_6 sense_5 sense_6 vss rppd w=0.5u l=19.2u b=0
xrg_7 sense_6 sense_7 vss rppd w=0.5u l=19.2u b=0
xrg_8 sense_7 sense_8 vss rppd w=0.5u l=19.2u b=0
xrg_9 sense_8 sense_9 vss rppd w=0.5u l=19.2u b=0
xrg_10 sense_9 sense_10 vss rppd w=0.5u l=19.2u b=0
xrg_11 sense_10 sense_11 vss rppd w=0.5u l=19.2u b=0
xrg_12 sense_11 sense_12 vss rppd w=0.5u l=19.2u b=0
xrg_13 sense_12 sense_13 vss rppd w=0.5u l=19.2u b=0
xrg_14 sense_13 sense_14 vss rppd w=0.5u l=19.2u b=0
xrg_15 sense_14 sense_15 vss rppd w=0.5u l=19.2u b=0
xrg_16 sense_15 sense_16 vss rppd w=0.5u l=19.2u b=0
xrg_17 sense_16 sense_17 vss rppd w=0.5u l=19.2u b=0
xrg_18 sense_17 sense_18 vss rppd w=0.5u l=19.2u b=0
xrg_19 sense_18 vss vss rppd w=0.5u l=19.2u b=0

* divide vdd to 0.6 vdd
xrr_1 vdd ref_1 vss rppd w=0.5u l=19.2u b=0 ; 8 units above, 12 below, 200 kOhm in all
xrr_2 ref_1 ref_2 vss rppd w=0.5u l=19.2u b=0
xrr_3 ref_2 ref_3 vss rppd w=0.5u l=19.2u b=0
xrr_4 ref_3 ref_4 vss rppd w=0.5u l=19.2u b=0
xrr_5 ref_4 ref_5 vss rppd w=0.5u l=19.2u b=0
xrr_6 ref_5 ref_6 vss rppd w=0.5u l=19.2u b=0
xrr_7 ref_6 ref_7 vss rppd w=0.5u l=19.2u b=0
xrr_8 ref_7 ref vss rppd w=0.5u l=19.2u b=0
xrr_9 ref ref_9 vss rppd w=0.5u l=19.2u b=0
xrr_10 ref_9 ref_10 vss rppd w=0.5u l=19.2u b=0
xrr_11 ref_10 ref_11 vss rppd w=0.5u l=19.2u b=0
xrr_12 ref_11 ref_12 vss rppd w=0.5u l=19.2u b=0
xrr_13 ref_12 ref_13 vss rppd w=0.5u l=19.2u b=0
xrr_14 ref_13 ref_14 vss rppd w=0.5u l=19.2u b=0
xrr_15 ref_14 ref_15 vss rppd w=0.5u l=19.2u b=0
xrr_16 ref_15 ref_16 vss rppd w=0.5u l=19.2u b=0
xrr_17 ref_16 ref_17 vss rppd w=0.5u l=19.2u b=0
xrr_18 ref_17 ref_18 vss rppd w=0.5u l=19.2u b=0
xrr_19 ref_18 ref_19 vss rppd w=0.5u l=19.2u b=0
xrr_20 ref_19 vss vss rppd w=0.5u l=19.2u b=0

* mirror ib into the tail and both followers
* The pair shares one tail, so a tail mismatch moves no offset.
xmd_1 ib ib vss vss sg13_lv_nmos w=4u l=2u ng=1 ; 2 uA a unit, gm/ID 18, saturated at 0.21 V (ss_cold tail)
xmd_2 ib ib vss vss sg13_lv_nmos w=4u l=2u ng=1
xmd_3 ib ib vss vss sg13_lv_nmos w=4u l=2u ng=1
xmd_4 ib ib vss vss sg13_lv_nmos w=4u l=2u ng=1
xmd_5 ib ib vss vss sg13_lv_nmos w=4u l=2u ng=1
xmt_1 tail ib vss vss sg13_lv_nmos w=4u l=2u ng=1
xmt_2 tail ib vss vss sg13_lv_nmos w=4u l=2u ng=1
xms_1 vbp ib vss vss sg13_lv_nmos w=4u l=2u ng=1
xms_2 vbp ib vss vss sg13_lv_nmos w=4u l=2u ng=1
xms_3 vbp ib vss vss sg13_lv_nmos w=4u l=2u ng=1
xms_4 vbp ib vss vss sg13_lv_nmos w=4u l=2u ng=1
xms_5 vbp ib vss vss sg13_lv_nmos w=4u l=2u ng=1
xmsr_1 gate ib vss vss sg13_lv_nmos w=4u l=2u ng=1
xmsr_2 gate ib vss vss sg13_lv_nmos w=4u l=2u ng=1
xmsr_3 gate ib vss vss sg13_lv_nmos w=4u l=2u ng=1
xmsr_4 gate ib vss vss sg13_lv_nmos w=4u l=2u ng=1
xmsr_5 gate ib vss vss sg13_lv_nmos w=4u l=2u ng=1

* compare sense with reference
xma load sense tail vss sg13_lv_nmos w=2u l=8u ng=1 ; 2 uA at gm/ID 9 for 17 uS, 16 um2 for 1 mV sigma(Vth)
xmb amp ref tail vss sg13_lv_nmos w=2u l=8u ng=1

* fold the difference onto amp
* The lv NMOS has gm/gds near 36 even at L = 8 um, so each 36 mV between the
* pair's drains is 1 mV of offset. xmfr copies the follower in the mirror's
* input leg, so load sits as far above gate as amp sits above vbp.
* Keep the mirror's gates small: with 4u/8u devices the loop through xpa and
* xmfr rang after a common-mode kick and held the IF 0.1 V high at ff_hot.
xpa load gate vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ; Vsg 0.65 V near the bleed's, 8 um2 for 0.8 mV sigma(Vth)
xpb amp gate vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xmfr vdd load gate vss sg13_lv_nmos w=20u l=0.5u ng=4 ; same as xmf

* shift amp down to the bleed gates
* The bleed wants vbp near 0.41 V at ss_hot, too low for a pair whose gates sit at
* 0.6 vdd, so a follower lifts the pair's drains by one Vgs.
* Both followers are drawn as four 5 um fingers, so they are written with ng=4.
* The kit's model gives the narrower fingers about 37 mV more Vgs than one 20 um
* finger, which lifts the pair's drains and takes 1.6 dB off the loop gain at tt.
xmf vdd amp vbp vss sg13_lv_nmos w=20u l=0.5u ng=4 ; 10 uA at gm/ID 25, pole above 100 MHz on the bleed gates

* compensate against vdd
* The cap goes to vdd so that a supply step moves vbp with the bleed sources.
xcc amp vdd cap_cmim w=60u l=60u ; 5.5 pF, unity gain 2.8 to 4.5 MHz
.ends cmfb
