# lightpulse-cfd build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build

CELLS := cfd_ladder cfd_lumped cfd_divider cfd_testsw cfd_zcc_pre cfd_gain cfd_d2s \
         cfd_delay cfd_arm_pre cfd_arm_gain cfd_arm_d2s cfd_latch cfd_trimdac cfd_bias cfd_decap

NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))

.PHONY: all netlists cosim layout model pad pictures test walk clean

all: netlists cosim layout model pad

# NETLISTS
# each leaf as a subcircuit file of its own, which a drawn cell's configuration includes
# for every other leaf, so that its rows stand on the drawn cell alone
SUBCIRCUITS := $(patsubst %,$(BUILD)/xschem/%.subckt.spice,$(CELLS))

# and the analog core as one level for the macro's LVS: every leaf's subcircuit, the levels
# between them and cfd_core, with the estimated wire loads left out, since the macro draws them
CORE_LEVELS := spice/cfd_shaper.spice spice/cfd_zcc.spice spice/cfd_arm.spice spice/cfd_core.spice
CORE_SCHEMATIC := $(BUILD)/core/cfd_core.spice

# and the core as one subcircuit of leaf instances with the estimated wires between them, which
# every channel deck includes and signoff/cfd.toml replaces with the macro's netlist, and the same
# over the lumped shaper
CORE_LEAVES := $(BUILD)/core/cfd_core.leaves.spice
CORE_LUMPED := $(BUILD)/core/cfd_core_lumped.leaves.spice

# The arming-edge bench's copy of the channel level, with a source on the arming input, and the
# noise bench's, with the comparator's positive input apart from FRAC, are written from the drawn
# macro's netlist (make layout), so they are built with the layout
EDGE_CHANNEL  := $(BUILD)/bench/cfd_channel_edge.spice
NOISE_CHANNEL := $(BUILD)/bench/noise_channel.spice
CORE_MACRO    := $(BUILD)/extracted/cfd_core.merged.spice
CORE_VIEW     := $(CORE_MACRO)

# The block benches hold one level of the core, or the bias alone, on their own pins: each level
# with the macro's wires on its own nets, and the wires between the core's own nets as one
# subcircuit that a bench places on the nets it has
CORE_BLOCKS := $(patsubst %,$(BUILD)/core/%.wired.spice,cfd_shaper cfd_zcc cfd_arm) $(BUILD)/core/cfd_core.wires.spice

netlists: $(NETLISTS) $(SUBCIRCUITS) $(CORE_SCHEMATIC) $(CORE_LEAVES) $(CORE_LUMPED)

$(CORE_LEAVES): $(CORE_LEVELS) layout/core_netlist.py
	python3 layout/core_netlist.py leaves $(CORE_LEVELS) --output $@

$(CORE_LUMPED): spice/cfd_shaper_lumped.spice $(filter-out spice/cfd_shaper.spice,$(CORE_LEVELS)) layout/core_netlist.py
	python3 layout/core_netlist.py leaves $(filter-out layout/%,$^) --output $@

$(CORE_SCHEMATIC): $(SUBCIRCUITS) $(CORE_LEVELS)
	@mkdir -p $(dir $@)
	{ echo '* Written by make from the leaves and the levels of spice/, estimated wire loads left out'; \
	  cat $(SUBCIRCUITS) $(CORE_LEVELS) | grep -v '^CW_'; } > $@
	@! grep -q '^CW_' $@

$(BUILD)/xschem/%.subckt.spice: $(BUILD)/xschem/%.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' $< > $@
	grep -q '^\.subckt ' $@ && grep -q '^\.ends$$' $@

$(EDGE_CHANNEL): spice/cfd_channel.spice $(CORE_VIEW) cfdmeas/armedge.py cfdmeas/corelevel.py
	python3 -m cfdmeas.armedge channel spice/cfd_channel.spice $(CORE_VIEW) $@

$(NOISE_CHANNEL): spice/cfd_channel.spice $(CORE_VIEW) cfdmeas/noise.py cfdmeas/corelevel.py cfdmeas/model/bench.py
	python3 -m cfdmeas.noise channel spice/cfd_channel.spice $(CORE_VIEW) $@

# xschem needs its own folder under HOME, or parallel runs can exit with no netlist.
# It takes a cell's .subckt pin order from the symbol beside the schematic.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(dir $@) $<
	@test -s $@

# PAD
# The kit's analog pad with ESD at IN and VBL of every channel bench, from Magic's extraction of
# the kit's own layout: its drawn diodes and the pad node's wiring as cfd_pad
PAD_CELL := sky130_ef_io__analog_esd_pad
PAD_DIR  := $(BUILD)/pad
PAD      := $(PAD_DIR)/cfd_pad.spice

