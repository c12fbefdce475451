# Headroom of the MDO-DDCC (blocks 2 and 3) at ss, -40 C, 1.62 V

The design review's finding DR15 named one cause for two misses of the first cut: the X, Z+ and
Z- output units ran at 0.004 uA/sq (PMOS, L 0.5) in deep weak inversion, matched by area alone,
because the class-AB stack (PMOS VSG + NMOS VGS + the floating NMOS MAB in series) left no room
for degeneration at ss, -40 C, 1.62 V; and the input pairs' tails lost 50 to 60 mV to the DC
drop of their degeneration. This note gives the revised devices, the stack of each branch at
that corner, and the mismatch budget. Every figure is from the schematic (ngspice, the kit's
models, HSPICE compatibility, scripts/run.tcl or `signoff sim`); where a figure is a Pelgrom
estimate it says so. The revision was reviewed before it was built (doc/design_review.rst,
"Review of the revised MDO-DDCC"); the figures below include the changes that review asked for.

## What changes

Block 3 (lapsyn_ddcc_out):

| part | first cut | revised | why |
|---|---|---|---|
| PMOS output units (X 2, Z+ 1, Z- 2) | L 0.5, W 250, no degeneration | L 0.18, W 120 (8 fingers), each over its own 50 kohm res_high_po (W 1.41) to vdd | |VGS| 0.80 V against 0.97 V at ss -40 C pays for 0.10 V of degeneration |
| NMOS output units (X 2, Z+ 1, Z- 2) | L 0.5, W 64, no degeneration | the same devices, each over its own 37 kohm res_high_po (W 1.41) to vss | the same for the N half; it also linearises the class-AB crossover (in-tune THD -38.4 dB without it, -42.1 dB with it) |
| translinear replica MD1 | diode to vss | diode over 74 kohm (twice the unit's resistor at half its current) | keeps the NMOS quiescent current set by the loop of MAB, MDAB, MD1 |
| cascode biases vcpo, vcno | diodes to the rails | each over a resistor that drops what the units' degeneration drops | keeps the units' drain-source voltage |
| MPT, MPT2 (12 uA into op and its replica) | uncascoded, L 4 | cascoded (W 160, L 0.5), gate vcpt from a PMOS diode of W/L 0.375 | op is the X loop's one high-impedance node and carries its gain once the units are degenerated |
| compensation on op | 1.25 pF | 0.45 pF | op lost about 4 pF of output-unit gate; X-loop crossing about 4 MHz again |
| Z- mirrors (NMOS and PMOS) | W 8, L 2, 50 kohm; VSG 1.30 V at ss -40 C, the N path's cascode in triode | W 16, L 1 (4 fingers), 25 kohm of W 1.41; cascode-bias resistors to match | headroom at ss -40 C, and the mirror pole fp at 34 to 37 MHz (9.4 MHz with W 32, L 2, which the review found) |

Block 2 (lapsyn_ddcc_in): each pair's single tail and two 49.5 kohm source resistors become two
tail sources (W 24, L 2, one for each transistor of the pair, from a reference of the same
finger width) with one 99 kohm resistor between the two sources: the same degeneration for the
difference, and no DC drop, so the tails keep 50 to 60 mV more.

The core keeps R2/R1 = 69/71 units (W 1.41, L 5.9): with the revised blocks it puts the nominal
1/QL at tt near 0.057, between 0 and 1/8. Rt moves to the kit's width 0.69 um (two segments of
1537 um, 1.45 Mohm), which keeps the filter Q near 6 at tt.

## The stacks at ss, -40 C, 1.62 V

Operating point of the whole filter after the wake (schematic; vmid 0.801 V, the reference at
0.70 uA a unit). Drain-source voltage against VDSAT of the device that sets each limit:

| branch | stack, vdd to vss | limiting device: VDS / VDSAT |
|---|---|---|
| block 3, class-AB control | 50 kohm + PMOS unit VSG (op 0.729 V) ... MAB ... o 0.620 V = NMOS unit VGS + 37 kohm drop | MAB 0.109 / 0.040 V at rest, 0.055 V at the crest in tune |
| block 3, PMOS units to x | 50 kohm, unit, cascode, x at 0.80 V | unit 0.21 / 0.04 V |
| block 3, NMOS units to x | 37 kohm, unit, cascode, x | unit 0.14 / 0.03 V |
| block 3, MPT to op | MPT, cascode, op at 0.729 V | MPT 0.28 / 0.09 V; at ff 105 C the cascode 0.15 V |
| block 3, Z- mirrors | 25 kohm, mirror, cascode, the other half's cascode | all in saturation (the N path's cascode was 6 mV in the first cut) |
| block 2, pairs | tail (VDS 0.174 V at rest), pair (gate at vmid), fold node | in tune x's lowest point is vmid - 0.115 V; the tail's least VDS there is 0.090 V (VDSAT 0.038 V) |
| block 2, fold sources | MPA (VDS 0.124 V), cascode, la / o | MPA 0.124 / 0.087 V: the thinnest margin left |
| block 2, NMOS cascode mirror | o 0.62 V, cascode, mirror | mirror 0.105 / 0.053 V |

