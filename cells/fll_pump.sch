v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fll_pump.sch   FLL pump with dead zone, enable and lock flags} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -1400 -300 0 0 {name=p1 lab=up}
C {ipin.sym} -1400 300 0 0 {name=p2 lab=dn}
C {ipin.sym} -1400 1250 0 0 {name=p3 lab=ref_in}
C {ipin.sym} -1400 0 0 0 {name=p4 lab=fll_en}
C {opin.sym} 800 0 0 0 {name=p5 lab=vcp}
C {opin.sym} 800 1250 0 0 {name=p6 lab=fll_active}
C {opin.sym} 800 1600 0 0 {name=p7 lab=phase_far}
C {iopin.sym} -200 600 0 0 {name=p8 lab=ib_fll}
C {iopin.sym} -1400 -800 0 0 {name=p9 lab=vddd}
C {iopin.sym} -1400 -700 0 0 {name=p10 lab=vdda}
C {iopin.sym} -1400 800 0 0 {name=p11 lab=vss}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} -1100 -300 0 0 {name=xuponly VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -1160 -320 0 0 {name=l1 lab=dn}
C {lab_pin.sym} -1160 -280 0 0 {name=l2 lab=up}
C {lab_pin.sym} -1040 -300 0 1 {name=l3 lab=uponly}
T {up and not dn, removes the reset overlap} -1160 -250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} -1100 300 0 0 {name=xdnonly VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -1160 280 0 0 {name=l4 lab=up}
C {lab_pin.sym} -1160 320 0 0 {name=l5 lab=dn}
C {lab_pin.sym} -1040 300 0 1 {name=l6 lab=dnonly}
T {dn and not up} -1160 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} -850 -400 0 0 {name=xupdelay VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -890 -400 0 0 {name=l7 lab=uponly}
C {lab_pin.sym} -810 -400 0 1 {name=l8 lab=updelay}
T {125 ps, with the gate and switch turn-on a dead zone of 210 ps at tt, 86 to 385 ps over the corners} -910 -350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} -850 400 0 0 {name=xdndelay VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -890 400 0 0 {name=l9 lab=dnonly}
C {lab_pin.sym} -810 400 0 1 {name=l10 lab=dndelay}
T {matched to the up delay} -910 450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} -550 -300 0 0 {name=xupgate VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -610 -340 0 0 {name=l11 lab=uponly}
C {lab_pin.sym} -610 -300 0 0 {name=l12 lab=updelay}
C {lab_pin.sym} -610 -260 0 0 {name=l13 lab=fll_en}
C {lab_pin.sym} -490 -300 0 1 {name=l14 lab=upgate_b}
T {passes only the part beyond the delay} -610 -250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} -550 300 0 0 {name=xdngate VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -610 260 0 0 {name=l15 lab=dnonly}
C {lab_pin.sym} -610 300 0 0 {name=l16 lab=dndelay}
C {lab_pin.sym} -610 340 0 0 {name=l17 lab=fll_en}
C {lab_pin.sym} -490 300 0 1 {name=l18 lab=dngate_b}
T {passes only the part beyond the delay} -610 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} -380 -300 0 0 {name=xupdrive VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -420 -300 0 0 {name=l19 lab=upgate_b}
C {lab_pin.sym} -340 -300 0 1 {name=l20 lab=upswitch_b}
T {drives the 40 um PMOS switch, active low} -440 -250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -380 300 0 0 {name=xdndrive VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -420 300 0 0 {name=l21 lab=dngate_b}
C {lab_pin.sym} -340 300 0 1 {name=l22 lab=dnswitch}
T {drives the 20 um NMOS switch} -440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 500 0 0 {name=MNbias l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 470 0 1 {name=l23 lab=ib_fll}
C {lab_pin.sym} -120 500 0 0 {name=l24 lab=ib_fll}
C {lab_pin.sym} -80 530 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -80 500 0 1 {name=l26 lab=vss}
T {ib_fll diode, unit of the 1:27 sink mirror, L 0.3 um for matching} -50 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=MNleg l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l27 lab=legdrain}
C {lab_pin.sym} 80 500 0 0 {name=l28 lab=ib_fll}
C {lab_pin.sym} 120 530 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 120 500 0 1 {name=l30 lab=vss}
T {50 uA leg for the PMOS mirror} 150 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 350 0 0 {name=MNlegen l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 320 0 1 {name=l31 lab=pbias}
C {lab_pin.sym} 80 350 0 0 {name=l32 lab=fll_en}
C {lab_pin.sym} 120 380 0 1 {name=l33 lab=legdrain}
C {lab_pin.sym} 120 350 0 1 {name=l34 lab=vss}
T {cuts the leg when disabled, drain side to keep the mirror exact} 150 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=MPbias l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -470 0 1 {name=l35 lab=pbias}
C {lab_pin.sym} 80 -500 0 0 {name=l36 lab=pbias}
C {lab_pin.sym} 120 -530 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 120 -500 0 1 {name=l38 lab=vdda}
T {PMOS diode, unit of the 1:27 source mirror} 150 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MPoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -570 0 1 {name=l39 lab=pbias}
C {lab_pin.sym} 280 -600 0 0 {name=l40 lab=fll_en}
C {lab_pin.sym} 320 -630 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 320 -600 0 1 {name=l42 lab=vdda}
T {holds the source off when disabled} 350 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MPsource l=0.3u w=8u ng=1 m=27 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -270 0 1 {name=l43 lab=psource}
C {lab_pin.sym} 480 -300 0 0 {name=l44 lab=pbias}
C {lab_pin.sym} 520 -330 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 520 -300 0 1 {name=l46 lab=vdda}
T {27 units, near 2 mA a pulse at tt and under 2.5 mA at slow, 1.3 mA at the lowest bias} 550 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MPswitch l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=l47 lab=vcp}
C {lab_pin.sym} 480 -100 0 0 {name=l48 lab=upswitch_b}
C {lab_pin.sym} 520 -130 0 1 {name=l49 lab=psource}
C {lab_pin.sym} 520 -100 0 1 {name=l50 lab=vdda}
T {eight 5 um fingers, about 60 mV drop at 1 mA} 550 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MNswitch l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l51 lab=vcp}
C {lab_pin.sym} 480 100 0 0 {name=l52 lab=dnswitch}
C {lab_pin.sym} 520 130 0 1 {name=l53 lab=nsink}
C {lab_pin.sym} 520 100 0 1 {name=l54 lab=vss}
T {four 5 um fingers, about 50 mV drop at 1 mA} 550 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MNsink l=0.3u w=4u ng=1 m=27 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l55 lab=nsink}
C {lab_pin.sym} 480 300 0 0 {name=l56 lab=ib_fll}
C {lab_pin.sym} 520 330 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l58 lab=vss}
T {27 units, matched to the source} 550 290 0 0 0.2 0.2 {}
T {flags, latched once a reference cycle} -1400 1000 0 0 0.35 0.35 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1300 1150 0 0 {name=xsample VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -1340 1150 0 0 {name=l1001 lab=ref_in}
C {lab_pin.sym} -1260 1150 0 1 {name=l1002 lab=sample}
T {flags move on the ref_in falling edge, half a cycle from clk_ctrl} -1360 1220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} -1000 1150 0 0 {name=xactivegate VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -1080 1090 0 0 {name=l1003 lab=upflagonly}
C {lab_pin.sym} -1080 1130 0 0 {name=l1004 lab=upflagdelay}
C {lab_pin.sym} -1080 1170 0 0 {name=l1005 lab=dnflagonly}
C {lab_pin.sym} -1080 1210 0 0 {name=l1006 lab=dnflagdelay}
C {lab_pin.sym} -920 1150 0 1 {name=l1007 lab=active_b}
T {overlap of the pump gates, set just beyond the pump's dead zone} -1060 1220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -650 1150 0 0 {name=xactivecatch VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -740 1130 0 0 {name=l1008 lab=sample}
C {lab_pin.sym} -740 1150 0 0 {name=l1009 lab=vddd}
C {lab_pin.sym} -740 1170 0 0 {name=l1010 lab=active_b}
C {lab_pin.sym} -560 1130 0 1 {name=l1011 lab=activequiet}
C {lab_pin.sym} -560 1150 0 1 {name=l1012 lab=activecatch_b}
T {cleared by a pulse, set again at every sample} -710 1220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -300 1150 0 0 {name=xactiveout VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -390 1130 0 0 {name=l1013 lab=sample}
C {lab_pin.sym} -390 1150 0 0 {name=l1014 lab=activequiet}
C {lab_pin.sym} -390 1170 0 0 {name=l1015 lab=vddd}
C {lab_pin.sym} -210 1130 0 1 {name=l1016 lab=activeout_q}
C {lab_pin.sym} -210 1150 0 1 {name=l1017 lab=activeflag}
T {holds the cycle's result for a whole cycle} -360 1220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 1150 0 0 {name=xactivedrive VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1150 0 0 {name=l1018 lab=activeflag}
C {lab_pin.sym} 40 1150 0 1 {name=l1019 lab=fll_active}
T {drives the wire to the logic} -60 1220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} -1300 1500 0 0 {name=xeither VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -1360 1480 0 0 {name=l1020 lab=upflagonly}
C {lab_pin.sym} -1360 1520 0 0 {name=l1021 lab=dnflagonly}
C {lab_pin.sym} -1240 1500 0 1 {name=l1022 lab=either}
T {exclusive part of either output} -1360 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 1450 0 0 {name=MPramp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 1420 0 1 {name=l1023 lab=vdda}
C {lab_pin.sym} -1020 1450 0 0 {name=l1024 lab=either}
C {lab_pin.sym} -980 1480 0 1 {name=l1025 lab=ramp}
C {lab_pin.sym} -980 1450 0 1 {name=l1026 lab=vdda}
T {precharges the ramp between pulses} -1060 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 1550 0 0 {name=MNrampswitch l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 1520 0 1 {name=l1027 lab=ramp}
C {lab_pin.sym} -1020 1550 0 0 {name=l1028 lab=either}
C {lab_pin.sym} -980 1580 0 1 {name=l1029 lab=rampsink}
C {lab_pin.sym} -980 1550 0 1 {name=l1030 lab=vss}
T {small switch, little charge shared with the ramp} -1060 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 1700 0 0 {name=MNrampsink l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 1670 0 1 {name=l1031 lab=rampsink}
C {lab_pin.sym} -1020 1700 0 0 {name=l1032 lab=rampbias}
C {lab_pin.sym} -980 1730 0 1 {name=l1033 lab=vss}
C {lab_pin.sym} -980 1700 0 1 {name=l1034 lab=vss}
T {1:1 with the ib_fll diode, so the delay follows the cap over the bias} -1060 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 1500 0 0 {name=Cramp model=cap_cmim w=5.6u l=5.6u m=1 spiceprefix=X}
C {lab_pin.sym} -800 1470 0 0 {name=l1035 lab=ramp}
C {lab_pin.sym} -800 1530 0 0 {name=l1036 lab=vss}
T {47 fF, trips the inverter about 1 ns into a pulse at tt, under 1.5 ns at the lowest bias} -860 1570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -600 1500 0 0 {name=xfardetect VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -640 1500 0 0 {name=l1037 lab=ramp}
C {lab_pin.sym} -560 1500 0 1 {name=l1038 lab=far}
T {trips near mid-supply} -660 1570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -400 1500 0 0 {name=xfargate VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -460 1480 0 0 {name=l1039 lab=either}
C {lab_pin.sym} -460 1520 0 0 {name=l1040 lab=far}
C {lab_pin.sym} -340 1500 0 1 {name=l1041 lab=far_b}
T {ends the clear with the pulse} -460 1570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -100 1500 0 0 {name=xfarcatch VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -190 1480 0 0 {name=l1042 lab=sample}
C {lab_pin.sym} -190 1500 0 0 {name=l1043 lab=vddd}
C {lab_pin.sym} -190 1520 0 0 {name=l1044 lab=far_b}
C {lab_pin.sym} -10 1480 0 1 {name=l1045 lab=farquiet}
C {lab_pin.sym} -10 1500 0 1 {name=l1046 lab=farcatch_b}
T {cleared by a pulse, set again at every sample} -160 1570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 250 1500 0 0 {name=xfarout VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 1480 0 0 {name=l1047 lab=sample}
C {lab_pin.sym} 160 1500 0 0 {name=l1048 lab=farquiet}
C {lab_pin.sym} 160 1520 0 0 {name=l1049 lab=vddd}
C {lab_pin.sym} 340 1480 0 1 {name=l1050 lab=farout_q}
C {lab_pin.sym} 340 1500 0 1 {name=l1051 lab=farflag}
T {holds the cycle's result for a whole cycle} 190 1570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 550 1500 0 0 {name=xfardrive VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 510 1500 0 0 {name=l1052 lab=farflag}
C {lab_pin.sym} 590 1500 0 1 {name=l1053 lab=phase_far}
T {drives the wire to the logic} 490 1570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -1100 850 0 0 {name=xdnflagdelay VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -1140 850 0 0 {name=l2003 lab=dnflagdelay0}
C {lab_pin.sym} -1060 850 0 1 {name=l2004 lab=dnflagdelay}
T {the sink switch gives its first 10 fC later than the source} -1160 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -700 1750 0 0 {name=Rrampbias w=0.5e-6 l=33.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 1720 0 1 {name=l3001 lab=ib_fll}
C {lab_pin.sym} -700 1780 0 1 {name=l3002 lab=rampbias}
T {100 kOhm, keeps the pump's switching kicks on ib_fll off the ramp} -760 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 1750 0 0 {name=Crampbias model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} -500 1720 0 1 {name=l3003 lab=rampbias}
C {lab_pin.sym} -500 1780 0 1 {name=l3004 lab=vss}
T {0.5 pF, 50 ns with the resistor} -560 1820 0 0 0.2 0.2 {}
T {flag copies of the exclusive gates, so the pump's nets keep their own load} -1400 520 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} -1300 600 0 0 {name=xupflagonly VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -1360 580 0 0 {name=l4001 lab=dn}
C {lab_pin.sym} -1360 620 0 0 {name=l4002 lab=up}
C {lab_pin.sym} -1240 600 0 1 {name=l4003 lab=upflagonly}
T {copy of xuponly} -1360 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} -1050 600 0 0 {name=xupflagdelay0 VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -1090 600 0 0 {name=l4004 lab=upflagonly}
C {lab_pin.sym} -1010 600 0 1 {name=l4005 lab=upflagdelay}
T {copy of xupdelay} -1110 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} -1300 700 0 0 {name=xdnflagonly VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -1360 680 0 0 {name=l4006 lab=up}
C {lab_pin.sym} -1360 720 0 0 {name=l4007 lab=dn}
C {lab_pin.sym} -1240 700 0 1 {name=l4008 lab=dnflagonly}
T {copy of xdnonly} -1360 770 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} -1050 700 0 0 {name=xdnflagdelay0 VDD=vdda VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -1090 700 0 0 {name=l4009 lab=dnflagonly}
C {lab_pin.sym} -1010 700 0 1 {name=l4010 lab=dnflagdelay0}
T {copy of xdndelay} -1110 770 0 0 0.2 0.2 {}
