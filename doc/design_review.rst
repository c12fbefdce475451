Second review of the plan: cases that held
===========================================

Cases found by reading the plan and the specification, entered here where they held for the
plan; each names what the project now does about it.

1. THD of an in-tune tank at the low supply
--------------------------------------------

The plan sized the input pairs for the full tank swing at tt only, since the locked ss and ff
corners pair slow transistors with high R and C and so detune the tank (f0 near 72 to 75 kHz
at ss): the pairs see about a third of the swing there. Slow transistors at 1.62 V and -40 C
with typical R and C keep f0 near 100 kHz, and the pairs then see the full swing with the least
headroom; so will every part once the trim re-centres f0. The case held: the project's row
thd_in_tune (bench thd_intune: ss, 1.62 V, -40 C, typical R and C) reads -32.7 dB on the
schematic against -40 dB. It stays open in signoff/pending.

2. The output buffer's margin taken where the Miller loop hides the unity-gain loop
------------------------------------------------------------------------------------

Breaking a two-stage Miller buffer at its first-stage output measures the Miller loop and the
unity-gain loop together; the Miller path bypasses the first stage, so a poor unity-gain loop
can read as a good single crossing. The case held for the plan. benches/pmo.sp now breaks the
buffer at both places, its first-stage output and its feedback wire (out to the inverting
input, with the 2 pF load), and prints the lower margin as pm_deg.

3. A model that reads low passes model_f0
-----------------------------------------

The row has only a maximum of 3 %, and the plan does not say that f0_err_pct is a magnitude:
a signed error of -15 % would pass. The case held. The model is not built yet; its figure is to
be 100 |f0_model - f0_transistors| / f0_transistors, with a script test in which a model reading
15 % low must fail. Both stand in signoff/pending under model_f0.

Review of the revised MDO-DDCC (blocks 2 and 3)
================================================

One fresh reviewer read the specification, the plan, the design review's findings DR14 to DR24
and the headroom note (doc/ddcc-headroom.md), ran the revised blocks as prototype netlists
through the project's benches at the locked corners, the crossings and the in-tune point, and
hunted faults at the limits. Its findings, each with its failing case and what the project did:

1. Overload leaves a sustained oscillation, not the first cut's DC latch
-------------------------------------------------------------------------

At tt, after a 1.8 Vpp burst and a quiet input, out swings 0.40 to 1.44 V near 48 kHz (x 0.43 to
1.63 V); in tune a 0.5 Vpp burst is enough. Nothing bounds the PMOS units when x clips high,
and the sink side is class A at large signal. An ideal clamp of op cured tt in a scratch run,
not the in-tune point. Done: the note says so; the rows ovl_recovery and ovl_in_tune stay open
with three recorded attempts (doc/failures.md); the cure is a change of architecture, to be
reviewed before it is built.

2. The new MPT cascode was in triode at 105 C
---------------------------------------------

At ff 105 C the cascode had 23 mV across it: QL 12.6 at ff_hot. Done: its bias diode MPCT went
from W 0.42 to W 1.5 (L 4); QL 14.9 at ff_hot in the rerun.

3. In-tune THD holds only nominally
-----------------------------------

-41.9 dB at 100 kHz, -40.8 dB at the tank's own f0; 16 mismatch seeds in tune gave -46.4 to
-36.8 dB. Mostly second harmonic, from the split tails' VDS swing and MAB's 55 mV at the crest.
Open: the row judges the nominal at 100 kHz, as the specification's THD row names it; the
mismatch spread is written into the note and into signoff/pending.

4. The mismatch budget's account of its gap was wrong
-----------------------------------------------------

The kit's MOS mismatch is the single VT coefficient, so it cannot be lower than the rule; the
gap is that 1/QL follows the incremental ratio, which degeneration shrinks by a further
1/(1 + gm R). Done: the note's budget is rewritten on that basis, with the measured alpha
spreads and the kit's resistor coefficient.

5. The Z- mirror pole had fallen to 9.4 MHz
-------------------------------------------

