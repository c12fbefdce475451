* lapsyn_core: the grounded lossless synthetic inductor, the core that is drawn.
* One MDO-DDCC (lapsyn_ddcc_in, block 2; lapsyn_ddcc_out, block 3) with R1 (x to vmid) and
* R2 (t to a), as in "Lossy/Lossless Floating/Grounded Inductance Simulation Using One DDCC",
* section 2 (Fig. 5, equations 5 to 9): Y2 and Z- at t, Y1, Y3 and Z+ at a, X through R1 to
* the signal ground vmid. With the grounded capacitor C from a to vmid, Zin(t) = s 2 C R1 R2.
*
* R1 and R2 are strings of equal res_high_po units (W 1.41 um): R2/R1 = 69/71.5 (R1 ends in
* a half unit) makes the inductor's loss on purpose (design-review finding DR3), from a ratio
* that holds over corners. The yield revision (design-review findings DR25, DR33) set it from
* 69/71 to 69/71.5: +0.024 of 1/QL, so that mean +- 3 sigma of the filter's 1/Q over
* mismatch stays above 1/7 at the corner of highest Q, while the inductor's QL stays at least
* 10 at every corner (1/QL 0.076 at tt to 0.083 at ss_hot on the schematic;
* doc/ddcc-headroom.md). The unit length sets f0.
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
xr1 x vmid vss lapsyn_r71h
xr2 t a vss lapsyn_r69
.ends lapsyn_core
