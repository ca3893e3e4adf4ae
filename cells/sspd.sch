v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sspd.sch   sampler pair, pulsers and steering pumps} -500 -1600 0 0 0.5 0.5 {}
C {ipin.sym} -500 500 0 0 {name=p1 lab=tankp}
C {ipin.sym} -500 540 0 0 {name=p2 lab=tankn}
C {ipin.sym} -500 600 0 0 {name=p3 lab=ref}
C {ipin.sym} -500 640 0 0 {name=p4 lab=refb}
C {ipin.sym} -500 680 0 0 {name=p5 lab=ref_in}
C {ipin.sym} -500 720 0 0 {name=p6 lab=ss_en}
C {ipin.sym} -500 760 0 0 {name=p7 lab=dll_en}
C {opin.sym} 5460 -480 0 0 {name=p8 lab=vcp}
C {opin.sym} 5460 920 0 0 {name=p9 lab=vdll}
C {ipin.sym} -500 800 0 0 {name=p10 lab=ib_sspd}
C {iopin.sym} 1500 -1500 0 0 {name=p11 lab=vdda}
C {iopin.sym} 1500 2050 0 0 {name=p12 lab=vss}
N -500 500 -300 500 {}
N -500 540 -250 540 {}
N -300 -390 -300 1310 {}
N -250 -90 -250 1010 {}
T {Bias and sampler common mode} 0 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 620 0 1 {name=MNB l=1u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 620 0 0 {name=MNM l=1u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 200 480 200 590 {}
C {lab_pin.sym} 200 480 0 0 {name=lb1 lab=ib_sspd}
N 240 620 360 620 {}
N 260 620 260 560 {}
N 260 560 200 560 {}
N 200 650 400 650 {}
C {lab_pin.sym} 200 650 0 0 {name=lb2 lab=vss}
N 200 620 200 650 {}
N 400 620 400 650 {}
T {diode for ib_sspd, 8 units of 0.5u so every copy is whole units} 40 680 0 0 0.2 0.2 {}
T {2 units of MNB, 12.5 uA into MPB} 340 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 460 0 0 {name=MPB l=1u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 430 0 1 {name=lb5 lab=vdda}
N 400 460 400 430 {}
N 400 490 400 590 {}
N 360 460 340 460 {}
N 340 460 340 530 {}
N 340 530 400 530 {}
N 400 560 480 560 {}
C {lab_pin.sym} 480 560 0 1 {name=lb7 lab=pbias}
T {PMOS diode, 2 units of 1u} 440 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 480 0 0 {name=RVT w=0.5u l=40.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 450 0 0 {name=lb8 lab=vdda}
C {sg13g2_pr/rhigh.sym} 700 600 0 0 {name=RVB w=0.5u l=13.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 700 510 700 570 {}
N 700 540 950 540 {}
N 850 540 850 570 {}
C {lab_pin.sym} 950 540 0 1 {name=lb9 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 850 600 0 0 {name=CVCM model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
N 700 630 850 630 {}
C {lab_pin.sym} 700 630 0 0 {name=lb10 lab=vss}
T {120k, vcm about vdda/4 at 7.5 uA} 720 450 0 0 0.2 0.2 {}
T {40k, lower leg of vcm divider} 560 660 0 0 0.2 0.2 {}
T {0.94 pF, holds vcm against sampler kicks} 870 600 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 620 0 0 {name=XENB VDD=vdda VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1260 620 0 0 {name=lb13 lab=dll_en}
C {lab_pin.sym} 1340 620 0 1 {name=lb14 lab=en_b_n}
T {pump B enable, active low} 1260 660 0 0 0.2 0.2 {}
T {pump A tail bias} 2000 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -500 0 0 {name=MPTR l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -530 0 1 {name=ltb1 lab=vdda}
N 2120 -500 2120 -530 {}
N 2080 -500 2060 -500 {}
N 2060 -500 2060 -440 {}
N 2060 -440 2120 -440 {}
N 2120 -470 2120 -440 {}
N 2120 -440 2120 -420 {}
T {tail unit, one finger of MPTA} 1900 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -390 0 0 {name=MNT l=1u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 2080 -390 2040 -390 {}
C {lab_pin.sym} 2040 -390 0 0 {name=ltb2 lab=ib_sspd}
N 2120 -390 2120 -360 {}
C {lab_pin.sym} 2120 -360 0 1 {name=ltb3 lab=vss}
T {12.5 uA, two units of MNB, sets the tail} 2150 -380 0 0 0.2 0.2 {}
N 2120 -440 2280 -440 {}
C {lab_wire.sym} 2200 -440 0 0 {name=ltb4 lab=pbias_a}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -500 0 0 {name=MPEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -530 0 1 {name=ltb5 lab=vdda}
N 2280 -500 2280 -530 {}
N 2240 -500 2200 -500 {}
C {lab_pin.sym} 2200 -500 0 0 {name=ltb6 lab=ss_en}
N 2280 -470 2280 -440 {}
T {pump A off: the tail gate goes to vdda with ss_en low} 2320 -500 0 0 0.2 0.2 {}
T {Pump A sinks gm x (hold_ap - hold_an) from vcp, so the loop locks on a rising crossing of tankp - tankn} 1700 470 0 0 0.3 0.3 {}
T {Pump B sources gm x (hold_bp - hold_bn) into vdll, so the ref falling edge locks on a falling crossing} 1700 510 0 0 0.3 0.3 {}
T {Sampler A, tracks while refb is high} 0 -450 0 0 0.3 0.3 {}
N -300 -390 100 -390 {}
C {sg13g2_pr/cap_cmim.sym} 100 -360 0 0 {name=CCAP model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
T {ac coupling, sets the 0.25 V/rad slope with CH} 0 -420 0 0 0.2 0.2 {}
N 100 -330 580 -330 {}
C {lab_wire.sym} 170 -330 0 0 {name=lwa1 lab=xap}
C {sg13g2_pr/rppd.sym} 250 -300 0 0 {name=RBAP w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -270 0 0 {name=la1 lab=vcm}
T {3k, memory tau 0.5 ns within track} 150 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -300 0 0 {name=MSAP l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 -300 500 -300 {}
C {lab_pin.sym} 500 -300 0 0 {name=la2 lab=refb}
C {lab_pin.sym} 580 -300 0 1 {name=la3 lab=vss}
T {switch, Ron about 130 Ohm, 8 ps with CH} 480 -370 0 0 0.2 0.2 {}
N 580 -270 1100 -270 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -240 0 0 {name=MDAP l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 760 -240 730 -240 {}
C {lab_pin.sym} 730 -240 0 0 {name=la4 lab=ref}
C {lab_pin.sym} 800 -240 0 1 {name=la5 lab=vss}
N 800 -210 880 -210 {}
N 880 -210 880 -270 {}
T {half-size dummy, cancels the switch charge} 700 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -240 0 0 {name=CHAP model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -210 0 0 {name=la6 lab=vss}
T {60 fF hold, kT/C 0.26 mV} 960 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -270 0 1 {name=la7 lab=hold_ap}
N -250 -90 100 -90 {}
C {sg13g2_pr/cap_cmim.sym} 100 -60 0 0 {name=CCAN model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
T {ac coupling, sets the 0.25 V/rad slope with CH} 0 -120 0 0 0.2 0.2 {}
N 100 -30 580 -30 {}
C {lab_wire.sym} 170 -30 0 0 {name=lwa2 lab=xan}
C {sg13g2_pr/rppd.sym} 250 0 0 0 {name=RBAN w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 30 0 0 {name=la8 lab=vcm}
T {3k, memory tau 0.5 ns within track} 150 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MSAN l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 0 500 0 {}
C {lab_pin.sym} 500 0 0 0 {name=la9 lab=refb}
C {lab_pin.sym} 580 0 0 1 {name=la10 lab=vss}
T {switch, Ron about 130 Ohm, 8 ps with CH} 480 -70 0 0 0.2 0.2 {}
N 580 30 1100 30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 60 0 0 {name=MDAN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 760 60 730 60 {}
C {lab_pin.sym} 730 60 0 0 {name=la11 lab=ref}
C {lab_pin.sym} 800 60 0 1 {name=la12 lab=vss}
N 800 90 880 90 {}
N 880 90 880 30 {}
T {half-size dummy, cancels the switch charge} 700 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 60 0 0 {name=CHAN model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 90 0 0 {name=la13 lab=vss}
T {60 fF hold, kT/C 0.26 mV} 960 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 30 0 1 {name=la14 lab=hold_an}
T {Pump A, steered into vcp during pulse_a} 1400 -450 0 0 0.3 0.3 {}
N 1400 -330 2400 -330 {}
C {lab_pin.sym} 1400 -330 0 0 {name=lpa1 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -300 0 1 {name=MP3A l=0.3u w=12.96u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1400 -300 1400 -330 {}
T {PMOS diode, 2x W for mobility, 2 fingers of 6.48u as drawn, since the kit's Vt rises with finger width above 10u} 1200 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -300 0 0 {name=MP4A l=0.3u w=12.96u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2400 -300 2400 -330 {}
T {sources I2 into the output, 2 fingers of 6.48u as drawn, since the kit's Vt rises with finger width above 10u} 1700 -360 0 0 0.2 0.2 {}
N 1440 -300 2360 -300 {}
N 1460 -300 1460 -240 {}
N 1460 -240 1400 -240 {}
N 1400 -270 1400 130 {}
C {lab_wire.sym} 1400 -100 0 0 {name=lwpa1 lab=mirror_a}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -180 0 0 {name=MPTA l=0.5u w=58.5u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -210 0 1 {name=lpa4 lab=vdda}
N 1700 -180 1700 -210 {}
N 1660 -180 1620 -180 {}
C {lab_pin.sym} 1620 -180 0 0 {name=lpa6 lab=pbias_a}
T {tail, 13 units of MPTR, Vdsat about 0.2 V, 13 fingers of 4.5u as drawn} 1740 -200 0 0 0.2 0.2 {}
N 1700 -150 1700 -10 {}
N 1600 -10 1800 -10 {}
C {lab_wire.sym} 1650 -10 0 0 {name=lwpa3 lab=tail_a}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 20 0 0 {name=MP2A l=0.35u w=16.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1560 20 1520 20 {}
C {lab_pin.sym} 1520 20 0 0 {name=lpa9 lab=hold_ap}
C {lab_pin.sym} 1600 20 0 1 {name=lpa10 lab=vdda}
T {matched to MP1} 1480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 20 0 1 {name=MP1A l=0.35u w=16.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1840 20 1880 20 {}
C {lab_pin.sym} 1880 20 0 1 {name=lpa11 lab=hold_an}
C {lab_pin.sym} 1800 20 0 0 {name=lpa12 lab=vdda}
T {input pair, W scaled with the tail so gm follows its current, kept small for the hold node} 1840 40 0 0 0.2 0.2 {}
N 1600 50 1600 130 {}
C {lab_wire.sym} 1600 70 0 0 {name=lwpa4 lab=load_a2}
N 1800 50 1800 130 {}
C {lab_wire.sym} 1800 70 0 0 {name=lwpa5 lab=load_a1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 160 0 1 {name=MN4A l=0.3u w=6.48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1400 160 1400 190 {}
T {copies I2 to the PMOS mirror, 2 fingers of 3.24u as drawn} 1200 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 160 0 0 {name=MN2A l=0.3u w=6.48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1600 160 1600 190 {}
T {matched to MN1, 2 fingers of 3.24u as drawn} 1450 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 160 0 1 {name=MN1A l=0.3u w=6.48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1800 160 1800 190 {}
T {diode load, short L so the mirrors settle before the pulse, 2 fingers of 3.24u as drawn} 1700 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 160 0 0 {name=MN3A l=0.3u w=6.48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2400 160 2400 190 {}
T {sinks I1 from the output, 2 fingers of 3.24u as drawn} 1850 250 0 0 0.2 0.2 {}
N 1440 160 1560 160 {}
N 1500 160 1500 90 {}
N 1500 90 1600 90 {}
N 1840 160 2360 160 {}
N 1900 160 1900 90 {}
N 1900 90 1800 90 {}
N 1400 190 2400 190 {}
C {lab_pin.sym} 1400 190 0 0 {name=lpa17 lab=vss}
N 2400 -270 2400 130 {}
C {lab_wire.sym} 2400 -200 0 0 {name=lwpa6 lab=pump_a}
N 2400 -100 2500 -100 {}
N 2500 -230 2500 30 {}
N 2500 -230 2860 -230 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -200 0 0 {name=MTOA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2660 -200 2620 -200 {}
C {lab_pin.sym} 2620 -200 0 0 {name=lpa18 lab=pulse_a}
C {lab_pin.sym} 2700 -200 0 1 {name=lpa19 lab=vss}
T {output gate, small for low injection} 2560 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -200 0 1 {name=MTOPA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2900 -200 2940 -200 {}
C {lab_pin.sym} 2940 -200 0 1 {name=lpa20 lab=pulse_a_n}
C {lab_pin.sym} 2860 -200 0 0 {name=lpa21 lab=vdda}
T {2x W of MTO} 2900 -250 0 0 0.2 0.2 {}
N 2700 -170 3060 -170 {}
N 3060 -170 3060 -480 {}
N 3060 -480 5460 -480 {}
N 2500 30 2860 30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 60 0 0 {name=MTDA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2660 60 2620 60 {}
C {lab_pin.sym} 2620 60 0 0 {name=lpa22 lab=pulse_a_n}
C {lab_pin.sym} 2700 60 0 1 {name=lpa23 lab=vss}
T {dump gate, same as MTO} 2560 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 60 0 1 {name=MTDPA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2900 60 2940 60 {}
C {lab_pin.sym} 2940 60 0 1 {name=lpa24 lab=pulse_a}
C {lab_pin.sym} 2860 60 0 0 {name=lpa25 lab=vdda}
T {same as MTOP} 2900 10 0 0 0.2 0.2 {}
N 2700 90 4760 90 {}
C {sg13g2_pr/cap_cmim.sym} 3160 120 0 0 {name=CDA model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3160 150 0 0 {name=lpa26 lab=vss}
T {2 pF, smooths the steered current for the dump buffer} 3100 190 0 0 0.2 0.2 {}
C {lab_wire.sym} 3360 90 0 0 {name=lwpa7 lab=dump_a}
T {dump_a buffer, follows vcp with a complementary input pair} 3310 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 -330 0 1 {name=MB3A l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3360 -330 3360 -360 {}
T {mirror diode} 3300 -385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 -330 0 0 {name=MB4A l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3560 -330 3560 -360 {}
T {mirror output} 3520 -385 0 0 0.2 0.2 {}
N 3360 -360 3560 -360 {}
C {lab_pin.sym} 3360 -360 0 0 {name=lba3 lab=vdda}
N 3400 -330 3520 -330 {}
N 3420 -330 3420 -270 {}
N 3420 -270 3360 -270 {}
N 3360 -300 3360 -230 {}
C {lab_wire.sym} 3360 -245 0 0 {name=lwba1 lab=bn_A}
N 3560 -300 3560 -230 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 -200 0 0 {name=MB1A l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3360 -200 0 1 {name=lba4 lab=vss}
N 3320 -200 3280 -200 {}
N 3280 -200 3280 -480 {}
T {input, weak inversion, works above 0.55 V, 2 fingers of 3u as drawn} 3680 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 -200 0 1 {name=MB2A l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3560 -200 0 0 {name=lba5 lab=vss}
T {matched to MB1, unity feedback, 2 fingers of 3u as drawn} 3680 -200 0 0 0.2 0.2 {}
N 3560 -270 3660 -270 {}
N 3600 -200 3620 -200 {}
N 3620 -200 3620 -270 {}
N 3660 -270 3660 90 {}
N 3360 -170 3560 -170 {}
C {lab_wire.sym} 3410 -170 0 0 {name=lwba2 lab=bnt_A}
N 3460 -170 3460 -140 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 -110 0 0 {name=MB5A l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3420 -110 3380 -110 {}
C {lab_pin.sym} 3380 -110 0 0 {name=lba6 lab=ib_sspd}
C {lab_pin.sym} 3460 -80 0 0 {name=lba7 lab=vss}
N 3460 -110 3460 -80 {}
T {6.25 uA tail, 1/8 of MNB} 3490 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4540 -330 0 0 {name=MB10A l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4560 -360 0 1 {name=lba9 lab=vdda}
N 4560 -330 4560 -360 {}
N 4520 -330 4480 -330 {}
C {lab_pin.sym} 4480 -330 0 0 {name=lba11 lab=pbias}
T {6.25 uA tail, half of MPB} 4600 -350 0 0 0.2 0.2 {}
N 4560 -300 4560 -260 {}
N 4460 -260 4660 -260 {}
C {lab_wire.sym} 4610 -260 0 0 {name=lwba3 lab=bpt_A}
C {sg13g2_pr/sg13_lv_pmos.sym} 4440 -230 0 0 {name=MB6A l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4460 -230 0 1 {name=lba12 lab=vdda}
N 4420 -230 4380 -230 {}
N 4380 -230 4380 -480 {}
T {input, weak inversion, works below 0.65 V, 2 fingers of 6u as drawn, since the kit's Vt rises with finger width above 10u} 4780 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4680 -230 0 1 {name=MB7A l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4660 -230 0 0 {name=lba13 lab=vdda}
T {matched to MB6, unity feedback, 2 fingers of 6u as drawn, since the kit's Vt rises with finger width above 10u} 4780 -200 0 0 0.2 0.2 {}
N 4460 -200 4460 -130 {}
C {lab_wire.sym} 4460 -185 0 0 {name=lwba4 lab=bp_A}
N 4660 -200 4660 -130 {}
N 4700 -230 4720 -230 {}
N 4720 -230 4720 -160 {}
N 4660 -160 4760 -160 {}
N 4760 -160 4760 90 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 -100 0 1 {name=MB8A l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4460 -100 4460 -70 {}
T {mirror diode} 4360 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 -100 0 0 {name=MB9A l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4660 -100 4660 -70 {}
T {mirror output} 4620 -50 0 0 0.2 0.2 {}
N 4500 -100 4620 -100 {}
N 4520 -100 4520 -160 {}
N 4520 -160 4460 -160 {}
N 4460 -70 4660 -70 {}
C {lab_pin.sym} 4460 -70 0 0 {name=lba16 lab=vss}
T {Pulse A from ref rising + 0.15 ns to the ramp crossing, pulse B 1 ns from ref falling + 0.15 ns} 0 -1320 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 100 -1000 0 0 {name=XRA VDD=vdda VSS=vss prefix=sg13g2_}
N 40 -1020 0 -1020 {}
C {lab_pin.sym} 0 -1020 0 0 {name=lpl1 lab=ref}
N 40 -980 0 -980 {}
C {lab_pin.sym} 0 -980 0 0 {name=lpl2 lab=vdda}
T {matches XRB's load on refb, the width servo runs with ss_en low} 0 -1090 0 0 0.2 0.2 {}
N 160 -1000 260 -1000 {}
C {lab_wire.sym} 210 -1000 0 0 {name=lwpl1 lab=ref_en}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 300 -1000 0 0 {name=XSA VDD=vdda VSS=vss prefix=sg13g2_}
T {with XRA, 0.15 ns start guard at the fast corner, x4 for the ramp gate wiring} 60 -940 0 0 0.2 0.2 {}
N 340 -1000 440 -1000 {}
C {lab_wire.sym} 390 -1000 0 0 {name=lwpl2 lab=ref_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -1080 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -1110 0 1 {name=lpl3 lab=vdda}
N 500 -1080 500 -1110 {}
T {resets the ramp in the low phase} 540 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -960 0 0 {name=MRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -960 0 1 {name=lpl5 lab=vss}
T {ramp switch, small drop at 40 uA} 260 -905 0 0 0.2 0.2 {}
N 500 -1050 500 -990 {}
N 460 -1080 440 -1080 {}
N 440 -1080 440 -960 {}
N 440 -960 460 -960 {}
N 440 -1180 440 -1080 {}
N 440 -1180 1360 -1180 {}
N 1360 -1180 1360 -1000 {}
N 1360 -1000 1380 -1000 {}
N 900 -1000 1000 -1000 {}
N 1000 -1000 1000 -960 {}
N 1000 -960 1380 -960 {}
C {lab_wire.sym} 1200 -960 0 0 {name=lwpl8 lab=win}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -860 0 0 {name=MRS l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 -930 500 -890 {}
C {lab_wire.sym} 500 -910 0 0 {name=lwpl3 lab=starve}
N 460 -860 420 -860 {}
C {lab_pin.sym} 420 -860 0 0 {name=lpl6 lab=vw}
C {lab_pin.sym} 500 -830 0 1 {name=lpl7 lab=vss}
N 500 -860 500 -830 {}
T {starving source, vw about 0.55 V at 40 uA} 540 -870 0 0 0.2 0.2 {}
N 500 -1020 640 -1020 {}
C {lab_wire.sym} 540 -1020 0 0 {name=lwpl4 lab=ramp}
C {sg13g2_pr/cap_cmim.sym} 600 -990 0 0 {name=CR model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -960 0 1 {name=lpl9 lab=vss}
T {46 fF ramp, 1 ns to the inverter threshold} 600 -940 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 680 -1020 0 0 {name=XL1 VDD=vdda VSS=vss prefix=sg13g2_}
T {ramp threshold} 650 -1070 0 0 0.2 0.2 {}
N 720 -1020 780 -1020 {}
C {lab_wire.sym} 750 -1020 0 0 {name=lwpl5 lab=late}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 840 -1000 0 0 {name=XL2 VDD=vdda VSS=vss prefix=sg13g2_}
N 780 -980 760 -980 {}
C {lab_pin.sym} 760 -980 0 0 {name=lpl13 lab=ref_in}
T {window ends on the ramp, ref_in only guards it} 720 -1090 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1440 -980 0 0 {name=XNA VDD=vdda VSS=vss prefix=sg13g2_}
T {ref_d on the fast input, x2 drives XIA} 1380 -1050 0 0 0.2 0.2 {}
N 1500 -980 1600 -980 {}
C {lab_wire.sym} 1550 -980 0 0 {name=lwpl9 lab=pulse_a_n}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1640 -980 0 0 {name=XIA VDD=vdda VSS=vss prefix=sg13g2_}
T {x4 drives both TG pairs and their wiring} 1600 -930 0 0 0.2 0.2 {}
N 1680 -980 1800 -980 {}
C {lab_pin.sym} 1800 -980 0 1 {name=lpl11 lab=pulse_a}
T {Pulse A width, servo charge locked to a sixth of the reference period} 700 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -820 0 0 {name=MWU l=1u w=1u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -850 0 1 {name=lpl12 lab=vdda}
N 1300 -820 1300 -850 {}
N 1260 -820 1230 -820 {}
C {lab_pin.sym} 1230 -820 0 0 {name=lpl14 lab=pbias}
T {37.5 uA, three times MPB in whole units} 1380 -830 0 0 0.2 0.2 {}
N 1300 -790 1300 -730 {}
N 1000 -730 1640 -730 {}
C {lab_wire.sym} 1350 -730 0 0 {name=lwpl10 lab=wsrc}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -700 0 0 {name=MWS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 960 -700 930 -700 {}
C {lab_pin.sym} 930 -700 0 0 {name=lpl15 lab=pulse_a_n}
C {lab_pin.sym} 1000 -700 0 1 {name=lpl16 lab=vdda}
T {steered by pulse A's own gates, Ron low at slow} 860 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -700 2 0 {name=MWS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 -700 1210 -700 {}
C {lab_pin.sym} 1210 -700 0 1 {name=lpl17 lab=pulse_a}
C {lab_pin.sym} 1140 -700 0 0 {name=lpl18 lab=vss}
T {with MWS1 a gate like MTOA and MTOPA} 1060 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -700 0 0 {name=MWS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 -700 1430 -700 {}
C {lab_pin.sym} 1430 -700 0 0 {name=lpl19 lab=pulse_a}
C {lab_pin.sym} 1500 -700 0 1 {name=lpl20 lab=vdda}
T {outside the pulse, like MTDPA} 1440 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -700 2 0 {name=MWS4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1680 -700 1710 -700 {}
C {lab_pin.sym} 1710 -700 0 1 {name=lpl21 lab=pulse_a_n}
C {lab_pin.sym} 1640 -700 0 0 {name=lpl22 lab=vss}
T {outside the pulse, like MTDA} 1560 -630 0 0 0.2 0.2 {}
N 700 -670 1140 -670 {}
C {lab_wire.sym} 750 -670 0 0 {name=lwpl11 lab=vw}
C {sg13g2_pr/cap_cmim.sym} 700 -640 0 0 {name=CW model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -610 0 0 {name=lpl23 lab=vss}
T {1 pF, 24 mV ripple, settles in about 4 cycles} 480 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -610 0 0 {name=MWD l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 900 -670 900 -640 {}
N 860 -610 820 -610 {}
C {lab_pin.sym} 820 -610 0 0 {name=lpl24 lab=ib_sspd}
C {lab_pin.sym} 900 -580 0 1 {name=lpl25 lab=vss}
N 900 -610 900 -580 {}
T {6.25 uA always, one unit of MNB, so the servo settles at T/6} 760 -545 0 0 0.2 0.2 {}
N 1500 -670 1780 -670 {}
C {lab_wire.sym} 1710 -670 0 0 {name=lwpl12 lab=wdump}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -610 0 0 {name=MWK l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1780 -670 1780 -640 {}
N 1740 -610 1720 -610 {}
N 1720 -610 1720 -650 {}
N 1720 -650 1780 -650 {}
C {lab_pin.sym} 1780 -580 0 1 {name=lpl27 lab=vss}
N 1780 -610 1780 -580 {}
T {diode near vw, so MWU stays saturated} 1860 -620 0 0 0.2 0.2 {}
T {Pulse B} 0 1720 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 100 1800 0 0 {name=XRB VDD=vdda VSS=vss prefix=sg13g2_}
N 40 1780 0 1780 {}
C {lab_pin.sym} 0 1780 0 0 {name=lpm1 lab=refb}
N 40 1820 0 1820 {}
C {lab_pin.sym} 0 1820 0 0 {name=lpm2 lab=dll_en}
T {matched to XRA} 60 1850 0 0 0.2 0.2 {}
N 160 1800 260 1800 {}
C {lab_wire.sym} 230 1800 0 0 {name=lwpm1 lab=refb_d}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 1800 0 0 {name=XDB1 VDD=vdda VSS=vss prefix=sg13g2_}
T {0.35 ns} 280 1750 0 0 0.2 0.2 {}
N 340 1800 440 1800 {}
C {lab_wire.sym} 390 1800 0 0 {name=lwpm2 lab=refb_d1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 480 1800 0 0 {name=XDB2 VDD=vdda VSS=vss prefix=sg13g2_}
T {0.35 ns} 460 1750 0 0 0.2 0.2 {}
N 520 1800 620 1800 {}
C {lab_wire.sym} 570 1800 0 0 {name=lwpm3 lab=refb_d2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 660 1800 0 0 {name=XDB3 VDD=vdda VSS=vss prefix=sg13g2_}
T {0.35 ns, with XDB1 and XDB2 sets 1 ns} 620 1750 0 0 0.2 0.2 {}
N 700 1800 840 1800 {}
C {lab_wire.sym} 770 1800 0 0 {name=lwpm4 lab=refb_late}
N 200 1800 200 1900 {}
N 200 1900 260 1900 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 1900 0 0 {name=XIL VDD=vdda VSS=vss prefix=sg13g2_}
T {starts pulse B} 260 1940 0 0 0.2 0.2 {}
N 340 1900 800 1900 {}
N 800 1900 800 1880 {}
N 800 1880 840 1880 {}
C {lab_wire.sym} 570 1900 0 0 {name=lwpm5 lab=refb_d_n}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 900 1840 0 0 {name=XNB VDD=vdda VSS=vss prefix=sg13g2_}
N 840 1840 810 1840 {}
C {lab_pin.sym} 810 1840 0 0 {name=lpm3 lab=ref_in}
T {ref_in rising cuts pulse B short when the delay cells are slow} 860 1900 0 0 0.2 0.2 {}
N 960 1840 1060 1840 {}
C {lab_wire.sym} 1010 1840 0 0 {name=lwpm6 lab=pulse_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 1840 0 0 {name=XIB VDD=vdda VSS=vss prefix=sg13g2_}
T {as XIA was, pulse B's wiring stays short} 1060 1790 0 0 0.2 0.2 {}
N 1140 1840 1240 1840 {}
C {lab_pin.sym} 1240 1840 0 1 {name=lpm4 lab=pulse_b_n}
N -250 1010 100 1010 {}
C {sg13g2_pr/cap_cmim.sym} 100 1040 0 0 {name=CCBN model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
N 100 1070 580 1070 {}
C {lab_wire.sym} 170 1070 0 0 {name=lwb_s1 lab=xbn}
C {sg13g2_pr/rppd.sym} 250 1100 0 0 {name=RBBN w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 1130 0 0 {name=lb_s1 lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1100 0 0 {name=MSBN l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 1100 500 1100 {}
C {lab_pin.sym} 500 1100 0 0 {name=lb_s2 lab=ref}
C {lab_pin.sym} 580 1100 0 1 {name=lb_s3 lab=vss}
N 580 1130 1100 1130 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1160 0 0 {name=MDBN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 760 1160 730 1160 {}
C {lab_pin.sym} 730 1160 0 0 {name=lb_s4 lab=refb}
C {lab_pin.sym} 800 1160 0 1 {name=lb_s5 lab=vss}
N 800 1190 880 1190 {}
N 880 1190 880 1130 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1160 0 0 {name=CHBN model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1190 0 0 {name=lb_s6 lab=vss}
C {lab_pin.sym} 1100 1130 0 1 {name=lb_s7 lab=hold_bn}
N -300 1310 100 1310 {}
C {sg13g2_pr/cap_cmim.sym} 100 1340 0 0 {name=CCBP model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
N 100 1370 580 1370 {}
C {lab_wire.sym} 170 1370 0 0 {name=lwb_s2 lab=xbp}
C {sg13g2_pr/rppd.sym} 250 1400 0 0 {name=RBBP w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 1430 0 0 {name=lb_s8 lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1400 0 0 {name=MSBP l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 1400 500 1400 {}
C {lab_pin.sym} 500 1400 0 0 {name=lb_s9 lab=ref}
C {lab_pin.sym} 580 1400 0 1 {name=lb_s10 lab=vss}
N 580 1430 1100 1430 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1460 0 0 {name=MDBP l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 760 1460 730 1460 {}
C {lab_pin.sym} 730 1460 0 0 {name=lb_s11 lab=refb}
C {lab_pin.sym} 800 1460 0 1 {name=lb_s12 lab=vss}
N 800 1490 880 1490 {}
N 880 1490 880 1430 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1460 0 0 {name=CHBP model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1490 0 0 {name=lb_s13 lab=vss}
C {lab_pin.sym} 1100 1430 0 1 {name=lb_s14 lab=hold_bp}
N 1400 1070 2400 1070 {}
C {lab_pin.sym} 1400 1070 0 0 {name=lpb1 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1100 0 1 {name=MP3B l=0.3u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1400 1100 1400 1070 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 1100 0 0 {name=MP4B l=0.3u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2400 1100 2400 1070 {}
N 1440 1100 2360 1100 {}
N 1460 1100 1460 1160 {}
N 1460 1160 1400 1160 {}
N 1400 1130 1400 1530 {}
C {lab_wire.sym} 1400 1300 0 0 {name=lwpb1 lab=mirror_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1220 0 0 {name=MPTB l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1190 0 1 {name=lpb4 lab=vdda}
N 1700 1220 1700 1190 {}
N 1660 1220 1620 1220 {}
C {lab_pin.sym} 1620 1220 0 0 {name=lpb6 lab=pbias}
N 1700 1250 1700 1290 {}
C {lab_wire.sym} 1700 1270 0 0 {name=lwpb2 lab=tail_b_sw}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1320 0 0 {name=MPEB l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1320 0 1 {name=lpb7 lab=vdda}
N 1660 1320 1620 1320 {}
C {lab_pin.sym} 1620 1320 0 0 {name=lpb8 lab=en_b_n}
N 1700 1350 1700 1390 {}
N 1600 1390 1800 1390 {}
C {lab_wire.sym} 1650 1390 0 0 {name=lwpb3 lab=tail_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 1420 0 0 {name=MP2B l=0.35u w=16.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1560 1420 1520 1420 {}
C {lab_pin.sym} 1520 1420 0 0 {name=lpb9 lab=hold_bn}
C {lab_pin.sym} 1600 1420 0 1 {name=lpb10 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1420 0 1 {name=MP1B l=0.35u w=16.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1840 1420 1880 1420 {}
C {lab_pin.sym} 1880 1420 0 1 {name=lpb11 lab=hold_bp}
C {lab_pin.sym} 1800 1420 0 0 {name=lpb12 lab=vdda}
N 1600 1450 1600 1530 {}
C {lab_wire.sym} 1600 1470 0 0 {name=lwpb4 lab=load_b2}
N 1800 1450 1800 1530 {}
C {lab_wire.sym} 1800 1470 0 0 {name=lwpb5 lab=load_b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1560 0 1 {name=MN4B l=0.3u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1400 1560 1400 1590 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1560 0 0 {name=MN2B l=0.3u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1600 1560 1600 1590 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1560 0 1 {name=MN1B l=0.3u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1800 1560 1800 1590 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1560 0 0 {name=MN3B l=0.3u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2400 1560 2400 1590 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 1560 0 0 {name=MN3BD l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 1530 0 1 {name=lpbd1 lab=pump_b}
C {lab_pin.sym} 2460 1560 0 0 {name=lpbd2 lab=vss}
N 2400 1590 2500 1590 {}
N 2500 1560 2500 1590 {}
T {dummy finger, held off, where MN3B's third finger was drawn} 2520 1600 0 0 0.2 0.2 {}
N 1440 1560 1560 1560 {}
N 1500 1560 1500 1490 {}
N 1500 1490 1600 1490 {}
N 1840 1560 2360 1560 {}
N 1900 1560 1900 1490 {}
N 1900 1490 1800 1490 {}
N 1400 1590 2400 1590 {}
C {lab_pin.sym} 1400 1590 0 0 {name=lpb17 lab=vss}
N 2400 1130 2400 1530 {}
C {lab_wire.sym} 2400 1200 0 0 {name=lwpb6 lab=pump_b}
N 2400 1300 2500 1300 {}
N 2500 1170 2500 1430 {}
N 2500 1170 2860 1170 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 1200 0 0 {name=MTOB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2660 1200 2620 1200 {}
C {lab_pin.sym} 2620 1200 0 0 {name=lpb18 lab=pulse_b}
C {lab_pin.sym} 2700 1200 0 1 {name=lpb19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 1200 0 1 {name=MTOPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2900 1200 2940 1200 {}
C {lab_pin.sym} 2940 1200 0 1 {name=lpb20 lab=pulse_b_n}
C {lab_pin.sym} 2860 1200 0 0 {name=lpb21 lab=vdda}
N 2700 1230 3060 1230 {}
N 3060 1230 3060 920 {}
N 3060 920 5460 920 {}
N 2500 1430 2860 1430 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 1460 0 0 {name=MTDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2660 1460 2620 1460 {}
C {lab_pin.sym} 2620 1460 0 0 {name=lpb22 lab=pulse_b_n}
C {lab_pin.sym} 2700 1460 0 1 {name=lpb23 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 1460 0 1 {name=MTDPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2900 1460 2940 1460 {}
C {lab_pin.sym} 2940 1460 0 1 {name=lpb24 lab=pulse_b}
C {lab_pin.sym} 2860 1460 0 0 {name=lpb25 lab=vdda}
N 2700 1490 4760 1490 {}
C {sg13g2_pr/cap_cmim.sym} 3160 1520 0 0 {name=CDB model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3160 1550 0 0 {name=lpb26 lab=vss}
C {lab_wire.sym} 3360 1490 0 0 {name=lwpb7 lab=dump_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 1070 0 1 {name=MB3B l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3360 1070 3360 1040 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 1070 0 0 {name=MB4B l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3560 1070 3560 1040 {}
N 3360 1040 3560 1040 {}
C {lab_pin.sym} 3360 1040 0 0 {name=lbb3 lab=vdda}
N 3400 1070 3520 1070 {}
N 3420 1070 3420 1130 {}
N 3420 1130 3360 1130 {}
N 3360 1100 3360 1170 {}
C {lab_wire.sym} 3360 1155 0 0 {name=lwbb1 lab=bn_B}
N 3560 1100 3560 1170 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 1200 0 0 {name=MB1B l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3360 1200 0 1 {name=lbb4 lab=vss}
N 3320 1200 3280 1200 {}
N 3280 1200 3280 920 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 1200 0 1 {name=MB2B l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3560 1200 0 0 {name=lbb5 lab=vss}
N 3560 1130 3660 1130 {}
N 3600 1200 3620 1200 {}
N 3620 1200 3620 1130 {}
N 3660 1130 3660 1490 {}
N 3360 1230 3560 1230 {}
C {lab_wire.sym} 3410 1230 0 0 {name=lwbb2 lab=bnt_B}
N 3460 1230 3460 1260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 1290 0 0 {name=MB5B l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3420 1290 3380 1290 {}
C {lab_pin.sym} 3380 1290 0 0 {name=lbb6 lab=ib_sspd}
C {lab_pin.sym} 3460 1320 0 0 {name=lbb7 lab=vss}
N 3460 1290 3460 1320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4540 1070 0 0 {name=MB10B l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4560 1040 0 1 {name=lbb9 lab=vdda}
N 4560 1070 4560 1040 {}
N 4520 1070 4480 1070 {}
C {lab_pin.sym} 4480 1070 0 0 {name=lbb11 lab=pbias}
N 4560 1100 4560 1140 {}
N 4460 1140 4660 1140 {}
C {lab_wire.sym} 4610 1140 0 0 {name=lwbb3 lab=bpt_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 4440 1170 0 0 {name=MB6B l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4460 1170 0 1 {name=lbb12 lab=vdda}
N 4420 1170 4380 1170 {}
N 4380 1170 4380 920 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4680 1170 0 1 {name=MB7B l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4660 1170 0 0 {name=lbb13 lab=vdda}
N 4460 1200 4460 1270 {}
C {lab_wire.sym} 4460 1215 0 0 {name=lwbb4 lab=bp_B}
N 4660 1200 4660 1270 {}
N 4700 1170 4720 1170 {}
N 4720 1170 4720 1240 {}
N 4660 1240 4760 1240 {}
N 4760 1240 4760 1490 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 1300 0 1 {name=MB8B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4460 1300 4460 1330 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 1300 0 0 {name=MB9B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4660 1300 4660 1330 {}
N 4500 1300 4620 1300 {}
N 4520 1300 4520 1240 {}
N 4520 1240 4460 1240 {}
N 4460 1330 4660 1330 {}
C {lab_pin.sym} 4460 1330 0 0 {name=lbb16 lab=vss}
T {Sampler B, tracks while ref is high} 0 950 0 0 0.3 0.3 {}
T {ac coupling, sets the 0.25 V/rad slope with CH} 0 980 0 0 0.2 0.2 {}
T {3k, memory tau 0.5 ns within track} 150 1180 0 0 0.2 0.2 {}
T {switch, Ron about 130 Ohm, 8 ps with CH} 480 1030 0 0 0.2 0.2 {}
T {half-size dummy, cancels the switch charge} 700 1220 0 0 0.2 0.2 {}
T {66 fF hold, 6 fF above sampler A's to offset pump A's larger gate load on the tank} 960 1240 0 0 0.2 0.2 {}
T {ac coupling, sets the 0.25 V/rad slope with CH} 0 1280 0 0 0.2 0.2 {}
T {3k, memory tau 0.5 ns within track} 150 1480 0 0 0.2 0.2 {}
T {switch, Ron about 130 Ohm, 8 ps with CH} 480 1330 0 0 0.2 0.2 {}
T {half-size dummy, cancels the switch charge} 700 1520 0 0 0.2 0.2 {}
T {66 fF hold, 6 fF above sampler A's to offset pump A's larger gate load on the tank} 960 1540 0 0 0.2 0.2 {}
T {Pump B, steered into vdll during pulse_b} 1400 950 0 0 0.3 0.3 {}
T {PMOS diode, 2x W for mobility, 2 fingers of 1.2u as drawn} 1200 1020 0 0 0.2 0.2 {}
T {sources I2 into the output, 2 fingers of 1.2u as drawn} 1700 1040 0 0 0.2 0.2 {}
T {tail 25 uA, 2x MPB, 2 fingers of 2u as drawn} 1740 1200 0 0 0.2 0.2 {}
T {enable switch, minimum L for headroom, 2 fingers of 2u as drawn} 1720 1340 0 0 0.2 0.2 {}
T {matched to MP1} 1480 1440 0 0 0.2 0.2 {}
T {input pair as MP1A, so the hold nodes load the tank alike in both phases} 1840 1440 0 0 0.2 0.2 {}
T {copies I2 to the PMOS mirror, 2 fingers of 0.6u as drawn} 1200 1610 0 0 0.2 0.2 {}
T {matched to MN1, 2 fingers of 0.6u as drawn} 1450 1630 0 0 0.2 0.2 {}
T {diode load, short L so the mirrors settle before the pulse, 2 fingers of 0.6u as drawn} 1700 1610 0 0 0.2 0.2 {}
T {sinks I1, matched to MN4B so no current offset moves the SSDLL zero, 2 fingers of 0.6u as drawn} 1850 1650 0 0 0.2 0.2 {}
T {output gate, small for low injection} 2560 1130 0 0 0.2 0.2 {}
T {2x W of MTO} 2900 1150 0 0 0.2 0.2 {}
T {dump gate, same as MTO} 2560 1520 0 0 0.2 0.2 {}
T {same as MTOP} 2900 1410 0 0 0.2 0.2 {}
T {2 pF, smooths the steered current for the dump buffer} 3100 1590 0 0 0.2 0.2 {}
T {dump_b buffer, follows vdll with a complementary input pair} 3310 960 0 0 0.3 0.3 {}
T {mirror diode} 3300 1015 0 0 0.2 0.2 {}
T {mirror output} 3520 1015 0 0 0.2 0.2 {}
T {input, weak inversion, works above 0.55 V, 2 fingers of 3u as drawn} 3680 1170 0 0 0.2 0.2 {}
T {matched to MB1, unity feedback, 2 fingers of 3u as drawn} 3680 1200 0 0 0.2 0.2 {}
T {6.25 uA tail, 1/8 of MNB} 3490 1300 0 0 0.2 0.2 {}
T {6.25 uA tail, half of MPB} 4600 1050 0 0 0.2 0.2 {}
T {input, weak inversion, works below 0.65 V, 2 fingers of 6u as drawn, since the kit's Vt rises with finger width above 10u} 4780 1170 0 0 0.2 0.2 {}
T {matched to MB6, unity feedback, 2 fingers of 6u as drawn, since the kit's Vt rises with finger width above 10u} 4780 1200 0 0 0.2 0.2 {}
T {mirror diode} 4360 1350 0 0 0.2 0.2 {}
T {mirror output} 4620 1350 0 0 0.2 0.2 {}