The wider Z- mirrors (W 32, L 2) put fp at 9.4 MHz against the plan's 20 MHz. Done: W 16, L 1
(fp 34 to 37 MHz); the deliberate loss came back to R2/R1 = 69/71.

6. f0 has little margin where process and passives are crossed
--------------------------------------------------------------

70.04 kHz at ff, 105 C, 1.62 V with high R and C; 129.3 kHz at ss, -40 C, 1.98 V with low R and
C (first cut 71.15 and 127.9). Open: recorded in doc/crossings.md; to be rechecked on the
extracted core and settled by the capacitor trim.

7. X offset about 10.8 mV sigma
-------------------------------

From the 12 uA MPT and MNB pair and the fold sources; it passes today (wake level sigma 10.7 mV).
Open: degenerating MPT, MPT2, MND2 and MNB would also serve DR19's noise; weighed with the next
revision of block 3.

8. X-loop phase margin under the designed 60 degrees at some points
--------------------------------------------------------------------

55.8 degrees at ss, -40 C, 1.98 V, low R and C; the row's 50 is met at every corner. Open, noted.

9. The note's stack table did not match the netlists
----------------------------------------------------

Done: the table is rewritten from the operating point of the built schematic and the review's
dump; the netlists' comments were updated with the sizes.

Review of the overload release (doc/overload-release.md)
========================================================

One fresh reviewer read the specification, the plan, the design review's findings and the
proposal (a detector of x above 0.8 vdd and a re-run of the pre phase by the sequencer), and
hunted faults at the limits with simulations of the drawn core's extraction (its own scratch
decks; no project file changed): the five corners, the in-tune point, the crossings ss -40 C
1.62 V with low R and C and ff 105 C 1.62 V with high R and C; bursts of 0.5 to 1.8 Vpp at f0
and at 0.5, 0.7 and 1.4 f0; the closed loop with an ideal detector and a copy of the proposed
logic through d_cosim. Not checked by it: mismatch, the comparator's offset, delay and
kick-back, the synchroniser's analog metastability, other burst lengths, ff 105 C 1.98 V with
the other crossings, vdig apart from vdd, the flow's rows, power-down current and THD with the
detector attached.

What held: every failed state found had x at about 0.9 vdd or above at its peak (1.462 V at
1.62 V, 1.629 V at 1.8 V, 1.790 V at 1.98 V); none with x low. A 10 us pre pulse brings x to
within 1 mV of vmid 2 us into it in every failed state, the DC latches and the operating-point
latches included, and afterwards the amplitude at f0 matches the reference. Closed loop with
an ideal detector: tt 1.8 Vpp two release cycles, rdy back at 295 us; ss_hot two cycles, 297
us; in tune 0.5 Vpp one cycle, 282 us. No false trigger: x stays at or below 1.08 V during the
core's start with pre held, and peaks at 0.926 V (vth 1.296 V) at 200 mVpp in tune. A stuck
ovd fails the wake rows. en low during a release clears every output within 50 ns.

1. The comparator as described does not work at the corners
-----------------------------------------------------------

