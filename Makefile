# lapsyn: 100 kHz band-pass filter IP on SKY130.
#   make setup        once on a fresh machine: the Debian packages that any target uses, and a
#                     check of the EDA tools and the kit that the machine's image provides
#   make netlist      xschem leaf cells to build/netlist/*.spice
#   make rtl          the wake-up sequencer for the benches' d_cosim
#   make sim CORNER=tt TEMP=27 VDD=1.8    ac, thd and wake of the whole filter at one point
#   make model CORNER=tt TEMP=27 VDD=1.8  the Verilog-A model from block benches at one point,
#                     its card in build/model/, and its f0 and Q against the transistors'
#   make check        the measurement scripts' tests, the sequencer's bench, signoff run
#   make flow         the sequencer through the stock OpenROAD flow (sky130hd), build/flow/
#   make layout drc lvs pex    the drawn core (layout/*.tcl) in build/layout, the leaves in
#                     build/leaf, the whole top in build/top; for the core: Magic DRC, netgen
#                     LVS against the core's schematic netlist, capacitance-only extraction
#   make layout-png   doc/layout/lapsyn_core.png, lapsyn_tank.png and lapsyn.png (the top) from
#                     their GDS (KLayout)
#   make datasheet    doc/datasheet.md and its plots from a signoff run (DS_RUN) and plot runs
#   make sweep-mc     the long Monte Carlo runs on the extracted core, into doc/sweep-mc/
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := lapsyn_bias lapsyn_vmid lapsyn_pre lapsyn_trim lapsyn_tank lapsyn_ddcc_in lapsyn_ddcc_out lapsyn_obuf lapsyn_ovd
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/lapsyn_core.spice
CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
# the point reaches run.tcl and model.tcl only, named in their command lines: make would
# otherwise export a variable given on its command line to every recipe, and iverilog reads
# TEMP as its folder for temporary files (design-review finding DR37)
unexport CORNER TEMP VDD RC
SIM_BENCHES ?= ac thd wake

.PHONY: setup all netlist rtl sim blocks model flow test-tcl test-rtl signoff check clean layout drc lvs pex layout-png sweep-mc datasheet
all: netlist rtl

# Debian's packages that the targets use: tclsh and tcllib (every script; json for the
# datasheet), make, patch (the planted faults), gnuplot-nox (make datasheet). The EDA tools
# and the kit come with the machine's image: setup only checks that they are there.
DEB_PACKAGES := tcl tcllib make patch gnuplot-nox
EDA_TOOLS := ngspice xschem iverilog vvp yosys openroad magic netgen klayout openvaf signoff
SUDO := $(if $(filter 0,$(shell id -u)),,sudo)
setup:
	$(SUDO) env DEBIAN_FRONTEND=noninteractive apt-get update -qq
	$(SUDO) env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $(DEB_PACKAGES) > /dev/null
	@for t in $(EDA_TOOLS); do command -v $$t > /dev/null || { echo "setup: $$t is missing" >&2; exit 1; }; done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "setup: no sky130A under $(PDK_ROOT)" >&2; exit 1; }
	@test -d "$(FLOW_HOME)" || { echo "setup: no OpenROAD flow scripts in FLOW_HOME ($(FLOW_HOME))" >&2; exit 1; }
	@echo "setup: Debian packages $(DEB_PACKAGES) installed; $(EDA_TOOLS) and sky130A found"

netlist: $(NETLISTS) build/netlist/lapsyn.spice

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "netlist of $* missing or not a subcircuit" >&2; rm -f $@; exit 1; }

# the leaf cell lapsyn_core (the drawn core): its schematic netlist is blocks 2 and 3 with R1
# and R2, one file, so that nothing else defines the core's parts
build/netlist/lapsyn_core.spice: spice/lapsyn_core.spice spice/lapsyn_r.spice build/netlist/lapsyn_ddcc_in.spice build/netlist/lapsyn_ddcc_out.spice
	{ echo "* lapsyn_core, schematic: written by make from spice/lapsyn_core.spice, spice/lapsyn_r.spice and the xschem netlists of blocks 2 and 3"; \
	  cat $^; } > $@

