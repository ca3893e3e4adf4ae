* ------------------------------------------------------------------------------
* coil.spice   centre-tapped tank coil, differential pi model
* ------------------------------------------------------------------------------
* Hand-written because the kit has no coil model. The halves are coupled with
* k = 0.5, so each half is 0.55n / (2 * 1.5) and the differential inductance
* is 0.55 nH. The series resistance follows copper (tc1 = 3.9e-3 /K about
* 27 C), so Q at 8 GHz is about 15 at -40 C, 11 at 27 C and 8 at 125 C.

.subckt coil tankp tankn ct

* windings
L1    tankp  mid1   0.1833n        $ half winding
L2    mid2   tankn  0.1833n        $ half winding
K12   L1     L2     0.5            $ coupling between the halves

* series loss
R1    mid1   ct     1.257  tc1=3.9e-3   $ 2.513 ohm differential, Q of 11 at 8 GHz
R2    ct     mid2   1.257  tc1=3.9e-3   $ same as R1

* shunt capacitance to the centre tap
C1    tankp  ct     12f            $ winding to underpass and ground shield
C2    tankn  ct     12f            $ same as C1
C3    tankp  tankn  4f             $ turn to turn

.ends coil
