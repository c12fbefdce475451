# Layout

The drawn core is built from one Magic Tcl script for each block. Each script draws its cell
with the kit's device generators, places the devices by explicit coordinates and draws every
wire as a straight rectangle on metal.

## Block 3: lapsyn_ddcc_out (the MDO-DDCC's output stage)

Drawn by `layout/lapsyn_ddcc_out.tcl`. It writes build/layout/lapsyn_ddcc_out.mag, together
with the generated device cells. The netlist is block 3's frozen schematic: 30 PMOS, 32 NMOS,
19 res_high_po (W 1.41) and one 15 x 15 um MiM cap, with ports `vdd vss pd_n ib o x zp zn`.

### Floorplan

There are six rows, and a routing channel sits above each row. A spine of vertical metal-3
trunks runs on the left. It joins the channels and takes the eight ports up to the top edge.

| row | contents | type |
|---|---|---|
| R0 | resistor bank A (segments of L 32): dummy, RNN1 RNX1 RNZ1 RNX2 RNN2, dummy, RD1, RCNO; bank B (L 21.7): RND RNO RPD RPO | p-sub, vss rail |
| R1 | bank D (L 31): dummy, RPM1 RPX1 RPZ1 RPX2 RPM2, dummy, RCPO; bank C (L 26): RCN RCP | p-sub, vss rail |
| R2 | NMOS units dummy MNN1 MNX1 MNZ1 MNX2 MNN2 dummy; cascodes; Z- mirror; MAB MDAB MD1; bias mirrors | vss rail |
| R3 | MNB MND2 (the 12 uA sinks); the pd switches | vss rail |
| R4 | MPT MPT2; bias mirrors MPD MPAB MP3 MP4 MPCT MPCO MPCO2 | vdd rail, one n-well |
| R5 | PMOS units dummy MPM1 MPX1 MPZ1 MPX2 MPM2 dummy; cascodes; Z- mirror; MPTC MPT2C; the pd_n switches; CC | vdd rail, one n-well |

Layers and directions:

- **Metal 1:** the devices' own strips and gate straps. A rail under each row joins the
  guard rings' bottom metal.
- **Metal 2:** horizontal only. It carries the source and drain bars inside each device and
  the channel tracks (pitch 0.5 um).
- **Metal 3:** vertical only. It carries one column from each terminal up to its net's
  track, and the spine's trunks (pitch 0.7 um).
- **Metal 4:** only CC's top plate, which goes up to its track.

A device's terminals always leave upwards, into the channel above its row. A net used in
more than one row, or a port, gets a spine trunk (41 trunks). A source on the row's rail is
tied to the guard ring inside its device.

Every MOS keeps the kit generator's own guard ring. The PMOS rows also get one n-well over
the whole row.

Long resistors are straight segments in series, joined by metal 1 at alternate ends. One
generator call draws each bank, and the summed L equals the schematic's:

| resistors | drawn as | total L (um) |
|---|---|---|
| RPX, RPZ, RPM | 7 x 31 | 217 |
| RNX, RNZ, RNN | 5 x 32 | 160 |
| RD1, RCNO | 10 x 32 | 320 |
| RCPO | 14 x 31 | 434 |
| RND, RNO, RPD, RPO | 5 x 21.7 | 108.5 |
| RCN, RCP | 13 x 26 | 338 |

### Matching

Each side puts its five output units in one row, with a dummy at each end. The order is
Z- X Z+ X Z- (D M X Z X M D).

- **Shared centroid.** X (positions 2 and 4), Z- (1 and 5) and Z+ (3) all have their
  centroid on the middle unit. A linear gradient therefore cancels in both ratios.
- **Quadratic gradient.** Because X sits next to Z+, a quadratic gradient moves the 0.5
  ratio (one Z+ unit against two X units) by one squared unit-step. The order X M Z M X
  would move it by four. The Z- to X ratio moves by three in either order.
