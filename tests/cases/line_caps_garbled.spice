* a capacitor whose value cannot be read
.subckt tiny BL0 VSS
Cw0 BL0 VSS two_fF
.ends tiny
