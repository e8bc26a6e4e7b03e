* On-chip inductor, Q of 10 at the band

.subckt inductor plus minus l=1n
L1 plus mid {l}
R1 mid minus {w_band*l/10}
.ends inductor
