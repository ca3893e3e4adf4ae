v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_buffer.sch   8 GHz CML clock output buffer} -400 -500 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -100 -400 0 0 {name=p3 lab=outp}
C {opin.sym} -100 -360 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=ib_cml}
C {iopin.sym} -100 -320 0 0 {name=p6 lab=vdda}
C {iopin.sym} -100 -280 0 0 {name=p7 lab=vss}
T {bias mirror} -400 -60 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=R1 w=0.5e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=ib_cml}
C {lab_pin.sym} 0 90 0 0 {name=l2 lab=vbt}
T {4 kOhm lifts ib_cml 0.2 V above vbt for the gate bias} 40 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 60 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l3 lab=vbt}
C {lab_pin.sym} 400 60 0 0 {name=l4 lab=vbt}
C {lab_pin.sym} 440 90 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 440 60 0 0 {name=l6 lab=vss}
T {mirror diode, 25 uA/um reference} 460 35 0 0 0.2 0.2 {}
T {input coupling} -400 160 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 280 0 0 {name=C1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 250 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 0 310 0 0 {name=l8 lab=gp}
T {25 fF, tank sees about 10 fF} 40 255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 280 0 0 {name=C2 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 250 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 420 310 0 0 {name=l10 lab=gn}
T {matches the other side} 460 255 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 280 0 0 {name=R2 w=0.5e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 250 0 0 {name=l11 lab=ib_cml}
C {lab_pin.sym} 840 310 0 0 {name=l12 lab=gp}
T {20 kOhm, bias only} 880 255 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 280 0 0 {name=R3 w=0.5e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 250 0 0 {name=l13 lab=ib_cml}
C {lab_pin.sym} 1260 310 0 0 {name=l14 lab=gn}
T {matches the other side} 1300 255 0 0 0.2 0.2 {}
T {predriver} -400 380 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l15 lab=dn}
C {lab_pin.sym} -20 500 0 0 {name=l16 lab=gp}
C {lab_pin.sym} 20 530 0 0 {name=l17 lab=ps}
C {lab_pin.sym} 20 500 0 0 {name=l18 lab=vss}
T {10u switches fully on 0.35 V gate swing} 40 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 500 0 0 {name=M3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 470 0 0 {name=l19 lab=dp}
C {lab_pin.sym} 400 500 0 0 {name=l20 lab=gn}
C {lab_pin.sym} 440 530 0 0 {name=l21 lab=ps}
C {lab_pin.sym} 440 500 0 0 {name=l22 lab=vss}
T {matches M2} 460 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 500 0 0 {name=M4 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 470 0 0 {name=l23 lab=ps}
C {lab_pin.sym} 820 500 0 0 {name=l24 lab=vbt}
C {lab_pin.sym} 860 530 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 860 500 0 0 {name=l26 lab=vss}
T {40x diode, 2 mA} 880 475 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 500 0 0 {name=R4 w=2e-6 l=0.885e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 470 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} 1260 530 0 0 {name=l28 lab=dp}
T {150 Ohm, 0.3 V swing, 13 GHz pole on Q1} 1300 475 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=R5 w=2e-6 l=0.885e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 0 750 0 0 {name=l30 lab=dn}
T {matches R4} 40 695 0 0 0.2 0.2 {}
C {capa.sym} 420 720 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 420 690 0 0 {name=l31 lab=dp}
C {lab_pin.sym} 420 750 0 0 {name=l32 lab=vss}
T {wire-load estimate, predriver to output pair} 460 695 0 0 0.2 0.2 {}
C {capa.sym} 840 720 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 840 690 0 0 {name=l33 lab=dn}
C {lab_pin.sym} 840 750 0 0 {name=l34 lab=vss}
T {wire-load estimate, predriver to output pair} 880 695 0 0 0.2 0.2 {}
T {output stage} -400 820 0 0 0.35 0.35 {}
C {sg13g2_pr/npn13G2.sym} 0 940 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 910 0 0 {name=l35 lab=outn}
C {lab_pin.sym} -20 940 0 0 {name=l36 lab=dp}
C {lab_pin.sym} 20 970 0 0 {name=l37 lab=e}
C {lab_pin.sym} 20 940 0 0 {name=l38 lab=vss}
T {Nx=8, 0.75 mA an emitter at full switch} 40 915 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 940 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 440 910 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 400 940 0 0 {name=l40 lab=dn}
C {lab_pin.sym} 440 970 0 0 {name=l41 lab=e}
C {lab_pin.sym} 440 940 0 0 {name=l42 lab=vss}
T {matches Q1} 460 915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 940 0 0 {name=M5 l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 910 0 0 {name=l43 lab=e}
C {lab_pin.sym} 820 940 0 0 {name=l44 lab=vbt}
C {lab_pin.sym} 860 970 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 860 940 0 0 {name=l46 lab=vss}
T {120x diode, 6 mA at 0.25 V headroom} 880 915 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 940 0 0 {name=R6 w=8e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 910 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 1260 970 0 0 {name=l48 lab=outp}
T {50 Ohm, 0.3 V a side, 8 um wide for 6 mA} 1300 915 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1160 0 0 {name=R7 w=8e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1130 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 0 1190 0 0 {name=l50 lab=outn}
T {matches R6} 40 1135 0 0 0.2 0.2 {}
