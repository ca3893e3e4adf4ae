v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmos_div2.sch   static CMOS divide-by-2 of one kit flip-flop} -400 -700 0 0 0.4 0.4 {}
C {ipin.sym} -600 -100 0 0 {name=p1 lab=in}
C {opin.sym} 700 -100 0 0 {name=p2 lab=out}
C {ipin.sym} -600 0 0 0 {name=p5 lab=reset_b}
C {iopin.sym} -600 -400 0 0 {name=p3 lab=vddd}
C {iopin.sym} -600 300 0 0 {name=p4 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -300 -100 0 0 {name=xflop VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -390 -120 0 0 {name=l1 lab=in}
C {lab_pin.sym} -390 -100 0 0 {name=l2 lab=qn}
C {lab_pin.sym} -390 -80 0 0 {name=l3 lab=reset_b}
C {lab_pin.sym} -210 -120 0 1 {name=l4 lab=q}
C {lab_pin.sym} -210 -100 0 1 {name=l5 lab=qn}
T {Q_N to D, state node net5 equals Q; reset_b low holds Q low and out high} -360 -50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 200 -100 0 0 {name=xdrive VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -100 0 0 {name=l6 lab=qn}
C {lab_pin.sym} 240 -100 0 1 {name=l7 lab=out}
T {x4 drive for the PFD and logic clock wires, from Q_N so out is high in reset} 140 -50 0 0 0.2 0.2 {}
C {capa.sym} 450 0 0 0 {name=Cwout m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 450 -30 0 1 {name=l8 lab=out}
C {lab_pin.sym} 450 30 0 1 {name=l9 lab=vss}
T {wire-load estimate, 200 um to the next block} 480 -10 0 0 0.2 0.2 {}
