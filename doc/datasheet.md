<!-- written by scripts/datasheet.tcl (make datasheet) from the signoff run in build/signoff/lapsyn and the plot runs in build/datasheet; do not edit -->
# lapsyn: 100 kHz band-pass filter, datasheet

Generated 2026-12-24 10:26 UTC from git commit 184ebd7.

Rows: the signoff run in build/signoff/lapsyn (report.json of 2026-12-24 10:12 UTC, verdict SIGNOFF PASS). Plots:
this generator's plot runs in build/datasheet, made after that run with its netlists (each
caption names its run). Figures are from the transistors with the drawn core's extraction
(capacitance only) unless a row or a caption names the schematic or the model.
Every file that the run read (its report lists them with their hashes) is unchanged in this tree.

## What it is

lapsyn is a band-pass filter IP on SKY130 that selects the 100 kHz excitation carrier in the
receive channel of an industrial inductive-position-sensor interface. Its tank is a series
resistor Rt into a capacitor Ct in parallel with a grounded lossless synthetic inductor: one
modified dual-output differential difference current conveyor (MDO-DDCC), two matched
res_high_po resistors R1 and R2 and a grounded MIM capacitor C, Leq = 2 C R1 R2, after
"Lossy/Lossless Floating/Grounded Inductance Simulation Using One DDCC" (Radioengineering,
2012), section 2. With C = Ct = 10 pF, f0 = 1 / (2 pi sqrt(2 C R1 R2 Ct)); Rt sets the filter's Q
near 6, and R2/R1 = 69/71 unit segments gives the inductor a small, ratio-stable loss. A
two-stage class-AB buffer drives the output into 2 pF; every grounded element returns to vmid,
the mid-rail signal ground.

The chip powers the filter only during each measurement burst. A wake-up sequencer
(lapsyn_seq, synthesisable SystemVerilog on the logic supply) starts the reference and vmid,
holds the tank's nodes at vmid while they settle, enables the MDO-DDCC and the buffer at 30 us,
releases the tank at 40 us and raises rdy at 120 us. The core (blocks 2 and 3 with R1 and R2)
is drawn in Magic with R1 and R2 in one common-centroid array; the reference, vmid, the buffer,
the precharge switches, C, Ct and Rt are schematic. A Verilog-A model of the MDO-DDCC
(OpenVAF) stands in for the core in system simulation.

## Pins

The filter (spice/lapsyn.spice, subcircuit lapsyn):

| pin | direction | function |
|---|---|---|
| vdd | supply | analog supply, 1.62 to 1.98 V |
| vss | ground | ground of the filter and of every block |
| in | input | filter input, at vmid in DC; the rows drive it from vmid through 10 kohm |
| out | output | filter output from the output buffer (block 4), near vmid in DC; the rows load it with 2 pF |
| vmid | output | the signal ground, vdd/2, from block 5; every grounded element of the filter returns to it |
| pd_ref_n | input | enable of the reference and vmid (blocks 1 and 5), active high; from lapsyn_seq |
| pd_core_n | input | enable of the MDO-DDCC and the output buffer (blocks 2, 3, 4), active high; from lapsyn_seq |
| pre | input | precharge: high ties t and a (never x) to vmid during the wake-up; from lapsyn_seq |
| ovd | output | overload: high while x is above 0.8 vdd, low while pd_core_n is low; to lapsyn_seq, which re-runs its pre phase |

The sequencer (rtl/lapsyn_seq.sv, module lapsyn_seq, on the logic supply vdig):

| pin | direction | function |
|---|---|---|
| clk | input | clock, 4 MHz (the counts set the edges at 30, 40 and 120 us) |
| en | input | enable, asynchronous: low clears every output and the counter at once, with no clock; its rising edge is synchronised by two flops |
| ovd | input | from the filter's ovd, through two flops: high from 10 us after pre's fall re-runs the pre phase (pre high 10 us, rdy low until 80 us after pre falls again) |
| pd_ref_n | output | to the filter's pd_ref_n: rises with pre two to three clock periods after en |
| pd_core_n | output | to the filter's pd_core_n: rises 30 us after pd_ref_n |
| pre | output | to the filter's pre: rises with pd_ref_n, falls 40 us after it |
| rdy | output | ready: rises 120 us after pd_ref_n; the counter stops there |

## Operating conditions