# the whole filter (subckt lapsyn) for LVS of the drawn top (layout/lapsyn.tcl): the SPICE
# level above the leaves with the benches' ideal probes taken out and the two nets each pair
# separates joined (oi is o, vm_gp is vm_g, vm_yp is vm_y), the filter as the benches see it
# with the probes at zero; then the leaf netlists it instantiates
TOP_LEAF_NETLISTS := $(addprefix build/netlist/,lapsyn_bias.spice lapsyn_vmid.spice lapsyn_obuf.spice \
	lapsyn_ovd.spice lapsyn_pre.spice lapsyn_trim.spice lapsyn_tank.spice lapsyn_core.spice)
build/netlist/lapsyn.spice: spice/lapsyn.spice $(TOP_LEAF_NETLISTS)
	{ echo "* lapsyn, schematic for LVS of the top: written by make (rule build/netlist/lapsyn.spice) from spice/lapsyn.spice without its probes (vprb_*, iprb_*; oi, vm_gp, vm_yp joined to o, vm_g, vm_y) and the leaf netlists"; \
	  sed -e '/^\*/b' -e '/^[vi]prb_/d' -e 's/ oi / o /g' -e 's/ vm_gp / vm_g /g' -e 's/ vm_yp / vm_y /g' spice/lapsyn.spice; \
	  cat $(TOP_LEAF_NETLISTS); } > $@
	@! sed -n '/^\.subckt lapsyn /,/^\.ends lapsyn$$/p' $@ | grep -v '^\*' | grep -q '^[vi]prb_\|[ ]oi[ ]\|vm_gp\|vm_yp' || { echo "lapsyn.spice: a probe or a probed net is left" >&2; rm -f $@; exit 1; }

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
# run_benches: the benches named in $(1), one after another, at CORNER, TEMP, VDD (and RC),
# with the core's extraction when $(2) is "extracted"
define run_benches
	@for b in $(1); do \
	  echo "== $$b at $(CORNER), $(TEMP) C, $(VDD) V (core: $(or $(2),schematic))"; \
	  CORNER=$(CORNER) TEMP=$(TEMP) VDD=$(VDD) $(if $(RC),RC=$(RC)) $(if $(2),CORE=$(2)) tclsh scripts/run.tcl $$b || exit 1; \
	done
endef

sim: netlist rtl
	$(call run_benches,$(SIM_BENCHES))

# block benches: bias, vmid, the MDO-DDCC and the output buffer alone (pmo_op: the buffer's
# device-level figures, which only its schematic names)
blocks: netlist
	$(call run_benches,bias vmid ddcc pmo pmo_op)

# the model (scripts/model.tcl: OpenVAF, benches/model_par.sp and model_aux.sp for its
# parameters, benches/model_ac.sp and ac.sp for the comparison) at CORNER, TEMP, VDD
model: netlist
	CORNER=$(CORNER) TEMP=$(TEMP) VDD=$(VDD) $(if $(RC),RC=$(RC)) tclsh scripts/model.tcl

test-tcl:
	tclsh tests/all.tcl

# the sequencer's bench in Icarus (scripts/seq.tcl, also signoff's bench seq)
test-rtl: netlist flow
	@mkdir -p build/rtl
	tclsh scripts/seq.tcl | tee build/rtl/seq.out
	@grep -q '^failures = 0$$' build/rtl/seq.out

