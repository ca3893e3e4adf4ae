v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {window_comp.sch   vctrl window comparators, 0.30 V and 0.90 V} -400 -700 0 0 0.4 0.4 {}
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
C {sg13g2_pr/rppd.sym} -900 -700 0 0 {name=Rladder1 w=0.5e-6 l=48.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -730 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} -900 -670 0 1 {name=l12 lab=vrefhi}
T {25 kOhm unit, 12 uA ladder} -870 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -500 0 0 {name=Rladder2 w=0.5e-6 l=48.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -530 0 1 {name=l13 lab=vrefhi}
C {lab_pin.sym} -900 -470 0 1 {name=l14 lab=vrefmid}
T {identical units so the ends cancel in the ratio} -870 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -300 0 0 {name=Rladder3 w=0.5e-6 l=48.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -330 0 1 {name=l15 lab=vrefmid}
C {lab_pin.sym} -900 -270 0 1 {name=l16 lab=vreflo}
T {same unit, two units give the 0.6 V span} -870 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -100 0 0 {name=Rladder4 w=0.5e-6 l=48.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -130 0 1 {name=l17 lab=vreflo}
C {lab_pin.sym} -900 -70 0 1 {name=l18 lab=vss}
T {0.25 vdda, 0.30 V at 1.2 V} -870 -110 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MPloadhi l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=l47 lab=loadhi}
C {lab_pin.sym} -220 -300 0 0 {name=l48 lab=loadhi}
C {lab_pin.sym} -180 -330 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} -180 -300 0 1 {name=l50 lab=vdda}
T {mirror load, diode side} -150 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MPmirrorhi l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 1 {name=l51 lab=outhi}
C {lab_pin.sym} 80 -300 0 0 {name=l52 lab=loadhi}
C {lab_pin.sym} 120 -330 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 120 -300 0 1 {name=l54 lab=vdda}
T {mirror load, output side} 150 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPgainhi l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
T {input side, PMOS for the 0.3 V common mode} -150 -110 0 0 0.2 0.2 {}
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
T {high below 0.3 V} 840 450 0 0 0.2 0.2 {}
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
