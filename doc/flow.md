# The sequencer's flow and its gate-level test

lapsyn_seq (rtl/lapsyn_seq.sv) goes through the kit's stock OpenROAD flow (ORFS, platform
sky130hd) as it is installed here; the project adds only a configuration, an SDC and two
short Tcl scripts in flow/. `make flow` (and signoff's command bench flow) runs
`tclsh flow/flow.tcl`.

## What runs

flow/flow.tcl deletes build/flow/work and runs `make -C $FLOW_HOME -j1
DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow/work finish drc` from scratch: the stock
Makefile remakes a step when the RTL or the SDC changes, but not when config.mk does. Its
output is in build/flow/flow.log. It then reads the flow's reports and prints
`name = number`; it exits 1 with no figure when the flow fails, a report is missing or one of
its lines cannot be read.

| figure | from |
|---|---|
| violations | route_drc + antenna + drc |
| route_drc | the detailed router's count after its last iteration (5_2_route.log) |
| antenna | check_antennas after routing (5_2_route.log) |
| drc | markers of the platform's KLayout deck on the final GDS (6_drc.lyrdb); the deck checks the back end and the grid, its front-end rules are off as shipped |
| slow_setup_ns, slow_hold_ns, fast_setup_ns, fast_hold_ns | worst slack at each corner after the final extraction (flow/corners.tcl, the flow's POST_FINAL_REPORT_TCL, writes 6_corners.rpt) |
| setup_slack_ns, hold_slack_ns | the worse of the two corners |

The KLayout deck runs from a copy in build/flow/work with `threads(1)` in place of its
`threads(4)`, nothing else changed (one thread a run on this machine).

## Settings

- Corners: CORNERS = slow fast, with the kit's sky130_fd_sc_hd Liberty ss_100C_1v60 and
  ff_n40C_1v95, the ones nearest the logic supply's 1.62 to 1.98 V and -40 to 105 C. The flow
  repairs and reports both; synthesis maps against the platform's tt Liberty.
- Clock: clk at 4 MHz (250 ns), uncertainty 0.25 ns for setup and 0.10 ns for hold.
- The 5 % derate: `set_timing_derate` in the SDC, late 1.05 and early 0.95 on cell and net
  delays. One SDC serves both corners, so both are derated.
- en is asynchronous: no recovery or removal check from en (a false path to the flops'
  clear pins only). When en rises every flop but the synchroniser's first has D = Q = 0,
  and the first has a clock period to settle (the RTL's header).
- Outputs: 20 fF each, and every path to them within 50 ns: en falling to the outputs low
  (design-review finding DR9), and each clocked edge. OpenSTA times the path through a
  flop's clear (en to RESET_B to Q) only with `sta_preset_clear_arcs_enabled`, which the
  SDCs that the flow writes between steps do not keep; corners.tcl sets it for the figures.
- HOLD_SLACK_MARGIN 0.1 ns, CORE_UTILIZATION 30 %, PLACE_DENSITY 0.60.

## Figures

From `make flow` on this commit (the flow's own extraction of the routed layout, OpenRCX
with the platform's rules), 16 flops and 64 other cells:

| figure | slow | fast | row |
|---|---|---|---|
| setup slack (ns) | 48.06 | 49.35 | seq_setup: 48.06, met |
| hold slack (ns) | 0.576 | 0.105 | seq_hold: 0.105, met |
| violations | - | - | seq_route: 0 (route 0, antenna 0, DRC 0), met |

The worst setup path is the 50 ns bound from en to pre (1.94 ns at slow); between flops the
setup slack is about 246 ns. The worst hold path is en_s1 to en_s2 at fast. The flow took
about 85 s on one job.

## The gate-level reset test

scripts/seq.tcl runs rtl/tb_lapsyn_seq.sv twice in Icarus: on the RTL, and with GATE_LEVEL
on build/flow/lapsyn_seq.final.v (the flow's 6_final.v, which flow.tcl copies there with the
RTL it was built from) and the kit's functional cell models (FUNCTIONAL, a unit delay of
1 ns in the flops). Both runs' counts add up in seq.failures. The gate-level run leaves out
the checks of the counter and synchroniser inside the design, which have no names in the
netlist; every check of the outputs, unknown outputs among them, stays. A netlist built
from another RTL than the present one is not simulated and counts as one failure; a missing
netlist is an error with no figure (run `make flow` first). On this commit: 0 on the RTL,
0 on the netlist.

The bench looked at the outputs 1 ns after en fell at power-up; on the netlist the flops
switch 1 ns after their inputs and every output read as unknown there. It now looks after
10 ns, well inside the 50 ns of DR9.

## The planted logic faults

tests/faults/no_async_clear.patch registers pd_core_n in a block clocked by clk alone, so
en clears it only on a clock edge; the bench fails (36 on the RTL: pd_core_n unknown at
power-up, still high 50 ns after each fall of en and during the low pulses, and high for
good with the clock stopped). tests/faults/one_flop_sync.patch starts the sequence from the
synchroniser's first flop; the bench fails (25 on the RTL: every edge one clock early after
en). In signoff's copy the netlist no longer matches the patched RTL, which adds one.

## Not done here

The bench's analog side, the sequencer around the filter's Verilog-A model, waits for the
model; the bench's cases are the logic alone.