At ff, 105 C, 1.98 V, the other end, op sits 0.52 V under vdd (0.28 V with L 0.15 units, which
is why the units are L 0.18), and MPT and its cascode share it (0.20 and 0.15 V). In the block
bench benches/ddcc.sp, with an ideal 1 uA reference in place of the 0.70 uA that the filter's
reference gives at ss -40 C with high R, MAB is left 37 mV: the class-AB control has no room for
a reference that runs high while the resistors run high too.

## Mismatch budget: sigma of 1/QL at tt

The loss table of the plan gives d(1/QL) for 1 % of each ratio; the review checked it on the
revised core by detuning resistors (-0.0132 per 1 % of alpha1, -0.0153 per 1 % of alpha2).
1/QL depends on the incremental (small-signal) current ratios. With degeneration an error of a
unit's VT shifts its current by sigma(VT) / (I/gm + I R), and its transconductance, which is
what the ratio of signal currents follows, by a further factor of about 1/(1 + gm R), 0.4 here.
The kit's mismatch is one VT coefficient a device (pfet 5.9, nfet 3.4 mV um) and none on the
current factor; res_high_po about 2.1 % um.

| group | sigma of its incremental ratio | d(1/QL) per 1 % | sigma(1/QL) |
|---|---|---|---|
| alpha1 (Z+ unit against X's two): Pelgrom, DC current ratio | 0.89 % | 0.013 | 0.0115 |
| alpha1 measured (ddcc, 30 samples, on the reviewed prototype with Z- mirrors of W 32, L 2) | 0.34 % | 0.013 | 0.0044 |
| alpha2 (X's two against Z-'s two, through the Z- mirrors): Pelgrom, DC current ratio | 0.83 % | 0.015 | 0.0125 |
| alpha2 measured (the same run) | 0.37 % | 0.015 | 0.0056 |
| pair transconductance ratio (split tails 1.1 % each, 99 kohm) | 0.46 % | 0.022 | 0.010 |
| R2/R1 (69 and 71 units of 8.3 um2, 2.1 % um) | 0.12 % | 0.028 | 0.0034 |
| sum with the measured alphas (root of squares) | | | 0.013 |

The 30-sample fixed-seed run of `signoff run` (row q_inductor_mc, lind at tt) on the revised
schematic gives sigma(1/QL) 0.013, mean 0.054, every sample between 0.032 and 0.086 (QL 11.6 to
31.7; first cut: 0.027 and 2 of 30 under QL 8); a second draw of 30 seeds outside signoff gave
0.010. With sigma 0.013 the nominal sits 4.1 sigma from 0 and 5.5 sigma from 1/8. The pair transconductance ratio is now the largest term: the next matching area belongs
to the tails and the 99 kohm resistors. The kit models no current-factor mismatch, so the run
leaves out whatever that would add.

## Noise (the stretch row), before and after

noise at tt (from .noise, 50 to 150 kHz at out): 1038 uVrms on the first cut, 942 uVrms
revised. The largest sources, first cut: MNB and MND2 (437 and 436 uV), block 2's NMOS mirror
MNMB and MNMA (288 uV each), the X and Z NMOS units (234 to 267 uV), MPT and MPT2 (214 and
213 uV). Revised: MNB and MND2 (430 and 428 uV), MNMB and MNMA (281 uV), MPT and MPT2 (208 and
206 uV), the fold sources MPA and MPB (168 uV), the split tails (100 uV each); the degenerated
output units have left the list. The change does not raise the noise; the row stays out of
reach for the reasons of DR8 and DR19.

## What this does not fix

- The overload (DR14). After a 1.8 Vpp burst the revised core no longer sits in the first
  cut's DC latch but in a sustained oscillation near 48 kHz (x 0.43 to 1.63 V) with the input
  back at 200 mVpp or quiet: nothing bounds the PMOS units when x clips high, and the sink side
  is class A at large signal (MNB and MPT fixed), so x's floor is vmid - 0.34 V at ss -40 C.
  Three attempts are recorded in doc/failures.md. The review's scratch run shows that an ideal
  clamp of op cures tt but not the in-tune point. The cure is an architecture change: a truly
  class-AB sink side with a replica-tracked limit on both units' drive, or a latch released
  through pre by the sequencer. It is reviewed before it is built.
- The closed-loop X bandwidth fc is 3.5 to 6.1 MHz over the corners (the plan asks for 10 MHz
  at ss -40 C): -(100 kHz / fc) of loss, which the centring takes in.
- In-tune THD has 2 dB of margin nominally; the review's 16 mismatch seeds in tune gave -46.4 to
  -36.8 dB (9 of 16 worse than -40). The row thd_in_tune judges the nominal only.