| quantity | value |
|---|---|
| supply vdd (and the sequencer's vdig) | 1.62 to 1.98 V |
| temperature | -40 to 105 C |
| load on out | 2 pF |
| source | in driven from vmid through 10 kohm in every bench of the whole filter |
| input used by the rows | small signal (ac, noise); 200 mVpp at 100 kHz (thd, thd_in_tune); quiet input (wake); a 50 us burst of 1.8 Vpp at the tank's f0, then 200 mVpp (ovl) |
| clock of the sequencer | 4 MHz |

The corners of the specification's check (every row holds at all five unless it names fewer):

| corner | process | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ss_hot | ss | 1.62 V | 105 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |
| ff_hot | ff | 1.98 V | 105 C | low |

## Figures, row by row

Every row of the specification's check (locked) and the project's own rows, from the signoff
run in build/signoff/lapsyn: the limit, the worst figure and where signoff found it, the spread over the
corners or samples, the figure at tt, the
netlists that run simulated, and signoff's verdict in its own words ("pending": the row
stands in signoff/pending, quoted below). Source: "extracted core" is the core's
capacitance-only extraction with every other block schematic, read from the cells file of
the run that gave the worst figure; "schematic" is every block schematic. Mismatch rows are
fixed-seed samples at tt. signoff's report notes lapsyn_bias, lapsyn_vmid, lapsyn_pre, lapsyn_obuf, lapsyn_ovd as "simulated from
the SPICE netlist, with no layout extracted" and names lapsyn_core in no such note; its status
words read "on the schematic" for the transistor rows all the same, and are quoted as printed.
thd_in_tune and ovl_in_tune set their own point (scripts/run.tcl builds their header) and
simulate the cells that signoff hands them. Overall verdict: SIGNOFF PASS.

