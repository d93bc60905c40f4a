* bqm_coil lumped coil
.subckt bqm_coil a b l=1n

* series loss for a Q of 8 at 1.8 GHz
L1 a mid {l}
R1 mid b {2*3.14159265*1.8e9*l/8}
.ends bqm_coil
