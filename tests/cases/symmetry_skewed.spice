* Extraction with the LO pair loaded unequally, for the symmetry listing
.subckt mixer lo_p lo_n tail_p tail_n if_p if_n vss
X0 if_p lo_p tail_p vss sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u M=6
X1 tail_n lo_n if_n vss sg13_lv_nmos ad=0.57p pd=3.38u
+ as=0.57p ps=3.38u w=3u l=0.13u M=6
C0 lo_p vss 4.1f
C1 lo_n vss 1.7e-15
C2 lo_p lo_n 1.9f
C3 lo_p tail_p 1.5f
C4 tail_n lo_n 1.5f
C5 if_p tail_n 3.2f
C6 if_n tail_p 3.1f
C7 tail_p vss 10f
C8 tail_n vss
+ 9.4f
C9 tail_p a_1_2# 0.05f
C10 a_1_2# tail_n 0.05f
C11 if_p vss 1.00f
C12 if_n vss 1.04f
C13 lo_p if_p 0.30f
C14 lo_n if_n 0.25f
C15 vss vss 2f
.ends mixer