An NMOS pair with a PMOS mirror load and an inverter, inputs near 0.8 vdd: at ss_cold the pair
sits in triode (gates 1.296 V, mirror diode 0.471 V) and trips 107 mV early; at ff_hot the
output node cannot fall below 0.94 V and the inverter never switches. Asked: an L 0.15 PMOS
mirror and a matched PMOS common-source second stage with a 1 uA NMOS sink (trip within 0.5,
4.5 and 18.5 mV of vth at ss_cold, tt, ff_hot in the reviewer's deck); a block bench printing
the trip point at the five corners and the crossings.

2. d_cosim in the analog loop fails intermittently
--------------------------------------------------

With the logic through d_cosim in the filter's transient, ngspice printed "time reversal ... in
Icarus Shim VPI" four times at tt and at the in-tune point: Icarus cannot back up when the
analog step is rejected, so the logic may act on a rejected step, and run.tcl fails the bench
on the error line. Run time was fine (25 to 28 s for 600 us). Asked: in the analog loop, the
sequencer as XSPICE's own digital primitives, which back up with the analog step, from a
netlist of the same logic, with a check that it gives the RTL's edges; d_cosim stays for the
seq bench.

3. The ovl figure can pass a failed filter
------------------------------------------

At ss -40 C 1.62 V with low R and C (f0 127 kHz) a 0.8 Vpp burst leaves an oscillation at
63 kHz (out 0.43 to 1.15 V) whose f0 component is 141.2 mVpp against 143.3: amp_err_pct 1.5 %,
within the row. Asked: recover.tcl also compares the residue (out less its f0 component) over
the same window with the reference run's, with a test case of a sustained off-frequency
oscillation under a right f0 amplitude.

4. An ovd pulse across pre's fall gives pre a 250 ns runt
--------------------------------------------------------

ovd high 38 to 41 us after en: pre falls at 50.625 us and rises at 50.875 us. Asked: decide a
clock earlier (reload from T_PRE - 1) or hold ovd off for the synchroniser's depth after pre
falls; a seq case that no pre pulse is shorter than 10 us.

5. The blanking threshold in the note is wrong
----------------------------------------------

x reaches vth near 0.85 Vpp at tt and 0.5 Vpp in tune (x 1.394 V; ovd 41 us into the burst),
not 1.2 Vpp; and at tt (0.8 Vpp) and ss_cold (0.5 Vpp) the filter failed with x under vth
during the burst and crossed it only once the oscillation had grown. Asked: state 0.5 to 0.85
Vpp; no case may assume that ovd fires during the burst.

6. The divider's current in power-down
--------------------------------------

A 1 uA divider left on draws about 1.2 uA at ff_hot against ipd_fast_hot's 500 nA (197 nA
today). Asked: a switch in the divider, ovd forced low when the detector is off, the detector
in the pd bench.

Review of the built filter and of the plan beyond the specification (DR25 to DR33)
==================================================================================

The findings DR25 to DR33 of the design review (its sections "Review of the built filter" and
"The plan beyond the specification, reviewed") with the test or run that covers each and its
state after the yield revision (doc/ddcc-headroom.md, "The yield revision"). Figures name their
run; "schematic" runs are scripts/run.tcl or `signoff sim ... --schematic` on the revision,
"extracted" ones the signoff run of the README's table.

DR25. Q near its ceiling, and a negative inductor loss
-------------------------------------------------------

Covered by the project rows q_filter_3s (ac.q) and loss_3s (lind.loss, the inductor's 1/QL
that lind now prints), each on 30 fixed-seed mismatch samples at tt and at ss_cold with
statistic 3sigma, in every signoff run; by make sweep-mc (every sample of every point against
every row, the 3 sigma points of Q, 1/Q and 1/QL printed); and by the bench wake_open (the wake
with in left open, so that Rt does not damp the tank), run by make sweep-mc on every sample at
ss_cold. Done: the budget by term (scripts/budget.tcl), then the revision of blocks 2 and 3 and
R2/R1 = 69/71.5: sigma(1/QL) 0.0123 to 0.0061 at tt and 0.0183 to 0.0081 at ss_cold (budget,
schematic); on 30 samples, schematic, Q 4.93 to 6.23 (3 sigma points) at tt and 4.76 to 6.23
at ss_cold, 1/QL 0.052 to 0.094 and 0.044 to 0.101.

DR26. In-tune THD over mismatch
-------------------------------

Covered by the project row thd_in_tune_mc (the bench thd_intune on 30 fixed-seed mismatch
samples; scripts/run.tcl now takes signoff's sample seed on a bench that sets its own point,
which signoff hands only SIGNOFF_SEED) and by make sweep-mc's in_tune point (100 samples of
lind, ac and thd). The mechanism found was not the pairs' compression alone: a 150 kohm
degeneration (a wider linear range) made three failing seeds worse, a 70 kohm one better. In
the failing samples the X offset (about 30 mV on t and a, 3 sigma) took the split tails to their
VDSAT at the in-tune crest (61 mV against 45 in seed 16 of the first cut). Done: the pairs at
W 30 (VGS 20 mV lower: the tails keep 0.185 V at rest), the tails' larger area and current, and
the lower Q (less swing at a and x): -48.9 to -41.4 dB on 30 samples, schematic.

