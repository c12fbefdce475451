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