# the core alone (DRC, LVS, extraction, its row, the layout fault), each drawn leaf cell
# alone, the drawn top whole (DRC, LVS, f0 on its extraction), then the filter, whose
# benches simulate their extractions.
# The drawn cells' own configurations are small and independent: they run side by side, each
# into its log (printed in order once all have ended), and any that does not end PASS or
# OPEN fails the target after all have run.
SIGNOFF_CELLS = lapsyn_core $(LEAVES) lapsyn_top
signoff: netlist rtl flow layout
	@mkdir -p build/signoff-logs
	@for c in $(SIGNOFF_CELLS); do \
	  ( signoff run signoff/$$c.toml > build/signoff-logs/$$c.log 2>&1; echo $$? > build/signoff-logs/$$c.rc ) & \
	done; wait; fail=; \
	for c in $(SIGNOFF_CELLS); do \
	  echo "signoff run signoff/$$c.toml"; cat build/signoff-logs/$$c.log; \
	  [ "$$(cat build/signoff-logs/$$c.rc 2>/dev/null)" = 0 ] || fail="$$fail $$c"; \
	done; \
	if [ -n "$$fail" ]; then echo "make signoff: failed:$$fail" >&2; exit 1; fi
	signoff run signoff/lapsyn.toml

check: test-tcl test-rtl signoff

# ---- the drawn core ----------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LAYOUT_TCL := $(wildcard layout/*.tcl)
CORE_TCL := $(addprefix layout/,lapsyn_core.tcl lapsyn_ddcc_in.tcl lapsyn_ddcc_out.tcl lapsyn_rarr.tcl lapsyn_draw.tcl)
GDS := build/layout/lapsyn_core.gds

# the drawn leaf cells: one Magic script a cell, layout/CELL.tcl for a CELL of CELLS, which
# sets lay::outdir to build/leaf/CELL and writes CELL.gds there; signoff/CELL.toml checks it
# (Magic and KLayout DRC, LVS, extraction, one row on the cell alone)
LEAVES := $(filter-out lapsyn_ddcc_in lapsyn_ddcc_out,$(filter $(CELLS),$(basename $(notdir $(LAYOUT_TCL)))))
LEAF_GDS := $(foreach c,$(LEAVES),build/leaf/$(c)/$(c).gds)
define leaf_rule
build/leaf/$(1)/$(1).gds: layout/$(1).tcl layout/lapsyn_draw.tcl
	rm -rf build/leaf/$(1)
	@mkdir -p build/leaf/$(1)
	$$(MAGIC) layout/$(1).tcl < /dev/null > build/leaf/$(1)/layout.log 2>&1; \
	  if grep -q '^Error' build/leaf/$(1)/layout.log || ! grep -q '^$(1) written' build/leaf/$(1)/layout.log; then \
	    rm -f $$@; grep -v '^ *$$$$' build/leaf/$(1)/layout.log | tail -5 >&2; exit 1; fi
	@test -s $$@
endef
$(foreach c,$(LEAVES),$(eval $(call leaf_rule,$(c))))
# lapsyn_pre's script takes its switches' procs from lapsyn_trim's
build/leaf/lapsyn_pre/lapsyn_pre.gds: layout/lapsyn_trim.tcl

# the whole filter's top (layout/lapsyn.tcl): every drawn leaf above placed and wired, read
# from their .mag files; signoff/lapsyn_top.toml checks it (DRC, LVS against
# build/netlist/lapsyn.spice, extraction, f0 on the whole extraction)
TOP_GDS := build/top/lapsyn.gds
$(TOP_GDS): layout/lapsyn.tcl layout/lapsyn_draw.tcl $(GDS) $(LEAF_GDS)
	rm -rf build/top
	@mkdir -p build/top
	$(MAGIC) layout/lapsyn.tcl < /dev/null > build/top/layout.log 2>&1; \
	  if grep -q '^Error\|I/O error\|couldn.t be read' build/top/layout.log || ! grep -q '^lapsyn written' build/top/layout.log; then \
	    rm -f $@; grep -v '^ *$$' build/top/layout.log | grep -v '^Duplicate cell\|can be considered equivalent' | tail -5 >&2; exit 1; fi
	@grep '^lapsyn:' build/top/layout.log
	@test -s $@

layout: $(GDS) $(LEAF_GDS) $(TOP_GDS)

