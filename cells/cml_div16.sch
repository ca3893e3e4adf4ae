v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_div16.sch   CML divide-by-16 with CMOS output} -400 -500 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -100 -400 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=ib_div}
C {iopin.sym} -100 -360 0 0 {name=p5 lab=vddd}
C {iopin.sym} -100 -320 0 0 {name=p6 lab=vss}
T {bias mirror} -400 -60 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=R1 w=0.5e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=ib_div}
C {lab_pin.sym} 0 90 0 0 {name=l2 lab=vbt}
T {3 kOhm lifts ib_div 0.15 V above vbt for the clock bias} 40 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 60 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l3 lab=vbt}
C {lab_pin.sym} 400 60 0 0 {name=l4 lab=vbt}
C {lab_pin.sym} 440 90 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 440 60 0 0 {name=l6 lab=vss}
T {mirror diode, 25 uA/um reference} 460 35 0 0 0.2 0.2 {}
T {stage 1 clock coupling} -400 160 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 280 0 0 {name=C1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 250 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 0 310 0 0 {name=l8 lab=ck1p}
T {25 fF, tank load 13 fF a side} 40 255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 280 0 0 {name=C2 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 250 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 420 310 0 0 {name=l10 lab=ck1n}
T {matches the other side} 460 255 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 280 0 0 {name=R2 w=0.5e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 250 0 0 {name=l11 lab=ib_div}
C {lab_pin.sym} 840 310 0 0 {name=l12 lab=ck1p}
T {20 kOhm, bias only, loads the clock lightly} 880 255 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 280 0 0 {name=R3 w=0.5e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 250 0 0 {name=l13 lab=ib_div}
C {lab_pin.sym} 1260 310 0 0 {name=l14 lab=ck1n}
T {matches the other side} 1300 255 0 0 0.2 0.2 {}
C {capa.sym} 1680 280 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 1680 250 0 0 {name=l15 lab=ck1p}
C {lab_pin.sym} 1680 310 0 0 {name=l16 lab=vss}
T {wire-load estimate, clock net to both latches} 1720 255 0 0 0.2 0.2 {}
C {capa.sym} 2100 280 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 2100 250 0 0 {name=l17 lab=ck1n}
C {lab_pin.sym} 2100 310 0 0 {name=l18 lab=vss}
T {wire-load estimate, clock net to both latches} 2140 255 0 0 0.2 0.2 {}
T {stage 1 master latch (m1p/m1n)} -400 380 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R4 w=2e-6 l=3.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l19 lab=vddd}
C {lab_pin.sym} 0 530 0 0 {name=l20 lab=m1p}
T {500 Ohm, 0.3 V swing drives stage 2 clock} 40 475 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 500 0 0 {name=R5 w=2e-6 l=3.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 470 0 0 {name=l21 lab=vddd}
C {lab_pin.sym} 420 530 0 0 {name=l22 lab=m1n}
T {matches the other side} 460 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 500 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 470 0 0 {name=l23 lab=m1n}
C {lab_pin.sym} 820 500 0 0 {name=l24 lab=s1n}
C {lab_pin.sym} 860 530 0 0 {name=l25 lab=m1t}
C {lab_pin.sym} 860 500 0 0 {name=l26 lab=vss}
T {track pair, Nx=1 carries 0.6 mA} 880 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 500 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 470 0 0 {name=l27 lab=m1p}
C {lab_pin.sym} 1240 500 0 0 {name=l28 lab=s1p}
C {lab_pin.sym} 1280 530 0 0 {name=l29 lab=m1t}
C {lab_pin.sym} 1280 500 0 0 {name=l30 lab=vss}
T {track pair} 1300 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 500 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 470 0 0 {name=l31 lab=m1n}
C {lab_pin.sym} 1660 500 0 0 {name=l32 lab=m1p}
C {lab_pin.sym} 1700 530 0 0 {name=l33 lab=m1h}
C {lab_pin.sym} 1700 500 0 0 {name=l34 lab=vss}
T {hold pair, same size as track pair} 1720 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 500 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 470 0 0 {name=l35 lab=m1p}
C {lab_pin.sym} 2080 500 0 0 {name=l36 lab=m1n}
C {lab_pin.sym} 2120 530 0 0 {name=l37 lab=m1h}
C {lab_pin.sym} 2120 500 0 0 {name=l38 lab=vss}
T {hold pair} 2140 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l39 lab=m1t}
C {lab_pin.sym} -20 720 0 0 {name=l40 lab=ck1p}
C {lab_pin.sym} 20 750 0 0 {name=l41 lab=m1c}
C {lab_pin.sym} 20 720 0 0 {name=l42 lab=vss}
T {8u clock pair, tank drives it directly} 40 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 720 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 690 0 0 {name=l43 lab=m1h}
C {lab_pin.sym} 400 720 0 0 {name=l44 lab=ck1n}
C {lab_pin.sym} 440 750 0 0 {name=l45 lab=m1c}
C {lab_pin.sym} 440 720 0 0 {name=l46 lab=vss}
T {matches track switch} 460 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 720 0 0 {name=M4 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 690 0 0 {name=l47 lab=m1c}
C {lab_pin.sym} 820 720 0 0 {name=l48 lab=vbt}
C {lab_pin.sym} 860 750 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 860 720 0 0 {name=l50 lab=vss}
T {0.6 mA tail, 12x the diode} 880 695 0 0 0.2 0.2 {}
T {stage 1 slave latch (s1p/s1n)} -400 820 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 940 0 0 {name=R6 w=2e-6 l=3.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 910 0 0 {name=l51 lab=vddd}
C {lab_pin.sym} 0 970 0 0 {name=l52 lab=s1p}
T {500 Ohm, 0.3 V swing drives stage 2 clock} 40 915 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 940 0 0 {name=R7 w=2e-6 l=3.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 910 0 0 {name=l53 lab=vddd}
C {lab_pin.sym} 420 970 0 0 {name=l54 lab=s1n}
T {matches the other side} 460 915 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 940 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 910 0 0 {name=l55 lab=s1n}
C {lab_pin.sym} 820 940 0 0 {name=l56 lab=m1p}
C {lab_pin.sym} 860 970 0 0 {name=l57 lab=s1t}
C {lab_pin.sym} 860 940 0 0 {name=l58 lab=vss}
T {track pair, Nx=1 carries 0.6 mA} 880 915 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 940 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 910 0 0 {name=l59 lab=s1p}
C {lab_pin.sym} 1240 940 0 0 {name=l60 lab=m1n}
C {lab_pin.sym} 1280 970 0 0 {name=l61 lab=s1t}
C {lab_pin.sym} 1280 940 0 0 {name=l62 lab=vss}
T {track pair} 1300 915 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 940 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 910 0 0 {name=l63 lab=s1n}
C {lab_pin.sym} 1660 940 0 0 {name=l64 lab=s1p}
C {lab_pin.sym} 1700 970 0 0 {name=l65 lab=s1h}
C {lab_pin.sym} 1700 940 0 0 {name=l66 lab=vss}
T {hold pair, same size as track pair} 1720 915 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 940 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 910 0 0 {name=l67 lab=s1p}
C {lab_pin.sym} 2080 940 0 0 {name=l68 lab=s1n}
C {lab_pin.sym} 2120 970 0 0 {name=l69 lab=s1h}
C {lab_pin.sym} 2120 940 0 0 {name=l70 lab=vss}
T {hold pair} 2140 915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=M5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l71 lab=s1t}
C {lab_pin.sym} -20 1160 0 0 {name=l72 lab=ck1n}
C {lab_pin.sym} 20 1190 0 0 {name=l73 lab=s1c}
C {lab_pin.sym} 20 1160 0 0 {name=l74 lab=vss}
T {8u clock pair, tank drives it directly} 40 1135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1160 0 0 {name=M6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1130 0 0 {name=l75 lab=s1h}
C {lab_pin.sym} 400 1160 0 0 {name=l76 lab=ck1p}
C {lab_pin.sym} 440 1190 0 0 {name=l77 lab=s1c}
C {lab_pin.sym} 440 1160 0 0 {name=l78 lab=vss}
T {matches track switch} 460 1135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1160 0 0 {name=M7 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1130 0 0 {name=l79 lab=s1c}
C {lab_pin.sym} 820 1160 0 0 {name=l80 lab=vbt}
C {lab_pin.sym} 860 1190 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 860 1160 0 0 {name=l82 lab=vss}
T {0.6 mA tail, 12x the diode} 880 1135 0 0 0.2 0.2 {}
T {stage 2 clock coupling} -400 1260 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 1380 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1350 0 0 {name=l83 lab=s1p}
C {lab_pin.sym} 0 1410 0 0 {name=l84 lab=ck2p}
T {100 fF, 6 percent loss into 4u gate} 40 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1380 0 0 {name=C4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1350 0 0 {name=l85 lab=s1n}
C {lab_pin.sym} 420 1410 0 0 {name=l86 lab=ck2n}
T {matches the other side} 460 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 1380 0 0 {name=R8 w=0.5e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1350 0 0 {name=l87 lab=ib_div}
C {lab_pin.sym} 840 1410 0 0 {name=l88 lab=ck2p}
T {20 kOhm, bias only, loads the clock lightly} 880 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 1380 0 0 {name=R9 w=0.5e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1350 0 0 {name=l89 lab=ib_div}
C {lab_pin.sym} 1260 1410 0 0 {name=l90 lab=ck2n}
T {matches the other side} 1300 1355 0 0 0.2 0.2 {}
T {stage 2 master latch (m2p/m2n)} -400 1480 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=R10 w=0.5e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l91 lab=vddd}
C {lab_pin.sym} 0 1630 0 0 {name=l92 lab=m2p}
T {2 kOhm, 0.3 V swing at 150 uA} 40 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1600 0 0 {name=R11 w=0.5e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1570 0 0 {name=l93 lab=vddd}
C {lab_pin.sym} 420 1630 0 0 {name=l94 lab=m2n}
T {matches the other side} 460 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 1600 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 1570 0 0 {name=l95 lab=m2n}
C {lab_pin.sym} 820 1600 0 0 {name=l96 lab=s2n}
C {lab_pin.sym} 860 1630 0 0 {name=l97 lab=m2t}
C {lab_pin.sym} 860 1600 0 0 {name=l98 lab=vss}
T {track pair, minimum HBT} 880 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 1600 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 1570 0 0 {name=l99 lab=m2p}
C {lab_pin.sym} 1240 1600 0 0 {name=l100 lab=s2p}
C {lab_pin.sym} 1280 1630 0 0 {name=l101 lab=m2t}
C {lab_pin.sym} 1280 1600 0 0 {name=l102 lab=vss}
T {track pair} 1300 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 1600 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 1570 0 0 {name=l103 lab=m2n}
C {lab_pin.sym} 1660 1600 0 0 {name=l104 lab=m2p}
C {lab_pin.sym} 1700 1630 0 0 {name=l105 lab=m2h}
C {lab_pin.sym} 1700 1600 0 0 {name=l106 lab=vss}
T {hold pair, same size as track pair} 1720 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 1600 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 1570 0 0 {name=l107 lab=m2p}
C {lab_pin.sym} 2080 1600 0 0 {name=l108 lab=m2n}
C {lab_pin.sym} 2120 1630 0 0 {name=l109 lab=m2h}
C {lab_pin.sym} 2120 1600 0 0 {name=l110 lab=vss}
T {hold pair} 2140 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l111 lab=m2t}
C {lab_pin.sym} -20 1820 0 0 {name=l112 lab=ck2p}
C {lab_pin.sym} 20 1850 0 0 {name=l113 lab=m2c}
C {lab_pin.sym} 20 1820 0 0 {name=l114 lab=vss}
T {clock pair sized for 70 mV drive} 40 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1820 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1790 0 0 {name=l115 lab=m2h}
C {lab_pin.sym} 400 1820 0 0 {name=l116 lab=ck2n}
C {lab_pin.sym} 440 1850 0 0 {name=l117 lab=m2c}
C {lab_pin.sym} 440 1820 0 0 {name=l118 lab=vss}
T {matches track switch} 460 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1820 0 0 {name=M10 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1790 0 0 {name=l119 lab=m2c}
C {lab_pin.sym} 820 1820 0 0 {name=l120 lab=vbt}
C {lab_pin.sym} 860 1850 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 860 1820 0 0 {name=l122 lab=vss}
T {150 uA tail, 3x the diode} 880 1795 0 0 0.2 0.2 {}
T {stage 2 slave latch (s2p/s2n)} -400 1920 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 2040 0 0 {name=R12 w=0.5e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2010 0 0 {name=l123 lab=vddd}
C {lab_pin.sym} 0 2070 0 0 {name=l124 lab=s2p}
T {2 kOhm, 0.3 V swing at 150 uA} 40 2015 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2040 0 0 {name=R13 w=0.5e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2010 0 0 {name=l125 lab=vddd}
C {lab_pin.sym} 420 2070 0 0 {name=l126 lab=s2n}
T {matches the other side} 460 2015 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 2040 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 2010 0 0 {name=l127 lab=s2n}
C {lab_pin.sym} 820 2040 0 0 {name=l128 lab=m2p}
C {lab_pin.sym} 860 2070 0 0 {name=l129 lab=s2t}
C {lab_pin.sym} 860 2040 0 0 {name=l130 lab=vss}
T {track pair, minimum HBT} 880 2015 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 2040 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 2010 0 0 {name=l131 lab=s2p}
C {lab_pin.sym} 1240 2040 0 0 {name=l132 lab=m2n}
C {lab_pin.sym} 1280 2070 0 0 {name=l133 lab=s2t}
C {lab_pin.sym} 1280 2040 0 0 {name=l134 lab=vss}
T {track pair} 1300 2015 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 2040 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 2010 0 0 {name=l135 lab=s2n}
C {lab_pin.sym} 1660 2040 0 0 {name=l136 lab=s2p}
C {lab_pin.sym} 1700 2070 0 0 {name=l137 lab=s2h}
C {lab_pin.sym} 1700 2040 0 0 {name=l138 lab=vss}
T {hold pair, same size as track pair} 1720 2015 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 2040 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 2010 0 0 {name=l139 lab=s2p}
C {lab_pin.sym} 2080 2040 0 0 {name=l140 lab=s2n}
C {lab_pin.sym} 2120 2070 0 0 {name=l141 lab=s2h}
C {lab_pin.sym} 2120 2040 0 0 {name=l142 lab=vss}
T {hold pair} 2140 2015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2260 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=l143 lab=s2t}
C {lab_pin.sym} -20 2260 0 0 {name=l144 lab=ck2n}
C {lab_pin.sym} 20 2290 0 0 {name=l145 lab=s2c}
C {lab_pin.sym} 20 2260 0 0 {name=l146 lab=vss}
T {clock pair sized for 70 mV drive} 40 2235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2260 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2230 0 0 {name=l147 lab=s2h}
C {lab_pin.sym} 400 2260 0 0 {name=l148 lab=ck2p}
C {lab_pin.sym} 440 2290 0 0 {name=l149 lab=s2c}
C {lab_pin.sym} 440 2260 0 0 {name=l150 lab=vss}
T {matches track switch} 460 2235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2260 0 0 {name=M13 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2230 0 0 {name=l151 lab=s2c}
C {lab_pin.sym} 820 2260 0 0 {name=l152 lab=vbt}
C {lab_pin.sym} 860 2290 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 860 2260 0 0 {name=l154 lab=vss}
T {150 uA tail, 3x the diode} 880 2235 0 0 0.2 0.2 {}
T {stage 3 clock coupling} -400 2360 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 2480 0 0 {name=C5 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2450 0 0 {name=l155 lab=s2p}
C {lab_pin.sym} 0 2510 0 0 {name=l156 lab=ck3p}
T {100 fF with 100 kOhm, no droop in a half period} 40 2455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2480 0 0 {name=C6 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 2450 0 0 {name=l157 lab=s2n}
C {lab_pin.sym} 420 2510 0 0 {name=l158 lab=ck3n}
T {matches the other side} 460 2455 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 2480 0 0 {name=R14 w=0.5e-6 l=33.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2450 0 0 {name=l159 lab=ib_div}
C {lab_pin.sym} 840 2510 0 0 {name=l160 lab=ck3p}
T {100 kOhm, time constant 10 ns} 880 2455 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 2480 0 0 {name=R15 w=0.5e-6 l=33.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2450 0 0 {name=l161 lab=ib_div}
C {lab_pin.sym} 1260 2510 0 0 {name=l162 lab=ck3n}
T {matches the other side} 1300 2455 0 0 0.2 0.2 {}
T {stage 3 master latch (m3p/m3n)} -400 2580 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=R16 w=0.5e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2670 0 0 {name=l163 lab=vddd}
C {lab_pin.sym} 0 2730 0 0 {name=l164 lab=m3p}
T {4 kOhm, 0.3 V swing at 75 uA} 40 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2700 0 0 {name=R17 w=0.5e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2670 0 0 {name=l165 lab=vddd}
C {lab_pin.sym} 420 2730 0 0 {name=l166 lab=m3n}
T {matches the other side} 460 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 2700 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 2670 0 0 {name=l167 lab=m3n}
C {lab_pin.sym} 820 2700 0 0 {name=l168 lab=s3n}
C {lab_pin.sym} 860 2730 0 0 {name=l169 lab=m3t}
C {lab_pin.sym} 860 2700 0 0 {name=l170 lab=vss}
T {track pair, minimum HBT} 880 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 2700 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 2670 0 0 {name=l171 lab=m3p}
C {lab_pin.sym} 1240 2700 0 0 {name=l172 lab=s3p}
C {lab_pin.sym} 1280 2730 0 0 {name=l173 lab=m3t}
C {lab_pin.sym} 1280 2700 0 0 {name=l174 lab=vss}
T {track pair} 1300 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 2700 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 2670 0 0 {name=l175 lab=m3n}
C {lab_pin.sym} 1660 2700 0 0 {name=l176 lab=m3p}
C {lab_pin.sym} 1700 2730 0 0 {name=l177 lab=m3h}
C {lab_pin.sym} 1700 2700 0 0 {name=l178 lab=vss}
T {hold pair, same size as track pair} 1720 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 2700 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 2670 0 0 {name=l179 lab=m3p}
C {lab_pin.sym} 2080 2700 0 0 {name=l180 lab=m3n}
C {lab_pin.sym} 2120 2730 0 0 {name=l181 lab=m3h}
C {lab_pin.sym} 2120 2700 0 0 {name=l182 lab=vss}
T {hold pair} 2140 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2920 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 0 {name=l183 lab=m3t}
C {lab_pin.sym} -20 2920 0 0 {name=l184 lab=ck3p}
C {lab_pin.sym} 20 2950 0 0 {name=l185 lab=m3c}
C {lab_pin.sym} 20 2920 0 0 {name=l186 lab=vss}
T {minimum clock pair} 40 2895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2920 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2890 0 0 {name=l187 lab=m3h}
C {lab_pin.sym} 400 2920 0 0 {name=l188 lab=ck3n}
C {lab_pin.sym} 440 2950 0 0 {name=l189 lab=m3c}
C {lab_pin.sym} 440 2920 0 0 {name=l190 lab=vss}
T {matches track switch} 460 2895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2920 0 0 {name=M16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2890 0 0 {name=l191 lab=m3c}
C {lab_pin.sym} 820 2920 0 0 {name=l192 lab=vbt}
C {lab_pin.sym} 860 2950 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 860 2920 0 0 {name=l194 lab=vss}
T {75 uA tail} 880 2895 0 0 0.2 0.2 {}
T {stage 3 slave latch (s3p/s3n)} -400 3020 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 3140 0 0 {name=R18 w=0.5e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3110 0 0 {name=l195 lab=vddd}
C {lab_pin.sym} 0 3170 0 0 {name=l196 lab=s3p}
T {4 kOhm, 0.3 V swing at 75 uA} 40 3115 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 3140 0 0 {name=R19 w=0.5e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 3110 0 0 {name=l197 lab=vddd}
C {lab_pin.sym} 420 3170 0 0 {name=l198 lab=s3n}
T {matches the other side} 460 3115 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 3140 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 3110 0 0 {name=l199 lab=s3n}
C {lab_pin.sym} 820 3140 0 0 {name=l200 lab=m3p}
C {lab_pin.sym} 860 3170 0 0 {name=l201 lab=s3t}
C {lab_pin.sym} 860 3140 0 0 {name=l202 lab=vss}
T {track pair, minimum HBT} 880 3115 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 3140 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 3110 0 0 {name=l203 lab=s3p}
C {lab_pin.sym} 1240 3140 0 0 {name=l204 lab=m3n}
C {lab_pin.sym} 1280 3170 0 0 {name=l205 lab=s3t}
C {lab_pin.sym} 1280 3140 0 0 {name=l206 lab=vss}
T {track pair} 1300 3115 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 3140 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 3110 0 0 {name=l207 lab=s3n}
C {lab_pin.sym} 1660 3140 0 0 {name=l208 lab=s3p}
C {lab_pin.sym} 1700 3170 0 0 {name=l209 lab=s3h}
C {lab_pin.sym} 1700 3140 0 0 {name=l210 lab=vss}
T {hold pair, same size as track pair} 1720 3115 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 3140 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 3110 0 0 {name=l211 lab=s3p}
C {lab_pin.sym} 2080 3140 0 0 {name=l212 lab=s3n}
C {lab_pin.sym} 2120 3170 0 0 {name=l213 lab=s3h}
C {lab_pin.sym} 2120 3140 0 0 {name=l214 lab=vss}
T {hold pair} 2140 3115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3360 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 0 {name=l215 lab=s3t}
C {lab_pin.sym} -20 3360 0 0 {name=l216 lab=ck3n}
C {lab_pin.sym} 20 3390 0 0 {name=l217 lab=s3c}
C {lab_pin.sym} 20 3360 0 0 {name=l218 lab=vss}
T {minimum clock pair} 40 3335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3360 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3330 0 0 {name=l219 lab=s3h}
C {lab_pin.sym} 400 3360 0 0 {name=l220 lab=ck3p}
C {lab_pin.sym} 440 3390 0 0 {name=l221 lab=s3c}
C {lab_pin.sym} 440 3360 0 0 {name=l222 lab=vss}
T {matches track switch} 460 3335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3360 0 0 {name=M19 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3330 0 0 {name=l223 lab=s3c}
C {lab_pin.sym} 820 3360 0 0 {name=l224 lab=vbt}
C {lab_pin.sym} 860 3390 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 860 3360 0 0 {name=l226 lab=vss}
T {75 uA tail} 880 3335 0 0 0.2 0.2 {}
T {stage 4 clock coupling} -400 3460 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 3580 0 0 {name=C7 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3550 0 0 {name=l227 lab=s3p}
C {lab_pin.sym} 0 3610 0 0 {name=l228 lab=ck4p}
T {100 fF with 100 kOhm, no droop in a half period} 40 3555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 3580 0 0 {name=C8 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 3550 0 0 {name=l229 lab=s3n}
C {lab_pin.sym} 420 3610 0 0 {name=l230 lab=ck4n}
T {matches the other side} 460 3555 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 3580 0 0 {name=R20 w=0.5e-6 l=33.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3550 0 0 {name=l231 lab=ib_div}
C {lab_pin.sym} 840 3610 0 0 {name=l232 lab=ck4p}
T {100 kOhm, time constant 10 ns} 880 3555 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 3580 0 0 {name=R21 w=0.5e-6 l=33.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 3550 0 0 {name=l233 lab=ib_div}
C {lab_pin.sym} 1260 3610 0 0 {name=l234 lab=ck4n}
T {matches the other side} 1300 3555 0 0 0.2 0.2 {}
T {stage 4 master latch (m4p/m4n)} -400 3680 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 3800 0 0 {name=R22 w=0.5e-6 l=11.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3770 0 0 {name=l235 lab=vddd}
C {lab_pin.sym} 0 3830 0 0 {name=l236 lab=m4p}
T {6 kOhm, 0.3 V swing at 50 uA} 40 3775 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 3800 0 0 {name=R23 w=0.5e-6 l=11.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 3770 0 0 {name=l237 lab=vddd}
C {lab_pin.sym} 420 3830 0 0 {name=l238 lab=m4n}
T {matches the other side} 460 3775 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 3800 0 0 {name=Q25 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 3770 0 0 {name=l239 lab=m4n}
C {lab_pin.sym} 820 3800 0 0 {name=l240 lab=s4n}
C {lab_pin.sym} 860 3830 0 0 {name=l241 lab=m4t}
C {lab_pin.sym} 860 3800 0 0 {name=l242 lab=vss}
T {track pair, minimum HBT} 880 3775 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 3800 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 3770 0 0 {name=l243 lab=m4p}
C {lab_pin.sym} 1240 3800 0 0 {name=l244 lab=s4p}
C {lab_pin.sym} 1280 3830 0 0 {name=l245 lab=m4t}
C {lab_pin.sym} 1280 3800 0 0 {name=l246 lab=vss}
T {track pair} 1300 3775 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 3800 0 0 {name=Q27 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 3770 0 0 {name=l247 lab=m4n}
C {lab_pin.sym} 1660 3800 0 0 {name=l248 lab=m4p}
C {lab_pin.sym} 1700 3830 0 0 {name=l249 lab=m4h}
C {lab_pin.sym} 1700 3800 0 0 {name=l250 lab=vss}
T {hold pair, same size as track pair} 1720 3775 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 3800 0 0 {name=Q28 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 3770 0 0 {name=l251 lab=m4p}
C {lab_pin.sym} 2080 3800 0 0 {name=l252 lab=m4n}
C {lab_pin.sym} 2120 3830 0 0 {name=l253 lab=m4h}
C {lab_pin.sym} 2120 3800 0 0 {name=l254 lab=vss}
T {hold pair} 2140 3775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4020 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3990 0 0 {name=l255 lab=m4t}
C {lab_pin.sym} -20 4020 0 0 {name=l256 lab=ck4p}
C {lab_pin.sym} 20 4050 0 0 {name=l257 lab=m4c}
C {lab_pin.sym} 20 4020 0 0 {name=l258 lab=vss}
T {minimum clock pair} 40 3995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4020 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3990 0 0 {name=l259 lab=m4h}
C {lab_pin.sym} 400 4020 0 0 {name=l260 lab=ck4n}
C {lab_pin.sym} 440 4050 0 0 {name=l261 lab=m4c}
C {lab_pin.sym} 440 4020 0 0 {name=l262 lab=vss}
T {matches track switch} 460 3995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4020 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3990 0 0 {name=l263 lab=m4c}
C {lab_pin.sym} 820 4020 0 0 {name=l264 lab=vbt}
C {lab_pin.sym} 860 4050 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 860 4020 0 0 {name=l266 lab=vss}
T {50 uA tail, equal to the diode} 880 3995 0 0 0.2 0.2 {}
T {stage 4 slave latch (s4p/s4n)} -400 4120 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 4240 0 0 {name=R24 w=0.5e-6 l=11.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4210 0 0 {name=l267 lab=vddd}
C {lab_pin.sym} 0 4270 0 0 {name=l268 lab=s4p}
T {6 kOhm, 0.3 V swing at 50 uA} 40 4215 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 4240 0 0 {name=R25 w=0.5e-6 l=11.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 4210 0 0 {name=l269 lab=vddd}
C {lab_pin.sym} 420 4270 0 0 {name=l270 lab=s4n}
T {matches the other side} 460 4215 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 4240 0 0 {name=Q29 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 4210 0 0 {name=l271 lab=s4n}
C {lab_pin.sym} 820 4240 0 0 {name=l272 lab=m4p}
C {lab_pin.sym} 860 4270 0 0 {name=l273 lab=s4t}
C {lab_pin.sym} 860 4240 0 0 {name=l274 lab=vss}
T {track pair, minimum HBT} 880 4215 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 4240 0 0 {name=Q30 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 4210 0 0 {name=l275 lab=s4p}
C {lab_pin.sym} 1240 4240 0 0 {name=l276 lab=m4n}
C {lab_pin.sym} 1280 4270 0 0 {name=l277 lab=s4t}
C {lab_pin.sym} 1280 4240 0 0 {name=l278 lab=vss}
T {track pair} 1300 4215 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 4240 0 0 {name=Q31 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 4210 0 0 {name=l279 lab=s4n}
C {lab_pin.sym} 1660 4240 0 0 {name=l280 lab=s4p}
C {lab_pin.sym} 1700 4270 0 0 {name=l281 lab=s4h}
C {lab_pin.sym} 1700 4240 0 0 {name=l282 lab=vss}
T {hold pair, same size as track pair} 1720 4215 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 4240 0 0 {name=Q32 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 4210 0 0 {name=l283 lab=s4p}
C {lab_pin.sym} 2080 4240 0 0 {name=l284 lab=s4n}
C {lab_pin.sym} 2120 4270 0 0 {name=l285 lab=s4h}
C {lab_pin.sym} 2120 4240 0 0 {name=l286 lab=vss}
T {hold pair} 2140 4215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4460 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4430 0 0 {name=l287 lab=s4t}
C {lab_pin.sym} -20 4460 0 0 {name=l288 lab=ck4n}
C {lab_pin.sym} 20 4490 0 0 {name=l289 lab=s4c}
C {lab_pin.sym} 20 4460 0 0 {name=l290 lab=vss}
T {minimum clock pair} 40 4435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4460 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4430 0 0 {name=l291 lab=s4h}
C {lab_pin.sym} 400 4460 0 0 {name=l292 lab=ck4p}
C {lab_pin.sym} 440 4490 0 0 {name=l293 lab=s4c}
C {lab_pin.sym} 440 4460 0 0 {name=l294 lab=vss}
T {matches track switch} 460 4435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4460 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4430 0 0 {name=l295 lab=s4c}
C {lab_pin.sym} 820 4460 0 0 {name=l296 lab=vbt}
C {lab_pin.sym} 860 4490 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 860 4460 0 0 {name=l298 lab=vss}
T {50 uA tail, equal to the diode} 880 4435 0 0 0.2 0.2 {}
T {CML to CMOS converter} -400 4560 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 4680 0 0 {name=C9 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4650 0 0 {name=l299 lab=s4p}
C {lab_pin.sym} 0 4710 0 0 {name=l300 lab=cx}
T {100 fF, little loss into the inverter gate} 40 4655 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 4680 0 0 {name=R26 w=0.5e-6 l=33.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 4650 0 0 {name=l301 lab=cy}
C {lab_pin.sym} 420 4710 0 0 {name=l302 lab=cx}
T {100 kOhm feedback holds cx at the trip point} 460 4655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4680 0 0 {name=M26 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4650 0 0 {name=l303 lab=cy}
C {lab_pin.sym} 820 4680 0 0 {name=l304 lab=cx}
C {lab_pin.sym} 860 4710 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 860 4680 0 0 {name=l306 lab=vss}
T {inv_1 sizes, 160 mV input is enough} 880 4655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4680 0 0 {name=M27 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 4710 0 0 {name=l307 lab=cy}
C {lab_pin.sym} 1240 4680 0 0 {name=l308 lab=cx}
C {lab_pin.sym} 1280 4650 0 0 {name=l309 lab=vddd}
C {lab_pin.sym} 1280 4680 0 0 {name=l310 lab=vddd}
T {inv_1 sizes, trip point near mid-rail} 1300 4655 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1680 4680 0 0 {name=x1 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1640 4680 0 0 {name=l311 lab=cy}
C {lab_pin.sym} 1720 4680 0 0 {name=l312 lab=cz}
T {restores full swing} 1720 4685 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2100 4680 0 0 {name=x2 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2060 4680 0 0 {name=l313 lab=cz}
C {lab_pin.sym} 2140 4680 0 0 {name=l314 lab=out}
T {drives the flip-flop clock and wire} 2140 4685 0 0 0.2 0.2 {}
T {converter replica on s4n} -400 4780 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 4900 0 0 {name=C10 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4870 0 0 {name=l315 lab=s4n}
C {lab_pin.sym} 0 4930 0 0 {name=l316 lab=cxr}
T {same as the s4p coupling} 40 4875 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 4900 0 0 {name=R27 w=0.5e-6 l=33.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 4870 0 0 {name=l317 lab=cyr}
C {lab_pin.sym} 420 4930 0 0 {name=l318 lab=cxr}
T {same as the s4p feedback} 460 4875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4900 0 0 {name=M28 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4870 0 0 {name=l319 lab=cyr}
C {lab_pin.sym} 820 4900 0 0 {name=l320 lab=cxr}
C {lab_pin.sym} 860 4930 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 860 4900 0 0 {name=l322 lab=vss}
T {replica keeps s4n loaded like s4p} 880 4875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4900 0 0 {name=M29 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 4930 0 0 {name=l323 lab=cyr}
C {lab_pin.sym} 1240 4900 0 0 {name=l324 lab=cxr}
C {lab_pin.sym} 1280 4870 0 0 {name=l325 lab=vddd}
C {lab_pin.sym} 1280 4900 0 0 {name=l326 lab=vddd}
T {replica} 1300 4875 0 0 0.2 0.2 {}
