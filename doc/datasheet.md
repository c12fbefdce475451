<!-- written by scripts/datasheet.tcl (make datasheet) from the signoff run in build/signoff/lapsyn and the plot runs in build/datasheet; do not edit -->
# lapsyn: 100 kHz band-pass filter, datasheet

Generated 2026-12-24 07:06 UTC from git commit 47a7c86.

Rows: the signoff run in build/signoff/lapsyn (report.json of 2026-12-24 07:01 UTC, verdict SIGNOFF FAIL). Plots:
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

The sequencer (rtl/lapsyn_seq.sv, module lapsyn_seq, on the logic supply vdig):

| pin | direction | function |
|---|---|---|
| clk | input | clock, 4 MHz (the counts set the edges at 30, 40 and 120 us) |
| en | input | enable, asynchronous: low clears every output and the counter at once, with no clock; its rising edge is synchronised by two flops |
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
fixed-seed samples at tt. signoff's report notes lapsyn_bias, lapsyn_vmid, lapsyn_pre, lapsyn_obuf as "simulated from
the SPICE netlist, with no layout extracted" and names lapsyn_core in no such note; its status
words read "on the schematic" for the transistor rows all the same, and are quoted as printed.
thd_in_tune and ovl_in_tune set their own point through scripts/run.tcl, with no header or
cells of signoff's, and the cells file of their run holds the core's schematic. Overall
verdict: SIGNOFF FAIL.

| row | what | kind | limit | worst (where) | least to greatest | tt | source | signoff |
|---|---|---|---|---|---|---|---|---|
| f0_typical | Centre frequency, extracted core, typical | locked | at least 90, at most 110 kHz | 93.889 kHz (tt) | - | 93.89 | extracted core | met on the schematic |
| f0_untrimmed | Centre frequency, untrimmed, every corner | locked | at least 70, at most 130 kHz | 71.571 kHz (ss_hot) | 71.571 to 125.94 (5 runs) | 93.89 | extracted core | met on the schematic |
| q_filter | Filter Q, every corner | locked | at least 3.5, at most 7 | 6.8584 (ff_cold) | 6.3361 to 6.8584 (5 runs) | 6.574 | extracted core | met on the schematic |
| q_inductor | Synthetic-inductor Q at 100 kHz, every corner | locked | at least 10 | 20.062 (ff_hot) | 20.062 to 26.335 (5 runs) | 23.65 | extracted core | met on the schematic |
| q_inductor_mc | Synthetic-inductor Q at 100 kHz, fixed-seed mismatch (30 samples) | locked | at least 8 | 14.793 (tt sample 26) | 14.793 to 54.459 (30 runs) | - | extracted core | met on the schematic |
| no_oscillation_mc | Output swing 500 to 600 us after enable with a quiet input, fixed-seed mismatch (30 samples) | locked | at most 1 mV | 8.6e-07 mV (tt sample 13) | 1.3e-07 to 8.6e-07 (30 runs) | - | extracted core | met on the schematic |
| wake_settle | Output within 1% of its settled DC level after enable | locked | at most 150 us | 40.852 us (ff_cold) | 40.803 to 40.852 (5 runs) | 40.8 | extracted core | met on the schematic |
| idd_enabled | Supply current enabled, typical | locked | at most 150 uA | 123.43 uA (tt) | - | 123.4 | extracted core | met on the schematic |
| thd | THD at 100 kHz, 200 mVpp in | locked | at most -40 dB | -46.509 dB (tt) | -64.384 to -46.509 (5 runs) | -46.51 | extracted core | met on the schematic |
| pm_x_loop | Phase margin of the X-buffer loop with its real load | locked | at least 50 deg | 53.286 deg (ff_cold) | 53.286 to 57.741 (5 runs) | 55.52 | extracted core | met on the schematic |
| pm_out_buffer | Phase margin of the output buffer driving 2 pF | locked | at least 50 deg | 66.197 deg (ff_hot) | 66.197 to 71.563 (5 runs) | 68.62 | schematic | met on the schematic |
| model_f0 | Model centre frequency against the transistors | locked | at most 3 % | 4.1762 % (ff_hot) | 1.7768 to 4.1762 (5 runs) | 2.717 | model against the transistors (extracted core) | missed on the schematic |
| pm_vmid | Phase margin of the vmid buffer's loop with its real load | locked | at least 50 deg | 74.494 deg (ff_cold) | 74.494 to 79.015 (5 runs) | 76.88 | extracted core | met on the schematic |
| bias_startup | Reference current at 90% of its final value after pd_ref_n rises, before the core is enabled | locked | at most 30 us | 0.089867 us (ss_hot) | 0.026624 to 0.089867 (5 runs) | 0.05074 | schematic | met on the schematic |
| seq_bench | Sequencer bench and reset test in Icarus: failures, an unknown output counting as one | locked | at most 0 | 0 (no corner) | - | - | RTL and the flow's netlist, Icarus | met |
| seq_route | Sequencer through the kit's stock OpenROAD flow: routing and DRC violations | locked | at most 0 | 0 (no corner) | - | - | OpenROAD flow (sky130hd) | met |
| seq_setup | Sequencer setup slack, worst of the slow and fast corners with a 5% derate | locked | at least 0 ns | 48.062 ns (no corner) | - | - | OpenROAD flow (sky130hd) | met |
| seq_hold | Sequencer hold slack, worst of the slow and fast corners with a 5% derate | locked | at least 0 ns | 0.1052 ns (no corner) | - | - | OpenROAD flow (sky130hd) | met |
| ipd_fast_hot | Power-down supply current, fast corner, 105 C | locked, stretch | at most 500 nA | 196.97 nA (ff_hot) | - | - | extracted core | met on the schematic (stretch) |
| noise_out | Output noise, 50 to 150 kHz, from .noise | locked, stretch | at most 100 uV | 1030.7 uV (tt) | - | 1031 | extracted core | missed on the schematic (stretch) |
| thd_in_tune | THD at 100 kHz, 200 mVpp in, in-tune tank: ss, 1.62 V, -40 C, typical R and C | project | at most -40 dB | -42.127 dB (its own point) | - | - | schematic | met on the schematic |
| wake_settle_mc | Output within 1% of its settled DC level after enable, fixed-seed mismatch (30 samples) | project | at most 150 us | 78.194 us (tt sample 27) | 40.795 to 78.194 (30 runs) | - | extracted core | met on the schematic |
| ovl_recovery | Output amplitude at f0, 300 to 400 us after a 50 us 1.8 Vpp burst at f0 (10 kohm source), against the run without it | project | at most 2 % | 98.482 % (ss_hot) | 5.3444e-05 to 98.482 (5 runs) | 22.69 | extracted core | missed on the schematic; pending |
| ovl_in_tune | Overload recovery as ovl_recovery, in-tune tank: ss, 1.62 V, -40 C, typical R and C | project | at most 2 % | 30.458 % (its own point) | - | - | schematic | missed on the schematic; pending |