| row | what | kind | limit | worst (where) | least to greatest | tt | source | signoff |
|---|---|---|---|---|---|---|---|---|
| f0_typical | Centre frequency, extracted core, typical | locked | at least 90, at most 110 kHz | 94.217 kHz (tt) | - | 94.22 | extracted core | met on the schematic |
| f0_untrimmed | Centre frequency, untrimmed, every corner | locked | at least 70, at most 130 kHz | 71.787 kHz (ss_hot) | 71.787 to 126.44 (5 runs) | 94.22 | extracted core | met on the schematic |
| q_filter | Filter Q, every corner | locked | at least 3.5, at most 7 | 6.5322 (ff_cold) | 6.1163 to 6.5322 (5 runs) | 6.309 | extracted core | met on the schematic |
| q_inductor | Synthetic-inductor Q at 100 kHz, every corner | locked | at least 10 | 17.891 (ff_hot) | 17.891 to 21.596 (5 runs) | 20.29 | extracted core | met on the schematic |
| q_inductor_mc | Synthetic-inductor Q at 100 kHz, fixed-seed mismatch (30 samples) | locked | at least 8 | 15.277 (tt sample 27) | 15.277 to 44.164 (30 runs) | - | extracted core | met on the schematic |
| no_oscillation_mc | Output swing 500 to 600 us after enable with a quiet input, fixed-seed mismatch (30 samples) | locked | at most 1 mV | 1.16e-06 mV (tt sample 14) | 1.0004e-07 to 1.16e-06 (30 runs) | - | extracted core | met on the schematic |
| wake_settle | Output within 1% of its settled DC level after enable | locked | at most 150 us | 40.808 us (ss_cold) | 40.798 to 40.808 (5 runs) | 40.8 | extracted core | met on the schematic |
| idd_enabled | Supply current enabled, typical | locked | at most 150 uA | 126.54 uA (tt) | - | 126.5 | extracted core | met on the schematic |
| thd | THD at 100 kHz, 200 mVpp in | locked | at most -40 dB | -46.654 dB (tt) | -64.428 to -46.654 (5 runs) | -46.65 | extracted core | met on the schematic |
| pm_x_loop | Phase margin of the X-buffer loop with its real load | locked | at least 50 deg | 55.336 deg (ff_cold) | 55.336 to 59.782 (5 runs) | 57.43 | extracted core | met on the schematic |
| pm_out_buffer | Phase margin of the output buffer driving 2 pF | locked | at least 50 deg | 66.197 deg (ff_hot) | 66.197 to 71.563 (5 runs) | 68.62 | schematic | met on the schematic |
| model_f0 | Model centre frequency against the transistors | locked | at most 3 % | 0.88639 % (ss_cold) | 0.054606 to 0.88639 (5 runs) | 0.2609 | model against the transistors (extracted core) | met on the schematic |
| pm_vmid | Phase margin of the vmid buffer's loop with its real load | locked | at least 50 deg | 74.482 deg (ff_cold) | 74.482 to 79.007 (5 runs) | 76.87 | extracted core | met on the schematic |
| bias_startup | Reference current at 90% of its final value after pd_ref_n rises, before the core is enabled | locked | at most 30 us | 0.095063 us (ss_hot) | 0.028526 to 0.095063 (5 runs) | 0.05374 | schematic | met on the schematic |
| seq_bench | Sequencer bench and reset test in Icarus: failures, an unknown output counting as one | locked | at most 0 | 0 (no corner) | - | - | RTL and the flow's netlist in Icarus, the XSPICE netlist, the RTL around the model | met on the schematic |
| seq_route | Sequencer through the kit's stock OpenROAD flow: routing and DRC violations | locked | at most 0 | 0 (no corner) | - | - | OpenROAD flow (sky130hd) | met |
| seq_setup | Sequencer setup slack, worst of the slow and fast corners with a 5% derate | locked | at least 0 ns | 48.013 ns (no corner) | - | - | OpenROAD flow (sky130hd) | met |
| seq_hold | Sequencer hold slack, worst of the slow and fast corners with a 5% derate | locked | at least 0 ns | 0.1069 ns (no corner) | - | - | OpenROAD flow (sky130hd) | met |
| ipd_fast_hot | Power-down supply current, fast corner, 105 C | locked, stretch | at most 500 nA | 201.76 nA (ff_hot) | - | - | extracted core | met on the schematic (stretch) |
| noise_out | Output noise, 50 to 150 kHz, from .noise | locked, stretch | at most 100 uV | 1011.7 uV (tt) | - | 1012 | extracted core | missed on the schematic (stretch) |
| thd_in_tune | THD at 100 kHz, 200 mVpp in, in-tune tank: ss, 1.62 V, -40 C, typical R and C | project | at most -40 dB | -41.902 dB (its own point) | - | - | extracted core | met on the schematic |
| wake_settle_mc | Output within 1% of its settled DC level after enable, fixed-seed mismatch (30 samples) | project | at most 150 us | 72.625 us (tt sample 18) | 40.791 to 72.625 (30 runs) | - | extracted core | met on the schematic |
| ovl_recovery | Output amplitude at f0, 300 to 400 us after a 50 us 1.8 Vpp burst at f0 (10 kohm source), against the run without it | project | at most 2 % | 0.0012536 % (ss_hot) | 1.6162e-05 to 0.0012536 (5 runs) | 2.321e-05 | extracted core | met on the schematic |
| ovl_in_tune | Overload recovery as ovl_recovery, in-tune tank: ss, 1.62 V, -40 C, typical R and C | project | at most 2 % | 2.4295e-06 % (its own point) | - | - | extracted core | met on the schematic |
| ovl_residue | Output less its f0 component, 300 to 400 us after the burst, against the run without it (largest difference) | project | at most 1 mV | 0.056888 mV (ff_cold) | 7.8181e-05 to 0.056888 (5 runs) | 7.818e-05 | extracted core | met on the schematic |
| ovl_residue_in_tune | The same at ss, 1.62 V, -40 C, typical R and C | project | at most 1 mV | 0.03129 mV (its own point) | - | - | extracted core | met on the schematic |
| wake_no_false_ovd | ovd rising edges after pre's first fall in a quiet wake-up | project | at most 0 | 0 (tt) | 0 to 0 (5 runs) | 0 | extracted core | met on the schematic |

## Noise per source

Output noise over 50 to 150 kHz at tt from the noise bench (.noise, in from vmid through a
noiseless 10 kohm) of the signoff run (build/signoff/lapsyn/spec/noise/tt): 1012 uVrms in all
(row noise_out, stretch, at most 100 uV). Each source's integrated output noise in uVrms and
its share of the noise power; the core's devices carry the extraction's names.

