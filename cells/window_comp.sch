v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {window_comp.sch   vctrl window comparators, 0.525 V and 0.90 V} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -1400 0 0 0 {name=p1 lab=vctrl}
C {opin.sym} 1400 -400 0 0 {name=p2 lab=comp_hi}
C {opin.sym} 1400 400 0 0 {name=p3 lab=comp_lo}
C {iopin.sym} -1400 700 0 0 {name=p4 lab=ib_comp}
C {iopin.sym} -1400 -900 0 0 {name=p5 lab=vdda}
C {iopin.sym} -1400 1000 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} -1200 -100 0 0 {name=Rfilter1 w=0.5e-6 l=48.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1200 -130 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} -1200 -70 0 1 {name=l2 lab=filter1}
T {four 25 kOhm units, 100 kOhm with 2 pF gives 200 ns} -1170 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1200 0 0 0 {name=Rfilter2 w=0.5e-6 l=48.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1200 -30 0 1 {name=l3 lab=filter1}
C {lab_pin.sym} -1200 30 0 1 {name=l4 lab=filter2}
T {same unit} -1170 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1200 100 0 0 {name=Rfilter3 w=0.5e-6 l=48.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1200 70 0 1 {name=l5 lab=filter2}
C {lab_pin.sym} -1200 130 0 1 {name=l6 lab=filter3}
T {same unit} -1170 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1200 200 0 0 {name=Rfilter4 w=0.5e-6 l=48.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1200 170 0 1 {name=l7 lab=filter3}
C {lab_pin.sym} -1200 230 0 1 {name=l8 lab=vfilter}
T {same unit} -1170 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1050 300 0 0 {name=Cfilter model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1050 270 0 1 {name=l9 lab=vfilter}
C {lab_pin.sym} -1050 330 0 1 {name=l10 lab=vss}
T {2 pF, also absorbs the comparator kickback} -1020 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -1800 0 0 {name=Rladder1 w=0.5e-6 l=12.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -1830 0 1 {name=lr1 lab=vdda}
C {lab_pin.sym} -900 -1770 0 1 {name=lr2 lab=ladder1}
T {6.3 kOhm unit, 16 in series keep the 12 uA ladder} -870 -1810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -1700 0 0 {name=Rladder2 w=0.5e-6 l=12.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -1730 0 1 {name=lr3 lab=ladder1}
C {lab_pin.sym} -900 -1670 0 1 {name=lr4 lab=ladder2}
T {identical units so the ends cancel in the ratio} -870 -1710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -1600 0 0 {name=Rladder3 w=0.5e-6 l=12.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -1630 0 1 {name=lr5 lab=ladder2}
C {lab_pin.sym} -900 -1570 0 1 {name=lr6 lab=ladder3}
T {same unit} -870 -1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -1500 0 0 {name=Rladder4 w=0.5e-6 l=12.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -1530 0 1 {name=lr7 lab=ladder3}
C {lab_pin.sym} -900 -1470 0 1 {name=lr8 lab=vrefhi}
T {vrefhi, 12/16 of vdda (0.90 V), top of the fitted tuning curve} -870 -1510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -1400 0 0 {name=Rladder5 w=0.5e-6 l=12.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -1430 0 1 {name=lr9 lab=vrefhi}
C {lab_pin.sym} -900 -1370 0 1 {name=lr10 lab=ladder5}
T {same unit} -870 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -1300 0 0 {name=Rladder6 w=0.5e-6 l=12.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -1330 0 1 {name=lr11 lab=ladder5}
C {lab_pin.sym} -900 -1270 0 1 {name=lr12 lab=ladder6}
T {same unit} -870 -1310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -1200 0 0 {name=Rladder7 w=0.5e-6 l=12.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -1230 0 1 {name=lr13 lab=ladder6}
C {lab_pin.sym} -900 -1170 0 1 {name=lr14 lab=ladder7}
T {same unit} -870 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -1100 0 0 {name=Rladder8 w=0.5e-6 l=12.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -1130 0 1 {name=lr15 lab=ladder7}
C {lab_pin.sym} -900 -1070 0 1 {name=lr16 lab=ladder8}
T {same unit} -870 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 -1800 0 0 {name=Rladder9 w=0.5e-6 l=12.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -1830 0 1 {name=lr17 lab=ladder8}
C {lab_pin.sym} -500 -1770 0 1 {name=lr18 lab=vreflo}
T {vreflo, 7/16 of vdda (0.525 V), swing times gain back to 0.84 of peak, window spans a band step and 30 MHz} -470 -1810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 -1700 0 0 {name=Rladder10 w=0.5e-6 l=12.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -1730 0 1 {name=lr19 lab=vreflo}
C {lab_pin.sym} -500 -1670 0 1 {name=lr20 lab=ladder10}
T {same unit} -470 -1710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 -1600 0 0 {name=Rladder11 w=0.5e-6 l=12.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -1630 0 1 {name=lr21 lab=ladder10}
C {lab_pin.sym} -500 -1570 0 1 {name=lr22 lab=ladder11}
T {same unit} -470 -1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 -1500 0 0 {name=Rladder12 w=0.5e-6 l=12.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -1530 0 1 {name=lr23 lab=ladder11}
C {lab_pin.sym} -500 -1470 0 1 {name=lr24 lab=ladder12}
T {same unit} -470 -1510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 -1400 0 0 {name=Rladder13 w=0.5e-6 l=12.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -1430 0 1 {name=lr25 lab=ladder12}
C {lab_pin.sym} -500 -1370 0 1 {name=lr26 lab=ladder13}
T {same unit} -470 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 -1300 0 0 {name=Rladder14 w=0.5e-6 l=12.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -1330 0 1 {name=lr27 lab=ladder13}
C {lab_pin.sym} -500 -1270 0 1 {name=lr28 lab=ladder14}
T {same unit} -470 -1310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 -1200 0 0 {name=Rladder15 w=0.5e-6 l=12.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -1230 0 1 {name=lr29 lab=ladder14}
C {lab_pin.sym} -500 -1170 0 1 {name=lr30 lab=ladder15}
T {same unit} -470 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 -1100 0 0 {name=Rladder16 w=0.5e-6 l=12.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -1130 0 1 {name=lr31 lab=ladder15}
C {lab_pin.sym} -500 -1070 0 1 {name=lr32 lab=vss}
T {same unit} -470 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 700 0 0 {name=MNbias l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 670 0 1 {name=l19 lab=ib_comp}
C {lab_pin.sym} -720 700 0 0 {name=l20 lab=ib_comp}
C {lab_pin.sym} -680 730 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -680 700 0 1 {name=l22 lab=vss}
T {ib_comp diode, 50 uA, long for matching} -650 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 700 0 0 {name=MNtailhi l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 670 0 1 {name=l23 lab=tailhi}
C {lab_pin.sym} -320 700 0 0 {name=l24 lab=ib_comp}
C {lab_pin.sym} -280 730 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -280 700 0 1 {name=l26 lab=vss}
T {25 uA tail, 0.2 V overdrive for the 0.4 V tail node} -250 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MNsinkhi l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l27 lab=stage2hi}
C {lab_pin.sym} 280 700 0 0 {name=l28 lab=ib_comp}
C {lab_pin.sym} 320 730 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 320 700 0 1 {name=l30 lab=vss}
T {25 uA second-stage load} 350 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 700 0 0 {name=MNleg l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 670 0 1 {name=l31 lab=pbias}
C {lab_pin.sym} -520 700 0 0 {name=l32 lab=ib_comp}
C {lab_pin.sym} -480 730 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -480 700 0 1 {name=l34 lab=vss}
T {25 uA into the PMOS diode} -450 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -800 0 0 {name=MPbias l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -770 0 1 {name=l35 lab=pbias}
C {lab_pin.sym} -520 -800 0 0 {name=l36 lab=pbias}
C {lab_pin.sym} -480 -830 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} -480 -800 0 1 {name=l38 lab=vdda}
T {PMOS diode, 25 uA} -450 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=MNinhi l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=l39 lab=loadhi}
C {lab_pin.sym} -220 400 0 0 {name=l40 lab=vfilter}
C {lab_pin.sym} -180 430 0 1 {name=l41 lab=tailhi}
C {lab_pin.sym} -180 400 0 1 {name=l42 lab=vss}
T {input side, moderate inversion for low offset} -150 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MNrefhi l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l43 lab=outhi}
C {lab_pin.sym} 80 400 0 0 {name=l44 lab=vrefhi}
C {lab_pin.sym} 120 430 0 1 {name=l45 lab=tailhi}
C {lab_pin.sym} 120 400 0 1 {name=l46 lab=vss}
T {matched to the input side} 150 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MPloadhi l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=l47 lab=loadhi}
C {lab_pin.sym} -220 -300 0 0 {name=l48 lab=loadhi}
C {lab_pin.sym} -180 -330 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} -180 -300 0 1 {name=l50 lab=vdda}
T {mirror load, diode side} -150 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MPmirrorhi l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 1 {name=l51 lab=outhi}
C {lab_pin.sym} 80 -300 0 0 {name=l52 lab=loadhi}
C {lab_pin.sym} 120 -330 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 120 -300 0 1 {name=l54 lab=vdda}
T {mirror load, output side} 150 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPgainhi l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l55 lab=stage2hi}
C {lab_pin.sym} 280 -300 0 0 {name=l56 lab=outhi}
C {lab_pin.sym} 320 -330 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 320 -300 0 1 {name=l58 lab=vdda}
T {twice the load at twice the current, no systematic offset} 350 -310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -400 0 0 {name=xoutputhi VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 -400 0 0 {name=l59 lab=stage2hi}
C {lab_pin.sym} 640 -400 0 1 {name=l60 lab=comp_hi}
T {rail-to-rail output, high above 0.9 V} 540 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 950 0 0 {name=MNhysteresishi l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 920 0 1 {name=l61 lab=hysteresishi}
C {lab_pin.sym} -120 950 0 0 {name=l62 lab=ib_comp}
C {lab_pin.sym} -80 980 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -80 950 0 1 {name=l64 lab=vss}
T {3 uA, about 10 mV of hysteresis at the pair's gm} -50 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 800 0 0 {name=MNhysswitchhi l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 770 0 1 {name=l65 lab=loadhi}
C {lab_pin.sym} -120 800 0 0 {name=l66 lab=comp_hi}
C {lab_pin.sym} -80 830 0 1 {name=l67 lab=hysteresishi}
C {lab_pin.sym} -80 800 0 1 {name=l68 lab=vss}
T {draws the 3 uA from the diode side while comp_hi is high} -50 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -600 0 0 {name=MPtaillo l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -570 0 1 {name=l69 lab=taillo}
C {lab_pin.sym} -220 -600 0 0 {name=l70 lab=pbias}
C {lab_pin.sym} -180 -630 0 1 {name=l71 lab=vdda}
C {lab_pin.sym} -180 -600 0 1 {name=l72 lab=vdda}
T {25 uA tail} -150 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MPinlo l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -70 0 1 {name=l73 lab=loadlo}
C {lab_pin.sym} -220 -100 0 0 {name=l74 lab=vfilter}
C {lab_pin.sym} -180 -130 0 1 {name=l75 lab=taillo}
C {lab_pin.sym} -180 -100 0 1 {name=l76 lab=vdda}
T {input side, PMOS, the NMOS tail would have no headroom at 0.525 V} -150 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPreflo l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l77 lab=outlo}
C {lab_pin.sym} 80 -100 0 0 {name=l78 lab=vreflo}
C {lab_pin.sym} 120 -130 0 1 {name=l79 lab=taillo}
C {lab_pin.sym} 120 -100 0 1 {name=l80 lab=vdda}
T {matched to the input side} 150 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MNloadlo l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l81 lab=loadlo}
C {lab_pin.sym} -220 200 0 0 {name=l82 lab=loadlo}
C {lab_pin.sym} -180 230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} -180 200 0 1 {name=l84 lab=vss}
T {mirror load, diode side} -150 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MNmirrorlo l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l85 lab=outlo}
C {lab_pin.sym} 80 200 0 0 {name=l86 lab=loadlo}
C {lab_pin.sym} 120 230 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l88 lab=vss}
T {mirror load, output side} 150 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MNgainlo l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l89 lab=stage2lo}
C {lab_pin.sym} 480 200 0 0 {name=l90 lab=outlo}
C {lab_pin.sym} 520 230 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l92 lab=vss}
T {twice the load at twice the current, no systematic offset} 550 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=MPsourcelo l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -570 0 1 {name=l93 lab=stage2lo}
C {lab_pin.sym} 480 -600 0 0 {name=l94 lab=pbias}
C {lab_pin.sym} 520 -630 0 1 {name=l95 lab=vdda}
C {lab_pin.sym} 520 -600 0 1 {name=l96 lab=vdda}
T {25 uA second-stage load} 550 -610 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 750 400 0 0 {name=xoutputlo1 VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 710 400 0 0 {name=l97 lab=stage2lo}
C {lab_pin.sym} 790 400 0 1 {name=l98 lab=comp_lo_b}
T {rail-to-rail output} 690 450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 400 0 0 {name=xoutputlo2 VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 400 0 0 {name=l99 lab=comp_lo_b}
C {lab_pin.sym} 940 400 0 1 {name=l100 lab=comp_lo}
T {high below 0.525 V} 840 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -900 0 0 {name=MPhysteresislo l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -870 0 1 {name=l101 lab=hysteresislo}
C {lab_pin.sym} 280 -900 0 0 {name=l102 lab=pbias}
C {lab_pin.sym} 320 -930 0 1 {name=l103 lab=vdda}
C {lab_pin.sym} 320 -900 0 1 {name=l104 lab=vdda}
T {1.5 uA, about 10 mV of hysteresis at the PMOS pair's lower gm} 350 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -750 0 0 {name=MPhysswitchlo l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -720 0 1 {name=l105 lab=loadlo}
C {lab_pin.sym} 280 -750 0 0 {name=l106 lab=comp_lo_b}
C {lab_pin.sym} 320 -780 0 1 {name=l107 lab=hysteresislo}
C {lab_pin.sym} 320 -750 0 1 {name=l108 lab=vdda}
T {feeds the 1.5 uA into the diode side while comp_lo is high} 350 -760 0 0 0.2 0.2 {}
