v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lapsyn_ovd: overload detector. ovd is high (vdd) while x is above vth = 0.8 vdd, low otherwise, and low while pd_n is low.} -440 -860 0 0 0.4 0.4 {}
T {x against vth on the NMOS pair M1/M2 (inputs 1.30 to 1.58 V), PMOS mirror M3/M4 at L = 0.15 um (its |VGS| leaves the pair out of triode at ss, -40 C, 1.62 V);} -440 -825 0 0 0.25 0.25 {}
T {M5 (4 units of M4) with the sink MS (2 units of the tail MT) is a matched common-source second stage: at balance n1 sits at d1, M5 carries 4 x 0.25 uA = 1 uA = MS,} -440 -800 0 0 0.25 0.25 {}
T {so the trip point is the pair's balance over corners, not an inverter threshold (review of the overload release, finding 1). The NOR gives a rail-to-rail ovd.} -440 -775 0 0 0.25 0.25 {}
T {vth: one res_high_po unit over four equal units (ratio exact, no process term), switched off by Msw in power-down (finding 6). No hysteresis: the sequencer samples ovd.} -440 -750 0 0 0.25 0.25 {}
T {pd_n low: ib to vss (Mpd), n1 and n2 to vdd (Mu1, Mu2), the divider open (Msw), ovd to vss (Mo4); the NOR's pull-up is then two PMOS in series, both off.} -440 -725 0 0 0.25 0.25 {}
T {Current enabled: 0.5 uA tail, 1 uA sink, 0.5 to 0.6 uA divider, besides the 1 uA of ib (lapsyn_bias's ib_od).} -440 -700 0 0 0.25 0.25 {}
C {iopin.sym} -440 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} -440 -610 0 0 {name=p2 lab=vss}
C {ipin.sym} -440 -580 0 0 {name=p3 lab=pd_n}
C {ipin.sym} -440 -550 0 0 {name=p4 lab=ib}
C {ipin.sym} -440 -520 0 0 {name=p5 lab=x}
C {opin.sym} -440 -490 0 0 {name=p6 lab=ovd}
T {pd inverter: W/L = 0.42/0.5, L = 0.5 um so that its off device leaks picoamperes at ff, 105 C} -40 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=Mi1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -560 0 0 {name=l1 lab=pd_n}
C {lab_pin.sym} 20 -590 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -560 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -530 0 0 {name=l4 lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -460 0 0 {name=Mi2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -460 0 0 {name=l5 lab=pd_n}
C {lab_pin.sym} 20 -490 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 20 -460 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -430 0 0 {name=l8 lab=vss}
T {MB: ib's diode, 2 units of W/L = 1/2 (0.5 uA/sq): VGS 0.6 to 0.75 V; L = 2 um for the copies' output resistance} -40 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MB L=2 W=1 nf=1 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 20 -330 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 20 -300 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -270 0 0 {name=l12 lab=vss}
T {MT: the tail, 1 unit, 0.5 uA: 0.25 uA a side keeps the pair in weak inversion; its drain s sits 0.5 V or more above vss} 260 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MT L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 320 -330 0 0 {name=l14 lab=s}
C {lab_pin.sym} 320 -300 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -270 0 0 {name=l16 lab=vss}
T {MS: the second stage's sink, 2 units, 1 uA, the current M5 carries at the pair's balance} 560 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MS L=2 W=1 nf=1 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l17 lab=ib}
C {lab_pin.sym} 620 -330 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 620 -300 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 -270 0 0 {name=l20 lab=vss}
T {Mpd: ib to vss in power-down (L = 0.5 um: 1 % of ib or less leaks into it at ff, 105 C when enabled)} 860 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=Mpd L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l21 lab=pd}
C {lab_pin.sym} 920 -330 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 920 -300 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 920 -270 0 0 {name=l24 lab=vss}
T {M1/M2: W/L = 2/0.5, 0.12 uA/sq (weak inversion, gm/I near its peak). M1's gate puts 2.1 fF on x at its normal peak (vdd/2 + 0.17 V); VT sigma 3.4 mV each} -40 -200 0 0 0.2 0.2 {}
T {M1 drains into the mirror's diode: its drain barely moves, so x sees no Miller multiplication} -40 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l25 lab=x}
C {lab_pin.sym} 20 -130 0 0 {name=l26 lab=d1}
C {lab_pin.sym} 20 -100 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 -70 0 0 {name=l28 lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l29 lab=vth}
C {lab_pin.sym} 320 -130 0 0 {name=l30 lab=n1}
C {lab_pin.sym} 320 -100 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 -70 0 0 {name=l32 lab=s}
T {M3/M4: W/L = 4/0.15 (0.01 uA/sq): |VGS| 0.45 to 0.75 V, so d1 and n1 stay above vth - VT at ss, -40 C, 1.62 V and the pair stays saturated;} -40 0 0 0 0.2 0.2 {}
T {VT sigma 7.6 mV each (with the pair's, about 12 mV at the input: far inside the 0.13 V by which a latched x exceeds vth)} -40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l33 lab=d1}
C {lab_pin.sym} 20 70 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 20 100 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 130 0 0 {name=l36 lab=d1}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l37 lab=d1}
C {lab_pin.sym} 320 70 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 320 100 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 320 130 0 0 {name=l40 lab=n1}
T {M5: 4 units of M4 (same W and L), the second stage; its 1 uA against MS's 1 uA decides n2} 560 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M5 L=0.15 W=4 nf=1 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l41 lab=n1}
C {lab_pin.sym} 620 70 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 620 100 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 130 0 0 {name=l44 lab=n2}
T {Mu1, Mu2: n1 and n2 to vdd in power-down; L = 0.5 um so that, off, they leak picoamperes into these high-impedance nodes} 860 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=Mu1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l45 lab=pd_n}
C {lab_pin.sym} 920 70 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 920 100 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 920 130 0 0 {name=l48 lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=Mu2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 100 0 0 {name=l49 lab=pd_n}
C {lab_pin.sym} 1120 70 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1120 100 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1120 130 0 0 {name=l52 lab=n2}
T {NOR (n2, pd) to ovd. Mo1/Mo2: W/L = 2/0.15 against Mo3's 0.42/2, a threshold near vdd - |VTp|, so that M5 switches at a drain voltage near M4's:} -40 220 0 0 0.2 0.2 {}
T {with a mid-rail threshold M5's channel-length modulation put the trip 19 mV high at ff, 105 C (doc/failures.md). In power-down Mo1 and Mo2 are off in series: 5 nA at ff, 105 C} -40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 330 0 0 {name=Mo1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 330 0 0 {name=l53 lab=pd}
C {lab_pin.sym} 20 300 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 20 360 0 0 {name=l56 lab=m}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=Mo2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l57 lab=n2}
C {lab_pin.sym} 20 420 0 0 {name=l58 lab=m}
C {lab_pin.sym} 20 450 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l60 lab=ovd}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=Mo3 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l61 lab=n2}
C {lab_pin.sym} 320 420 0 0 {name=l62 lab=ovd}
C {lab_pin.sym} 320 450 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 320 480 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=Mo4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 450 0 0 {name=l65 lab=pd}
C {lab_pin.sym} 620 420 0 0 {name=l66 lab=ovd}
C {lab_pin.sym} 620 450 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 620 480 0 0 {name=l68 lab=vss}
T {Ru over Rl1 to Rl4: five equal units of res_high_po, 0.35 x 700 um (a kit width; 3.6 Mohm in all at tt, 0.5 uA at 1.8 V; pair sigma 0.2 %)} 860 220 0 0 0.2 0.2 {}
T {vth = 4/5 of vdd; Msw (W/L = 1/0.5, about 10 kohm on, 0.3 % of a unit: vth 0.05 mV off) opens the string in power-down} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 330 0 0 {name=Ru W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 300 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 920 360 0 0 {name=l70 lab=vth}
C {lab_pin.sym} 900 330 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1070 330 0 0 {name=Rl1 W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1070 300 0 0 {name=l72 lab=vth}
C {lab_pin.sym} 1070 360 0 0 {name=l73 lab=r1}
C {lab_pin.sym} 1050 330 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1220 330 0 0 {name=Rl2 W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 300 0 0 {name=l75 lab=r1}
C {lab_pin.sym} 1220 360 0 0 {name=l76 lab=r2}
C {lab_pin.sym} 1200 330 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1370 330 0 0 {name=Rl3 W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1370 300 0 0 {name=l78 lab=r2}
C {lab_pin.sym} 1370 360 0 0 {name=l79 lab=r3}
C {lab_pin.sym} 1350 330 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1520 330 0 0 {name=Rl4 W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1520 300 0 0 {name=l81 lab=r3}
C {lab_pin.sym} 1520 360 0 0 {name=l82 lab=r4}
C {lab_pin.sym} 1500 330 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 450 0 0 {name=Msw L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1630 450 0 0 {name=l84 lab=pd_n}
C {lab_pin.sym} 1670 420 0 0 {name=l85 lab=r4}
C {lab_pin.sym} 1670 450 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1670 480 0 0 {name=l87 lab=vss}