| block | devices | uVrms | share (%) |
|---|---|---|---|
| 2, 3 lapsyn_core | transistors | 957 | 89.4 |
| 2, 3 lapsyn_core | resistors | 320 | 10.0 |
| 1 lapsyn_bias | transistors | 51 | 0.3 |
| 5 lapsyn_vmid | resistors | 40 | 0.2 |
| 5 lapsyn_vmid | transistors | 29 | 0.1 |
| 4 lapsyn_obuf | transistors | 22 | 0.0 |
| 1 lapsyn_bias | resistors | 21 | 0.0 |
| Rt | resistors | 16 | 0.0 |
| lapsyn_ovd | transistors | 0 | 0.0 |
| 4 lapsyn_obuf | resistors | 0 | 0.0 |
| lapsyn_pre | transistors | 0 | 0.0 |
| lapsyn_ovd | resistors | 0 | 0.0 |

The twelve largest single sources (a source of the core: the extracted devices of one size
on the same nets, the units or fingers of one schematic device):

| block | instance | device | uVrms | share (%) |
|---|---|---|---|---|
| 2, 3 lapsyn_core | 12 units: x0, x32, x42, ... | nfet_01v8 W 8 L 4, drain/source oi vss, gate xout_nrep | 460 | 20.7 |
| 2, 3 lapsyn_core | 12 units: x139, x178, x208, ... | nfet_01v8 W 8 L 4, drain/source vss xout_nrep, gate xout_nrep | 458 | 20.5 |
| 2, 3 lapsyn_core | 6 units: x117, x126, x213, ... | nfet_01v8 W 8 L 4, drain/source vss xin_nlb, gate xin_la | 302 | 8.9 |
| 2, 3 lapsyn_core | 6 units: x206, x245, x321, ... | nfet_01v8 W 8 L 4, drain/source vss xin_nla, gate xin_la | 302 | 8.9 |
| 2, 3 lapsyn_core | 12 units: x10, x51, x86, ... | pfet_01v8 W 8 L 4, drain/source vdd xout_ptc, gate xout_vbo | 220 | 4.7 |
| 2, 3 lapsyn_core | 12 units: x24, x180, x229, ... | pfet_01v8 W 8 L 4, drain/source vdd xout_ptc2, gate xout_vbo | 218 | 4.7 |
| 2, 3 lapsyn_core | 9 units: x17, x67, x76, ... | pfet_01v8 W 8 L 4, drain/source vdd xin_fb, gate xin_vbp | 181 | 3.2 |
| 2, 3 lapsyn_core | 9 units: x61, x68, x129, ... | pfet_01v8 W 8 L 4, drain/source vdd xin_fa, gate xin_vbp | 181 | 3.2 |
| 2, 3 lapsyn_core | 4 units: x134, x305, x543, ... | nfet_01v8 W 4 L 1, drain/source xout_rno xout_smo, gate xout_dmn | 122 | 1.5 |
| 2, 3 lapsyn_core | 4 units: x149, x173, x239, ... | nfet_01v8 W 4 L 1, drain/source xout_rnd xout_smn, gate xout_dmn | 122 | 1.5 |
| 2, 3 lapsyn_core | 3 units: x308, x346, x545 | nfet_01v8 W 8 L 2, drain/source vss xin_sa2, gate xin_ibt | 109 | 1.2 |
| 2, 3 lapsyn_core | 3 units: x232, x354, x474 | nfet_01v8 W 8 L 2, drain/source vss xin_sb2, gate xin_ibt | 108 | 1.1 |

## Plots

![AC response at the five corners](datasheet/ac_corners.png)