pad: $(PAD)

$(PAD_DIR)/$(PAD_CELL).spice: layout/pad_extract.tcl
	@mkdir -p $(PAD_DIR)
	rm -f $@
	cd $(PAD_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >extract.log 2>&1 || (tail -20 extract.log; exit 1)
	@test -s $@ || (tail -20 $(PAD_DIR)/extract.log; exit 1)

$(PAD): $(PAD_DIR)/$(PAD_CELL).spice cfdmeas/pad.py
	python3 -m cfdmeas.pad $< $@

# The pad alone at each corner, one corner a run, outside CI
.PHONY: pad-corners

pad-corners: $(PAD)
	for corner in tt ss_cold ff_hot; do \
	  signoff sim bench/pad.toml pad --corner $$corner -j 1 --out $(PAD_DIR)/corners/$$corner || exit 1; \
	done

# COSIM
COSIM        := $(BUILD)/cosim
COSIM_EXPORT := spice/cosim_export.h

# The logic instantiates the kit's clock gate, which synthesis takes from the kit's Liberty
# and every simulation from the kit's own functional Verilog of the same cell
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_CELLS   := $(COSIM)/kit_cells.v

cosim: $(COSIM)/cfd_trim_top.so $(COSIM)/cfd_tester_top.so $(KIT_CELLS)

$(KIT_CELLS): rtl/cfd_trim.sv cfdmeas/kitcell.py
	python3 -m cfdmeas.kitcell rtl/cfd_trim.sv --library $(KIT_VERILOG) --output $@

$(COSIM)/cfd_trim_top.so: rtl/cfd_trim_top.v rtl/cfd_trim.sv $(KIT_CELLS)

# Verilator starts every register at zero and runs an asynchronous clear only on an edge. With
# the clock gated, no CLK edge reaches the search registers while TEST is low, so without the
# initial edges of a four-state simulator they would hold zeros in place of the MSB trial until
# the first edge after TEST rises, where silicon holds them cleared from power-up.
$(COSIM)/cfd_trim_top.so: COSIM_FLAGS += --x-initial-edge
$(COSIM)/cfd_tester_top.so: bench/cfd_tester_top.v bench/cfd_tester.sv

# d_cosim loads its libraries into one global symbol scope, and vlnggen gives
# every model the same class names, so calls in a second library would land in
# the first one's model. Everything but Cosim_setup is therefore built hidden.
COSIM_FLAGS := --CFLAGS -fvisibility=hidden --CFLAGS -include --CFLAGS $(abspath $(COSIM_EXPORT))

# vlnggen works in the current folder and exits 0 on a failed build, so the old
# library is removed first and the new one must exist afterwards
$(COSIM)/%.so: $(COSIM_EXPORT)
	@mkdir -p $(dir $@)
	rm -rf $@ $(COSIM)/$*_obj_dir
	cd $(dir $@) && ngspice vlnggen -- $(COSIM_FLAGS) $(abspath $(filter %.v %.sv,$^))
	@test -s $@

# MODEL
# Every Verilog-A file of model/ compiles to one OSDI library
OSDI := $(patsubst model/%.va,$(BUILD)/model/%.osdi,$(wildcard model/*.va))

model: $(OSDI)

$(BUILD)/model/%.osdi: model/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Long records on the model, outside CI: the walk curve at 200 amplitudes and the jitter
# estimate against amplitude at each corner, with the parameters that the model bench fits
# at that corner and the noise that the jitter bench takes from .noise of the transistors.
# The model row stands at tt alone, so a miss at another corner does not stop the record,
# but a bench that does not run through leaves no fit and does.
.PHONY: model-walk model-jitter

MODEL_CORNERS := tt ss_cold ff_hot
RECORDS       := $(BUILD)/model/records

.PRECIOUS: $(RECORDS)/fit-%.done $(RECORDS)/noise-%.done

model-walk: $(patsubst %,$(BUILD)/model/walk_%.csv,$(MODEL_CORNERS))

model-jitter: $(patsubst %,$(BUILD)/model/jitter_%.csv,$(MODEL_CORNERS))

$(RECORDS)/fit-%.done: $(OSDI) $(NETLISTS) $(PAD) $(wildcard bench/model_*.spice) $(wildcard cfdmeas/model/*.py) | layout
	@mkdir -p $(RECORDS)
	-signoff sim signoff/cfd.toml model --corner $* -j 2 --out $(RECORDS)/fit-$*
	@test -s $(RECORDS)/fit-$*/spec/model/$*/model_parameters.json
	touch $@

$(RECORDS)/noise-%.done: $(NETLISTS) $(PAD) bench/jitter.sp bench/jitter.spice | layout
	@mkdir -p $(RECORDS)
	signoff sim signoff/cfd.toml jitter --corner $* -j 2 --out $(RECORDS)/noise-$*
	@test -s $(RECORDS)/noise-$*/spec/jitter/$*/run.log
	touch $@

$(BUILD)/model/walk_%.csv: $(RECORDS)/fit-%.done
	python3 -m cfdmeas.model walk --fit $(RECORDS)/fit-$*/spec/model/$* --csv $@

$(BUILD)/model/jitter_%.csv: $(BUILD)/model/walk_%.csv $(RECORDS)/noise-%.done
	python3 -m cfdmeas.model jitter --walk $< --noise $(RECORDS)/noise-$*/spec/jitter/$*/run.log --csv $@

# ARMING SPREAD
# The arming bench on more seeds than its row's 20, at each corner, outside CI:
# make arming-seeds SEEDS=60, with SEED=N for another draw and JOBS=N runs at a time
.PHONY: arming-seeds

SEEDS ?= 60
JOBS ?= 2
ARMING_SEEDS := $(BUILD)/arming-seeds

arming-seeds: netlists pad
	signoff sim signoff/cfd.toml arming --corner tt,ss_cold,ff_hot --samples $(SEEDS) $(if $(SEED),--seed $(SEED)) -j $(JOBS) --out $(ARMING_SEEDS)
	python3 -m cfdmeas.spread $(ARMING_SEEDS)/spec/values.csv tt,ss_cold,ff_hot

# The source on the arming input that puts the nominal chip's threshold at the centre plus and
# minus three sigma of each corner's spread on SEEDS seeds, with the flavour steps' sigma added
# on each side from the nominal chip at flavour = 1 to 4: bench/arm_edges.spice, committed from
# a FLAVOUR_TERM=no run while the pfet step moves the threshold at ff_hot past its edge
.PHONY: arming-edges

ARMING_NOMINAL := $(BUILD)/arming-nominal
ARMING_FLAVOUR := $(BUILD)/arming-flavour

# FLAVOUR_TERM=no leaves the flavour steps out, for the seeds' spread alone
FLAVOUR_TERM ?= yes
FLAVOUR_CASES = signoff sim signoff/cfd.toml arming --corner tt,ss_cold,ff_hot --samples 0 --at flavour=1,2,3,4 -j $(JOBS) --out $(ARMING_FLAVOUR)

arming-edges: arming-seeds
	signoff sim signoff/cfd.toml arming --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out $(ARMING_NOMINAL)
	$(if $(filter yes,$(FLAVOUR_TERM)),$(FLAVOUR_CASES))
	python3 -m cfdmeas.armedge table $(ARMING_SEEDS)/spec/values.csv $(ARMING_NOMINAL) \
	  bench/arm_edges.spice $(if $(filter yes,$(FLAVOUR_TERM)),--flavour $(ARMING_FLAVOUR)/spec/arming) \
	  --run "make arming-edges SEEDS=$(SEEDS) FLAVOUR_TERM=$(FLAVOUR_TERM) on commit $$(git rev-parse --short HEAD)"

# The nominal chip's arming lead, hold and walk against its threshold, moved by the
# arming-edge source to EDGES times the distance to each corner's three-sigma edge, outside CI
.PHONY: arming-sweep

EDGES ?= -1,0,1,1.25,1.5,1.75,2
ARMING_SWEEP := $(BUILD)/arming-sweep

# The sweep runs past the specification's 4 mV on purpose, so signoff reports rows missed there;
# the table reads each run's printed figures and fails on a run that printed none
arming-sweep: netlists pad
	-signoff sim signoff/cfd.toml arming --corner tt,ss_cold,ff_hot --samples 0 --at edge=$(EDGES) -j $(JOBS) --out $(ARMING_SWEEP)/threshold
	-signoff sim signoff/cfd.toml arm_edge --corner tt,ss_cold,ff_hot --at edge=$(EDGES) -j $(JOBS) --out $(ARMING_SWEEP)/channel
	python3 -m cfdmeas.armedge sweep $(ARMING_SWEEP)/threshold/spec/arming $(ARMING_SWEEP)/channel/spec/arm_edge

# DRIFT BUDGET
# Each matched device of the zero-crossing chain moved by a known step on the nominal
# chip's schematic, at 27 C and 1.8 V and at ss_cold and ff_hot, outside CI
.PHONY: drift-budget

drift-budget: netlists
	signoff sim bench/drift_budget.toml drift_budget --corner ss_cold,ff_hot --schematic -j 2 --out $(BUILD)/drift-budget

# NOISE LEVELS
# The jitter bench at each corner, whose ratio of noise at FRAC - DEL to its .noise output the
# noise bench takes: bench/noise_levels.spice, committed
.PHONY: noise-levels

NOISE_LEVELS := $(BUILD)/noise-levels

noise-levels: netlists pad
	rm -rf $(NOISE_LEVELS)
	signoff sim signoff/cfd.toml jitter --corner tt,ss_cold,ff_hot -j $(JOBS) --out $(NOISE_LEVELS)
	python3 -m cfdmeas.noise levels $(NOISE_LEVELS)/spec/jitter bench/noise_levels.spice \
	  --run "make noise-levels on commit $$(git rev-parse --short HEAD)"

# ZC AT REST
# The noise bench with its first pulse at 1.35 us, so 1.23 us of noisy baseline give ZC's
# toggles at rest and the current that they cost at each corner, outside CI
.PHONY: noise-rest

noise-rest: netlists pad
	rm -rf $(BUILD)/noise-rest
	signoff sim signoff/cfd.toml noise --corner tt,ss_cold,ff_hot --at first=1.35e-6 -j $(JOBS) --out $(BUILD)/noise-rest

# BLOCK CURRENTS
# The mean VDD current of every leaf at a steady baseline at each corner, and at tt at both
# ends of the supply range, into the table of doc/datasheet.md, outside CI
.PHONY: currents

CURRENTS_CHANNEL := $(BUILD)/bench/currents_channel.spice
CURRENT_RUNS := $(BUILD)/currents
CHANNEL_LEVELS := spice/cfd_channel.spice $(CORE_VIEW)

$(CURRENTS_CHANNEL): $(CHANNEL_LEVELS) cfdmeas/currents.py
	python3 -m cfdmeas.currents channel $(CHANNEL_LEVELS) --output $@

# The logic's own current comes from the channel's extraction with the logic as transistors
# (bench/logic_current.sp), since the current bench's logic is d_cosim, which draws nothing
currents: all floor $(CURRENTS_CHANNEL) $(CHANNEL_EDGE)
	rm -rf $(CURRENT_RUNS)
	signoff sim bench/currents.toml currents --corner tt,ss_cold,ff_hot -j $(JOBS) --out $(CURRENT_RUNS)/corners
	signoff sim bench/currents.toml currents --corner tt --at vdd=1.71,1.89 -j $(JOBS) --out $(CURRENT_RUNS)/supplies
	signoff sim bench/channel_drawn.toml logic_current --corner tt,ss_cold,ff_hot -j $(JOBS) --out $(CURRENT_RUNS)/logic
	python3 -m cfdmeas.currents table $(CURRENT_RUNS) $(CURRENTS_CHANNEL) doc/datasheet.md --limit-ma 4.4 \
	  --run "The table comes from \`make currents\` on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice xschem layout bench cfdmeas || echo ' with local changes'), every drawn leaf from its merged extraction." \
	  --logic $(CURRENT_RUNS)/logic/spec/logic_current \
	  --logic-run "The logic's table comes from the same run of \`make currents\`."

# WALK WINDOW
# The nominal chip's walk against the residual at each corner, the residual injected after
# the search through the DAC's own units, outside CI: build/walk_window/CORNER.csv and the
# window edges. Each run takes one thread, JOBS at a time (two unless set).
.PHONY: walk-window


walk-window: all
	python3 -m cfdmeas.walkwindow --jobs $(JOBS)

# LOGIC BENCHES
# the self-checking search around the comparator model and the Icarus reset test
.PHONY: logic

logic: cosim model
	signoff sim signoff/cfd.toml logic --corner tt
	signoff sim signoff/cfd.toml noisy_search --corner tt

# FLOW
# cfd_trim through the stock OpenROAD flow into build/flow, with its figures
.PHONY: flow

flow:
	bash flow/run.sh

# LAYOUT
# Each drawn cell is a Magic Tcl script that writes build/layout/CELL.gds
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LYP       := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
PYTHON_EXE ?= /opt/eda/bin/python3
# The channel and the routed logic's own layout read the flow's outputs, which no rule here
# makes, so they have a target of their own
LAYOUTS   := $(filter-out cfd_channel cfd_logic,$(patsubst layout/%.tcl,%,$(wildcard layout/cfd_*.tcl)))

layout: $(patsubst %,$(BUILD)/layout/%.gds,$(LAYOUTS))

$(BUILD)/layout/cfd_ladder.gds $(BUILD)/layout/cfd_lumped.gds $(BUILD)/layout/cfd_divider.gds: layout/shaper_procs.tcl
$(BUILD)/layout/cfd_zcc_pre.gds $(BUILD)/layout/cfd_arm_pre.gds $(BUILD)/layout/cfd_trimdac.gds: layout/device_procs.tcl
$(BUILD)/layout/cfd_bias.gds: layout/device_procs.tcl layout/bias_procs.tcl
$(BUILD)/layout/cfd_delay.gds $(BUILD)/layout/cfd_latch.gds $(BUILD)/layout/cfd_testsw.gds: layout/device_procs.tcl layout/logic_procs.tcl
$(BUILD)/layout/cfd_gain.gds $(BUILD)/layout/cfd_d2s.gds $(BUILD)/layout/cfd_arm_gain.gds $(BUILD)/layout/cfd_arm_d2s.gds: layout/device_procs.tcl layout/stage_procs.tcl
$(BUILD)/layout/cfd_decap.gds: layout/device_procs.tcl layout/stage_procs.tcl
$(BUILD)/layout/cfd_core.gds: layout/core_procs.tcl $(patsubst %,$(BUILD)/layout/%.gds,cfd_bias cfd_ladder cfd_divider cfd_testsw cfd_zcc_pre cfd_trimdac cfd_gain cfd_d2s cfd_arm_pre cfd_arm_gain cfd_arm_d2s cfd_delay cfd_latch cfd_decap)

# Every script writes its LEF abstract beside the GDS
layout: $(patsubst %,$(BUILD)/layout/%.lef,$(LAYOUTS))

$(BUILD)/layout/%.lef: $(BUILD)/layout/%.gds
	@test -s $@

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(BUILD)/layout/$*.log 2>&1 || (tail -20 $(BUILD)/layout/$*.log; exit 1)
	@test -s $@ || (tail -20 $(BUILD)/layout/$*.log; exit 1)

# The channel benches simulate every drawn cell with transistors from Magic's extraction with its
# parallel fingers merged, which keeps every capacitor and runs several times faster. Each cell
# is extracted through its own configuration.

# Cells whose own configuration simulates the merged netlist through $netlist, which is cleared
# here so that signoff extracts the layout itself
NETLIST_CELLS := cfd_delay cfd_latch cfd_testsw cfd_gain cfd_d2s cfd_arm_gain cfd_arm_d2s
MERGED_CELLS := cfd_zcc_pre cfd_arm_pre cfd_trimdac cfd_decap cfd_bias $(NETLIST_CELLS)

layout: $(patsubst %,$(BUILD)/extracted/%.merged.spice,$(MERGED_CELLS))

$(BUILD)/extracted/%.merged.spice: $(BUILD)/layout/%.gds $(BUILD)/xschem/%.spice layout/merge_parallel.py
	signoff extract signoff/$*.toml $*
	python3 layout/merge_parallel.py $(BUILD)/extracted/$*.spice $@

$(patsubst %,$(BUILD)/extracted/%.merged.spice,$(NETLIST_CELLS)): $(BUILD)/extracted/%.merged.spice: $(BUILD)/layout/%.gds $(BUILD)/xschem/%.spice layout/merge_parallel.py
	signoff extract -D netlist= signoff/$*.toml $*
	python3 layout/merge_parallel.py $(BUILD)/extracted/$*.spice $@

# bench/sweep.control prints the arming pair's headroom from its devices XMA and XMB, so the
# merged pair takes those names back, and the rule fails if either is not found
$(BUILD)/extracted/cfd_arm_pre.merged.spice: $(BUILD)/layout/cfd_arm_pre.gds $(BUILD)/xschem/cfd_arm_pre.spice layout/merge_parallel.py
	signoff extract -D netlist= signoff/cfd_arm_pre.toml cfd_arm_pre
	python3 layout/merge_parallel.py $(BUILD)/extracted/cfd_arm_pre.spice $@
	sed -i -E 's/^XM[0-9]+ (dp IN tail tail|tail IN dp tail) /XMA \1 /; s/^XM[0-9]+ (dn VBL tail tail|tail VBL dn tail) /XMB \1 /' $@
	grep -q '^XMA dp IN tail tail \|^XMA tail IN dp tail ' $@
	grep -q '^XMB dn VBL tail tail \|^XMB tail VBL dn tail ' $@

# The merged devices keep the order of layout/cfd_bias.order, so that Magic's order of a redrawn
# cell does not draw every seed's mismatch again. bench/bias_line.sp reads the bandgap core's
# headroom from its merged devices, so they take names back from their nets, and the rule fails
# if any is not found.
$(BUILD)/extracted/cfd_bias.merged.spice: $(BUILD)/layout/cfd_bias.gds $(BUILD)/xschem/cfd_bias.spice layout/merge_parallel.py layout/cfd_bias.order
	signoff extract -D netlist= signoff/cfd_bias.toml cfd_bias
	python3 layout/merge_parallel.py $(BUILD)/extracted/cfd_bias.spice $@ --order layout/cfd_bias.order
	sed -i -E 's/^XM[0-9]+ (VDD pg da|da pg VDD) VDD (sky130_fd_pr__pfet_01v8_lvt) /XMPA \1 VDD \2 /; s/^XM[0-9]+ (VDD pg pg|pg pg VDD) VDD (sky130_fd_pr__pfet_01v8_lvt) /XMPB \1 VDD \2 /; s/^XM[0-9]+ (VDD pg VBN|VBN pg VDD) VDD (sky130_fd_pr__pfet_01v8_lvt) /XMPO \1 VDD \2 /; s/^XM[0-9]+ (ea da da|da da ea) VSS (sky130_fd_pr__nfet_01v8_lvt) /XMNA \1 VSS \2 /; s/^XM[0-9]+ (eb da pg|pg da eb) VSS (sky130_fd_pr__nfet_01v8_lvt) /XMNB \1 VSS \2 /' $@
	for name in XMPA XMPB XMPO XMNA XMNB; do test "$$(grep -c "^$$name " $@)" = 1 || { echo "$@: no single $$name"; exit 1; }; done

# The drawn core is simulated as its leaves' instances, each leaf from the netlist that it is
# simulated from above (the ladder and the divider from signoff's own extraction), with the
# capacitance that the macro's flat extraction holds beyond the leaves' own, pair of nets by pair
# of nets, and the coupling table of the switching nets. The flat extraction is kept, since it
# takes minutes.
CORE_FLAT   := $(BUILD)/extracted/cfd_core.spice
CORE_PLAIN  := $(BUILD)/extracted/cfd_ladder.spice $(BUILD)/extracted/cfd_divider.spice
CORE_MERGED := $(patsubst %,$(BUILD)/extracted/%.merged.spice,$(MERGED_CELLS))
CORE_PLACED := --layout $(BUILD)/layout/cfd_core.gds --abstracts $(patsubst %,$(BUILD)/layout/%.lef,$(MERGED_CELLS) cfd_ladder cfd_divider)

layout: $(CORE_MACRO) $(CORE_BLOCKS) $(EDGE_CHANNEL) $(NOISE_CHANNEL)

$(CORE_FLAT): $(BUILD)/layout/cfd_core.gds $(CORE_SCHEMATIC)
	signoff extract -D netlist= signoff/cfd_core.toml cfd_core

$(CORE_PLAIN): $(BUILD)/extracted/%.spice: $(BUILD)/layout/%.gds $(BUILD)/xschem/%.spice
	signoff extract signoff/$*.toml $*

$(CORE_MACRO): $(CORE_FLAT) $(CORE_LEAVES) $(CORE_MERGED) $(CORE_PLAIN) layout/core_netlist.py
	python3 layout/core_netlist.py coupling $(CORE_FLAT) --leaves $(CORE_LEAVES) --cells $(CORE_MERGED) $(CORE_PLAIN) $(CORE_PLACED) > $(BUILD)/extracted/cfd_core.coupling.md
	python3 layout/core_netlist.py macro $(CORE_FLAT) $(CORE_LEAVES) $(CORE_MERGED) $(CORE_PLAIN) $(CORE_PLACED) --output $@ > $(BUILD)/extracted/cfd_core.wires.md
	cat $(BUILD)/extracted/cfd_core.wires.md $(BUILD)/extracted/cfd_core.coupling.md

# each level of the core with its own wires, and the wires between the core's own nets
$(CORE_BLOCKS) &: $(CORE_MACRO) $(CORE_LEVELS) layout/core_netlist.py
	python3 layout/core_netlist.py blocks $(CORE_MACRO) spice/cfd_core.spice $(filter-out spice/cfd_core.spice,$(CORE_LEVELS)) --output $(BUILD)/core

# CHANNEL
# The core macro beside the routed logic, with its LEF and its LVS schematic. The flow's
# outputs come from `make flow` (the flow bench in CI), so make test builds the channel after
# the configuration that runs that bench.
.PHONY: floor

FLOW_RESULTS      := $(BUILD)/flow/results/sky130hd/cfd_trim/base
CHANNEL_SCHEMATIC := $(BUILD)/channel/cfd_channel.spice
LOGIC_SCHEMATIC   := $(BUILD)/logic/cfd_logic.spice
SC_HD_SPICE       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

floor: $(BUILD)/layout/cfd_channel.gds $(BUILD)/layout/cfd_channel.lef $(CHANNEL_SCHEMATIC) \
  $(BUILD)/layout/cfd_logic.gds $(BUILD)/layout/cfd_logic.lef $(LOGIC_SCHEMATIC)

$(BUILD)/layout/cfd_channel.gds: layout/device_procs.tcl layout/flow_def.tcl $(BUILD)/layout/cfd_core.gds $(BUILD)/layout/cfd_core.lef \
  $(FLOW_RESULTS)/6_final.gds $(FLOW_RESULTS)/6_final.def

# the routed logic alone, for its own configuration, with its pins on metal
$(BUILD)/layout/cfd_logic.gds: layout/device_procs.tcl layout/flow_def.tcl $(FLOW_RESULTS)/6_final.gds $(FLOW_RESULTS)/6_final.def

$(CHANNEL_SCHEMATIC): layout/channel_netlist.py $(CORE_SCHEMATIC) $(FLOW_RESULTS)/6_final.v spice/cfd_logic.spice spice/cfd_channel.spice
	@mkdir -p $(dir $@)
	python3 layout/channel_netlist.py $(CORE_SCHEMATIC) $(FLOW_RESULTS)/6_final.v $(SC_HD_SPICE) \
	  spice/cfd_logic.spice spice/cfd_channel.spice --output $@

$(LOGIC_SCHEMATIC): layout/logic_netlist.py layout/channel_netlist.py $(FLOW_RESULTS)/6_final.v spice/cfd_logic.spice
	@mkdir -p $(dir $@)
	python3 layout/logic_netlist.py $(FLOW_RESULTS)/6_final.v $(SC_HD_SPICE) spice/cfd_logic.spice --output $@

$(FLOW_RESULTS)/6_final.gds $(FLOW_RESULTS)/6_final.def $(FLOW_RESULTS)/6_final.v:
	@echo "$@ is missing: make flow writes it"; exit 1

# The channel is simulated as the core macro's netlist, the logic's kit cells as transistors with
# the junctions of their drawn devices, and what the channel's flat extraction holds beyond the
# core's own (signoff/cfd_channel.toml). The channel level alone, with the logic's supply through
# 0 V sources, serves the benches that take the core from signoff/cfd.toml.
CHANNEL_FLAT  := $(BUILD)/extracted/cfd_channel.spice
CHANNEL_MACRO := $(BUILD)/extracted/cfd_channel.merged.spice
CHANNEL_LEVEL := $(BUILD)/bench/cfd_channel_drawn.spice
CHANNEL_EDGE  := $(BUILD)/bench/cfd_channel_drawn_edge.spice

floor: $(CHANNEL_MACRO)

$(CHANNEL_FLAT): $(BUILD)/layout/cfd_channel.gds $(BUILD)/layout/cfd_channel.lef $(CHANNEL_SCHEMATIC)
	signoff extract -D netlist= signoff/cfd_channel.toml cfd_channel

$(CHANNEL_MACRO) $(CHANNEL_LEVEL) &: $(CHANNEL_FLAT) $(CHANNEL_SCHEMATIC) $(CORE_FLAT) $(CORE_MACRO) layout/channel_macro.py layout/core_netlist.py
	@mkdir -p $(dir $(CHANNEL_LEVEL))
	python3 layout/channel_macro.py $(CHANNEL_FLAT) $(CHANNEL_SCHEMATIC) $(CORE_FLAT) $(CORE_MACRO) \
	  --output $(CHANNEL_MACRO) --level $(CHANNEL_LEVEL) > $(BUILD)/extracted/cfd_channel.wires.md
	cat $(BUILD)/extracted/cfd_channel.wires.md

$(CHANNEL_EDGE): $(CHANNEL_LEVEL) $(CORE_MACRO) cfdmeas/armedge.py cfdmeas/corelevel.py
	python3 -m cfdmeas.armedge channel $(CHANNEL_LEVEL) $(CORE_MACRO) $@

# The channel bench of signoff/cfd_channel.toml at every corner, outside CI, and its record in
# doc/datasheet.md
.PHONY: channel-layout channel-clock

CHANNEL_LAYOUT := $(BUILD)/channel-layout

channel-layout: $(PIP_STAMP) all floor
	rm -rf $(CHANNEL_LAYOUT)
	-signoff sim signoff/cfd_channel.toml channel --corner tt,ss_cold,ff_hot -j $(JOBS) --out $(CHANNEL_LAYOUT)
	python3 -m cfdmeas.channelrecord layout $(CHANNEL_LAYOUT)/spec/channel doc/datasheet.md \
	  --run "\`make channel-layout\` on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice xschem layout bench cfdmeas flow rtl || echo ' with local changes')"

# CLK at 10 MHz through a sweep of 5 mV pulses on the channel's extraction at ff_hot, outside CI:
# the record, the same with the fine step at 17 ps so that every time point moves, the same with
# CLK's amplitude at zero, and the arming threshold at its high edge for the arming lead with
# leads 1 ns apart, JOBS runs at a time
CHANNEL_CLOCK := $(BUILD)/channel-clock

CLOCK_RUNS := "record clock" "moved clock clock_step=17e-12" "stopped clock clock_amplitude=0" "arm_edge clock_arm edge=1"

channel-clock: $(PIP_STAMP) all floor $(CHANNEL_EDGE)
	python3 -m cfdmeas.clock pulses $(BUILD)/bench/channel_clock_pulses.spice $(BUILD)/bench/channel_clock_windows.control
	python3 -m cfdmeas.clock pulses $(BUILD)/bench/channel_clock_arm_pulses.spice $(BUILD)/bench/channel_clock_arm_windows.control --lead-step 1
	rm -rf $(CHANNEL_CLOCK)
	@mkdir -p $(CHANNEL_CLOCK)
	printf '%s\n' $(CLOCK_RUNS) | xargs -P $(JOBS) -L 1 sh -c 'signoff sim bench/channel_drawn.toml $$1 \
	  --corner ff_hot $${2:+--at $$2} -j 1 --out $(CHANNEL_CLOCK)/$$0 > $(CHANNEL_CLOCK)/$$0.log 2>&1; true'
	python3 -m cfdmeas.channelrecord clock $(CHANNEL_CLOCK) doc/datasheet.md \
	  --run "\`make channel-clock\` on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice xschem layout bench cfdmeas flow rtl || echo ' with local changes')"

# the committed pictures of the layouts, remade by hand after a layout change
pictures: $(patsubst %,doc/layout/%.png,$(LAYOUTS))

doc/layout/%.png: $(BUILD)/layout/%.gds layout/plot.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/plot.py $< $@ $(LYP)

# PYTHON PACKAGE
# The project's package and its test dependencies, installed again when pyproject.toml changes
PIP_STAMP := $(BUILD)/pip-install.stamp

$(PIP_STAMP): pyproject.toml
	@mkdir -p $(dir $@)
	python3 -m pip install --no-cache-dir -q -e '.[test]'
	touch $@

# TESTS
CONFIGS := $(filter-out %.limits.toml signoff/cfd_channel.toml signoff/cfd_logic.toml,$(wildcard signoff/*.toml))

# every configuration runs whole; the pending list is printed before the verdict counts
test: $(PIP_STAMP) all
	python3 -m pytest -q -rx tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	if $(MAKE) floor; then \
	  signoff run signoff/cfd_logic.toml || status=1; \
	  signoff run signoff/cfd_channel.toml || status=1; \
	else status=1; fi; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# channel at the typical corner, with the edge delay at each amplitude step
walk: $(PIP_STAMP) all
	signoff sim signoff/cfd.toml channel --corner tt
	python3 -m cfdmeas.walkcurve build/signoff/cfd.sim.channel/spec/channel/tt/post.log

# The array bench over a dense scan of the neighbours' offset at each corner, outside CI
ARRAY_SCAN_OFFSETS ?= -25,-20,-18,-16,-12,-10,-8,-6,-5,-4,-3,-2,-1,0,0.5,1,1.5,2,2.5,3,3.5,4,5,6,8
.PHONY: array-scan
array-scan: $(PIP_STAMP) all
	@mkdir -p $(BUILD)/bench
	python3 -m cfdmeas.array pulses $(BUILD)/bench/array_scan_pulses.spice --offsets=$(ARRAY_SCAN_OFFSETS)
	signoff sim bench/array_scan.toml array_scan --corner tt,ss_cold,ff_hot -j $(JOBS) --out $(BUILD)/array_scan

clean:
	rm -rf $(BUILD)