# the scripts write every cell into build/layout, which starts empty; a Tcl error leaves no GDS
$(GDS): $(CORE_TCL)
	rm -rf build/layout
	@mkdir -p build/layout
	$(MAGIC) layout/lapsyn_core.tcl < /dev/null > build/layout/layout.log 2>&1; \
	  if grep -q '^Error' build/layout/layout.log || ! grep -q '^lapsyn_core written' build/layout/layout.log; then \
	    rm -f $@; grep -v '^ *$$' build/layout/layout.log | tail -5 >&2; exit 1; fi
	@grep '^lapsyn_' build/layout/layout.log
	@test -s $@

# Magic's full DRC rules on the flattened core: zero errors or fail
drc: $(GDS)
	printf '%s\n' 'load lapsyn_core' 'select top cell' 'flatten lapsyn_core_flat' \
	  'load lapsyn_core_flat' 'select top cell' 'drc style drc(full)' 'drc check' 'drc catchup' \
	  'puts "drc_errors [drc listall count total]"' \
	  'foreach {w b} [drc listall why] { puts "drc: $$w ([llength $$b])" }' 'quit -noprompt' \
	  | (cd build/layout && $(MAGIC)) > build/layout/drc.log 2>&1
	@grep '^drc' build/layout/drc.log
	@grep -q '^drc_errors 0$$' build/layout/drc.log

# LVS: Magic extracts the flattened core; before netgen compares it, devices whose terminals
# are all one net (the dummies) are dropped, and the kit's fixed-width high-po resistors
# (res_high_po_0p69, _1p41) are named as the schematic names them (res_high_po, w given).
# Netgen merges series units and parallel fingers; a match with property errors fails.
LVS_PREP := { if ($$1 ~ /^X/ && $$0 ~ /fet_01v8 / && $$2 == $$3 && $$3 == $$4) next; \
	  if ($$1 ~ /^X/ && $$0 ~ /res_high_po/ && $$2 == $$3) next; \
	  if (match($$0, /sky130_fd_pr__res_high_po_[0-9]p[0-9]+ /)) { \
	    w = substr($$0, RSTART + 26, RLENGTH - 27); sub(/p/, ".", w); \
	    $$0 = substr($$0, 1, RSTART - 1) "sky130_fd_pr__res_high_po w=" w " " substr($$0, RSTART + RLENGTH) } \
	  print }

lvs: $(GDS) build/netlist/lapsyn_core.spice
	printf '%s\n' 'load lapsyn_core' 'select top cell' 'flatten lapsyn_core_flat' \
	  'load lapsyn_core_flat' 'select top cell' 'extract no all' 'extract all' 'ext2spice lvs' \
	  'ext2spice -o lapsyn_core.lvs.spice' 'quit -noprompt' \
	  | (cd build/layout && $(MAGIC)) > build/layout/extract_lvs.log 2>&1
	awk '$(LVS_PREP)' build/layout/lapsyn_core.lvs.spice > build/layout/lapsyn_core.lvs_prep.spice
	netgen -batch lvs "build/layout/lapsyn_core.lvs_prep.spice lapsyn_core_flat" \
	  "build/netlist/lapsyn_core.spice lapsyn_core" $(NETGEN_SETUP) build/layout/lvs.out \
	  > build/layout/lvs.log 2>&1 || true
	@grep -A2 '^Final result' build/layout/lvs.log
	@grep -q '^Circuits match uniquely' build/layout/lvs.log && \
	  ! grep -q 'Property errors were found\|failed pin matching' build/layout/lvs.log

