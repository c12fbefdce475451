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

## The yield revision (design-review findings DR25, DR26, DR33)

The built filter met every row at the five corners, but the long Monte Carlo runs of the
extracted core did not: filter Q above 7 in 23 of 200 samples at tt and 18 of 100 at ss_cold, 4
of 100 at ss_cold with a negative inductor loss (doc/sweep-mc before this revision). The
revision's target, at the five corners and at the in-tune point (ss, 1.62 V, -40 C, typical R
and C, where every part runs once the trim centres it): mean +- 3 sigma of 1/Q inside 1/7 to
1/3.5, and of 1/QL inside 0 to 1/8. With Rt's share of 1/Q near 0.108 (tt) this needs
sigma(1/QL) near 0.010 or less at every point and a nominal 1/QL near 0.08, which also keeps
the locked q_inductor row (QL at least 10, 1/QL at most 0.1) at every corner.

### The budget, term by term

scripts/budget.tcl steps each device's mismatch parameter in lind's circuit (doc/benches.md)
and multiplies each slope by the kit's sigma; the root-sum-square is the sigma(1/QL) that the
kit's mismatch gives to first order. Before the revision it read 0.0123 at tt and 0.0183 at
ss_cold; the Monte Carlo runs of the extracted core gave 0.0129 (200 samples) and 0.0204 (100).
Each term's share, schematic, before (the landed core, commit 15a1666) and after (this
revision: blocks 2 and 3 below, R2/R1 = 69/71.5), from `CORNER=.. tclsh scripts/budget.tcl`:

| term | tt, before | tt, after | ss_cold, before | ss_cold, after |
|---|---|---|---|---|
| split tails MTA1/2, MTB1/2 | 0.0077 | 0.0019 | 0.0119 | 0.0030 |
| RA, RB (pair degeneration) | 0.0035 | 0.0019 | 0.0037 | 0.0021 |
| fold sources and NMOS mirror (MPA/B, MNMA/B) | 0.0019 | 0.0014 | 0.0027 | 0.0013 |
| other block 2 | 0.0008 | 0.0005 | 0.0013 | 0.0006 |
| X PMOS units MPX1/2 and RPX1/2 | 0.0049 | 0.0028 | 0.0076 | 0.0041 |
| Z+ PMOS unit MPZ1 and RPZ1 | 0.0031 | 0.0018 | 0.0037 | 0.0020 |
| Z- PMOS units MPM1/2 and RPM1/2 | 0.0027 | 0.0016 | 0.0050 | 0.0027 |
| Z- NMOS mirror MNMO/D and RNO/RND | 0.0042 | 0.0016 | 0.0066 | 0.0025 |
| MPT/MPT2, MNB/MND2 (and their resistors) | 0.0023 | 0.0007 | 0.0034 | 0.0006 |
| other block 3 | 0.0014 | 0.0010 | 0.0025 | 0.0016 |
| R1, R2 | 0.0030 | 0.0030 | 0.0032 | 0.0032 |
| bias (block 1) | 0.0008 | 0.0008 | 0.0021 | 0.0015 |
| rest | 0.0000 | 0.0002 | 0.0000 | 0.0002 |
| all devices (root-sum-square) | 0.0123 | 0.0061 | 0.0183 | 0.0081 |
| nominal 1/QL | 0.0547 | 0.0761 | 0.0536 | 0.0769 |

The ss_cold figure that the tt terms did not explain (0.0183 against 0.0123: a variance of
1.84e-4, sigma 0.0136) is no new term: it is the same devices with steeper slopes. At -40 C
the transistors that set currents sit deeper in weak inversion (the reference gives 0.67 to
0.70 uA a unit with high R, and gm/I rises as 1/(n kT/q)), so each millivolt of threshold is
more current: the split tails' slope went from 0.008 to 0.012 to 0.013 per mV, the X units'
from 0.0025 to 0.0041, the Z- NMOS mirror's from 0.0021 to 0.0043. Of that variance the tails
gave 45 %, the X units 18 %, the Z- NMOS mirror 14 %, the Z- PMOS units 10 %.

### What changed

Block 2 (xschem/lapsyn_ddcc_in.sch):

