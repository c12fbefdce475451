<!-- written by scripts/datasheet.tcl (make datasheet) from the signoff run in build/signoff/lapsyn and the plot runs in build/datasheet; do not edit -->
# lapsyn: 100 kHz band-pass filter, datasheet

Generated 2026-12-25 15:00 UTC from git commit fe031d4.

Rows: the signoff run in build/signoff/lapsyn (report.json of 2026-12-25 14:44 UTC, verdict SIGNOFF PASS). Plots:
this generator's plot runs in build/datasheet, made after that run with its netlists (each
caption names its run). Figures are from the transistors with the drawn leaves' extractions
(capacitance only, each leaf alone: the row's source says which) unless a row or a caption
names the schematic or the model.
Every file that the run read (its report lists them with their hashes) is unchanged in this tree.

## What it is

lapsyn is a band-pass filter IP on SKY130 that selects the 100 kHz excitation carrier in the
receive channel of an industrial inductive-position-sensor interface. Its tank is a series
resistor Rt into a capacitor Ct in parallel with a grounded lossless synthetic inductor: one
modified dual-output differential difference current conveyor (MDO-DDCC), two matched
res_high_po resistors R1 and R2 and a grounded MIM capacitor C, Leq = 2 C R1 R2, after
"Lossy/Lossless Floating/Grounded Inductance Simulation Using One DDCC" (Radioengineering,
2012), section 2. With C = Ct = 10 pF, f0 = 1 / (2 pi sqrt(2 C R1 R2 Ct)); Rt and the inductor's
deliberate, ratio-stable loss (R2/R1 = 69/71.5 unit segments) set the filter's Q near 5.5, low
enough that the 3 sigma spread of mismatch stays under the Q ceiling of 7. A
two-stage class-AB buffer drives the output into 2 pF; every grounded element returns to vmid,
the mid-rail signal ground.

The chip powers the filter only during each measurement burst. A wake-up sequencer
(lapsyn_seq, synthesisable SystemVerilog on the logic supply) starts the reference and vmid,
holds the tank's nodes at vmid while they settle, enables the MDO-DDCC and the buffer at 30 us,
releases the tank at 40 us and raises rdy at 120 us. In the signoff run of this datasheet the
leaf cells simulated were: each leaf extracted alone (its ac run at tt). Every leaf is drawn, C, Ct,
their trim banks and Rt as lapsyn_tank, and the whole filter too (layout/lapsyn.tcl). A Verilog-A
model of the MDO-DDCC (OpenVAF) stands in for the core in system simulation.

## Pins

The filter (spice/lapsyn.spice, subcircuit lapsyn):

| pin | direction | function |
|---|---|---|
| vdd | supply | analog supply, 1.62 to 1.98 V |
| vss | ground | ground of the filter and of every block |
| in | input | filter input, at vmid in DC; the rows drive it from vmid through 10 kohm |
| out | output | filter output from the output buffer (block 4), near vmid in DC; the rows load it with 2 pF |
| vmid | output | the signal ground, vdd/2, from block 5; every grounded element of the filter returns to it; load: high-impedance inputs only, at most 2 pF (the vmid bench's load); never decouple vmid, since a capacitor there makes its buffer's loop ring, and a large one makes it oscillate |
| pd_ref_n | input | enable of the reference and vmid (blocks 1 and 5), active high; from lapsyn_seq |
| pd_core_n | input | enable of the MDO-DDCC and the output buffer (blocks 2, 3, 4), active high; from lapsyn_seq |
| pre | input | precharge: high ties t and a (never x) to vmid during the wake-up; from lapsyn_seq |
| ovd | output | overload: high while x is above 0.8 vdd, low while pd_core_n is low; to lapsyn_seq, which re-runs its pre phase |
| trim0 | input | capacitor trim, bit 0 of the five-bit code (logic on vdd): high switches one unit dC into C and one into Ct, which lowers f0; from lapsyn_seq's trim |
| trim1 | input | capacitor trim, bit 1: 2 units each into C and Ct |
| trim2 | input | capacitor trim, bit 2: 4 units each |
| trim3 | input | capacitor trim, bit 3: 8 units each |
| trim4 | input | capacitor trim, bit 4: 16 units each; the reset code 16 (trim4 alone) is the code of every untrimmed row (C = Ct = 10 pF) |

The sequencer (rtl/lapsyn_seq.sv, module lapsyn_seq, on the logic supply vdig):

| pin | direction | function |
|---|---|---|
| clk | input | clock, 3.2 to 4.8 MHz (4 MHz nominal, an untrimmed on-chip oscillator: the counts set the edges at 30, 40 and 120 us at 4 MHz, 25, 33.3 and 100 us at 4.8 MHz) |
| en | input | enable, asynchronous: low clears every output and the counter at once, with no clock; its rising edge is synchronised by two flops |
| ovd | input | from the filter's ovd, through two flops: high from 10 us after pre's fall re-runs the pre phase (pre high 10 us, rdy low until 80 us after pre falls again) |
| trim_in | input | trim code [4:0] from the chip's register, sampled on each clock edge while pre is high |
| pd_ref_n | output | to the filter's pd_ref_n: rises with pre two to three clock periods after en |
| pd_core_n | output | to the filter's pd_core_n: rises 30 us after pd_ref_n |
| pre | output | to the filter's pre: rises with pd_ref_n, falls 40 us after it |
| rdy | output | ready: rises 120 us after pd_ref_n; the counter stops there |
| trim | output | trim code [4:0] to the filter's trim4..trim0: loaded from trim_in only while pre is high (each wake's and each overload re-run's pre phase), so the code never changes under a running tank; en low sets it to the reset code 16 |

## Operating conditions

| quantity | value |
|---|---|
| supply vdd (and the sequencer's vdig) | 1.62 to 1.98 V |
| temperature | -40 to 105 C |
| load on out | 2 pF |
| load on vmid | high-impedance inputs only, at most 2 pF (the vmid bench's load); never decouple vmid, since a capacitor there makes its buffer's loop ring, and a large one makes it oscillate |
| source | in driven from vmid through 10 kohm in every bench of the whole filter |
| input used by the rows | small signal (ac, noise); 200 mVpp at 100 kHz (thd, thd_in_tune); quiet input (wake); a 50 us burst of 1.8 Vpp at the tank's f0, then 200 mVpp (ovl) |
| clock of the sequencer | 3.2 to 4.8 MHz (4 MHz nominal; rows wake_fast_clock and wake_fast_clock_ovd run the wake at 4.8 MHz) |
| trim code | reset code 16 for every untrimmed row; the trim rows at the code that the search finds at each corner |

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
stands in signoff/pending, quoted below). Source: which leaves the run that gave the worst
figure simulated from their capacitance-only extraction ("every cell extracted", "extracted
core": the core's with every other leaf schematic), read from its cells file; "schematic" is
every leaf schematic. Mismatch rows are fixed-seed samples at tt.
signoff's report notes no cell as simulated from the SPICE netlist.
thd_in_tune and ovl_in_tune set their own point (scripts/run.tcl builds their header) and
simulate the cells that signoff hands them. Overall verdict: SIGNOFF PASS.

| row | what | kind | limit | worst (where) | least to greatest | tt | source | signoff |
|---|---|---|---|---|---|---|---|---|
| f0_typical | Centre frequency, extracted core, typical | locked | at least 90, at most 110 kHz | 94.037 kHz (tt) | - | 94.04 | every cell extracted | met |
| f0_untrimmed | Centre frequency, untrimmed, every corner | locked | at least 70, at most 130 kHz | 71.686 kHz (ss_hot) | 71.686 to 125.92 (5 runs) | 94.04 | every cell extracted | met |
| q_filter | Filter Q, every corner | locked | at least 3.5, at most 7 | 5.9285 (ff_cold) | 5.4376 to 5.9285 (5 runs) | 5.683 | every cell extracted | met |
| q_inductor | Synthetic-inductor Q at 100 kHz, every corner | locked | at least 10 | 13.126 (ff_hot) | 13.126 to 14.834 (5 runs) | 14.62 | every cell extracted | met |
| q_inductor_mc | Synthetic-inductor Q at 100 kHz, fixed-seed mismatch (30 samples) | locked | at least 8 | 11.61 (tt sample 20) | 11.61 to 20.163 (30 runs) | - | every cell extracted | met |
| no_oscillation_mc | Output swing 500 to 600 us after enable with a quiet input, fixed-seed mismatch (30 samples) | locked | at most 1 mV | 1.15e-06 mV (tt sample 4) | 1.8e-07 to 1.15e-06 (30 runs) | - | every cell extracted | met |
| wake_settle | Output within 1% of its settled DC level after enable | locked | at most 150 us | 40.819 us (ss_hot) | 40.804 to 40.819 (5 runs) | 40.81 | every cell extracted | met |
| idd_enabled | Supply current enabled, typical | locked | at most 150 uA | 130.58 uA (tt) | - | 130.6 | every cell extracted | met |
| thd | THD at 100 kHz, 200 mVpp in | locked | at most -40 dB | -48.985 dB (ff_cold) | -66.808 to -48.985 (5 runs) | -49.3 | every cell extracted | met |
| pm_x_loop | Phase margin of the X-buffer loop with its real load | locked | at least 50 deg | 59.518 deg (ss_hot) | 59.518 to 61.621 (5 runs) | 60.11 | every cell extracted | met |
| pm_out_buffer | Phase margin of the output buffer driving 2 pF | locked | at least 50 deg | 65.29 deg (ff_cold) | 65.29 to 70.585 (5 runs) | 67.56 | every cell extracted | met |
| model_f0 | Model centre frequency against the transistors | locked | at most 3 % | 1.255 % (ss_cold) | 0.042128 to 1.255 (5 runs) | 0.2485 | model against the transistors (extracted core) | met |
| pm_vmid | Phase margin of the vmid buffer's loop with its real load | locked | at least 50 deg | 76.044 deg (ff_cold) | 76.044 to 79.02 (5 runs) | 77.47 | every cell extracted | met |
| bias_startup | Reference current at 90% of its final value after pd_ref_n rises, before the core is enabled | locked | at most 30 us | 0.23594 us (ss_hot) | 0.07583 to 0.23594 (5 runs) | 0.1359 | every cell extracted | met |
| seq_bench | Sequencer bench and reset test in Icarus: failures, an unknown output counting as one | locked | at most 0 | 0 (no corner) | - | - | RTL and the flow's netlist in Icarus, the XSPICE netlist, the RTL around the model | met |
| seq_route | Sequencer through the kit's stock OpenROAD flow: routing and DRC violations | locked | at most 0 | 0 (no corner) | - | - | OpenROAD flow (sky130hd) | met |
| seq_setup | Sequencer setup slack, worst of the slow and fast corners with a 5% derate | locked | at least 0 ns | 47.196 ns (no corner) | - | - | OpenROAD flow (sky130hd) | met |
| seq_hold | Sequencer hold slack, worst of the slow and fast corners with a 5% derate | locked | at least 0 ns | 0.1081 ns (no corner) | - | - | OpenROAD flow (sky130hd) | met |
| ipd_fast_hot | Power-down supply current, fast corner, 105 C | locked, stretch | at most 500 nA | 202.83 nA (ff_hot) | - | - | every cell extracted | met (stretch) |
| noise_out | Output noise, 50 to 150 kHz, from .noise | locked, stretch | at most 100 uV | 666.16 uV (tt) | - | 666.2 | every cell extracted | missed (stretch) |
| thd_in_tune | THD at 100 kHz, 200 mVpp in, in-tune tank: ss, 1.62 V, -40 C, typical R and C | project | at most -40 dB | -45.206 dB (its own point) | - | - | every cell extracted | met |
| wake_settle_mc | Output within 1% of its settled DC level after enable, fixed-seed mismatch (30 samples) | project | at most 150 us | 67.071 us (tt sample 12) | 31.964 to 67.071 (30 runs) | - | every cell extracted | met |
| ovl_recovery | Output amplitude at f0, 300 to 400 us after a 50 us 1.8 Vpp burst at f0 (10 kohm source), against the run without it | project | at most 2 % | 0.036487 % (ff_hot) | 4.6451e-05 to 0.036487 (5 runs) | 8.326e-05 | every cell extracted | met |
| ovl_in_tune | Overload recovery as ovl_recovery, in-tune tank: ss, 1.62 V, -40 C, typical R and C | project | at most 2 % | 0.00030198 % (its own point) | - | - | every cell extracted | met |
| ovl_residue | Output less its f0 component, 300 to 400 us after the burst, against the run without it (largest difference) | project | at most 1 mV | 0.050528 mV (ff_cold) | 0.00061169 to 0.050528 (5 runs) | 0.01276 | every cell extracted | met |
| ovl_residue_in_tune | The same at ss, 1.62 V, -40 C, typical R and C | project | at most 1 mV | 0.0090291 mV (its own point) | - | - | every cell extracted | met |
| wake_no_false_ovd | ovd rising edges after pre's first fall in a quiet wake-up | project | at most 0 | 0 (tt) | 0 to 0 (5 runs) | 0 | every cell extracted | met |
| wake_core_settled | x's peak to peak over the 5 us before pre's first fall in a quiet wake-up (the core settled when pre releases the tank) | project | at most 2 mV | 0.18564 mV (ff_hot) | 0.045547 to 0.18564 (5 runs) | 0.1085 | every cell extracted | met |
| wake_fast_clock | Output within 1% of its settled DC level after enable, clock 4.8 MHz, fixed-seed mismatch (30 samples) | project | at most 150 us | 66.325 us (ss_cold fclk=4800000.0 sample 12) | 27.538 to 66.325 (30 runs) | - | every cell extracted | met |
| wake_fast_clock_ovd | ovd rising edges after pre's first fall in a quiet wake-up, clock 4.8 MHz, fixed-seed mismatch (30 samples) | project | at most 0 | 0 (ss_cold fclk=4800000.0 sample 1) | 0 to 0 (30 runs) | - | every cell extracted | met |
| trim_f0 | f0 error from 100 kHz at the code the trim search finds | project | at most 2 % | 1.0406 % (ss_cold) | 0.271 to 1.0406 (5 runs) | 0.271 | every cell extracted | met |
| thd_trimmed | THD at 100 kHz, 200 mVpp in, at the code the trim search finds | project | at most -40 dB | -42.849 dB (ss_cold) | -48.688 to -42.849 (5 runs) | -45.87 | every cell extracted | met |
| q_trimmed | Filter Q at the code the trim search finds | project | at least 3.5, at most 7 | 5.9211 (ss_cold) | 5.5838 to 5.9211 (5 runs) | 5.765 | every cell extracted | met |
| ql_trimmed | Inductor QL at 100 kHz at the code the trim search finds | project | at least 10 | 13.405 (ff_hot) | 13.405 to 16.101 (5 runs) | 14.69 | every cell extracted | met |
| q_filter_3s | Filter Q, mean +- 3 sigma over 30 fixed-seed mismatch samples (30 samples) | project | at least 3.5, at most 7 | 6.5408 (ss_cold, 3sigma of 30 samples) | 4.7634 to 6.5408 (4 runs) | - | every cell extracted | met |
| loss_3s | Inductor loss 1/QL at 100 kHz, mean +- 3 sigma over 30 fixed-seed mismatch samples (30 samples) | project | at least 0, at most 0.125 | 0.094904 (ss_cold, 3sigma of 30 samples) | 0.034274 to 0.094904 (4 runs) | - | every cell extracted | met |
| loss_mc | Inductor loss 1/QL at 100 kHz at least 0 on every fixed-seed mismatch sample (30 samples) | project | at least 0 | 0.043432 (ss_cold sample 14) | 0.043432 to 0.089894 (60 runs) | - | every cell extracted | met |
| thd_in_tune_mc | THD at 100 kHz, 200 mVpp in, in-tune tank (ss, 1.62 V, -40 C, typical R and C), fixed-seed mismatch (30 samples) | project | at most -40 dB | -40.368 dB (its own point) | -48.876 to -40.368 (30 runs) | - | every cell extracted | met |

## Noise per source

Output noise over 50 to 150 kHz at tt from the noise bench (.noise, in from vmid through a
noiseless 10 kohm) of the signoff run (build/signoff/lapsyn/spec/noise/tt): 666 uVrms in all
(row noise_out, stretch, at most 100 uV). Each source's integrated output noise in uVrms and
its share of the noise power; the core's devices carry the extraction's names.

| block | devices | uVrms | share (%) |
|---|---|---|---|
| 2, 3 lapsyn_core | transistors | 553 | 68.8 |
| 2, 3 lapsyn_core | resistors | 360 | 29.2 |
| 1 lapsyn_bias | transistors | 69 | 1.1 |
| 5 lapsyn_vmid | resistors | 41 | 0.4 |
| 5 lapsyn_vmid | transistors | 30 | 0.2 |
| 1 lapsyn_bias | resistors | 28 | 0.2 |
| 4 lapsyn_obuf | transistors | 22 | 0.1 |
| Rt | resistors | 15 | 0.0 |
| lapsyn_trim | transistors | 1 | 0.0 |
| lapsyn_ovd | transistors | 0 | 0.0 |
| 4 lapsyn_obuf | resistors | 0 | 0.0 |
| lapsyn_pre | transistors | 0 | 0.0 |
| lapsyn_ovd | resistors | 0 | 0.0 |

The twelve largest single sources (a source of the core: the extracted devices of one size
on the same nets, the units or fingers of one schematic device):

| block | instance | device | uVrms | share (%) |
|---|---|---|---|---|
| 2, 3 lapsyn_core | 6 units: x172, x191, x327, ... | nfet_01v8 W 8 L 4, drain/source vss xin_nlb, gate xin_la | 255 | 14.6 |
| 2, 3 lapsyn_core | 6 units: x40, x320, x371, ... | nfet_01v8 W 8 L 4, drain/source vss xin_nla, gate xin_la | 255 | 14.6 |
| 2, 3 lapsyn_core | 10 units: x39, x77, x171, ... | pfet_01v8 W 8 L 4, drain/source vdd xin_fb, gate xin_vbp | 161 | 5.8 |
| 2, 3 lapsyn_core | 10 units: x23, x157, x201, ... | pfet_01v8 W 8 L 4, drain/source vdd xin_fa, gate xin_vbp | 161 | 5.8 |
| 2, 3 lapsyn_core | 6 units: x99, x246, x286, ... | nfet_01v8 W 8 L 8, drain/source vss xin_sb1, gate xin_ibt | 99 | 2.2 |
| 2, 3 lapsyn_core | 6 units: x17, x95, x208, ... | nfet_01v8 W 8 L 8, drain/source vss xin_sa2, gate xin_ibt | 99 | 2.2 |
| 2, 3 lapsyn_core | 6 units: x32, x130, x343, ... | nfet_01v8 W 8 L 8, drain/source vss xin_sa1, gate xin_ibt | 99 | 2.2 |
| 2, 3 lapsyn_core | 6 units: x125, x181, x194, ... | nfet_01v8 W 8 L 8, drain/source vss xin_sb2, gate xin_ibt | 99 | 2.2 |
| 2, 3 lapsyn_core | 2 units: x404, x440 | nfet_01v8 W 32 L 0.5, drain/source xout_nz xout_smnz1, gate oi | 86 | 1.7 |
| 2, 3 lapsyn_core | 12 units: x9, x261, x318, ... | nfet_01v8 W 8 L 4, drain/source oi xout_snb, gate xout_nrep | 80 | 1.4 |
| 2, 3 lapsyn_core | 12 units: x1, x50, x87, ... | nfet_01v8 W 8 L 4, drain/source xout_nrep xout_snd2, gate xout_nrep | 80 | 1.4 |
| 2, 3 lapsyn_core | 2 units: x482, x723 | nfet_01v8 W 32 L 0.5, drain/source net_171_05_n6_01 xout_nx, gate oi | 77 | 1.3 |

## Drift of a trimmed part

A part trimmed at 27 C and held over temperature: the trim search (scripts/trim.tcl) at tt,
1.8 V, 27 C with each pairing of resistors and capacitors finds the code; the ac bench then runs at
that code and 1.8 V at -40, 27 and 105 C (plot runs build/datasheet/drift_trim_RC and drift_ac_RC_T, on the
cells of the signoff run's ac folder at tt: each leaf extracted alone). f0 in kHz, its error from 100 kHz
and the filter's Q at each temperature; printed, not judged by any row (trim_f0 judges the
search at each corner). A part's own error at 27 C, up to half a step (1.6 %: half the largest
step between neighbouring codes, at tt on the schematic: the trim's page "The five-bit capacitor trim",
section "Range and step"), adds to the drift from 27 C, so the worst error holds for these
three codes only.

| R and C | code | error at 27 C by the search (%) | f0 at -40 C | f0 at 27 C | f0 at 105 C | worst error (%) |
|---|---|---|---|---|---|---|
| typical | 13 | 0.271 | 102.55 (+2.55 %, Q 5.82) | 100.27 (+0.27 %, Q 5.76) | 96.60 (-3.40 %, Q 5.68) | -3.40 |
| high | 4 | 0.824 | 101.38 (+1.38 %, Q 6.04) | 99.17 (-0.83 %, Q 5.96) | 95.59 (-4.41 %, Q 5.85) | -4.41 |
| low | 28 | 0.753 | 101.56 (+1.56 %, Q 5.58) | 99.24 (-0.76 %, Q 5.54) | 95.57 (-4.43 %, Q 5.49) | -4.43 |

## Plots

![AC response at the five corners](datasheet/ac_corners.png)

**AC response, in to out, at the five corners.** Plot runs build/datasheet/ac_tt, build/datasheet/ac_ss_cold, build/datasheet/ac_ss_hot, build/datasheet/ac_ff_cold, build/datasheet/ac_ff_hot (benches/ac.sp through
scripts/run.tcl, each with the header and cells of the signoff run's ac folder of its corner);
source: each leaf extracted alone. f0 and Q in the key are scripts/f0q.tcl's, as the ac bench prints
them (tt: 94.04 kHz, Q 5.683).

![THD against input amplitude](datasheet/thd_amplitude.png)

**THD against input amplitude at 100 kHz, tt.** The model: plot run build/datasheet/model_thd_tt
(benches/model_thd.sp, the filter with the Verilog-A MDO-DDCC, the card that make model wrote
in build/model/tt_27_1.8 from the schematic core), THD from scripts/thd.tcl over the last 10 of 35
periods as the thd bench takes it; the dotted curve is the residue, the bins that are no
harmonic. The transistors: plot run build/datasheet/thd_tt (benches/thd.sp, each leaf extracted alone),
-49.3 dB at 200 mVpp, where the model gives -74.4 dB: the model's large-signal
terms (the pairs' tanh, the X stage's drive limit) distort far less than the transistors, and
its THD is no stand-in for theirs. At 1600 mVpp the model's residue exceeds its harmonics: its output there is no distorted copy of the tone, and the THD figure means nothing.

![Wake-up](datasheet/wake.png)

**Wake-up at tt.** Plot run build/datasheet/wake_tt (benches/wake.sp: vdd steady, en at 10 us,
the enables at the edges of the sequencer's RTL, run first in Icarus through d_cosim; quiet
input); source: each leaf extracted alone. The grey lines are
the sequencer's edges, the red line the last exit from the 1 % band about the settled level
(0.896 V): 40.8 us after en; supply current 130.6 uA, the mean over 500 to 600 us.

![QL against frequency](datasheet/ql_frequency.png)

**Synthetic-inductor Q and inductance against frequency, tt.** Plot run
build/datasheet/lind_sweep_tt (benches/lind_sweep.sp: the circuit of the lind bench, swept
10 kHz to 1 MHz; 1 A AC into t, QL = Im Z / Re Z signed); source: each leaf extracted alone. QL at 100 kHz:
14.62, Leq 280 mH. The inductor resonates with the capacitance at t near 457 kHz, where Im Z turns negative; QL means nothing near and above it.

![Mismatch histogram of QL](datasheet/ql_histogram.png)

**QL at 100 kHz over mismatch, tt.** From doc/sweep-mc/tt.csv, column lind.ql (200 samples with a figure; its first line: "generated by scripts/sweep_mc.tcl (make sweep-mc), core: extracted; point tt: CORNER tt TEMP 27 VDD 1.8 MC mismatch, 200 samples"). Mean 14.55, sigma 1.58, least 11.37, greatest 21.02.

![The drawn filter](datasheet/layout.png)

**The drawn filter (lapsyn, layout/lapsyn.tcl).** build/top/lapsyn.gds (make layout, 2026-12-25 13:53 UTC) drawn by
doc/layout/lapsyn_core_png.py (KLayout, the kit's layer colours): wells, diffusion, poly, the
resistor marker and metal 1 to 4 (the supply ring's metal-5 straps do not show). The core at the
right with its guard ring, the tank (MIM array and Rt) at the top left, the reference, vmid, the
buffer and the detector below the shared metal-4 channel, the precharge and trim switches above
it; each leaf's own picture and floorplan are in doc/layout.md. Its rows in this datasheet
simulate each leaf's extraction; the whole filter's extraction is judged for f0 at tt alone
(signoff/lapsyn_top.toml).

## What is not met

signoff/pending as it stands at this commit, quoted; each row names what is open and why:

> noise_out                       stretch row missed: 666 uVrms over 50 to 150 kHz at tt (CI's signoff run of commit 17d1432, every leaf extracted; 668 with the core alone extracted; limit 100; 1012 before the yield revision). The passive floor with an ideal MDO-DDCC at C = Ct = 10 pF is 104 uV (benches/noise_floor.sp, tt): the row lies under it. Its cure is a later architecture (a larger Ct/C and an input noise under about 40 nV/sqrt(Hz); design-review finding DR27, doc/ddcc-headroom.md).
>
> review_ddcc                     open findings of the reviews (doc/design_review.rst), on the drawn core's extraction: the Z- mirrors' pole fp near 20 MHz at ss_cold on the drawn block 3 (plan: 20 MHz; doc/layout.md); f0 near 72 kHz at ss_hot (limit 70) with the crossings run on the schematic only (doc/crossings.md); X offset (passes); the model's Q reads several % off the transistors' (model_f0 judges f0 only); the detector's offset not simulated in mismatch; R1's half unit (0.7 % of R1) lies within netgen's 1 % tolerance on resistor length, so LVS cannot see it missing (the loss rows would).
>
> x_loop_bandwidth                the X loop's unity-gain frequency is 2.52 MHz at ss_cold and 3.01 MHz at tt on the extracted core (pmx, design-review finding DR38) against the plan's 10 MHz: its -f/fc term takes 0.03 to 0.04 off the inductor's 1/QL at today's f0 and about a third more once the trim moves f0 to 100 kHz. No row of the specification judges the bandwidth; the trimmed rows (q_trimmed, ql_trimmed) judge its effect once the trim is built. Next: weigh a wider X loop against pmx's margin.
>
> trim                            the five-bit capacitor trim (design-review findings DR28 to DR32) is built and drawn: the banks in lapsyn_tank, lapsyn_trim and lapsyn_pre (each its own configuration), the sequencer's register, the search bench trim and its rows, the fault trim_bit3_c_only; C0 and dC resized for the drawn tank: the range f0(0)/f0(31) is 1.955 (ff_cold) to 2.008 (ss_hot) with every leaf extracted in CI's signoff run of commit 17d1432 (1.916 at tt before the resize; the plan asks 1.95). Still open: the wiring between the leaves (the drawn top, signoff/lapsyn_top.toml) lowers f0 by 0.6 % at tt and is not in the trim's rows; at ff_cold the range has 0.3 % of margin before it. make sweep-mc's trimmed points: row sweep_mc_trimmed. The drift of a part trimmed at 27 C over -40 to 105 C is printed in the datasheet, not judged, as the plan says.
>
> drawing                         the drawing of the whole filter (architecture, "Beyond the specification", Drawing): every leaf is drawn with its own configuration, and the whole filter (layout/lapsyn.tcl) passes DRC and LVS in signoff/lapsyn_top.toml with f0 93.45 kHz at tt on its whole extraction. Still open: the rows of signoff/lapsyn.toml are judged with each leaf extracted alone, not on the whole extraction with the wiring between leaves (which lowers f0 by 0.6 % and Q by 1.2 % at tt: ss_hot 71.29 kHz, ff_cold 125.06 kHz, separate runs); make drc lvs pex check and extract the core only (each leaf and the top through its configuration); the top's supply grid is a ring with no straps across the leaves, and no IR drop was computed; 44 % of its bounding box is filled.
>
> ci_time                         CI takes 41.3 min on an idle 8-core machine (its run on commit 0388ff2, clean clone, empty HOME) against the 30 it should take (design-review finding DR36): the filter's spec check 24.7 min is CPU-bound (200 run-minutes over 8 jobs: thd_in_tune_mc 49, wake 34, model 24, ac 22, trim 21.5, the sequencer's bench 13.8 in one run); its faults check 12.9 min, set by the faults that rerun the trim search and the model at five corners one after another. Done so far: the wake's step limit (DR36), the drawn cells' configurations side by side, the trim search two bisection levels a batch with lind beside thd (252 to 144 s at tt), the sequencer's bench runs its xspice and model parts at once. Next: model.tcl's model_par (about 250 s a corner) as concurrent decks, and the wake and thd decks' own cost.
>
> sweep_mc_trimmed                make sweep-mc's trimmed points (doc/sweep-mc/trimmed-tt, trimmed-ss_cold; 100 fixed-seed mismatch samples each at the code the trim search finds on the nominal part; the core's extraction with the other blocks as schematics, the tank at its first sizes, commit 763e419): tt_trim 100 of 100 samples meet q_trimmed, ql_trimmed and thd_trimmed (3 sigma of 1/Q 0.153 to 0.194, of 1/QL 0.048 to 0.089); ss_cold_trim 97 of 100: seeds 75, 85 and 95 miss thd_trimmed (-39.66, -39.51, -39.05 dB against -40; mean -43.0 dB, sigma 1.83, mean + 3 sigma -37.5). The pairs' linear range at ss, -40 C with the whole swing at 100 kHz (design-review finding DR32's 2.2 dB of nominal margin) is short on mismatch; a fix is a design change of block 2 (more degeneration or tail current against noise and idd), reviewed before it is built. Attempts recorded: 1 (this run).

