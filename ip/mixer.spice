* Bodlyn Gilbert mixer

.subckt mixer rf_p rf_n lo_p lo_n if_p if_n vbp ib vdd vss

* bias the gates from a composite replica
* Two strings of six series units at the transconductor's own L copy 20 uA into 600 uA (1:30).
* A plain 0.6 um replica would add about 9 mV of Vgs mismatch between the I and Q mixers.
xrep_a1 ib ib rep_a1 vss sg13_lv_nmos w=1.78u l=0.26u ng=1 ; 12 units, 5.6 um2 for 1.6 mV sigma(Vgs)
xrep_a2 rep_a1 ib rep_a2 vss sg13_lv_nmos w=1.78u l=0.26u ng=1
xrep_a3 rep_a2 ib rep_a3 vss sg13_lv_nmos w=1.78u l=0.26u ng=1
xrep_a4 rep_a3 ib rep_a4 vss sg13_lv_nmos w=1.78u l=0.26u ng=1
xrep_a5 rep_a4 ib rep_a5 vss sg13_lv_nmos w=1.78u l=0.26u ng=1
xrep_a6 rep_a5 ib vss vss sg13_lv_nmos w=1.78u l=0.26u ng=1
xrep_b1 ib ib rep_b1 vss sg13_lv_nmos w=1.78u l=0.26u ng=1
xrep_b2 rep_b1 ib rep_b2 vss sg13_lv_nmos w=1.78u l=0.26u ng=1
xrep_b3 rep_b2 ib rep_b3 vss sg13_lv_nmos w=1.78u l=0.26u ng=1
xrep_b4 rep_b3 ib rep_b4 vss sg13_lv_nmos w=1.78u l=0.26u ng=1
xrep_b5 rep_b4 ib rep_b5 vss sg13_lv_nmos w=1.78u l=0.26u ng=1
xrep_b6 rep_b5 ib vss vss sg13_lv_nmos w=1.78u l=0.26u ng=1

* feed the gates through R_b
* R_b is split in four so that the substrate capacitance of the far segments stays off the gate.
xrb_p1 ib bias_p1 vss rppd w=0.5u l=120u b=0 ; 4 x 62 kOhm, R_b (Cc + C_gate) = 0.27 us
xrb_p2 bias_p1 bias_p2 vss rppd w=0.5u l=120u b=0
xrb_p3 bias_p2 bias_p3 vss rppd w=0.5u l=120u b=0
xrb_p4 bias_p3 gate_p vss rppd w=0.5u l=120u b=0
xrb_n1 ib bias_n1 vss rppd w=0.5u l=120u b=0
xrb_n2 bias_n1 bias_n2 vss rppd w=0.5u l=120u b=0
xrb_n3 bias_n2 bias_n3 vss rppd w=0.5u l=120u b=0
xrb_n4 bias_n3 gate_n vss rppd w=0.5u l=120u b=0

* couple the tank to the gates
xcc_p rf_p gate_p cap_cmim w=26.5u l=26.5u ; 1.05 pF, 17 x C_gate for a -0.5 dB divider
xcc_n rf_n gate_n cap_cmim w=26.5u l=26.5u

* convert RF voltage to current
xm_p tail_p gate_p vss vss sg13_lv_nmos w=16u l=0.26u ng=8 ; gm/ID 7 at 600 uA, 48 fF gate, 4.2 um2 for 0.8 % sigma(gm)
xm_n tail_n gate_n vss vss sg13_lv_nmos w=16u l=0.26u ng=8

* commutate with the LO
xs1 if_p lo_p tail_p vss sg13_lv_nmos w=18u l=0.13u ng=6 ; gm/ID 18 at 51 uA, leaves 0.49 V on xm_p at ss_cold
xs2 if_n lo_n tail_p vss sg13_lv_nmos w=18u l=0.13u ng=6
xs3 if_p lo_n tail_n vss sg13_lv_nmos w=18u l=0.13u ng=6
xs4 if_n lo_p tail_n vss sg13_lv_nmos w=18u l=0.13u ng=6

* load to vdd
xrl_p vdd if_p vss rppd w=2u l=33.7u b=0 ; 4.4 kOhm, 53 uA drops 0.195 vdd, gain as 4.0 kOhm gave at 0.75 vdd
xrl_n vdd if_n vss rppd w=2u l=33.7u b=0

* bleed the transconductor current
xb_p tail_p vbp vdd vdd sg13_lv_pmos w=60u l=0.26u ng=12 ; gm/ID 7.4 at 558 uA, L 0.26 for 10 kOhm against the switches
xb_n tail_n vbp vdd vdd sg13_lv_pmos w=60u l=0.26u ng=12

.ends mixer