| part | before | after | why |
|---|---|---|---|
| split tails MTA1/2, MTB1/2 | W 24 L 2 (three 8/2 fingers), 1.5 uA | W 48 L 8 (six 8/8 fingers), 2 uA | eight times the area (sigma VT 0.48 to 0.17 mV); the current raises the pairs' gm R from 2.65 to 3.6, so a tail's error enters Gm less (1/(2 + gm R)) |
| tail reference MBT | W 16 L 2 | W 24 L 8 | the tails' finger and density |
| fold sources MPA, MPB | 9 units | 10 units | the pairs take 2 + 2 uA; 6 uA still go down each cascode branch |
| RA, RB | W 0.69 L 210 | W 1.41 L 429.1 | the same 99 kohm at four times the area |
| pairs MA1, MA2, MB1, MB2 | W 15 | W 30 (two 15 um fingers) | VGS 0.64 to 0.62 V at ss -40 C: the tails keep 0.185 V at rest; an X offset of 3 sigma (about 30 mV on t and a in tune) had taken the tails to their VDSAT at the in-tune crest (in-tune THD -35.3 dB in seed 16 of the first cut) |

Block 3 (xschem/lapsyn_ddcc_out.sch):

| part | before | after | why |
|---|---|---|---|
| PMOS output units MPX1/2, MPZ1, MPM1/2 | W 120 (8 x 15), L 0.18, over 50 kohm | W 240 (16 x 15), L 0.18, over 67 kohm | sigma VT 1.26 to 0.89 mV; |VGS| 0.825 to 0.794 V at ss -40 C, which pays for the larger degeneration (gm R 1.7 at ss_cold) |
| RCPO | 100 kohm | 143 kohm | the cascode bias follows the units' drop |
| CC (X-loop compensation) | 15 x 15 um | 5 x 5 um | the wider units' gates now carry most of op's capacitance; the crossing stays |
| Z- NMOS mirror degeneration RNO, RND | 25 kohm, W 1.41 | 50 kohm, W 2.85 | the mirror's slope 0.0043 to 0.0016 per mV at ss_cold; RCN 78 to 194 kohm keeps its VDS |
| MNB, MND2 (12 uA sinks at o) | no degeneration | over 12.5 kohm (RNB, RND2) | design-review finding DR27: less noise and offset |
| MPT, MPT2 | no degeneration | under 8.3 kohm (RPT, RPT2) | the same for the PMOS side |
| MPD, MPAB, MP3, MP4 | no degeneration | under 100 kohm each | the vbo mirror keeps its ratios with MPT's degeneration |

The core: R1 = 71 units and a half unit (L 2.925) at its vmid end, R2 = 69 units, unit L 5.85
(was 71 and 69 of L 5.9): the deliberate loss rose by 0.024 (1/QL 0.052 to 0.076 at tt on the
schematic), the unit length keeps f0 (94.65 kHz at tt, schematic). One whole unit (68/71) gave
+0.042 and 1/QL 0.102 at ss_hot: QL 9.8, under the locked 10.

### Over mismatch, after

Schematic, `signoff sim signoff/lapsyn.toml BENCH --corner C --schematic` (30 fixed-seed
samples): at tt 1/QL 0.061 to 0.083 (sigma 0.0069), Q 5.20 to 5.98 (sigma 0.22), 3 sigma points
of Q 4.93 and 6.23, of 1/QL 0.052 and 0.094; at ss_cold 1/QL 0.056 to 0.088 (sigma 0.0094), Q 5.10
to 5.92, 3 sigma points of Q 4.76 and 6.23, of 1/QL 0.044 and 0.101. In-tune THD on 30 samples
(bench thd_intune): -48.9 to -41.4 dB, nominal -45.8 dB (before: 7 of 30 worse than -40, worst
-7.8 dB on the extracted core). The samples' sigma runs 13 to 16 % above the budget's, within a
30-sample estimate's spread. The extracted core's figures and the long runs are in
doc/sweep-mc/ and the README.

### Noise, and its floor

The revision lowered the noise at tt from 967 to 642 uVrms (schematic, bench noise): the
degenerated 12 uA sinks and the lower Q (5.4 against 6.2: the tank's noise gain falls with it).
benches/noise_floor.sp gives the passive floor with an ideal MDO-DDCC at C = Ct = 10 pF and the
kit's resistor values (tt): 104 uVrms (R1 59, R2 84, Rt 14 uV), and 1.35 uV at out per
nV/sqrt(Hz) of white noise at X; before the revision (Q 6.2) 111 uV and 1.45. The MDO-DDCC's
noise referred to X is then sqrt(642^2 - 104^2) / 1.35 = 470 nV/sqrt(Hz) (before: 660). The
stretch row's 100 uV lies under the floor itself; meeting it needs a larger Ct/C and an input
noise under about 40 nV/sqrt(Hz), a later architecture (design-review finding DR27).