## Noise per source

Output noise over 50 to 150 kHz at tt from the noise bench (.noise, in from vmid through a
noiseless 10 kohm) of the signoff run (build/signoff/lapsyn/spec/noise/tt): 1031 uVrms in all
(row noise_out, stretch, at most 100 uV). Each source's integrated output noise in uVrms and
its share of the noise power; the core's devices carry the extraction's names.

| block | devices | uVrms | share (%) |
|---|---|---|---|
| 2, 3 lapsyn_core | transistors | 974 | 89.4 |
| 2, 3 lapsyn_core | resistors | 326 | 10.0 |
| 1 lapsyn_bias | transistors | 52 | 0.3 |
| 5 lapsyn_vmid | resistors | 39 | 0.1 |
| 5 lapsyn_vmid | transistors | 29 | 0.1 |
| 4 lapsyn_obuf | transistors | 22 | 0.0 |
| 1 lapsyn_bias | resistors | 21 | 0.0 |
| Rt | resistors | 16 | 0.0 |
| 4 lapsyn_obuf | resistors | 0 | 0.0 |
| lapsyn_pre | transistors | 0 | 0.0 |

The twelve largest single sources (a source of the core: the extracted devices of one size
on the same nets, the units or fingers of one schematic device):

| block | instance | device | uVrms | share (%) |
|---|---|---|---|---|
| 2, 3 lapsyn_core | 12 units: x2, x145, x197, ... | nfet_01v8 W 8 L 4, drain/source oi vss, gate xout_nrep | 469 | 20.7 |
| 2, 3 lapsyn_core | 12 units: x37, x62, x96, ... | nfet_01v8 W 8 L 4, drain/source vss xout_nrep, gate xout_nrep | 467 | 20.5 |
| 2, 3 lapsyn_core | 6 units: x100, x113, x207, ... | nfet_01v8 W 8 L 4, drain/source vss xin_nlb, gate xin_la | 308 | 8.9 |
| 2, 3 lapsyn_core | 6 units: x203, x243, x320, ... | nfet_01v8 W 8 L 4, drain/source vss xin_nla, gate xin_la | 308 | 8.9 |
| 2, 3 lapsyn_core | 12 units: x35, x101, x124, ... | pfet_01v8 W 8 L 4, drain/source vdd xout_ptc, gate xout_vbo | 224 | 4.7 |
| 2, 3 lapsyn_core | 12 units: x30, x63, x91, ... | pfet_01v8 W 8 L 4, drain/source vdd xout_ptc2, gate xout_vbo | 222 | 4.7 |
| 2, 3 lapsyn_core | 9 units: x16, x54, x61, ... | pfet_01v8 W 8 L 4, drain/source vdd xin_fb, gate xin_vbp | 184 | 3.2 |
| 2, 3 lapsyn_core | 9 units: x53, x55, x119, ... | pfet_01v8 W 8 L 4, drain/source vdd xin_fa, gate xin_vbp | 184 | 3.2 |
| 2, 3 lapsyn_core | 4 units: x97, x335, x359, ... | nfet_01v8 W 4 L 1, drain/source xout_rno xout_smo, gate xout_dmn | 125 | 1.5 |
| 2, 3 lapsyn_core | 4 units: x34, x52, x543, ... | nfet_01v8 W 4 L 1, drain/source xout_rnd xout_smn, gate xout_dmn | 125 | 1.5 |
| 2, 3 lapsyn_core | 3 units: x305, x340, x548 | nfet_01v8 W 8 L 2, drain/source vss xin_sa2, gate xin_ibt | 111 | 1.2 |
| 2, 3 lapsyn_core | 3 units: x217, x346, x485 | nfet_01v8 W 8 L 2, drain/source vss xin_sb2, gate xin_ibt | 111 | 1.1 |

