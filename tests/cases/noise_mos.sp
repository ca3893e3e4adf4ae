raw-file reader case, one MOS and one resistor
* ------------------------------------------------------------------------------
* noise_mos.sp   ngspice noise plot of one MOS and one resistor
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.temp 27

* ==============================================================================
* MOS in saturation, its drain noise across rload
* ==============================================================================
vdd     vdd  0  1.2
vin     g    0  dc 0.6 ac 1
xm      d g 0 0  sg13_lv_nmos  w=1u l=0.13u ng=1
rload   vdd  d  5k

* ==============================================================================
* Resistor alone on its own node, 4kTR at the output
* ==============================================================================
rref    ref  0  10k

.control
set num_threads=1
set filetype=ascii
noise v(d, ref) vin dec 1 1e4 1e6 1
write noise_mos.raw noise1.all
.endc
.end