# capacitance-only extraction of the whole core, flattened first, with Magic's default
# extraction (capacitance and coupling on, no resistance); "extract no all" with capacitance
# and coupling turned back on gave node capacitances some 50 times signoff's (doc/failures.md); a
# subckt lapsyn_core in the schematic's port order (the order in which lapsyn_core.tcl makes
# its ports); Magic's "**FLOATING" notes are dropped, which ngspice can't read, and the '#'
# of its node names, which broke run.tcl's nodesets (the wake-up's operating point)
pex: $(GDS) netlist rtl
	printf '%s\n' 'load lapsyn_core' 'select top cell' 'flatten lapsyn_core_cflat' \
	  'load lapsyn_core_cflat' 'select top cell' 'extract all' 'ext2spice lvs' 'ext2spice cthresh 0' \
	  'ext2spice -o lapsyn_core.pex.spice' 'quit -noprompt' \
	  | (cd build/layout && $(MAGIC)) > build/layout/pex.log 2>&1
	sed -i -e 's/ \*\*FLOATING$$//' -e 's/#//g' -e 's/^\.subckt lapsyn_core_cflat /.subckt lapsyn_core /' \
	  -e '1i * lapsyn_core: capacitance-only extraction of layout/lapsyn_core.tcl, written by make pex' \
	  build/layout/lapsyn_core.pex.spice
	@grep -m1 '^\.subckt lapsyn_core vdd vss pd_n ib_in ib_out t a x vmid o oi$$' build/layout/lapsyn_core.pex.spice \
	  || { echo "pex: no subckt lapsyn_core with the schematic's ports" >&2; exit 1; }
	@echo "pex: $$(grep -c '^C' build/layout/lapsyn_core.pex.spice) capacitors in build/layout/lapsyn_core.pex.spice"
	$(call run_benches,ac lind thd wake,extracted)

# the layout's picture for the docs (generator: doc/layout/lapsyn_core_png.py)
layout-png: $(GDS) build/leaf/lapsyn_tank/lapsyn_tank.gds $(TOP_GDS)
	$(PYTHON_EXE) doc/layout/lapsyn_core_png.py $(GDS) doc/layout/lapsyn_core.png
	$(PYTHON_EXE) doc/layout/lapsyn_core_png.py build/leaf/lapsyn_tank/lapsyn_tank.gds doc/layout/lapsyn_tank.png
	$(PYTHON_EXE) doc/layout/lapsyn_core_png.py $(TOP_GDS) doc/layout/lapsyn.png

# ---- the datasheet ---------------------------------------------------------------------
# scripts/datasheet.tcl writes doc/datasheet.md and doc/datasheet/*.png from the finished
# signoff run in DS_RUN (`signoff run signoff/lapsyn.toml` first) and its own plot runs in
# build/datasheet, which take the header and cells (each leaf's extraction) of that run. The
# model's THD plot takes the card that make model writes at tt; the layout's picture, the GDS.
DS_RUN ?= build/signoff/lapsyn
.PHONY: datasheet
# the long Monte Carlo runs on the drawn core's extraction (scripts/sweep_mc.tcl), recorded in
# doc/sweep-mc/: 200 mismatch samples of lind, ac and wake at tt, 100 at ss_cold and ff_hot,
# 100 of ac and lind under the kit's global process Monte Carlo; one thread a run over the cores
sweep-mc: netlist rtl layout pex
	CORE=extracted tclsh scripts/sweep_mc.tcl

# With no report in DS_RUN, the signoff run comes first (its time: the README's CI note).
datasheet: netlist rtl layout
	@if [ ! -f $(DS_RUN)/report.json ]; then \
	  echo "make datasheet: no signoff report in $(DS_RUN): running 'signoff run signoff/lapsyn.toml' first (about 30 to 45 minutes on 8 cores; see the README's CI note)"; \
	  $(MAKE) flow || exit 1; \
	  signoff run signoff/lapsyn.toml || echo "make datasheet: the signoff run did not end PASS or OPEN; the datasheet gives its verdicts"; \
	  test -f $(DS_RUN)/report.json || { echo "make datasheet: the signoff run left no report in $(DS_RUN)" >&2; exit 1; }; \
	fi
	$(MAKE) model CORNER=tt TEMP=27 VDD=1.8
	tclsh scripts/datasheet.tcl $(DS_RUN)

clean:
	rm -rf build
