# ============================================================================
# Makefile    netlists, co-simulation library and tests of Tislope
# ============================================================================

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

BUILD    := build
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS    := tislope_tgate tislope_azswitch tislope_rarray tislope_opamp tislope_comparator tislope_bias
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
CORE     := tislope_opamp tislope_tgate tislope_azswitch
CORE_CONFIG      := signoff/tislope_integrator.toml
CONVERTER_CONFIG := signoff/tislope.toml

# Every target but clean needs the kit, so say so before any tool fails on a
# path that starts with /sky130A.
ifneq ($(MAKECMDGOALS),clean)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: export PDK_ROOT=/opt/pdk, the folder that holds sky130A)
endif
ifeq ($(wildcard $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc),)
$(error no sky130A under PDK_ROOT=$(PDK_ROOT): point PDK_ROOT at the folder that holds sky130A)
endif
endif

.PHONY: all setup netlist layout picture cosim model test unit signoff clean record-12bit plots

all: setup netlist layout cosim model

# ----------------------------------------------------------------------------
# Python packages the measurement scripts and their tests import
# ----------------------------------------------------------------------------

setup: $(BUILD)/setup.stamp

$(BUILD)/setup.stamp: requirements.txt
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------

netlist: $(NETLISTS) $(BUILD)/netlist/tislope_integrator.spice

# xschem wants a writable HOME with a .xschem folder, and CI runs with an
# empty HOME, so every call gets a private one under build/.
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/netlist $(BUILD)/xschem_home/.xschem
	HOME=$(CURDIR)/$(BUILD)/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(BUILD)/netlist --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

# The integrator is one drawn block, so its schematic netlist carries the
# leaf cells under it.
$(BUILD)/netlist/tislope_integrator.spice: spice/tislope_integrator.sp $(CORE:%=$(BUILD)/netlist/%.spice)
	cat $^ > $@

# ----------------------------------------------------------------------------
# Integrator core layout
# ----------------------------------------------------------------------------

layout: $(BUILD)/layout/tislope_integrator.mag $(BUILD)/layout/tislope_integrator.pex.spice

# Magic goes on after a Tcl error, so the old layout is removed first and the
# log is searched for one.
$(BUILD)/layout/tislope_integrator.mag: layout/tislope_integrator.tcl
	rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(BUILD)/layout.log 2>&1
	@! grep -n 'Error\|error while' $(BUILD)/layout.log
	@test -f $@

# The project's own extraction is the netlist that every testbench simulates
# (signoff matches it to the schematic): Magic's, a transistor a finger, with
# each device's fingers then merged into one instance.
$(BUILD)/layout/tislope_integrator.ext.spice: layout/tislope_integrator_extract.tcl $(BUILD)/layout/tislope_integrator.mag
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(BUILD)/extract.log 2>&1
	@! grep -n 'Error\|error while' $(BUILD)/extract.log
	@grep -q '^.subckt tislope_integrator_flat ' $@ || { echo "no subckt tislope_integrator_flat in $@"; exit 1; }

$(BUILD)/layout/tislope_integrator.pex.spice: scripts/merge_fingers.py $(BUILD)/layout/tislope_integrator.ext.spice
	$(PYTHON) $^ $@ tislope_integrator

picture: doc/tislope_integrator.png

doc/tislope_integrator.png: layout/tislope_integrator_png.py $(BUILD)/layout/tislope_integrator.mag
	$(PYTHON_EXE) $< $(BUILD)/layout/tislope_integrator.gds $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic-test

# Only SIGNOFF PASS is a sign-off; OPEN means that every failure is on the
# pending list, which is printed after the run. The drawn core's
# configuration takes a minute of one or two cores, so it runs beside the
# converter's, and its log is printed once both have ended.
signoff: all
	@mkdir -p $(BUILD); \
	signoff run $(CORE_CONFIG) > $(BUILD)/signoff_core.log 2>&1 & core=$$!; \
	status=0; signoff run $(CONVERTER_CONFIG) || status=1; \
	wait $$core || status=1; \
	echo; cat $(BUILD)/signoff_core.log; exit $$status

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Control logic: d_cosim library and tests
# ----------------------------------------------------------------------------

LOGIC_SOURCES := logic/tislope_cosim.sv logic/tislope_ctrl.sv
COSIM_WORK    := $(BUILD)/cosim/work
COSIM_PORTS   := in_vec,3,0) out_vec,19,0) status_vec,18,0) debug_vec,19,0)