**AC response, in to out, at the five corners.** Plot runs build/datasheet/ac_tt, build/datasheet/ac_ss_cold, build/datasheet/ac_ss_hot, build/datasheet/ac_ff_cold, build/datasheet/ac_ff_hot (benches/ac.sp through
scripts/run.tcl, each with the header and cells of the signoff run's ac folder of its corner);
source: extracted core. f0 and Q in the key are scripts/f0q.tcl's, as the ac bench prints
them (tt: 94.22 kHz, Q 6.309).

![THD against input amplitude](datasheet/thd_amplitude.png)

**THD against input amplitude at 100 kHz, tt.** The model: plot run build/datasheet/model_thd_tt
(benches/model_thd.sp, the filter with the Verilog-A MDO-DDCC, the card that make model wrote
in build/model/tt_27_1.8 from the schematic core), THD from scripts/thd.tcl over the last 10 of 35
periods as the thd bench takes it; the dotted curve is the residue, the bins that are no
harmonic. The transistors: plot run build/datasheet/thd_tt (benches/thd.sp, extracted core),
-46.7 dB at 200 mVpp, where the model gives -69.8 dB: the model's large-signal
terms (the pairs' tanh, the X stage's drive limit) distort far less than the transistors, and
its THD is no stand-in for theirs. At 1131 and 1600 mVpp the model's residue exceeds its harmonics: its output there is no distorted copy of the tone, and the THD figure means nothing.

![Wake-up](datasheet/wake.png)

**Wake-up at tt.** Plot run build/datasheet/wake_tt (benches/wake.sp: vdd steady, en at 10 us,
the enables at the edges of the sequencer's RTL, run first in Icarus through d_cosim; quiet
input); source: extracted core. The grey lines are
the sequencer's edges, the red line the last exit from the 1 % band about the settled level
(0.893 V): 40.8 us after en; supply current 126.5 uA, the mean over 500 to 600 us.

![QL against frequency](datasheet/ql_frequency.png)

**Synthetic-inductor Q and inductance against frequency, tt.** Plot run
build/datasheet/lind_sweep_tt (benches/lind_sweep.sp: the circuit of the lind bench, swept
10 kHz to 1 MHz; 1 A AC into t, QL = Im Z / Re Z signed); source: extracted core. QL at 100 kHz:
20.29, Leq 285 mH. The inductor resonates with the capacitance at t near 479 kHz, where Im Z turns negative; QL means nothing near and above it.

![Mismatch histogram of QL](datasheet/ql_histogram.png)

**QL at 100 kHz over mismatch, tt.** From doc/sweep-mc/tt.csv, column lind.ql (200 samples with a figure; its first line: "generated by scripts/sweep_mc.tcl (make sweep-mc), core: extracted; point tt: CORNER tt TEMP 27 VDD 1.8 MC mismatch, 200 samples"). Mean 21.53, sigma 7.52, least 12.51, greatest 60.82.

![The drawn core](datasheet/layout.png)

**The drawn core (lapsyn_core).** build/layout/lapsyn_core.gds (make layout, 2026-12-24 07:45 UTC) drawn by
doc/layout/lapsyn_core_png.py (KLayout, the kit's layer colours): wells, diffusion, poly, the
resistor marker and metal 1 to 4. Block 2 at the left, block 3 at the right, the R1/R2 array
above block 2, one metal-4 channel between them.

## What is not met

signoff/pending as it stands at this commit, quoted; each row names what is open and why:

> noise_out                       stretch row missed: 1012 uVrms over 50 to 150 kHz at tt (extracted core; limit 100; 962 on the schematic before the drawn core). The largest sources are the 12 uA sinks at o (MNB and MND2, about 20 % of the power each), block 2's NMOS mirror and MPT (the datasheet's noise table); the plan's impedance scaling (DR8) is the next step, weighed now that the binding rows hold.
>
> review_ddcc                     open findings of the reviews (doc/design_review.rst), on the drawn core's extraction: the Z- mirrors' pole fp 19.4 MHz at ss_cold and 16.9 at ss_hot against the plan's 20 MHz (schematic 28.5 at ss_cold; the layout's wiring, doc/layout.md); X-loop margin 55.3 deg at ff_cold (row 50 met, 60 designed); f0 71.8 kHz at ss_hot (limit 70) with the crossings not rerun on the extraction; in-tune THD over mismatch -46.4 to -36.8 dB in 16 seeds on the schematic (the row judges the nominal, -41.9 dB extracted); X offset sigma about 10.8 mV (passes); the model's Q reads 3.5 to 23 % off the transistors' (ss_cold worst; model_f0 judges f0 only); the detector's offset (about 12 mV sigma, estimated) not simulated in mismatch.
>
> sweep_mc_yield                  the long mismatch runs (make sweep-mc, doc/sweep-mc/summary.md, extracted core) miss rows that the specification judges only at the corners or on 30 samples: filter Q above 7 in 23 of 200 samples at tt (Q 5.32 to 7.91), 18 of 100 at ss_cold (to 9.48), 11 of 100 at ff_hot, 6 of 100 under the global process Monte Carlo; 4 of 100 samples at ss_cold with a negative inductor loss (QL -118 to -888; sigma(1/QL) 0.020 there, 0.013 at tt, mean 0.045 and 0.050). The locked rows hold (q_filter at the five corners, q_inductor_mc on 30 samples at tt). Next: a deliberate loss with more margin to the Q ceiling (R2/R1 below 69/71) weighed against the Q floor of 3.5, or less mismatch in the terms that lead the budget (doc/ddcc-headroom.md).

