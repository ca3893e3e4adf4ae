* The cells of bench loop
* sspd, extracted by Magic
.subckt sspd a b vss
X0 a b vss vss sg13_lv_nmos w=1u l=0.13u
.ends sspd

* coil
.subckt coil tankp tankn ct
L1 tankp ct 0.275n
L2 ct tankn 0.275n
.ends coil

* vco
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
.subckt vco tankp tankn vss
.ends vco