.PHONY: logic-test

cosim: $(BUILD)/cosim/tislope_cosim.so

# vlnggen writes ".so" for a .sv top and leaves headers that break a second
# run in the same folder, so each build starts from an empty one. The port
# check guards the node order of the d_cosim instance in tislope_logic.sp.
$(BUILD)/cosim/tislope_cosim.so: $(LOGIC_SOURCES)
	rm -rf $(COSIM_WORK) && mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && ngspice vlnggen $(LOGIC_SOURCES:%=$(CURDIR)/%)
	@test -f $(COSIM_WORK)/.so || { echo "vlnggen wrote no library"; exit 1; }
	@ports=$$(cat $(COSIM_WORK)/_obj_dir/inputs.h $(COSIM_WORK)/_obj_dir/outputs.h \
	    $(COSIM_WORK)/_obj_dir/inouts.h | sed -n 's/^VL_DATA([0-9]*,//p' | tr '\n' ' '); \
	    test "$$ports" = "$(COSIM_PORTS) " || { echo "d_cosim ports $$ports"; exit 1; }
	mv $(COSIM_WORK)/.so $@

logic-test:
	bash tests/logic/run_tests.sh $(CURDIR)/$(BUILD)/logic_test

# ----------------------------------------------------------------------------
# Real-number model of the converter, in Verilator
# ----------------------------------------------------------------------------

MODEL_BLOCKS  := logic/tislope_ctrl.sv model/tislope_analog_model.sv model/tislope_model.sv
MODEL_FLAGS   := --binary --timing -O2 -Wno-fatal -Wno-lint -Wno-style -Wno-TIMESCALEMOD

model: $(BUILD)/model/tislope_model_sim $(BUILD)/model/tislope_logic_bench

# One executable a testbench. tislope_ctrl carries no timescale of its own, so
# the model's 1 ns is taken for it.
$(BUILD)/model/%: $(MODEL_BLOCKS) model/%_tb.sv
	rm -rf $(BUILD)/model/$*.work && mkdir -p $(BUILD)/model/$*.work
	verilator $(MODEL_FLAGS) --top-module $*_tb -Mdir $(BUILD)/model/$*.work -o $* \
	    $(MODEL_BLOCKS) model/$*_tb.sv > $(BUILD)/model/$*.log 2>&1 || { cat $(BUILD)/model/$*.log; exit 1; }
	mv $(BUILD)/model/$*.work/$* $@

# ----------------------------------------------------------------------------
# 12-bit record on transistors, outside CI
# ----------------------------------------------------------------------------

RECORD_CORNER ?= tt
RECORD_LEVELS := code_m1997 code_p3 code_p1997
RECORD_RUNS   := $(RECORD_LEVELS:%=record-12bit-%)

.PHONY: $(RECORD_RUNS)

# Each level is one ngspice run of about four and a half hours (estimated from
# the two hours of a 195 us record), so run them with make -j3.
# A run only records its status; the table fails for a failed run or a code
# that cannot be read.
record-12bit: $(RECORD_RUNS)
	$(PYTHON) scripts/record_12bit.py --corner $(RECORD_CORNER) table

$(RECORD_RUNS): record-12bit-%: all
	$(PYTHON) scripts/record_12bit.py --corner $(RECORD_CORNER) run $*

# ----------------------------------------------------------------------------
# Datasheet plots, outside CI
# ----------------------------------------------------------------------------

PLOT_WAVES  ?= $(BUILD)/signoff/tislope/spec/convert/tt/waves.txt
PLOT_SWEEP  ?= $(BUILD)/signoff/tislope/spec/model/tt/model_sweep_0mv.txt
PLOT_VDDD   ?= 1.8
PLOT_TITLE  ?= vint, one 6-bit conversion, extracted core, tt
PLOT_CORNER ?= tt

# The waveforms are those of the convert testbench at the corner whose
# logic supply is PLOT_VDDD, and the sweep is the model's 12-bit table.
plots: setup
	$(PYTHON) scripts/datasheet_plots.py --out doc time
	$(PYTHON) scripts/datasheet_plots.py --out doc waves $(PLOT_WAVES) --vddd $(PLOT_VDDD) \
	    --title "$(PLOT_TITLE)"
	$(PYTHON) scripts/datasheet_plots.py --out doc sweep $(PLOT_SWEEP) --corner $(PLOT_CORNER)
