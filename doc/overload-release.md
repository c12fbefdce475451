# Overload release: a latch detected at x and released through pre (proposal)

The fourth attempt at the overload rows (ovl_recovery, ovl_in_tune; design-review finding
DR14), an architecture change, written before it is built and given to a reviewer first.

## What happens now (extracted core, ovl bench, after the 1.8 Vpp burst)

Runs of the ovl bench's burst transient with x, t and a saved, on the drawn core's extraction
(make pex), 300 to 550 us after the burst's start:

| point | state after the burst | x (V) | t (V) | a (V) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | oscillation near 48 kHz | 0.43 to 1.63 | 0.40 to 1.52 | 0.63 to 1.52 |
| ss, 1.62 V, -40 C | oscillation | 0.46 to 1.46 | 0.44 to 1.35 | 0.60 to 1.35 |
| ss, 1.62 V, 105 C | DC latch | 1.465 | 0.34 | 1.18 |
| ff, 1.98 V, 105 C | DC latch | 1.79 | 0.51 | 1.46 |
| ff, 1.98 V, -40 C | recovered | 0.85 to 1.12 | 0.91 to 1.06 | 0.93 to 1.04 |

Every failed state takes x to within 0.2 V of vdd: 1.63 (vdd - 0.17), 1.46 (vdd - 0.16), 1.465
(vdd - 0.155), 1.79 (vdd - 0.19). In normal work x swings 1.74 times t's swing about vmid:
+-174 mV for 200 mVpp in at f0, so its highest point is vdd/2 + 0.17 V. Three attempts at the
cause inside the MDO-DDCC failed (doc/failures.md, the revised core's overload item); the
cause is that nothing bounds the PMOS output units once x clips high.

## The change

1. **A detector, lapsyn_ovd** (new leaf cell, xschem, on vdd, enabled by pd_core_n, 1 uA from
   a new output of lapsyn_bias): one comparator, x against vth = 0.8 vdd from a res_high_po
   divider (vdd - 0.36 V at 1.8 V, vdd - 0.32 at 1.62, vdd - 0.40 at 1.98); an NMOS pair
   (inputs near 1.3 to 1.6 V), a PMOS mirror load and an inverter give ovd, high when x is
   above vth. No hysteresis is needed: the sequencer samples ovd. Only high x is watched: every
   failed state above has x high, and in normal work x's highest point (vdd/2 + 0.17 V at
   200 mVpp) lies 0.32 V (1.62 V) to 0.52 V (1.98 V) below vth. The detector's gate adds about
   5 fF at x (the loss table: +0.0004 in 1/QL). Blanking starts for in-band inputs near 1.2
   Vpp at f0 (x's peak at vth), far above the 200 mVpp of the rows.
2. **The sequencer** (rtl/lapsyn_seq.sv) takes ovd as a new input through a two-flop
   synchroniser (cleared by en, as en's own). Once pre has fallen (count at or past T_PRE),
   ovd high sets the count back to T_CORE: pre rises on the next clock edge and holds t and a
   at vmid for T_PRE - T_CORE (10 us), rdy falls and rises again T_RDY - T_PRE (80 us) after
   pre falls, as after a wake. pd_ref_n and pd_core_n stay high. Before pre's first fall ovd
   is ignored (the core's start, with t and a held, may take x anywhere). While the overload
   lasts the cycle repeats every 10 us or so; rdy stays low meanwhile.
3. **Why pre releases every state found**: with t and a at vmid, the MDO-DDCC's loop aims x at
   2a - t = vmid; the DC latch (DR14) is held by Z+ sourcing into a, which pre's switches sink
   (they hold 14 uA within 5 mV at ss_cold; Z+ carries at most alpha1 ixmax, about 5.5 uA,
   Z- about 11 uA); the oscillation needs the tank's energy, which pre empties. This is the
   wake-up's own start, which every corner passes (wake_settle, wake_settle_mc).
4. **Benches**: the ovl bench and the wake bench run the sequencer's RTL through d_cosim in the
   same transient as the filter (a 100 us transient of the whole filter with it took 2 s at
   tt; the wake bench's replay of the sequencer's edges came from an older, slower setup). The
   ovl bench then judges the whole chain: the burst, the detector, the sequencer, pre, and the
   recovery; the row's limit and method stay as they are. The sequencer's own bench (seq)
   gains ovd cases on the RTL, the flow's netlist and around the model (an ovd pulse before
   pre's fall is ignored; one after it re-runs the pre phase; ovd held high keeps rdy low).
5. **Faults**: the detector's threshold divider with one resistor shorted (vth at vdd: never
   fires) must fail ovl_recovery; the sequencer ignoring ovd (its reload dropped) likewise.

## What it costs and what it leaves

About 2 uA of supply (the comparator and the divider), a few fF at x, one more input of the
sequencer and one bias output. An in-band input above about 1.2 Vpp is blanked (out held at
vmid 10 us at a time, rdy low) instead of being passed distorted; a system that reads rdy sees
it. (The review corrected this figure, its finding 5: x reaches vth near 0.85 Vpp at f0 at tt
and near 0.5 Vpp in tune at ss, 1.62 V, -40 C; blanking starts there. As built, the
detector's supply is about 2 uA: idd 126.5 uA at tt against 123.4 before.) The latch itself is still there inside the MDO-DDCC; it is now detected and released,
which the issue allows ("a latch that is detected and released through pre by the
sequencer"), never clamped at x (DR12).

## As built: the sequencer, the logic in the filter's transients, the benches

- **The sequencer** (rtl/lapsyn_seq.sv): ovd through a two-flop synchroniser cleared by en.
  The review's finding 4 is fixed by heeding ovd only from count T_OVD = 2 T_PRE - T_CORE
  (10 us after pre's fall): on a clock edge at or past it with the synchronised ovd high, the
  sequencer takes the state of the edge at count T_CORE (pre high, rdy low, the count at
  T_CORE + 1). Every pulse of pre, high or low, then lasts at least 10 us; ovd held high
  repeats the release every 20 us (10 us held, 10 us free) and keeps rdy low. A latch keeps
  ovd high and an oscillation through vth raises it every cycle, so the 10 us without ovd
  after each release costs at most 10 us; an ovd pulse that ends within 10 us of pre's fall
  is not seen. The bench's ovd cases (doc/benches.md, "Sequencer") run on the RTL and on the
  flow's netlist; the SDC gives ovd an input delay (it reaches only its synchroniser).
- **The logic in the loop** (finding 2): the sequencer runs in the filter's transients as
  XSPICE primitives generated from the RTL by yosys (scripts/seq_xspice.tcl), checked edge
  for edge against the RTL through d_cosim in bench seq; d_cosim stays for the seq bench.
- **The benches**: ovl and wake run that netlist with the filter (benches/lib/seq_loop.spice);
  wake prints ovd_trips (ovd rising after pre's first fall, 0 in a quiet wake-up), ovl prints
  releases and rdy_us, and recover.tcl prints resid_err_mv (finding 3). The planted fault
  tests/faults/seq_ignores_ovd.patch drops the reload.
