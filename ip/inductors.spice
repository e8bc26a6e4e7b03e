* On-chip inductor, Q of 10 at 1575.42 MHz

.subckt inductor plus minus l=1n
L1 plus mid {l}
R1 mid minus {9.89866e9*l/10}
.ends inductor