DR27. The noise row under the passive floor
-------------------------------------------

Covered by benches/noise_floor.sp (the floor with an ideal MDO-DDCC and each resistor's share,
and the gain from a noise voltage at X) and the bench noise, whose figures the noise note gives.
Done: the revision degenerated the 12 uA sinks (MNB, MND2) and MPT; noise at tt 967 to 642 uV
(schematic), floor 104 uV, the MDO-DDCC's noise at X 470 nV/sqrt(Hz) (was 660). Open: the
stretch row noise_out stays in signoff/pending; its cure is a later architecture.

DR28 to DR31. The trim: five bits of C and Ct together, its range, the floating units, NMOS switches
---------------------------------------------------------------------------------------------------

Not built in this revision: the five-bit capacitor trim is the next piece of work. They stand in
signoff/pending under trim, with the rows the trim brings (trim_f0, thd_trimmed, q_trimmed,
ql_trimmed).

DR32. Q and THD judged at the trimmed point
-------------------------------------------

Partly covered now: lind measures the inductor at 100 kHz at every corner, and the in-tune point
(ss, 1.62 V, -40 C, typical R and C, f0 97.4 kHz) carries THD (thd_in_tune, thd_in_tune_mc) and
make sweep-mc's in_tune point carries Q, QL and THD over mismatch. The code-searched point at
every corner comes with the trim (signoff/pending, trim).

DR33. The budget at every corner, the nominal from the highest Q
----------------------------------------------------------------

Covered by scripts/budget.tcl at the five corners and in tune (doc/ddcc-headroom.md) and by
make sweep-mc at tt, ss_cold, ff_hot and in tune. Done: the deliberate loss was set from ff_cold,
the corner of highest Q (5.63 there and 5.45 at tt on the schematic, against 6.43 and 6.20
before), with the QL row (at least 10) holding at the lowest (12.2 at ss_hot, 11.9 at the
crossing of ss, -40 C, 1.62 V with low R and C); more loss, not less Rt.

Review of the yield revision (DR34 to DR38)
===========================================

The findings DR34 to DR38 of the design review (its section "Review of the yield revision")
with the test or run that covers each and its state after the repairs. "Extracted" runs take
the drawn core's capacitance-only extraction (make pex, or signoff's own), "schematic" ones the
xschem netlists; each names its command.

DR34. The core's start fills the wake's window at ss_cold
---------------------------------------------------------

