# lightpulse-cfd build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build

CELLS := cfd_ladder cfd_divider cfd_testsw cfd_zcc_pre cfd_gain cfd_d2s \
         cfd_delay cfd_arm_pre cfd_latch cfd_trimdac cfd_bias

NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))

.PHONY: all netlists clean

all: netlists

# NETLISTS
netlists: $(NETLISTS)

# xschem needs its own folder under HOME, or parallel runs can exit with no netlist
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(dir $@) $<
	@test -s $@

clean:
	rm -rf $(BUILD)
