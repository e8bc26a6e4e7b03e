* The skewed extraction with every p and n net swapped
.subckt mixer lo_n lo_p tail_n tail_p if_n if_p vss
X0 if_n lo_n tail_n vss sg13_lv_pmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u M=6
X1 tail_p lo_p if_p vss sg13_lv_pmos ad=0.57p pd=3.38u
+ as=0.57p ps=3.38u w=3u l=0.13u M=6
C0 lo_n vss 4.1f
C1 lo_p vss 1.7e-15
C2 lo_n lo_p 1.9f
C3 lo_n tail_n 1.5f
C4 tail_p lo_p 1.5f
C5 if_n tail_p 3.2f
C6 if_p tail_n 3.1f
C7 tail_n vss 10f
C8 tail_p vss
+ 9.4f
C9 tail_n a_1_2# 0.05f
C10 a_1_2# tail_p 0.05f
C11 if_n vss 1.00f
C12 if_p vss 1.04f
C13 lo_n if_n 0.30f
C14 lo_p if_p 0.25f
C15 vss vss 2f
.ends mixer