Covered by the project rows wake_core_settled (wake.x_pre_mv, x's peak to peak over the 5 us
before pre's first fall, at most 2 mV, every corner), wake_fast_clock and wake_fast_clock_ovd
(the wake with the clock at 4.8 MHz, the top of the plan's range 3.2 to 4.8 MHz: settling at
most 150 us and no false ovd on 30 fixed-seed samples at ss_cold), in every signoff run. Done:
the five power-down switches of the bias chains (MSB, MSP1, MSN3 in block 2; MSB, MSP2 in
block 3) removed, so that the chains run from the reference's current from pd_ref_n on and
pd_core_n releases only the cascode, mirror and drive nodes; the core redrawn without them
(Magic DRC 0 errors, netgen match, `signoff run signoff/lapsyn_core.toml` SIGNOFF PASS). Every
bias node is within 10 mV of its final value by 3.0 us after pd_core_n and x by 2.1 us at the
five corners (schematic, a scratch wake to 90 us; doc/failures.md, entry 53). On the extraction
(scripts/run.tcl wake, CORE=extracted) x_pre_mv reads 0.03 to 0.44 mV at the five corners with
the clock at 4 MHz, against 329 mV at ss_cold and 5 mV at tt before. With the clock at 4.8 MHz
at ss_cold, x is within 3 mV of its final value 5 us before pre falls and within 1 mV 4.3 us
before it (x_pre_mv 2.3 mV there, extracted, nominal sample); 30 samples settle in 27.5 to
60.3 us with no false ovd (`signoff sim signoff/lapsyn.toml wake --corner ss_cold --at
fclk=4.8e6`, extracted core). Costs: the core draws about 20 uA more during the 30 us with the
reference on and the core off, and after running its supply current decays over some hundreds
of microseconds when powered down (ipd from a cold power-down unchanged). Open: the last
millivolts of x at 4.8 MHz follow vbo, which MPT and MPT2 kick as they start.

DR35. A negative inductor loss at ss_cold passes every row
----------------------------------------------------------

Covered by the project row loss_mc (lind.loss at least 0 on each of the 30 samples at tt and at
ss_cold), beside loss_3s, whose comment in the sign-off configuration now says that it judges
mean +- 3 sigma only; and by make sweep-mc, whose ss_cold point also runs the wake with in left
open (wake_open) on every sample.

DR36. CI over 30 minutes
------------------------

Done: the wake-up that selects the operating point of ac, noise, ovl, pmv and pmx steps at most
0.5 us (scripts/run.tcl): ac at tt on the extraction lands on the same point (largest node
difference 0.94 uV, at x; f0 94.1224 kHz and Q 5.65944 before and after), its ngspice time
from 93 to about 30 s. Every row, sample and fault stays. CI's run of commit 34c98f3 (clean
clone, empty HOME, 8 cores shared with other jobs at a load average of 12 to 19) took 47.7
min: the filter's spec check 27.8 min (ac's 65 runs 35 run-minutes, against about 87 before the
step limit: 65 runs of 80 s), its faults check 16.0 min, the rest 3.9 min; the README gives each check's time.
Still over 30 min, and the trim's rows and fault came with that commit: the longest fault,
trim_bit3_c_only, reruns the trim search at five corners one after another (15.8 min), and
the sequencer's bench is the spec check's longest run (13.6 min). Since then the drawn cells'
configurations run side by side, the trim search resolves two bisection levels a batch with
lind beside thd (252 to 144 s at tt) and the sequencer's bench runs its xspice and model parts
at once; with every leaf drawn and extracted, CI's run of commit 0388ff2 on an idle machine
took 41.3 min (spec 24.7, faults 12.9). Open in signoff/pending (ci_time).

DR37. The README's first user command fails on a fresh clone
-------------------------------------------------------------

Covered by .ci/run, which runs `make sim CORNER=tt TEMP=27` as the README types it on its clean
clone and fails if it prints no f0. Done: the Makefile names CORNER, TEMP, VDD and RC only in
run.tcl's and model.tcl's command lines and no longer exports them (iverilog took TEMP=27 as
its temporary folder); `make setup` installs every Debian package that a target uses (tcl,
tcllib, make, patch, gnuplot-nox) and checks the EDA tools and the kit, and .ci/run calls it;
`make datasheet` with no signoff report runs `signoff run signoff/lapsyn.toml` first and says
so with its expected time. Run on a fresh clone with an empty HOME: `make setup` then `make sim
CORNER=tt TEMP=27` (f0 94.65 kHz, schematic) in 26 s.

DR38. The X loop's bandwidth is a quarter of the plan's
-------------------------------------------------------

Listed in signoff/pending (x_loop_bandwidth) with its figures: unity-gain frequency 2.52 MHz at
ss_cold and 3.01 MHz at tt on the extraction against the plan's 10 MHz; its -f/fc term takes
0.03 to 0.04 off 1/QL and about a third more once the trim moves f0 to 100 kHz, which the
trimmed rows (q_trimmed, ql_trimmed) judge.

Lesser findings: the README gives the model's f0 error as the run gives it and in-tune THD over
mismatch as measured (mean + 3 sigma of the 30 samples); doc/crossings.md has its core table's
header row back; the reasons of the new rows in the sign-off configuration and the header of
scripts/sweep_mc.tcl cite the specification and the design review.

Documents: the README, the datasheet and the trim's page say that the trim search's 1.1 % holds
at its own corner with each leaf extracted alone, that a part's own error adds to its drift,
and what vmid may carry.
