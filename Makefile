# ----------------------------------------------------------------------------
# Makefile  --  netlists, logic build, tests and the lock run
# ----------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

BUILD      := build
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/$(BUILD)/home

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS   := $(patsubst cells/%.sch,$(BUILD)/cells/%.spice,$(SCHEMATICS))
RTL        := rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv

.PHONY: all netlist rtl test lock check loop-accuracy crossings clean

all: netlist rtl

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------
# xschem writes its undo files under HOME, so each run gets a private HOME.
netlist: $(NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/$(@D) -N $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; cat $@.log; exit 1; }

# ----------------------------------------------------------------------------
# Calibration logic for d_cosim
# ----------------------------------------------------------------------------
rtl: $(BUILD)/rtl/cal_ctrl.vvp

$(BUILD)/rtl/cal_ctrl.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s cal_ctrl_cosim -o $@ $(RTL)

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------
test:
	tclsh tests/all.tcl

lock: all
	signoff sim signoff/pll.toml loop_tran --corner tt

check: all test
	signoff run signoff/pll.toml

# ----------------------------------------------------------------------------
# Longer runs outside CI
# ----------------------------------------------------------------------------
# loop_tran at typical as CI runs it, then again with gear, reltol 1e-4 and a
# 10 ps step limit; the table goes to build/loop_accuracy.txt.
loop-accuracy: lock
	tclsh benches/loop_accuracy.tcl | tee $(BUILD)/loop_accuracy.txt

# every bench but loop_tran at the corner crossings; table in build/crossings.txt
crossings: all
	tclsh benches/crossings.tcl | tee $(BUILD)/crossings.txt

clean:
	rm -rf $(BUILD)
