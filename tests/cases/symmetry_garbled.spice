* Extraction with a capacitor whose value cannot be read
.subckt mixer lo_p lo_n vss
C0 lo_p vss 4.1f
C1 lo_n vss seven
.ends mixer
