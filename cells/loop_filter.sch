v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_filter.sch   passive loop filter with vctrl preset} -400 -500 0 0 0.5 0.5 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vcp}
C {opin.sym} -200 -400 0 0 {name=p2 lab=vctrl}
C {ipin.sym} 0 -400 0 0 {name=p3 lab=vctrl_preset}
C {iopin.sym} 200 -400 0 0 {name=p4 lab=vdda}
C {iopin.sym} 400 -400 0 0 {name=p5 lab=vss}
T {Filter} -400 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 -150 0 0 {name=R1 w=1u l=5.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -180 0 0 {name=l1 lab=vcp}
C {lab_pin.sym} -400 -120 0 0 {name=l2 lab=vc1}
T {1.47k, zero with C1, w 1u for matching} -330 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 50 0 0 {name=C1 model=cap_cmim w=57.7u l=57.7u m=36 spiceprefix=X}
C {lab_pin.sym} -400 20 0 0 {name=l3 lab=vc1}
C {lab_pin.sym} -400 80 0 0 {name=l4 lab=vss}
T {180 pF as 36 x 5 pF, zero low enough that the start settles by cycle 32} -330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 0 0 0 {name=C2 model=cap_cmim w=27.65u l=27.65u m=1 spiceprefix=X}
C {lab_pin.sym} -100 -30 0 0 {name=l5 lab=vcp}
C {lab_pin.sym} -100 30 0 0 {name=l6 lab=vss}
T {1.15 pF, first ripple pole} -30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -150 0 0 {name=R3 w=1u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -180 0 0 {name=l7 lab=vcp}
C {lab_pin.sym} 200 -120 0 0 {name=l8 lab=vctrl}
T {1k, second pole with C3} 270 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 50 0 0 {name=C3 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 200 20 0 0 {name=l9 lab=vctrl}
C {lab_pin.sym} 200 80 0 0 {name=l10 lab=vss}
T {0.5 pF} 270 40 0 0 0.2 0.2 {}
T {Preset to vdda/2, divider powered only while vctrl_preset is high} -400 300 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 400 0 0 {name=XINV VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -440 400 0 0 {name=l11 lab=vctrl_preset}
C {lab_pin.sym} -360 400 0 0 {name=l12 lab=preset_n}
T {complement for the PMOS gates} -330 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 400 0 0 {name=MPD l=0.13u w=32.4u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 430 0 0 {name=l13 lab=div_top}
C {lab_pin.sym} -120 400 0 0 {name=l14 lab=preset_n}
C {lab_pin.sym} -80 370 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} -80 400 0 0 {name=l16 lab=vdda}
T {divider switch, Ron small against R1} -30 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 600 0 0 {name=RDT w=1u l=5.4u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} -100 570 0 0 {name=l17 lab=div_top}
C {lab_pin.sym} -100 630 0 0 {name=l18 lab=mid}
T {three of R1, 0.25 kOhm into C1 with RDB} -30 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 800 0 0 {name=RDB w=1u l=5.4u model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} -100 770 0 0 {name=l19 lab=mid}
C {lab_pin.sym} -100 830 0 0 {name=l20 lab=div_bot}
T {same as RDT} -30 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1000 0 0 {name=MND l=0.13u w=16.2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 970 0 0 {name=l21 lab=div_bot}
C {lab_pin.sym} -120 1000 0 0 {name=l22 lab=vctrl_preset}
C {lab_pin.sym} -80 1030 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -80 1000 0 0 {name=l24 lab=vss}
T {divider switch, Ron matched to MPD} -30 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNP l=0.13u w=10.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l25 lab=mid}
C {lab_pin.sym} 280 600 0 0 {name=l26 lab=vctrl_preset}
C {lab_pin.sym} 320 630 0 0 {name=l27 lab=vcp}
C {lab_pin.sym} 320 600 0 0 {name=l28 lab=vss}
T {preset gate on vcp} 370 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPP l=0.13u w=21.6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l29 lab=vcp}
C {lab_pin.sym} 580 600 0 0 {name=l30 lab=preset_n}
C {lab_pin.sym} 620 570 0 0 {name=l31 lab=mid}
C {lab_pin.sym} 620 600 0 0 {name=l32 lab=vdda}
T {2x W of MNP for equal Ron at 0.6 V} 670 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MNC l=0.13u w=32.4u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l33 lab=mid}
C {lab_pin.sym} 280 900 0 0 {name=l34 lab=vctrl_preset}
C {lab_pin.sym} 320 930 0 0 {name=l35 lab=vc1}
C {lab_pin.sym} 320 900 0 0 {name=l36 lab=vss}
T {preset gate on C1, bypasses R1, 50 ns with the divider and 180 pF} 370 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MPC l=0.13u w=64.8u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l37 lab=vc1}
C {lab_pin.sym} 580 900 0 0 {name=l38 lab=preset_n}
C {lab_pin.sym} 620 870 0 0 {name=l39 lab=mid}
C {lab_pin.sym} 620 900 0 0 {name=l40 lab=vdda}
T {2x W of MNC} 670 890 0 0 0.2 0.2 {}
