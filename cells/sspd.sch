v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sspd.sch   sampler pair, pulsers and steering pumps} -400 -500 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=tankp}
C {ipin.sym} -200 -400 0 0 {name=p2 lab=tankn}
C {ipin.sym} 0 -400 0 0 {name=p3 lab=ref}
C {ipin.sym} 200 -400 0 0 {name=p4 lab=refb}
C {ipin.sym} 400 -400 0 0 {name=p5 lab=ref_in}
C {ipin.sym} 600 -400 0 0 {name=p6 lab=ss_en}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=dll_en}
C {opin.sym} -200 -360 0 0 {name=p8 lab=vcp}
C {opin.sym} 0 -360 0 0 {name=p9 lab=vdll}
C {ipin.sym} 200 -360 0 0 {name=p10 lab=ib_sspd}
C {iopin.sym} 400 -360 0 0 {name=p11 lab=vdda}
C {iopin.sym} 600 -360 0 0 {name=p12 lab=vss}
T {Bias and sampler common mode} -400 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=MNB l=1u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l1 lab=ib_sspd}
C {lab_pin.sym} -420 -200 0 0 {name=l2 lab=ib_sspd}
C {lab_pin.sym} -380 -170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -380 -200 0 0 {name=l4 lab=vss}
T {diode for ib_sspd, 8 units of 0.5u so every copy is whole units} -330 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -50 0 0 {name=MNM l=1u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -80 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} -420 -50 0 0 {name=l6 lab=ib_sspd}
C {lab_pin.sym} -380 -20 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -380 -50 0 0 {name=l8 lab=vss}
T {2 units of MNB, 12.5 uA into MPB} -330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPB l=1u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -170 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 80 -200 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 120 -230 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 120 -200 0 0 {name=l12 lab=vdda}
T {PMOS diode, 2 units of 1u} 170 -210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -50 0 0 {name=XENA VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 -50 0 0 {name=l13 lab=ss_en}
C {lab_pin.sym} 140 -50 0 0 {name=l14 lab=en_a_n}
T {pump A enable, active low} 170 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 50 0 0 {name=XENB VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 50 0 0 {name=l15 lab=dll_en}
C {lab_pin.sym} 140 50 0 0 {name=l16 lab=en_b_n}
T {pump B enable, active low} 170 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -200 0 0 {name=RVT w=0.5u l=40.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 600 -170 0 0 {name=l18 lab=vcm}
T {120k, vcm about vdda/4 at 7.5 uA} 670 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -50 0 0 {name=RVB w=0.5u l=13.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -80 0 0 {name=l19 lab=vcm}
C {lab_pin.sym} 600 -20 0 0 {name=l20 lab=vss}
T {40k, lower leg of vcm divider} 670 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=CVCM model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l21 lab=vcm}
C {lab_pin.sym} 900 -170 0 0 {name=l22 lab=vss}
T {0.94 pF, holds vcm against sampler kicks} 970 -210 0 0 0.2 0.2 {}
T {Pump A sinks gm x (hold_ap - hold_an) from vcp, so the loop locks on a rising crossing of tankp - tankn} -400 1200 0 0 0.3 0.3 {}
T {Pump B sources gm x (hold_bp - hold_bn) into vdll, so the ref falling edge locks on a falling crossing} -400 1240 0 0 0.3 0.3 {}
T {Sampler A, tracks while refb is high} -400 300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -400 400 0 0 {name=CCAP model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} -400 370 0 0 {name=l23 lab=tankp}
C {lab_pin.sym} -400 430 0 0 {name=l24 lab=xap}
T {ac coupling, sets the 0.25 V/rad slope with CH} -330 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 400 0 0 {name=RBAP w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 370 0 0 {name=l25 lab=xap}
C {lab_pin.sym} -100 430 0 0 {name=l26 lab=vcm}
T {3k, memory tau 0.5 ns within track} -30 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MSAP l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l27 lab=xap}
C {lab_pin.sym} 180 400 0 0 {name=l28 lab=refb}
C {lab_pin.sym} 220 430 0 0 {name=l29 lab=hold_ap}
C {lab_pin.sym} 220 400 0 0 {name=l30 lab=vss}
T {switch, Ron about 130 Ohm, 8 ps with CH} 270 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 400 0 0 {name=CHAP model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l31 lab=hold_ap}
C {lab_pin.sym} 500 430 0 0 {name=l32 lab=vss}
T {60 fF hold, kT/C 0.26 mV} 570 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MDAP l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l33 lab=hold_ap}
C {lab_pin.sym} 780 400 0 0 {name=l34 lab=ref}
C {lab_pin.sym} 820 430 0 0 {name=l35 lab=hold_ap}
C {lab_pin.sym} 820 400 0 0 {name=l36 lab=vss}
T {half-size dummy, cancels the switch charge} 870 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 800 0 0 {name=CCAN model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} -400 770 0 0 {name=l37 lab=tankn}
C {lab_pin.sym} -400 830 0 0 {name=l38 lab=xan}
T {ac coupling, sets the 0.25 V/rad slope with CH} -330 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 800 0 0 {name=RBAN w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 770 0 0 {name=l39 lab=xan}
C {lab_pin.sym} -100 830 0 0 {name=l40 lab=vcm}
T {3k, memory tau 0.5 ns within track} -30 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MSAN l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l41 lab=xan}
C {lab_pin.sym} 180 800 0 0 {name=l42 lab=refb}
C {lab_pin.sym} 220 830 0 0 {name=l43 lab=hold_an}
C {lab_pin.sym} 220 800 0 0 {name=l44 lab=vss}
T {switch, Ron about 130 Ohm, 8 ps with CH} 270 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 800 0 0 {name=CHAN model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l45 lab=hold_an}
C {lab_pin.sym} 500 830 0 0 {name=l46 lab=vss}
T {60 fF hold, kT/C 0.26 mV} 570 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MDAN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l47 lab=hold_an}
C {lab_pin.sym} 780 800 0 0 {name=l48 lab=ref}
C {lab_pin.sym} 820 830 0 0 {name=l49 lab=hold_an}
C {lab_pin.sym} 820 800 0 0 {name=l50 lab=vss}
T {half-size dummy, cancels the switch charge} 870 790 0 0 0.2 0.2 {}
T {Sampler B, tracks while ref is high} 1300 300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1300 400 0 0 {name=CCBP model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l51 lab=tankp}
C {lab_pin.sym} 1300 430 0 0 {name=l52 lab=xbp}
T {ac coupling, sets the 0.25 V/rad slope with CH} 1370 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RBBP w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l53 lab=xbp}
C {lab_pin.sym} 1600 430 0 0 {name=l54 lab=vcm}
T {3k, memory tau 0.5 ns within track} 1670 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=MSBP l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l55 lab=xbp}
C {lab_pin.sym} 1880 400 0 0 {name=l56 lab=ref}
C {lab_pin.sym} 1920 430 0 0 {name=l57 lab=hold_bp}
C {lab_pin.sym} 1920 400 0 0 {name=l58 lab=vss}
T {switch, Ron about 130 Ohm, 8 ps with CH} 1970 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 400 0 0 {name=CHBP model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 370 0 0 {name=l59 lab=hold_bp}
C {lab_pin.sym} 2200 430 0 0 {name=l60 lab=vss}
T {60 fF hold, kT/C 0.26 mV} 2270 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MDBP l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 370 0 0 {name=l61 lab=hold_bp}
C {lab_pin.sym} 2480 400 0 0 {name=l62 lab=refb}
C {lab_pin.sym} 2520 430 0 0 {name=l63 lab=hold_bp}
C {lab_pin.sym} 2520 400 0 0 {name=l64 lab=vss}
T {half-size dummy, cancels the switch charge} 2570 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 800 0 0 {name=CCBN model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l65 lab=tankn}
C {lab_pin.sym} 1300 830 0 0 {name=l66 lab=xbn}
T {ac coupling, sets the 0.25 V/rad slope with CH} 1370 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RBBN w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l67 lab=xbn}
C {lab_pin.sym} 1600 830 0 0 {name=l68 lab=vcm}
T {3k, memory tau 0.5 ns within track} 1670 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 800 0 0 {name=MSBN l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 770 0 0 {name=l69 lab=xbn}
C {lab_pin.sym} 1880 800 0 0 {name=l70 lab=ref}
C {lab_pin.sym} 1920 830 0 0 {name=l71 lab=hold_bn}
C {lab_pin.sym} 1920 800 0 0 {name=l72 lab=vss}
T {switch, Ron about 130 Ohm, 8 ps with CH} 1970 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 800 0 0 {name=CHBN model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 770 0 0 {name=l73 lab=hold_bn}
C {lab_pin.sym} 2200 830 0 0 {name=l74 lab=vss}
T {60 fF hold, kT/C 0.26 mV} 2270 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 800 0 0 {name=MDBN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 770 0 0 {name=l75 lab=hold_bn}
C {lab_pin.sym} 2480 800 0 0 {name=l76 lab=refb}
C {lab_pin.sym} 2520 830 0 0 {name=l77 lab=hold_bn}
C {lab_pin.sym} 2520 800 0 0 {name=l78 lab=vss}
T {half-size dummy, cancels the switch charge} 2570 790 0 0 0.2 0.2 {}
T {Pump A, steered into vcp during pulse_a} -400 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1400 0 0 {name=MPTA l=1u w=21.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1430 0 0 {name=l79 lab=tail_a_sw}
C {lab_pin.sym} -420 1400 0 0 {name=l80 lab=pbias}
C {lab_pin.sym} -380 1370 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} -380 1400 0 0 {name=l82 lab=vdda}
T {tail, 10.8x MPB in width, 4 fingers of 5.4u as drawn, since the kit's Vt rises with finger width above 10u} -330 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1400 0 0 {name=MPEA l=0.13u w=21.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1430 0 0 {name=l83 lab=tail_a}
C {lab_pin.sym} -120 1400 0 0 {name=l84 lab=en_a_n}
C {lab_pin.sym} -80 1370 0 0 {name=l85 lab=tail_a_sw}
C {lab_pin.sym} -80 1400 0 0 {name=l86 lab=vdda}
T {enable switch, minimum L for headroom, 4 fingers of 5.4u as drawn, since the kit's Vt rises with finger width above 10u} -30 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1600 0 0 {name=MP1A l=0.35u w=16.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1630 0 0 {name=l87 lab=load_a1}
C {lab_pin.sym} -420 1600 0 0 {name=l88 lab=hold_an}
C {lab_pin.sym} -380 1570 0 0 {name=l89 lab=tail_a}
C {lab_pin.sym} -380 1600 0 0 {name=l90 lab=vdda}
T {input pair, W scaled with the tail so gm follows its current, kept small for the hold node} -330 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1600 0 0 {name=MP2A l=0.35u w=16.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1630 0 0 {name=l91 lab=load_a2}
C {lab_pin.sym} -120 1600 0 0 {name=l92 lab=hold_ap}
C {lab_pin.sym} -80 1570 0 0 {name=l93 lab=tail_a}
C {lab_pin.sym} -80 1600 0 0 {name=l94 lab=vdda}
T {matched to MP1} -30 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1800 0 0 {name=MN1A l=0.3u w=6.48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1770 0 0 {name=l95 lab=load_a1}
C {lab_pin.sym} -420 1800 0 0 {name=l96 lab=load_a1}
C {lab_pin.sym} -380 1830 0 0 {name=l97 lab=vss}
C {lab_pin.sym} -380 1800 0 0 {name=l98 lab=vss}
T {diode load, short L so the mirrors settle before the pulse, 2 fingers of 3.24u as drawn} -330 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1800 0 0 {name=MN2A l=0.3u w=6.48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1770 0 0 {name=l99 lab=load_a2}
C {lab_pin.sym} -120 1800 0 0 {name=l100 lab=load_a2}
C {lab_pin.sym} -80 1830 0 0 {name=l101 lab=vss}
C {lab_pin.sym} -80 1800 0 0 {name=l102 lab=vss}
T {matched to MN1, 2 fingers of 3.24u as drawn} -30 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MN3A l=0.3u w=6.48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l103 lab=pump_a}
C {lab_pin.sym} 180 1800 0 0 {name=l104 lab=load_a1}
C {lab_pin.sym} 220 1830 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 220 1800 0 0 {name=l106 lab=vss}
T {sinks I1 from the output, 2 fingers of 3.24u as drawn} 270 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=MN4A l=0.3u w=6.48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=l107 lab=mirror_a}
C {lab_pin.sym} 480 1800 0 0 {name=l108 lab=load_a2}
C {lab_pin.sym} 520 1830 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 520 1800 0 0 {name=l110 lab=vss}
T {copies I2 to the PMOS mirror, 2 fingers of 3.24u as drawn} 570 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1400 0 0 {name=MP3A l=0.3u w=12.96u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1430 0 0 {name=l111 lab=mirror_a}
C {lab_pin.sym} 480 1400 0 0 {name=l112 lab=mirror_a}
C {lab_pin.sym} 520 1370 0 0 {name=l113 lab=vdda}
C {lab_pin.sym} 520 1400 0 0 {name=l114 lab=vdda}
T {PMOS diode, 2x W for mobility, 2 fingers of 6.48u as drawn, since the kit's Vt rises with finger width above 10u} 570 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MP4A l=0.3u w=12.96u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l115 lab=pump_a}
C {lab_pin.sym} 180 1400 0 0 {name=l116 lab=mirror_a}
C {lab_pin.sym} 220 1370 0 0 {name=l117 lab=vdda}
C {lab_pin.sym} 220 1400 0 0 {name=l118 lab=vdda}
T {sources I2 into the output, 2 fingers of 6.48u as drawn, since the kit's Vt rises with finger width above 10u} 270 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MTOA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l119 lab=pump_a}
C {lab_pin.sym} 780 1400 0 0 {name=l120 lab=pulse_a}
C {lab_pin.sym} 820 1430 0 0 {name=l121 lab=vcp}
C {lab_pin.sym} 820 1400 0 0 {name=l122 lab=vss}
T {output gate, small for low injection} 870 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1400 0 0 {name=MTOPA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1430 0 0 {name=l123 lab=vcp}
C {lab_pin.sym} 1080 1400 0 0 {name=l124 lab=pulse_a_n}
C {lab_pin.sym} 1120 1370 0 0 {name=l125 lab=pump_a}
C {lab_pin.sym} 1120 1400 0 0 {name=l126 lab=vdda}
T {2x W of MTO} 1170 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MTDA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l127 lab=pump_a}
C {lab_pin.sym} 780 1600 0 0 {name=l128 lab=pulse_a_n}
C {lab_pin.sym} 820 1630 0 0 {name=l129 lab=dump_a}
C {lab_pin.sym} 820 1600 0 0 {name=l130 lab=vss}
T {dump gate, same as MTO} 870 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1600 0 0 {name=MTDPA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1630 0 0 {name=l131 lab=dump_a}
C {lab_pin.sym} 1080 1600 0 0 {name=l132 lab=pulse_a}
C {lab_pin.sym} 1120 1570 0 0 {name=l133 lab=pump_a}
C {lab_pin.sym} 1120 1600 0 0 {name=l134 lab=vdda}
T {same as MTOP} 1170 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1800 0 0 {name=CDA model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l135 lab=dump_a}
C {lab_pin.sym} 800 1830 0 0 {name=l136 lab=vss}
T {2 pF, smooths the steered current for the dump buffer} 870 1790 0 0 0.2 0.2 {}
T {Pump B, steered into vdll during pulse_b} 1600 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MPTB l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 0 {name=l139 lab=tail_b_sw}
C {lab_pin.sym} 1580 1400 0 0 {name=l140 lab=pbias}
C {lab_pin.sym} 1620 1370 0 0 {name=l141 lab=vdda}
C {lab_pin.sym} 1620 1400 0 0 {name=l142 lab=vdda}
T {tail 25 uA, 2x MPB, 2 fingers of 2u as drawn} 1670 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1400 0 0 {name=MPEB l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1430 0 0 {name=l143 lab=tail_b}
C {lab_pin.sym} 1880 1400 0 0 {name=l144 lab=en_b_n}
C {lab_pin.sym} 1920 1370 0 0 {name=l145 lab=tail_b_sw}
C {lab_pin.sym} 1920 1400 0 0 {name=l146 lab=vdda}
T {enable switch, minimum L for headroom, 2 fingers of 2u as drawn} 1970 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MP1B l=0.35u w=16.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1630 0 0 {name=l147 lab=load_b1}
C {lab_pin.sym} 1580 1600 0 0 {name=l148 lab=hold_bp}
C {lab_pin.sym} 1620 1570 0 0 {name=l149 lab=tail_b}
C {lab_pin.sym} 1620 1600 0 0 {name=l150 lab=vdda}
T {input pair as MP1A, so the hold nodes load the tank alike in both phases} 1670 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1600 0 0 {name=MP2B l=0.35u w=16.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1630 0 0 {name=l151 lab=load_b2}
C {lab_pin.sym} 1880 1600 0 0 {name=l152 lab=hold_bn}
C {lab_pin.sym} 1920 1570 0 0 {name=l153 lab=tail_b}
C {lab_pin.sym} 1920 1600 0 0 {name=l154 lab=vdda}
T {matched to MP1} 1970 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MN1B l=0.3u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l155 lab=load_b1}
C {lab_pin.sym} 1580 1800 0 0 {name=l156 lab=load_b1}
C {lab_pin.sym} 1620 1830 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1620 1800 0 0 {name=l158 lab=vss}
T {diode load, short L so the mirrors settle before the pulse, 2 fingers of 0.6u as drawn} 1670 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1800 0 0 {name=MN2B l=0.3u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1770 0 0 {name=l159 lab=load_b2}
C {lab_pin.sym} 1880 1800 0 0 {name=l160 lab=load_b2}
C {lab_pin.sym} 1920 1830 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1920 1800 0 0 {name=l162 lab=vss}
T {matched to MN1, 2 fingers of 0.6u as drawn} 1970 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1800 0 0 {name=MN3B l=0.3u w=1.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1770 0 0 {name=l163 lab=pump_b}
C {lab_pin.sym} 2180 1800 0 0 {name=l164 lab=load_b1}
C {lab_pin.sym} 2220 1830 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 2220 1800 0 0 {name=l166 lab=vss}
T {sinks 1.5 I1, an offset that moves the SSDLL zero toward the ref 50% point, 3 fingers of 0.6u as drawn} 2270 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1800 0 0 {name=MN4B l=0.3u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1770 0 0 {name=l167 lab=mirror_b}
C {lab_pin.sym} 2480 1800 0 0 {name=l168 lab=load_b2}
C {lab_pin.sym} 2520 1830 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 2520 1800 0 0 {name=l170 lab=vss}
T {copies I2 to the PMOS mirror, 2 fingers of 0.6u as drawn} 2570 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1400 0 0 {name=MP3B l=0.3u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1430 0 0 {name=l171 lab=mirror_b}
C {lab_pin.sym} 2480 1400 0 0 {name=l172 lab=mirror_b}
C {lab_pin.sym} 2520 1370 0 0 {name=l173 lab=vdda}
C {lab_pin.sym} 2520 1400 0 0 {name=l174 lab=vdda}
T {PMOS diode, 2x W for mobility, 2 fingers of 1.2u as drawn} 2570 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1400 0 0 {name=MP4B l=0.3u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1430 0 0 {name=l175 lab=pump_b}
C {lab_pin.sym} 2180 1400 0 0 {name=l176 lab=mirror_b}
C {lab_pin.sym} 2220 1370 0 0 {name=l177 lab=vdda}
C {lab_pin.sym} 2220 1400 0 0 {name=l178 lab=vdda}
T {sources I2 into the output, 2 fingers of 1.2u as drawn} 2270 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1400 0 0 {name=MTOB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 0 {name=l179 lab=pump_b}
C {lab_pin.sym} 2780 1400 0 0 {name=l180 lab=pulse_b}
C {lab_pin.sym} 2820 1430 0 0 {name=l181 lab=vdll}
C {lab_pin.sym} 2820 1400 0 0 {name=l182 lab=vss}
T {output gate, small for low injection} 2870 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1400 0 0 {name=MTOPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 1430 0 0 {name=l183 lab=vdll}
C {lab_pin.sym} 3080 1400 0 0 {name=l184 lab=pulse_b_n}
C {lab_pin.sym} 3120 1370 0 0 {name=l185 lab=pump_b}
C {lab_pin.sym} 3120 1400 0 0 {name=l186 lab=vdda}
T {2x W of MTO} 3170 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1600 0 0 {name=MTDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 0 {name=l187 lab=pump_b}
C {lab_pin.sym} 2780 1600 0 0 {name=l188 lab=pulse_b_n}
C {lab_pin.sym} 2820 1630 0 0 {name=l189 lab=dump_b}
C {lab_pin.sym} 2820 1600 0 0 {name=l190 lab=vss}
T {dump gate, same as MTO} 2870 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1600 0 0 {name=MTDPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 1630 0 0 {name=l191 lab=dump_b}
C {lab_pin.sym} 3080 1600 0 0 {name=l192 lab=pulse_b}
C {lab_pin.sym} 3120 1570 0 0 {name=l193 lab=pump_b}
C {lab_pin.sym} 3120 1600 0 0 {name=l194 lab=vdda}
T {same as MTOP} 3170 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1800 0 0 {name=CDB model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1770 0 0 {name=l195 lab=dump_b}
C {lab_pin.sym} 2800 1830 0 0 {name=l196 lab=vss}
T {2 pF, smooths the steered current for the dump buffer} 2870 1790 0 0 0.2 0.2 {}
T {Pulse A from ref rising + 0.15 ns for a quarter of the reference period, pulse B 1 ns from ref falling + 0.15 ns} -400 2100 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} -400 2200 0 0 {name=XRA VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -460 2180 0 0 {name=l199 lab=ref}
C {lab_pin.sym} -460 2220 0 0 {name=l200 lab=vdda}
C {lab_pin.sym} -340 2200 0 0 {name=l201 lab=ref_en}
T {matches XRB's load on refb, the width servo runs with ss_en low} -330 2190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} -400 2300 0 0 {name=XSA VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -440 2300 0 0 {name=l202 lab=ref_en}
C {lab_pin.sym} -360 2300 0 0 {name=l203 lab=ref_d}
T {with XRA, 0.15 ns start guard at the fast corner, x4 for the ramp gate wiring} -330 2290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} -100 2200 0 0 {name=XNA VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -160 2180 0 0 {name=n1 lab=win}
C {lab_pin.sym} -160 2220 0 0 {name=n2 lab=ref_in}
C {lab_pin.sym} -40 2200 0 0 {name=n3 lab=pulse_a_n}
T {ref_in cuts pulse A only while the width servo settles, ss_en acts on MPEA, x2 drives XIA} -30 2190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 200 2200 0 0 {name=XIA VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 2200 0 0 {name=l207 lab=pulse_a_n}
C {lab_pin.sym} 240 2200 0 0 {name=l208 lab=pulse_a}
T {x4 drives both TG pairs and their wiring} 270 2190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} -400 2400 0 0 {name=XRB VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -460 2380 0 0 {name=l209 lab=refb}
C {lab_pin.sym} -460 2420 0 0 {name=l210 lab=dll_en}
C {lab_pin.sym} -340 2400 0 0 {name=l211 lab=refb_d}
T {matched to XRA} -330 2390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -100 2400 0 0 {name=XDB1 VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -140 2400 0 0 {name=l212 lab=refb_d}
C {lab_pin.sym} -60 2400 0 0 {name=l213 lab=refb_d1}
T {0.35 ns} -30 2390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 2400 0 0 {name=XDB2 VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 2400 0 0 {name=l214 lab=refb_d1}
C {lab_pin.sym} 240 2400 0 0 {name=l215 lab=refb_d2}
T {0.35 ns} 270 2390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 500 2400 0 0 {name=XDB3 VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 2400 0 0 {name=l216 lab=refb_d2}
C {lab_pin.sym} 540 2400 0 0 {name=l217 lab=refb_late}
T {0.35 ns, with XDB1 and XDB2 sets 1 ns} 570 2390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 2400 0 0 {name=XIL VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 2400 0 0 {name=l218 lab=refb_d}
C {lab_pin.sym} 840 2400 0 0 {name=l219 lab=refb_d_n}
T {starts pulse B} 870 2390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1100 2400 0 0 {name=XNB VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1040 2360 0 0 {name=l220 lab=refb_late}
C {lab_pin.sym} 1040 2400 0 0 {name=l221 lab=ref_in}
C {lab_pin.sym} 1040 2440 0 0 {name=l222 lab=refb_d_n}
C {lab_pin.sym} 1160 2400 0 0 {name=l223 lab=pulse_b}
T {ref_in rising cuts pulse B short when the delay cells are slow} 1170 2390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 2400 0 0 {name=XIB VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1360 2400 0 0 {name=l224 lab=pulse_b}
C {lab_pin.sym} 1440 2400 0 0 {name=l225 lab=pulse_b_n}
T {as XIA was, pulse B's wiring stays short} 1470 2390 0 0 0.2 0.2 {}
T {Pulse A width, locked to a quarter of the reference period} -400 2600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2700 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2670 0 0 {name=n4 lab=vdda}
C {lab_pin.sym} -420 2700 0 0 {name=n5 lab=ref_d}
C {lab_pin.sym} -380 2730 0 0 {name=n6 lab=ramp}
C {lab_pin.sym} -380 2700 0 0 {name=n7 lab=vdda}
T {resets the ramp in the low phase} -330 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2900 0 0 {name=MRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 2870 0 0 {name=n8 lab=ramp}
C {lab_pin.sym} -420 2900 0 0 {name=n9 lab=ref_d}
C {lab_pin.sym} -380 2930 0 0 {name=n10 lab=starve}
C {lab_pin.sym} -380 2900 0 0 {name=n11 lab=vss}
T {ramp switch, small drop at 40 uA} -330 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 3100 0 0 {name=MRS l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 3070 0 0 {name=n12 lab=starve}
C {lab_pin.sym} -420 3100 0 0 {name=n13 lab=vw}
C {lab_pin.sym} -380 3130 0 0 {name=n14 lab=vss}
C {lab_pin.sym} -380 3100 0 0 {name=n15 lab=vss}
T {starving source, vw about 0.55 V at 40 uA} -330 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 2900 0 0 {name=CR model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} -100 2870 0 0 {name=n16 lab=ramp}
C {lab_pin.sym} -100 2930 0 0 {name=n17 lab=vss}
T {46 fF ramp, 1 ns to the inverter threshold} -30 2890 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 2700 0 0 {name=XL1 VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 2700 0 0 {name=n18 lab=ramp}
C {lab_pin.sym} 240 2700 0 0 {name=n19 lab=late}
T {ramp threshold} 270 2690 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 2700 0 0 {name=XL2 VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 2700 0 0 {name=n20 lab=late}
C {lab_pin.sym} 540 2700 0 0 {name=n21 lab=late_n}
T {drives the window gate} 570 2690 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 2700 0 0 {name=XWN VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 740 2680 0 0 {name=n22 lab=ref_d}
C {lab_pin.sym} 740 2720 0 0 {name=n23 lab=late_n}
C {lab_pin.sym} 860 2700 0 0 {name=n24 lab=win_n}
T {window from ref_d to the ramp crossing} 870 2690 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 2700 0 0 {name=XWI VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1060 2700 0 0 {name=n25 lab=win_n}
C {lab_pin.sym} 1140 2700 0 0 {name=n26 lab=win}
T {window for pulse A and its replica} 1170 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3000 0 0 {name=MWU l=1u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=n27 lab=vdda}
C {lab_pin.sym} 180 3000 0 0 {name=n28 lab=pbias}
C {lab_pin.sym} 220 3030 0 0 {name=n29 lab=wsrc}
C {lab_pin.sym} 220 3000 0 0 {name=n30 lab=vdda}
T {25 uA, twice MPB in whole units} 270 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3000 0 0 {name=MWS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2970 0 0 {name=n31 lab=wsrc}
C {lab_pin.sym} 480 3000 0 0 {name=n32 lab=pulse_a_n}
C {lab_pin.sym} 520 3030 0 0 {name=n33 lab=vw}
C {lab_pin.sym} 520 3000 0 0 {name=n34 lab=vdda}
T {steered by pulse A's own gates, Ron low at slow} 570 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3200 0 0 {name=MWS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3170 0 0 {name=n35 lab=vw}
C {lab_pin.sym} 480 3200 0 0 {name=n36 lab=pulse_a}
C {lab_pin.sym} 520 3230 0 0 {name=n37 lab=wsrc}
C {lab_pin.sym} 520 3200 0 0 {name=n38 lab=vss}
T {with MWS1 a gate like MTOA and MTOPA} 570 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3000 0 0 {name=MWS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2970 0 0 {name=n39 lab=wsrc}
C {lab_pin.sym} 780 3000 0 0 {name=n40 lab=pulse_a}
C {lab_pin.sym} 820 3030 0 0 {name=n41 lab=wdump}
C {lab_pin.sym} 820 3000 0 0 {name=n42 lab=vdda}
T {outside the pulse, like MTDPA} 870 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3200 0 0 {name=MWS4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3170 0 0 {name=n43 lab=wdump}
C {lab_pin.sym} 780 3200 0 0 {name=n44 lab=pulse_a_n}
C {lab_pin.sym} 820 3230 0 0 {name=n45 lab=wsrc}
C {lab_pin.sym} 820 3200 0 0 {name=n46 lab=vss}
T {outside the pulse, like MTDA} 870 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3200 0 0 {name=MWK l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 3170 0 0 {name=n47 lab=wdump}
C {lab_pin.sym} 1080 3200 0 0 {name=n48 lab=wdump}
C {lab_pin.sym} 1120 3230 0 0 {name=n49 lab=vss}
C {lab_pin.sym} 1120 3200 0 0 {name=n50 lab=vss}
T {diode near vw, so MWU stays saturated} 1170 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3000 0 0 {name=MWD l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2970 0 0 {name=n51 lab=vw}
C {lab_pin.sym} 1080 3000 0 0 {name=n52 lab=ib_sspd}
C {lab_pin.sym} 1120 3030 0 0 {name=n53 lab=vss}
C {lab_pin.sym} 1120 3000 0 0 {name=n54 lab=vss}
T {6.25 uA always, one unit of MNB, so pulse A settles to T/4} 1170 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 3000 0 0 {name=CW model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2970 0 0 {name=n55 lab=vw}
C {lab_pin.sym} 1400 3030 0 0 {name=n56 lab=vss}
T {1 pF, 24 mV ripple, settles in about 4 cycles} 1470 2990 0 0 0.2 0.2 {}
T {dump_a buffer, follows vcp with a complementary input pair} -400 3400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 3500 0 0 {name=MB1A l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 3470 0 0 {name=n57 lab=bn_A}
C {lab_pin.sym} -420 3500 0 0 {name=n58 lab=vcp}
C {lab_pin.sym} -380 3530 0 0 {name=n59 lab=bnt_A}
C {lab_pin.sym} -380 3500 0 0 {name=n60 lab=vss}
T {input, weak inversion, works above 0.55 V, 2 fingers of 3u as drawn} -330 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 3500 0 0 {name=MB2A l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 3470 0 0 {name=n61 lab=dump_a}
C {lab_pin.sym} -120 3500 0 0 {name=n62 lab=dump_a}
C {lab_pin.sym} -80 3530 0 0 {name=n63 lab=bnt_A}
C {lab_pin.sym} -80 3500 0 0 {name=n64 lab=vss}
T {matched to MB1, unity feedback, 2 fingers of 3u as drawn} -30 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3500 0 0 {name=MB3A l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3470 0 0 {name=n65 lab=vdda}
C {lab_pin.sym} 180 3500 0 0 {name=n66 lab=bn_A}
C {lab_pin.sym} 220 3530 0 0 {name=n67 lab=bn_A}
C {lab_pin.sym} 220 3500 0 0 {name=n68 lab=vdda}
T {mirror diode} 270 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3500 0 0 {name=MB4A l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3470 0 0 {name=n69 lab=vdda}
C {lab_pin.sym} 480 3500 0 0 {name=n70 lab=bn_A}
C {lab_pin.sym} 520 3530 0 0 {name=n71 lab=dump_a}
C {lab_pin.sym} 520 3500 0 0 {name=n72 lab=vdda}
T {mirror output} 570 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3500 0 0 {name=MB5A l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3470 0 0 {name=n73 lab=bnt_A}
C {lab_pin.sym} 780 3500 0 0 {name=n74 lab=ib_sspd}
C {lab_pin.sym} 820 3530 0 0 {name=n75 lab=vss}
C {lab_pin.sym} 820 3500 0 0 {name=n76 lab=vss}
T {6.25 uA tail, 1/8 of MNB} 870 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 3700 0 0 {name=MB6A l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 3670 0 0 {name=n77 lab=bpt_A}
C {lab_pin.sym} -420 3700 0 0 {name=n78 lab=vcp}
C {lab_pin.sym} -380 3730 0 0 {name=n79 lab=bp_A}
C {lab_pin.sym} -380 3700 0 0 {name=n80 lab=vdda}
T {input, weak inversion, works below 0.65 V, 2 fingers of 6u as drawn, since the kit's Vt rises with finger width above 10u} -330 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 3700 0 0 {name=MB7A l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 3670 0 0 {name=n81 lab=bpt_A}
C {lab_pin.sym} -120 3700 0 0 {name=n82 lab=dump_a}
C {lab_pin.sym} -80 3730 0 0 {name=n83 lab=dump_a}
C {lab_pin.sym} -80 3700 0 0 {name=n84 lab=vdda}
T {matched to MB6, unity feedback, 2 fingers of 6u as drawn, since the kit's Vt rises with finger width above 10u} -30 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3700 0 0 {name=MB8A l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3670 0 0 {name=n85 lab=bp_A}
C {lab_pin.sym} 180 3700 0 0 {name=n86 lab=bp_A}
C {lab_pin.sym} 220 3730 0 0 {name=n87 lab=vss}
C {lab_pin.sym} 220 3700 0 0 {name=n88 lab=vss}
T {mirror diode} 270 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3700 0 0 {name=MB9A l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3670 0 0 {name=n89 lab=dump_a}
C {lab_pin.sym} 480 3700 0 0 {name=n90 lab=bp_A}
C {lab_pin.sym} 520 3730 0 0 {name=n91 lab=vss}
C {lab_pin.sym} 520 3700 0 0 {name=n92 lab=vss}
T {mirror output} 570 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3700 0 0 {name=MB10A l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3670 0 0 {name=n93 lab=vdda}
C {lab_pin.sym} 780 3700 0 0 {name=n94 lab=pbias}
C {lab_pin.sym} 820 3730 0 0 {name=n95 lab=bpt_A}
C {lab_pin.sym} 820 3700 0 0 {name=n96 lab=vdda}
T {6.25 uA tail, half of MPB} 870 3690 0 0 0.2 0.2 {}
T {dump_b buffer, follows vdll with a complementary input pair} 1600 3400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3500 0 0 {name=MB1B l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3470 0 0 {name=n97 lab=bn_B}
C {lab_pin.sym} 1580 3500 0 0 {name=n98 lab=vdll}
C {lab_pin.sym} 1620 3530 0 0 {name=n99 lab=bnt_B}
C {lab_pin.sym} 1620 3500 0 0 {name=n100 lab=vss}
T {input, weak inversion, works above 0.55 V, 2 fingers of 3u as drawn} 1670 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 3500 0 0 {name=MB2B l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 3470 0 0 {name=n101 lab=dump_b}
C {lab_pin.sym} 1880 3500 0 0 {name=n102 lab=dump_b}
C {lab_pin.sym} 1920 3530 0 0 {name=n103 lab=bnt_B}
C {lab_pin.sym} 1920 3500 0 0 {name=n104 lab=vss}
T {matched to MB1, unity feedback, 2 fingers of 3u as drawn} 1970 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 3500 0 0 {name=MB3B l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 3470 0 0 {name=n105 lab=vdda}
C {lab_pin.sym} 2180 3500 0 0 {name=n106 lab=bn_B}
C {lab_pin.sym} 2220 3530 0 0 {name=n107 lab=bn_B}
C {lab_pin.sym} 2220 3500 0 0 {name=n108 lab=vdda}
T {mirror diode} 2270 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 3500 0 0 {name=MB4B l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 3470 0 0 {name=n109 lab=vdda}
C {lab_pin.sym} 2480 3500 0 0 {name=n110 lab=bn_B}
C {lab_pin.sym} 2520 3530 0 0 {name=n111 lab=dump_b}
C {lab_pin.sym} 2520 3500 0 0 {name=n112 lab=vdda}
T {mirror output} 2570 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3500 0 0 {name=MB5B l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 3470 0 0 {name=n113 lab=bnt_B}
C {lab_pin.sym} 2780 3500 0 0 {name=n114 lab=ib_sspd}
C {lab_pin.sym} 2820 3530 0 0 {name=n115 lab=vss}
C {lab_pin.sym} 2820 3500 0 0 {name=n116 lab=vss}
T {6.25 uA tail, 1/8 of MNB} 2870 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3700 0 0 {name=MB6B l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3670 0 0 {name=n117 lab=bpt_B}
C {lab_pin.sym} 1580 3700 0 0 {name=n118 lab=vdll}
C {lab_pin.sym} 1620 3730 0 0 {name=n119 lab=bp_B}
C {lab_pin.sym} 1620 3700 0 0 {name=n120 lab=vdda}
T {input, weak inversion, works below 0.65 V, 2 fingers of 6u as drawn, since the kit's Vt rises with finger width above 10u} 1670 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 3700 0 0 {name=MB7B l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 3670 0 0 {name=n121 lab=bpt_B}
C {lab_pin.sym} 1880 3700 0 0 {name=n122 lab=dump_b}
C {lab_pin.sym} 1920 3730 0 0 {name=n123 lab=dump_b}
C {lab_pin.sym} 1920 3700 0 0 {name=n124 lab=vdda}
T {matched to MB6, unity feedback, 2 fingers of 6u as drawn, since the kit's Vt rises with finger width above 10u} 1970 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 3700 0 0 {name=MB8B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 3670 0 0 {name=n125 lab=bp_B}
C {lab_pin.sym} 2180 3700 0 0 {name=n126 lab=bp_B}
C {lab_pin.sym} 2220 3730 0 0 {name=n127 lab=vss}
C {lab_pin.sym} 2220 3700 0 0 {name=n128 lab=vss}
T {mirror diode} 2270 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 3700 0 0 {name=MB9B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 3670 0 0 {name=n129 lab=dump_b}
C {lab_pin.sym} 2480 3700 0 0 {name=n130 lab=bp_B}
C {lab_pin.sym} 2520 3730 0 0 {name=n131 lab=vss}
C {lab_pin.sym} 2520 3700 0 0 {name=n132 lab=vss}
T {mirror output} 2570 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3700 0 0 {name=MB10B l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 3670 0 0 {name=n133 lab=vdda}
C {lab_pin.sym} 2780 3700 0 0 {name=n134 lab=pbias}
C {lab_pin.sym} 2820 3730 0 0 {name=n135 lab=bpt_B}
C {lab_pin.sym} 2820 3700 0 0 {name=n136 lab=vdda}
T {6.25 uA tail, half of MPB} 2870 3690 0 0 0.2 0.2 {}