## Plots

![AC response at the five corners](datasheet/ac_corners.png)

**AC response, in to out, at the five corners.** Plot runs build/datasheet/ac_tt, build/datasheet/ac_ss_cold, build/datasheet/ac_ss_hot, build/datasheet/ac_ff_cold, build/datasheet/ac_ff_hot (benches/ac.sp through
scripts/run.tcl, each with the header and cells of the signoff run's ac folder of its corner);
source: extracted core. f0 and Q in the key are scripts/f0q.tcl's, as the ac bench prints
them (tt: 93.89 kHz, Q 6.574).

![THD against input amplitude](datasheet/thd_amplitude.png)

**THD against input amplitude at 100 kHz, tt.** The model: plot run build/datasheet/model_thd_tt
(benches/model_thd.sp, the filter with the Verilog-A MDO-DDCC, the card that make model wrote
in build/model/tt_27_1.8 from the schematic core), THD from scripts/thd.tcl over the last 10 of 35
periods as the thd bench takes it; the dotted curve is the residue, the bins that are no
harmonic. The transistors: plot run build/datasheet/thd_tt (benches/thd.sp, extracted core),
-46.5 dB at 200 mVpp, where the model gives -70.6 dB: the model's large-signal
terms (the pairs' tanh, the X stage's drive limit) distort far less than the transistors, and
its THD is no stand-in for theirs. At 1131 and 1600 mVpp the model's residue exceeds its harmonics: its output there is no distorted copy of the tone, and the THD figure means nothing.

![Wake-up](datasheet/wake.png)

**Wake-up at tt.** Plot run build/datasheet/wake_tt (benches/wake.sp: vdd steady, en at 10 us,
the enables at the edges of the sequencer's RTL, run first in Icarus through d_cosim; quiet
input); source: extracted core. The grey lines are
the sequencer's edges, the red line the last exit from the 1 % band about the settled level
(0.893 V): 40.8 us after en; supply current 123.4 uA, the mean over 500 to 600 us.

![QL against frequency](datasheet/ql_frequency.png)

**Synthetic-inductor Q and inductance against frequency, tt.** Plot run
build/datasheet/lind_sweep_tt (benches/lind_sweep.sp: the circuit of the lind bench, swept
10 kHz to 1 MHz; 1 A AC into t, QL = Im Z / Re Z signed); source: extracted core. QL at 100 kHz:
23.65, Leq 287 mH. The inductor resonates with the capacitance at t near 457 kHz, where Im Z turns negative; QL means nothing near and above it.

![Mismatch histogram of QL](datasheet/ql_histogram.png)

**QL at 100 kHz over mismatch, tt.** From the signoff run in build/signoff/lapsyn, row q_inductor_mc: 30 fixed-seed mismatch samples at tt (make sweep-mc's doc/sweep-mc/tt.csv did not exist when this was generated). Mean 25.09, sigma 9.88, least 14.79, greatest 54.46.

![The drawn core](datasheet/layout.png)

**The drawn core (lapsyn_core).** build/layout/lapsyn_core.gds (make layout, 2026-12-24 06:35 UTC) drawn by
doc/layout/lapsyn_core_png.py (KLayout, the kit's layer colours): wells, diffusion, poly, the
resistor marker and metal 1 to 4. Block 2 at the left, block 3 at the right, the R1/R2 array
above block 2, one metal-4 channel between them.

## What is not met

signoff/pending as it stands at this commit, quoted; each row names what is open and why:

> lapsyn:spec:ovl_recovery        missed on the schematic, three attempts recorded (doc/failures.md, the revised core's overload item). After the 1.8 Vpp burst at the tank's f0: amp_err_pct 48.2 (tt), 82.1 (ss_cold), 98.5 (ss_hot), 98.0 (ff_hot), limit 2; ff_cold recovers (1.3e-05). The first cut sat in a DC latch (x at vdd); the revised core (degenerated units, doc/ddcc-headroom.md) falls into a sustained oscillation near 48 kHz instead (x 0.43 to 1.63 V at tt): nothing bounds the PMOS units when x clips high, and the sink side is class A at large signal. Attempts: a replica clamp of op (cured tt, loaded op: QL 7.8 at ff 105 C), per-unit current limiters (a limit cycle), anti-saturation devices (still latched). Next: a class-AB sink side with a replica-tracked limit on both units' drive, or a latch released through pre by the sequencer; an architecture change, reviewed before it is built.
>
> lapsyn:spec:ovl_in_tune         missed on the schematic, with ovl_recovery's three attempts: amp_err_pct 34.3 at ss, 1.62 V, -40 C with typical R and C (limit 2); the review found a 0.5 Vpp burst enough there. Same cause and next step as ovl_recovery.
>
> noise_out                       stretch row missed on the schematic: 962 uVrms over 50 to 150 kHz at tt (limit 100; first cut 1038). The largest sources are MNB and MND2, the 12 uA sinks at o (430 uV each), block 2's NMOS mirror (281 uV) and MPT (208 uV), per the noise bench's list (doc/ddcc-headroom.md); the plan's impedance scaling (DR8) is weighed once the binding rows hold.
>
> core_layout                     not built: blocks 2 and 3 are frozen (DR24: every five-corner row met on the schematic, q_inductor_mc and thd_in_tune met), and the core brings o and oi out (DR20), but the Magic Tcl script of the core (common-centroid R1/R2 and X/Z units), make layout drc lvs pex, signoff/lapsyn_core.toml, the layout fault and f0_typical on the extracted core are not drawn yet. f0_typical is held to the schematic until then.
>
> datasheet                       not built: make datasheet and its plots.
>
> sweep_mc                        not built: make sweep-mc, the long mismatch runs with their failures recorded.
>
> dc_latch                        open: the filter has a second, latched DC state (ngspice's operating point finds it from zero; benches take their working point from a wake-up with pre), and after an in-band overload the revised core oscillates instead (ovl_recovery). Closes with the ovl rows.
>
> review_ddcc                     open findings of the review of the revised MDO-DDCC (doc/design_review.rst): in-tune THD over mismatch -46.4 to -36.8 dB in 16 seeds (the row judges the nominal, -42.2 dB); f0 70.04 kHz at ff, 105 C, 1.62 V with high R and C and 129.3 kHz at ss, -40 C, 1.98 V with low R and C (inside 70 to 130, little margin); X offset sigma about 10.8 mV (passes); X-loop margin 55.8 degrees at ss, -40 C, 1.98 V, low R and C (row 50 met, 60 designed).
>
> model_fault                     not built: the second circuit fault, a slip in a block that stays schematic (or in both schematic and layout) that a row catches and that moves a parameter and a figure of the model, both shown by the fault's run.
>
> seq_model                       not built: the sequencer's self-checking bench around the filter's Verilog-A model (rdy only once the model's output has settled; power-down with clk stopped); seq runs the sequencer alone on the RTL and the flow's netlist.

Rows that fail in this run and stand in no pending row: model_f0.

