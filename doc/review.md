# Review table

The design review's findings (DR1 to DR24, in the plan's design review) and the cases of the
second review of the plan (in doc/design_review.rst), each with the run or test that shows
how it is dealt with and its status now. "Schematic" runs are `signoff run
signoff/lapsyn.toml` at the five corners unless a row says otherwise; their figures stand
in the README's table and in build/signoff/lapsyn/spec/table.md of that run.

| id | finding | dealt with by | shown by | status |
|---|---|---|---|---|
| DR1 | X output conductance enters the Z copies | every output cascoded with the copies' cascode biases; units degenerated | lind (q_inductor) at every corner; benches/ddcc.sp prints rox_mohm (48 to 104 Mohm over the corners and crossings) | met on the schematic |
| DR2 | Z- must be inverted and cascoded | Z- through cascoded NMOS and PMOS mirrors (W 16, L 1, 25 kohm) | lind and ac at every corner; benches/ddcc.sp prints rzp_mohm, rzn_mohm and fp_mhz (34 to 37 MHz) | met on the schematic |
| DR3 | loss table; deliberate loss | R2/R1 = 69/71 unit strings (70/71 gave +0.015 only); Z+ exactly 1:2 unit devices | lind, q_inductor_mc (30 samples) | see pending for the mismatch row |
| DR4 | class-AB stack at ss -40 C | PMOS units L 0.18 over 50 kohm, NMOS units over 37 kohm; one floating NMOS (doc/ddcc-headroom.md) | benches/ddcc.sp prints vds_float_mv (MAB's VDS) and iq_x_ua; pmo prints its headroom margin | MAB 0.109 V at ss -40 C in the filter; 37 mV in the block bench with an ideal 1 uA reference (noted) |
| DR5 | FVF level shift | amplifier loop around a folded FVF in lapsyn_vmid | benches/vmid.sp (vmid_err_mv, vmid_zout_ohm), run by the block's first cut at five corners | block bench not in signoff yet (make blocks) |
| DR6 | f0 window and X-loop pole | typical aim 94.4 kHz with every schematic parasitic; R unit length set for it | ac at every corner (f0_untrimmed), f0_typical at tt | see README table and pending |
| DR7 | matching area vs loop | resistor-degenerated output units and split tails; op carries 1 pF less gate | q_inductor_mc, pmx | sigma(1/QL) about 0.010, met; budget in doc/ddcc-headroom.md |
| DR8 | noise row out of reach at 10 pF | binding rows first; noise bench prints every source | noise (stretch) prints vn_uvrms and writes each source's share to noise_sources.txt in its run folder | stretch row unmet (pending) |
| DR9 | power-down without clock; restart | en clears every flop asynchronously | rtl/tb_lapsyn_seq.sv (make test-rtl): normal wake, 0.2 us and 20 us glitches, en falling with clk stopped | passes (failures = 0) |
| DR10 | wake bench passing a dead filter | settled level 500 to 600 us after en, last exit, level and drift checks in scripts/settle.tcl | tests/measure.test (never-starting and drifting cases); the fault tests/faults/no_startup.patch must fail wake_settle | tests pass; fault run by signoff |
| DR11 | loop broken at x | probe at block 2's single output o (block 3 takes all its signal there) | pmx: exactly one crossing or no figure (scripts/pm.tcl) | measured at every corner |
| DR12 | clamping x overloads vmid | pre ties t and a only; pd_core_n at 30 us, pre low at 40 us | wake at every corner | see pending |
| DR13 | THD reading ringing | 25 lead periods, harmonics 2 to 10, residue apart, Hann window | tests/measure.test (decaying off-harmonic tone); thd prints thd_residue_db | done |
| R2-1 | THD with an in-tune tank at 1.62 V, ss, -40 C | bench thd_intune (typical R and C) with its own row thd_in_tune (-40 dB) in signoff/lapsyn.toml | thd_intune | met on the schematic (-42.2 dB) after the headroom redesign (DR15) |
| R2-2 | Miller loop hides the unity-gain loop of the output buffer | pmo breaks both the first-stage output and the feedback wire and prints the lower margin | pmo | done |
| R2-3 | model_f0 passing a low-reading model | f0_err_pct a magnitude; scripts/model.tcl's comparison tested with a model 15 % low | tests/model.test (model-1.1) | done |
| DR14 | in-band overload latches the filter | the latch detected at x (lapsyn_ovd: x above 0.8 vdd) and released through pre by the sequencer (doc/overload-release.md), reviewed before it was built | ovl and ovl_intune with the sequencer in the transient (amp_err_pct, resid_err_mv); faults seq_ignores_ovd and ovd_vth_shorted | met at the five corners and in tune on the extracted core (0.0013 % worst) |
| DR15 | headroom at ss -40 C 1.62 V behind the mismatch and in-tune THD misses | degenerated output units (PMOS L 0.18), split tails, cascoded MPT, Z- mirrors W 16 L 1 (doc/ddcc-headroom.md), reviewed before it was built | q_inductor_mc (30 samples), thd_in_tune, doc/crossings.md | met on the schematic |
| DR16 | no_startup stood as a 'tool:' row | settle prints t_settle at the run's end for a filter that never reaches its level; bias prints the window's length for a dead reference | faults no_startup (wake_settle) and no_startup_ref (bias_startup) in signoff's faults check; tests/measure.test | caught |
| DR17 | resistor widths the kit cannot draw | every res_high_po at a kit width (0.35, 0.69, 1.41) | LVS of the drawn core (signoff/lapsyn_core.toml) | done: the core is drawn with the kit generators and matches |
| DR18 | loops and start-up without rows | benches pmv (vmid loop, Tian's method, two probes), bias under signoff, seq as a command bench | pm_vmid (72.7 deg worst, after block 5's lag-lead compensation), bias_startup, seq_bench | met; seq_route, seq_setup, seq_hold pending (the flow) |
| DR19 | noise set by bias sources at o | per-source list of the noise bench, before and after (doc/ddcc-headroom.md) | noise (stretch) | 962 uV against 1038; stretch row missed, pending |
| DR20 | the X loop's probe inside the drawn core | o and oi are core ports joined through the probe in spice/lapsyn.spice; the core is defined only by signoff's netlist; no_corners benches take signoff's netlist too (scripts/run.tcl) | pmx on the extracted core | done (55.3 deg worst) |
| DR21 | a recovery limit that fails a good filter | A against the run without the burst, 300 to 400 us after; the burst at the tank's own f0; the in-tune point as its own bench; the residue off f0 judged too (second review of the release, finding 3) | ovl, ovl_intune | done |
| DR22 | an off-level sample would pass | row wake_settle_mc (30 samples); a latched, quiet case in the settle tests | wake_settle_mc | met (78.8 us worst) |
| DR23 | a circuit fault in block 3 unreachable once drawn | the second circuit fault planted in block 4, which stays schematic: its Miller capacitor a quarter of its size | fault small_miller_cap (pm_out_buffer fails; the model's buffer pole moves 7.1 to 22.0 MHz at tt) | done |
| DR24 | gating the layout on every row | blocks 2 and 3 frozen with every five-corner row and both headroom rows met, then drawn | signoff/lapsyn_core.toml (SIGNOFF PASS); every row rerun on the extraction | done |
| R3 | review of the revised MDO-DDCC (doc/design_review.rst) | the MPT cascode's bias (finding 2), the Z- mirror pole (5), the note's budget and stacks (4, 9) mended; 1, 3, 6, 7, 8 open | the rows above | see review_ddcc in signoff/pending |
| R4 | review of the overload release (doc/design_review.rst, six findings) | comparator with an L 0.15 mirror and a matched second stage (1); the sequencer as XSPICE primitives in the analog loop, checked against the RTL (2); the residue figure (3); ovd heeded from 10 us after pre's fall (4); the blanking range stated (5); the divider switched off in power-down (6) | benches ovd, ovl, wake, seq, pd | done; the detector's offset in mismatch not simulated (pending, review_ddcc) |
