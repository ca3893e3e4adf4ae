v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch   constant-gm current reference on rppd} -200 -400 0 0 0.4 0.4 {}
C {opin.sym} -600 60 0 0 {name=p1 lab=ib_vco}
C {opin.sym} -600 120 0 0 {name=p2 lab=ib_sspd}
C {opin.sym} -600 180 0 0 {name=p3 lab=ib_dll}
C {opin.sym} -600 240 0 0 {name=p4 lab=ib_cml}
C {opin.sym} -600 300 0 0 {name=p5 lab=ib_div}
C {opin.sym} -600 360 0 0 {name=p6 lab=ib_fll}
C {opin.sym} -600 420 0 0 {name=p7 lab=ib_comp}
C {iopin.sym} -600 480 0 0 {name=p8 lab=vdda}
C {iopin.sym} -600 540 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {unit device, gm sets 1/R} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=1u w=8u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=nsource}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {4x MN1, so gm of MN1 = 1/R1} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=1u l=7.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=nsource}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
T {2.07 kOhm rppd, same film as the loop filter R1} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vdda}
T {diode of the mirror, long L for matching} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=nbias}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vdda}
T {1:1 with MP1} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 2000 30 0 0 {name=l20 lab=pbias}
T {1 pF, filters mirror gate noise} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MS1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=su}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=vdda}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=vdda}
T {weak pull-up, about 1 uA} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l25 lab=su}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 420 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=vss}
T {holds su low once nbias is up} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=su}
C {lab_pin.sym} 820 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l32 lab=vss}
T {kicks pbias low while the core is off} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MO1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l33 lab=ib_vco}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 1220 270 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 1220 300 0 0 {name=l36 lab=vdda}
T {50 uA out, same as MP1} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MO2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l37 lab=ib_sspd}
C {lab_pin.sym} 1580 300 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 1620 270 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} 1620 300 0 0 {name=l40 lab=vdda}
T {50 uA out, same as MP1} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MO3 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l41 lab=ib_dll}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 2020 270 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 2020 300 0 0 {name=l44 lab=vdda}
T {50 uA out, same as MP1} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MO4 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l45 lab=ib_cml}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 20 570 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 20 600 0 0 {name=l48 lab=vdda}
T {50 uA out, same as MP1} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MO5 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l49 lab=ib_div}
C {lab_pin.sym} 380 600 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 420 570 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 420 600 0 0 {name=l52 lab=vdda}
T {50 uA out, same as MP1} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MO6 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l53 lab=ib_fll}
C {lab_pin.sym} 780 600 0 0 {name=l54 lab=pbias}
C {lab_pin.sym} 820 570 0 0 {name=l55 lab=vdda}
C {lab_pin.sym} 820 600 0 0 {name=l56 lab=vdda}
T {50 uA out, same as MP1} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MO7 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l57 lab=ib_comp}
C {lab_pin.sym} 1180 600 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 1220 570 0 0 {name=l59 lab=vdda}
C {lab_pin.sym} 1220 600 0 0 {name=l60 lab=vdda}
T {50 uA out, same as MP1} 1240 540 0 0 0.2 0.2 {}
