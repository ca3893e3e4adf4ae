v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_buffer.sch   reference buffer, ref and refb for the samplers} -200 -400 0 0 0.4 0.4 {}
C {ipin.sym} -600 60 0 0 {name=p1 lab=ref_in}
C {ipin.sym} -600 120 0 0 {name=p2 lab=ref_dly}
C {opin.sym} -600 180 0 0 {name=p3 lab=ref}
C {opin.sym} -600 240 0 0 {name=p4 lab=refb}
C {iopin.sym} -600 300 0 0 {name=p5 lab=vdda}
C {iopin.sym} -600 360 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=N1 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref_in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {sets ref on the ref_in rising edge, drives xt and xb} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ref_dly}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {holds x low until ref_dly falls, not timing} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=P2 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=stack}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ref_in}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdda}
T {already on at the P1 edge, same W as P1} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=P1 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=x}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ref_dly}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=stack}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdda}
T {resets ref on the ref_dly falling edge, 2x for the stack} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MT1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=xt}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vdda}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=x}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {TG, W set for equal delay with MB1/MB2} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MT2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=xt}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=x}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdda}
T {TG, 2x W of MT1} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MR1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=ref}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=xt}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {30 fF of sampler gates in about 40 ps} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MR2 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=ref}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=xt}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=vdda}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vdda}
T {2x W for symmetric edges, 2 fingers of 6u, since the kit's Vt rises with finger width above 10u} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MB1 l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=xb}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=x}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vss}
T {trimmed for ref/refb crossing on the ref falling edge} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MB2 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l37 lab=xb}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=x}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vdda}
T {sets refb falling, trimmed for the sampling-edge crossing} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MB3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=refb}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=xb}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=vss}
T {same as MR1} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MB4 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l45 lab=refb}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=xb}
C {lab_pin.sym} 2020 270 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=vdda}
T {same as MR2, 2 fingers of 6u, since the kit's Vt rises with finger width above 10u} 2040 240 0 0 0.2 0.2 {}
