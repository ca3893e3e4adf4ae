v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd.sch   three-state phase-frequency detector, kit flip-flops} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 200 0 0 {name=p2 lab=fb}
C {ipin.sym} -600 300 0 0 {name=p7 lab=hold}
C {opin.sym} 700 -200 0 0 {name=p3 lab=up}
C {opin.sym} 700 200 0 0 {name=p4 lab=dn}
C {iopin.sym} -600 -500 0 0 {name=p5 lab=vddd}
C {iopin.sym} -600 500 0 0 {name=p6 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -300 -200 0 0 {name=xupflop VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -390 -220 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -390 -200 0 0 {name=l2 lab=vddd}
C {lab_pin.sym} -390 -180 0 0 {name=l3 lab=reset_b}
C {lab_pin.sym} -210 -220 0 1 {name=l4 lab=upq}
C {lab_pin.sym} -210 -200 0 1 {name=l5 lab=upqn}
T {D tied high, set by ref} -360 -150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -300 200 0 0 {name=xdnflop VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -390 180 0 0 {name=l6 lab=fb}
C {lab_pin.sym} -390 200 0 0 {name=l7 lab=vddd}
C {lab_pin.sym} -390 220 0 0 {name=l8 lab=reset_b}
C {lab_pin.sym} -210 180 0 1 {name=l9 lab=dnq}
C {lab_pin.sym} -210 200 0 1 {name=l10 lab=dnqn}
T {D tied high, set by fb} -360 250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 0 0 0 0 {name=xboth VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -80 -40 0 0 {name=l11 lab=upq}
C {lab_pin.sym} -80 0 0 0 {name=l12 lab=dnq}
C {lab_pin.sym} -80 40 0 0 {name=l24 lab=hold}
C {lab_pin.sym} 80 0 0 1 {name=l13 lab=both_b}
T {low while both outputs are high, or while hold is high} -60 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 200 0 0 0 {name=xresetdelay VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 0 0 0 {name=l14 lab=both_b}
C {lab_pin.sym} 240 0 0 1 {name=l15 lab=reset_b}
T {about 130 ps, stretches reset to about 0.4 ns} 140 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 300 -200 0 0 {name=xupdrive VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 -200 0 0 {name=l16 lab=upq}
C {lab_pin.sym} 340 -200 0 1 {name=l17 lab=up}
T {isolates the reset loop from the load} 240 -150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 300 200 0 0 {name=xdndrive VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 200 0 0 {name=l18 lab=dnq}
C {lab_pin.sym} 340 200 0 1 {name=l19 lab=dn}
T {matched to the up driver} 240 250 0 0 0.2 0.2 {}
C {capa.sym} 500 -120 0 0 {name=Cwup m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 -150 0 1 {name=l20 lab=up}
C {lab_pin.sym} 500 -90 0 1 {name=l21 lab=vss}
T {wire-load estimate, 200 um to the pump and logic} 530 -130 0 0 0.2 0.2 {}
C {capa.sym} 500 280 0 0 {name=Cwdn m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 250 0 1 {name=l22 lab=dn}
C {lab_pin.sym} 500 310 0 1 {name=l23 lab=vss}
T {wire-load estimate, 200 um to the pump and logic} 530 270 0 0 0.2 0.2 {}
