v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dll_delay.sch   SSDLL delay of the reference falling edge} -200 -400 0 0 0.4 0.4 {}
C {ipin.sym} -600 60 0 0 {name=p1 lab=ref_in}
C {iopin.sym} -600 120 0 0 {name=p2 lab=vdll}
C {ipin.sym} -600 180 0 0 {name=p3 lab=dll_preset}
C {opin.sym} -600 240 0 0 {name=p4 lab=ref_dly}
C {opin.sym} -600 300 0 0 {name=p5 lab=dll_eor}
C {ipin.sym} -600 360 0 0 {name=p6 lab=ib_dll}
C {iopin.sym} -600 420 0 0 {name=p7 lab=vdda}
C {iopin.sym} -600 480 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib_dll}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_dll}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {terminates ib_dll, 50 uA} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ib_dll}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {copies ib_dll into the PMOS diode} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MB3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdda}
T {PMOS diode, 50 uA} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CB1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=pbias}
T {0.5 pF, holds pbias against floor-source kicks} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l15 lab=ramp}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=ref_in}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vss}
T {fast reset of ramp on the rising edge} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=ramp}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=ref_in}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=starve}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=vdda}
T {switch, releases ramp on the falling edge} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MS3 l=0.26u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=starve}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=vdll}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=vdda}
T {vdll starving device, 2x L for flicker, sets the low end} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MS4 l=1u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l27 lab=starve}
C {lab_pin.sym} 380 300 0 0 {name=l28 lab=pbias}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 420 300 0 0 {name=l30 lab=vdda}
T {floor current, 9/8 of MB3, bounds the longest delay} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CR1 model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l31 lab=ramp}
C {lab_pin.sym} 800 330 0 0 {name=l32 lab=vss}
T {20 fF, swamps the charge dumped from starve} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MS5 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l33 lab=ramp}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=vdll}
C {lab_pin.sym} 1220 330 0 0 {name=l35 lab=shunt}
C {lab_pin.sym} 1220 300 0 0 {name=l36 lab=vss}
T {adds CS1 as vdll rises above Vt, 2x L} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=CS1 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l37 lab=shunt}
C {lab_pin.sym} 1600 330 0 0 {name=l38 lab=vss}
T {45 fF shunt, sets the upper half of the range} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MO1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l39 lab=ref_dly}
C {lab_pin.sym} 1980 300 0 0 {name=l40 lab=ramp}
C {lab_pin.sym} 2020 330 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l42 lab=vss}
T {skewed low, trips early on the ramp and drives P1} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l43 lab=ref_dly}
C {lab_pin.sym} -20 600 0 0 {name=l44 lab=ramp}
C {lab_pin.sym} 20 570 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 20 600 0 0 {name=l46 lab=vdda}
T {weak, rising edge of ref_dly is masked} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CH model=cap_cmim w=60.5u l=60.5u m=4 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l47 lab=vdll}
C {lab_pin.sym} 400 630 0 0 {name=l48 lab=vss}
T {4x 60.5 um, 22 pF, 1 MHz SSDLL at the preset slope} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RL1 w=0.5u l=15.94u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 800 630 0 0 {name=l50 lab=vhigh}
T {8.3 kOhm, vhigh 0.95 V} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RL2 w=0.5u l=45.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l51 lab=vhigh}
C {lab_pin.sym} 1200 630 0 0 {name=l52 lab=vlow}
T {23.3 kOhm, 30 uA through the ladder} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=RL3 w=0.5u l=15.94u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l53 lab=vlow}
C {lab_pin.sym} 1600 630 0 0 {name=l54 lab=vss}
T {8.3 kOhm, vlow 0.25 V} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 600 0 0 {name=XP1 VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1960 600 0 0 {name=l55 lab=dll_preset}
C {lab_pin.sym} 2040 600 0 0 {name=l56 lab=preset_n}
T {preset complement} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l57 lab=preset_top}
C {lab_pin.sym} -20 900 0 0 {name=l58 lab=preset_n}
C {lab_pin.sym} 20 870 0 0 {name=l59 lab=vdda}
C {lab_pin.sym} 20 900 0 0 {name=l60 lab=vdda}
T {head switch, 2x W of MP2} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RP1 w=1u l=9.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l61 lab=preset_top}
C {lab_pin.sym} 400 930 0 0 {name=l62 lab=vdll}
T {2.5 kOhm, upper half of the preset divider} 440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=RP2 w=1u l=9.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=l63 lab=vdll}
C {lab_pin.sym} 800 930 0 0 {name=l64 lab=preset_bottom}
T {2.5 kOhm, 0.6 V preset in 0.1 us on 22 pF} 840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l65 lab=preset_bottom}
C {lab_pin.sym} 1180 900 0 0 {name=l66 lab=dll_preset}
C {lab_pin.sym} 1220 930 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l68 lab=vss}
T {foot switch, divider draws only during preset} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MH1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l69 lab=hmirror}
C {lab_pin.sym} 1580 900 0 0 {name=l70 lab=vdll}
C {lab_pin.sym} 1620 930 0 0 {name=l71 lab=htail}
C {lab_pin.sym} 1620 900 0 0 {name=l72 lab=vss}
T {input pair} 1640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MH2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l73 lab=hcompare}
C {lab_pin.sym} 1980 900 0 0 {name=l74 lab=vhigh}
C {lab_pin.sym} 2020 930 0 0 {name=l75 lab=htail}
C {lab_pin.sym} 2020 900 0 0 {name=l76 lab=vss}
T {input pair} 2040 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MH3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l77 lab=hmirror}
C {lab_pin.sym} -20 1200 0 0 {name=l78 lab=hmirror}
C {lab_pin.sym} 20 1170 0 0 {name=l79 lab=vdda}
C {lab_pin.sym} 20 1200 0 0 {name=l80 lab=vdda}
T {active load} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MH4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l81 lab=hcompare}
C {lab_pin.sym} 380 1200 0 0 {name=l82 lab=hmirror}
C {lab_pin.sym} 420 1170 0 0 {name=l83 lab=vdda}
C {lab_pin.sym} 420 1200 0 0 {name=l84 lab=vdda}
T {active load} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MH5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l85 lab=htail}
C {lab_pin.sym} 780 1200 0 0 {name=l86 lab=ib_dll}
C {lab_pin.sym} 820 1230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l88 lab=vss}
T {12.5 uA tail} 840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=ML1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l89 lab=lmirror}
C {lab_pin.sym} 1180 1200 0 0 {name=l90 lab=vdll}
C {lab_pin.sym} 1220 1170 0 0 {name=l91 lab=ltail}
C {lab_pin.sym} 1220 1200 0 0 {name=l92 lab=vdda}
T {input pair} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=ML2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l93 lab=lcompare}
C {lab_pin.sym} 1580 1200 0 0 {name=l94 lab=vlow}
C {lab_pin.sym} 1620 1170 0 0 {name=l95 lab=ltail}
C {lab_pin.sym} 1620 1200 0 0 {name=l96 lab=vdda}
T {input pair} 1640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=ML3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l97 lab=lmirror}
C {lab_pin.sym} 1980 1200 0 0 {name=l98 lab=lmirror}
C {lab_pin.sym} 2020 1230 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l100 lab=vss}
T {active load} 2040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=ML4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l101 lab=lcompare}
C {lab_pin.sym} -20 1500 0 0 {name=l102 lab=lmirror}
C {lab_pin.sym} 20 1530 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l104 lab=vss}
T {active load} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=ML5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l105 lab=ltail}
C {lab_pin.sym} 380 1500 0 0 {name=l106 lab=pbias}
C {lab_pin.sym} 420 1470 0 0 {name=l107 lab=vdda}
C {lab_pin.sym} 420 1500 0 0 {name=l108 lab=vdda}
T {12.5 uA tail} 440 1440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 1500 0 0 {name=XE1 VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 1500 0 0 {name=l109 lab=hcompare}
C {lab_pin.sym} 840 1500 0 0 {name=l110 lab=high_n}
T {high trip, active low} 840 1440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 1500 0 0 {name=XE2 VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 1500 0 0 {name=l111 lab=lcompare}
C {lab_pin.sym} 1240 1500 0 0 {name=l112 lab=low_trip}
T {low trip} 1240 1440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 1500 0 0 {name=XE3 VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 1500 0 0 {name=l113 lab=low_trip}
C {lab_pin.sym} 1640 1500 0 0 {name=l114 lab=low_n}
T {low trip, active low} 1640 1440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 1500 0 0 {name=XE4 VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1940 1480 0 0 {name=l115 lab=high_n}
C {lab_pin.sym} 1940 1520 0 0 {name=l116 lab=low_n}
C {lab_pin.sym} 2060 1500 0 0 {name=l117 lab=dll_eor}
T {either end tripped} 2040 1440 0 0 0.2 0.2 {}