- **Resistors.** The degeneration resistors of each side form one bank in the same order,
  with a dummy segment at each end.
- **Dummies.** Dummy transistors have the units' size (PMOS W 120 L 0.18 nf 8; NMOS W 64
  L 0.5 nf 2). Every terminal of a dummy transistor or dummy segment is tied to the rail.

### What was run

These checks ran on the script's output at the commit that added this section. They used
Magic 8.3.629 and netgen 1.5.321, from a work loop in build/ (not committed).

- **DRC.** Magic DRC, style drc(full), on the flattened cell: 0 errors.
- **Extraction warnings.** Magic reports 24 "device missing 1 terminal" warnings. These are
  the tied-off dummies, whose source and drain are one net.
- **LVS, as extracted.** netgen LVS of the flat extraction (`extract all; ext2spice lvs`)
  against block 3's schematic netlist, with the kit's netgen setup, does not match. The only
  differences are the tied-off dummies: one PMOS, one NMOS and one resistor more after
  parallel merging, each with every pin on vdd or vss.
- **LVS, dummies left out.** With the 24 devices whose pins are all one net left out of the
  extracted netlist, netgen reports "Circuits match uniquely", with all eight pins equivalent.
  - That run adds one line to the kit's netgen setup. It equates Magic's
    sky130_fd_pr__res_high_po_1p41 (no w) with the schematic's sky130_fd_pr__res_high_po
    (W 1.41) and leaves w out of that comparison.
  - signoff's own LVS (group drawn) drops shorted dummies itself. It has not been run on
    this block: the core's configuration does not exist yet.
- **Not run.** KLayout DRC, extraction of capacitance and the benches on the extracted
  block were not run.

Cell bounding box: x -29.69 to 156.885 um, y -0.18 to 214.26 um, about 186.6 x 214.4 um. The
pins are 0.34 x 1.0 um metal-3 rectangles at the top edge, each `port make`:

| port | x (um) | y (um) |
|---|---|---|
| vdd | -1.670 to -1.330 | 213.26 to 214.26 |
| vss | -2.370 to -2.030 | 213.26 to 214.26 |
| pd_n | -3.070 to -2.730 | 213.26 to 214.26 |
| ib | -3.770 to -3.430 | 213.26 to 214.26 |
| o | -4.470 to -4.130 | 213.26 to 214.26 |
| x | -5.170 to -4.830 | 213.26 to 214.26 |
| zp | -5.870 to -5.530 | 213.26 to 214.26 |
| zn | -6.570 to -6.230 | 213.26 to 214.26 |

The script prints the bounding box and the pins each time it runs.

### Failures met while drawing

1. **15,595 DRC errors, devices overlapping.** The kit generator's `w` is the width of one
   finger, not the total. The script had passed the schematic's total W, so multi-finger
   devices were drawn nf times too tall. Fix: pass W / nf.
2. **Metal-2 spacing at the L 0.15 switches.** The two strips are only 0.44 um apart, too
   close for via pads on both. Fix: on a rail, the source goes to the guard ring on metal 1,
   with no via.
3. **Metal-1 minimum area.** The kit's lone bottom gate contact on an L 0.15 device is only
   0.067 um2. Fix: widen its pad.
4. **A dummy's drain left floating.** The drain was not joined to the ring, which LVS showed
   as an extra net. Cause: the script sorted the bars' y positions without their x
   positions, so each y was paired with the other bar's x. Fix: pair each y with its own x.

### Open

- **Area.** About 40,000 um2. The resistors, 4,069 um of W 1.41 in 150 segments, take two
  full rows. The spine carries 18 nets only to join resistors to their transistors in
  other rows. A tighter floorplan would put each bank next to its transistors and let rows
  reach the channel below them too.
- **Dummies in netgen.** Plain netgen keeps the tied-off dummies. The core's LVS has to drop
  them, as signoff's does, or count them.
