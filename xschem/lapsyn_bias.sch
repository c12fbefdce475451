v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lapsyn_bias: beta-multiplier (constant-gm) reference, five 1 uA outputs sourced from vdd.} -40 -700 0 0 0.4 0.4 {}
T {M1 and M2 (4 x M1) run in weak to moderate inversion, so I = n UT ln 4 / R1 and gm = I / (n UT) = ln 4 / R1:} -40 -670 0 0 0.25 0.25 {}
T {the loops' gm tracks 1/R of res_high_po, as their capacitors and resistors require. 7 branches of 1 uA at tt.} -40 -645 0 0 0.25 0.25 {}
T {pd_n low: M11 ties pg to vdd, M12 ties ng to vss, M14 ties x to vss; every branch is then off and no gate floats.} -40 -620 0 0 0.25 0.25 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -530 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=pd_n}
C {opin.sym} -400 -470 0 0 {name=p4 lab=ib_in}
C {opin.sym} -400 -440 0 0 {name=p5 lab=ib_out}
C {opin.sym} -400 -410 0 0 {name=p6 lab=ib_ob}
C {opin.sym} -400 -380 0 0 {name=p7 lab=ib_vm}
C {opin.sym} -400 -350 0 0 {name=p8 lab=ib_od}
T {PMOS mirror: W/L = 8/4 (0.5 uA/sq). L = 4 um holds each output within 1 % for 0.45 to 1.2 V at 1.62 V;} -40 -560 0 0 0.2 0.2 {}
T {at L = 8 um |VGS| grows to 1.3 V at ss, -40 C and leaves M2 too little drain voltage.} -40 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -460 0 0 {name=M3 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -460 0 0 {name=l1 lab=pg}
C {lab_pin.sym} 20 -490 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -460 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -430 0 0 {name=l4 lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 200 -460 0 0 {name=M4 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -460 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 220 -490 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -460 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -430 0 0 {name=l8 lab=ng}
T {M2 = 4 units of M1 (a wider single finger is not 4 x): 51 mV across R1 at 27 C} -40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M2 L=2 W=5 nf=1 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l9 lab=ng}
C {lab_pin.sym} 20 -330 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 20 -300 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -270 0 0 {name=l12 lab=rs}
T {M1: W/L = 5/2, 0.4 uA/sq; its VT mismatch (1.1 mV sigma) moves the current 2 %} 180 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M1 L=2 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l13 lab=ng}
C {lab_pin.sym} 220 -330 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 220 -300 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 -270 0 0 {name=l16 lab=vss}
T {R1: 106.6 um x 0.69 um of res_high_po, 50.7 kohm at tt, 27 C (simulated): 1.00 uA} -40 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -170 0 0 {name=R1 W=0.69 L=106.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 -200 0 0 {name=l17 lab=rs}
C {lab_pin.sym} 20 -140 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 0 -170 0 0 {name=l19 lab=vss}
T {outputs: the same unit as M3 and M4, one to each block's NMOS diode (M16, ib_od: the overload detector lapsyn_ovd)} 400 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -460 0 0 {name=M5 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -460 0 0 {name=l20 lab=pg}
C {lab_pin.sym} 420 -490 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 420 -460 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 420 -430 0 0 {name=l23 lab=ib_in}
C {sky130_fd_pr/pfet_01v8.sym} 550 -460 0 0 {name=M6 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 -460 0 0 {name=l24 lab=pg}
C {lab_pin.sym} 570 -490 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 570 -460 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 570 -430 0 0 {name=l27 lab=ib_out}
C {sky130_fd_pr/pfet_01v8.sym} 700 -460 0 0 {name=M7 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -460 0 0 {name=l28 lab=pg}
C {lab_pin.sym} 720 -490 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 720 -460 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 720 -430 0 0 {name=l31 lab=ib_ob}
C {sky130_fd_pr/pfet_01v8.sym} 850 -460 0 0 {name=M8 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 -460 0 0 {name=l32 lab=pg}
C {lab_pin.sym} 870 -490 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 870 -460 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 870 -430 0 0 {name=l35 lab=ib_vm}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -460 0 0 {name=M16 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -460 0 0 {name=l68 lab=pg}
C {lab_pin.sym} 1020 -490 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1020 -460 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1020 -430 0 0 {name=l71 lab=ib_od}
T {power-down: M9, M10 make pd; M11 and M12 hold the mirror gates at their rails (minimum size: they only hold gates)} 400 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -290 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -290 0 0 {name=l36 lab=pd_n}
C {lab_pin.sym} 420 -320 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 420 -290 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 420 -260 0 0 {name=l39 lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -180 0 0 {name=l40 lab=pd_n}
C {lab_pin.sym} 420 -210 0 0 {name=l41 lab=pd}
C {lab_pin.sym} 420 -180 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 420 -150 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 550 -290 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 -290 0 0 {name=l44 lab=pd_n}
C {lab_pin.sym} 570 -320 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 570 -290 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 570 -260 0 0 {name=l47 lab=pg}
C {sky130_fd_pr/nfet_01v8.sym} 550 -180 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 -180 0 0 {name=l48 lab=pd}
C {lab_pin.sym} 570 -210 0 0 {name=l49 lab=ng}
C {lab_pin.sym} 570 -180 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 570 -150 0 0 {name=l51 lab=vss}
T {start-up: x is high while enabled and no current flows; Mstart then pulls pg down and the loop runs up.} 700 -360 0 0 0.2 0.2 {}
T {M13 takes its current from pg: stopped, pg = vdd and x rises; running, pg is a VSG below vdd, M13 (L = 20 um) carries under 2 nA and M15 (a copy of M1) holds x at vss: Mstart is off.} 700 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -290 0 0 {name=M13 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -290 0 0 {name=l52 lab=pd}
C {lab_pin.sym} 720 -320 0 0 {name=l53 lab=pg}
C {lab_pin.sym} 720 -290 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 720 -260 0 0 {name=l55 lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 700 -180 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -180 0 0 {name=l56 lab=pd}
C {lab_pin.sym} 720 -210 0 0 {name=l57 lab=x}
C {lab_pin.sym} 720 -180 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 720 -150 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 -180 0 0 {name=M15 L=2 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 -180 0 0 {name=l60 lab=ng}
C {lab_pin.sym} 870 -210 0 0 {name=l61 lab=x}
C {lab_pin.sym} 870 -180 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 870 -150 0 0 {name=l63 lab=vss}
T {Mstart: the start-up device; W/L = 0.42/1 sinks 15 to 56 uA from pg for about 50 ns} 960 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -180 0 0 {name=Mstart L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -180 0 0 {name=l64 lab=x}
C {lab_pin.sym} 1020 -210 0 0 {name=l65 lab=pg}
C {lab_pin.sym} 1020 -180 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1020 -150 0 0 {name=l67 lab=vss}
