# lapsyn: 100 kHz band-pass filter IP on SKY130.
#   make netlist      xschem leaf cells to build/netlist/*.spice
#   make rtl          the wake-up sequencer for the benches' d_cosim
#   make sim CORNER=tt TEMP=27 VDD=1.8    ac, thd and wake of the whole filter at one point
#   make model CORNER=tt TEMP=27 VDD=1.8  the Verilog-A model from block benches at one point,
#                     its card in build/model/, and its f0 and Q against the transistors'
#   make check        the measurement scripts' tests, the sequencer's bench, signoff run
#   make flow         the sequencer through the stock OpenROAD flow (sky130hd), build/flow/
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := lapsyn_bias lapsyn_vmid lapsyn_pre lapsyn_ddcc_in lapsyn_ddcc_out lapsyn_obuf
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/lapsyn_core.spice
CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
SIM_BENCHES ?= ac thd wake

.PHONY: all netlist rtl sim blocks model flow test-tcl test-rtl signoff check clean
all: netlist rtl

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "netlist of $* missing or not a subcircuit" >&2; rm -f $@; exit 1; }

# the leaf cell lapsyn_core (the drawn core): its schematic netlist is blocks 2 and 3 with R1
# and R2, one file, so that nothing else defines the core's parts
build/netlist/lapsyn_core.spice: spice/lapsyn_core.spice spice/lapsyn_r.spice build/netlist/lapsyn_ddcc_in.spice build/netlist/lapsyn_ddcc_out.spice
	{ echo "* lapsyn_core, schematic: written by make from spice/lapsyn_core.spice, spice/lapsyn_r.spice and the xschem netlists of blocks 2 and 3"; \
	  cat $^; } > $@

rtl: build/rtl/lapsyn_seq.vvp

build/rtl/lapsyn_seq.vvp: rtl/lapsyn_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the sequencer through the stock OpenROAD flow (flow/flow.tcl, also signoff's bench flow):
# a fresh run in build/flow/work, its figures, and the final netlist for the gate-level
# reset test of scripts/seq.tcl
flow:
	tclsh flow/flow.tcl

# the benches at one point: CORNER is the process (tt, ss, ff); resistors and capacitors
# take the specification's pairing (ss high, ff low)
# run_benches: the benches named in $(1), one after another, at CORNER, TEMP, VDD (and RC)
define run_benches
	@for b in $(1); do \
	  echo "== $$b at $(CORNER), $(TEMP) C, $(VDD) V (schematic)"; \
	  CORNER=$(CORNER) TEMP=$(TEMP) VDD=$(VDD) $(if $(RC),RC=$(RC)) tclsh scripts/run.tcl $$b || exit 1; \
	done
endef

sim: netlist rtl
	$(call run_benches,$(SIM_BENCHES))

# block benches: bias, vmid, the MDO-DDCC and the output buffer alone
blocks: netlist
	$(call run_benches,bias vmid ddcc pmo)

# the model (scripts/model.tcl: OpenVAF, benches/model_par.sp and model_aux.sp for its
# parameters, benches/model_ac.sp and ac.sp for the comparison) at CORNER, TEMP, VDD
model: netlist
	CORNER=$(CORNER) TEMP=$(TEMP) VDD=$(VDD) $(if $(RC),RC=$(RC)) tclsh scripts/model.tcl

test-tcl:
	tclsh tests/all.tcl

# the sequencer's bench in Icarus (scripts/seq.tcl, also signoff's bench seq)
test-rtl: flow
	@mkdir -p build/rtl
	tclsh scripts/seq.tcl | tee build/rtl/seq.out
	@grep -q '^failures = 0$$' build/rtl/seq.out

signoff: netlist rtl flow
	signoff run signoff/lapsyn.toml

check: test-tcl test-rtl signoff

clean:
	rm -rf build
