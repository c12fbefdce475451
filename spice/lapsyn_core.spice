* lapsyn_core: the grounded lossless synthetic inductor, the core that is drawn.
* One MDO-DDCC (lapsyn_ddcc_in, block 2; lapsyn_ddcc_out, block 3) with R1 (x to vmid) and
* R2 (t to a), as in "Lossy/Lossless Floating/Grounded Inductance Simulation Using One DDCC",
* section 2 (Fig. 5, equations 5 to 9): Y2 and Z- at t, Y1, Y3 and Z+ at a, X through R1 to
* the signal ground vmid. With the grounded capacitor C from a to vmid, Zin(t) = s 2 C R1 R2.
*
* R1 and R2 are strings of equal res_high_po units (W 1.41 um): R2/R1 = 69/71 makes the
* inductor's loss on purpose (design-review finding DR3), from a ratio that holds over
* corners; with the MDO-DDCC's own terms it centres the nominal 1/QL at tt between 0 and
* 1/8 (0.057 on the schematic; doc/ddcc-headroom.md). The unit length sets f0.
*
* Block 2's output o and block 3's input oi are two ports (design-review finding DR20): the
* level above joins them through the X loop's probe, so that the drawn core holds no ideal
* element and the probe reads labelled ports only.
*
* This is the core's schematic: make writes it with the xschem netlists of blocks 2 and 3 into
* build/netlist/lapsyn_core.spice, the one netlist of the leaf cell lapsyn_core that signoff
* and scripts/run.tcl hand the benches (no deck includes this file). It holds no wire load:
* the drawn core's extraction brings its own.
*
* Ports: vdd vss pd_n ib_in ib_out t a x vmid o oi
.subckt lapsyn_core vdd vss pd_n ib_in ib_out t a x vmid o oi
* block 2: y1 = a, y2 = t, y3 = a, xf = x
xin vdd vss pd_n ib_in a t a x o lapsyn_ddcc_in
* block 3: X to x, Z+ to a, Z- to t
xout vdd vss pd_n ib_out oi x a t lapsyn_ddcc_out
xr1 x vmid vss lapsyn_r71
xr2 t a vss lapsyn_r69
.ends lapsyn_core

* One res_high_po unit, W 1.41 um, L 5.9 um: about 1.64 kohm at tt, 27 C, which puts f0
* at 94.4 kHz at tt with every parasitic of the schematic counted (design-review finding
* DR6). A width of 1.41 um (area about 8 um2 a unit) keeps sigma(R2/R1) near 0.15 % over
* 69 and 71 units.
.subckt lapsyn_runit p m b
xr p m b sky130_fd_pr__res_high_po w=1.41 l=5.9
.ends lapsyn_runit

* Ten units in series
.subckt lapsyn_r10 p m b
x1 p n1 b lapsyn_runit
x2 n1 n2 b lapsyn_runit
x3 n2 n3 b lapsyn_runit
x4 n3 n4 b lapsyn_runit
x5 n4 n5 b lapsyn_runit
x6 n5 n6 b lapsyn_runit
x7 n6 n7 b lapsyn_runit
x8 n7 n8 b lapsyn_runit
x9 n8 n9 b lapsyn_runit
x10 n9 m b lapsyn_runit
.ends lapsyn_r10

* Sixty units in series
.subckt lapsyn_r60 p m b
x1 p n1 b lapsyn_r10
x2 n1 n2 b lapsyn_r10
x3 n2 n3 b lapsyn_r10
x4 n3 n4 b lapsyn_r10
x5 n4 n5 b lapsyn_r10
x6 n5 m b lapsyn_r10
.ends lapsyn_r60

* R2: 69 units
.subckt lapsyn_r69 p m b
x1 p n1 b lapsyn_r60
x2 n1 n2 b lapsyn_runit
x3 n2 n3 b lapsyn_runit
x4 n3 n4 b lapsyn_runit
x5 n4 n5 b lapsyn_runit
x6 n5 n6 b lapsyn_runit
x7 n6 n7 b lapsyn_runit
x8 n7 n8 b lapsyn_runit
x9 n8 n9 b lapsyn_runit
x10 n9 m b lapsyn_runit
.ends lapsyn_r69

* R1: 71 units
.subckt lapsyn_r71 p m b
x1 p n1 b lapsyn_r60
x2 n1 n2 b lapsyn_r10
x3 n2 m b lapsyn_runit
.ends lapsyn_r71
