# ============================================================================
# Makefile                  bunip build, tests and sign-off
# ============================================================================

PDK_ROOT  ?= /opt/pdk
PYTHON    ?= python3
PYTHON_EXE ?= $(PYTHON)
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL      := build/ctrl
GDS       := build/gds

.PHONY: all ctrl gds layout-png test signoff check channel logic flow clean

all: ctrl

# synthesised logic as kit-cell SPICE, and the controller for d_cosim
ctrl: $(CTRL)/bunip_ctrl.spice $(CTRL)/bunip_ctrl_gates.spice $(CTRL)/bunip_ctrl_cosim.so

$(CTRL)/typical.lib: $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p $(CTRL)
	cp $< $@

$(CTRL)/bunip_ctrl.json: rtl/bunip_ctrl.sv syn/bunip_ctrl.ys $(CTRL)/typical.lib
	TMPDIR=/tmp yosys -q -l $(CTRL)/yosys.log syn/bunip_ctrl.ys

$(CTRL)/bunip_ctrl.spice: $(CTRL)/bunip_ctrl.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice $@ \
	    --top bunip_ctrl --ports "clk rst_n det fault ref_ok out_on VDD VSS"

# the same gates under another name, for benches whose own bunip_ctrl wraps them
$(CTRL)/bunip_ctrl_gates.spice: $(CTRL)/bunip_ctrl.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice $@ \
	    --top bunip_ctrl --name bunip_ctrl_gates --ports "clk rst_n det fault ref_ok out_on VDD VSS"

# ngspice's vlnggen names the library after the first .v file and refuses
# to run where an inputs.h lies, so it runs in a folder of its own.
$(CTRL)/bunip_ctrl_cosim.so: sim/bunip_ctrl_cosim.v rtl/bunip_ctrl.sv
	rm -rf $(CTRL)/cosim && mkdir -p $(CTRL)/cosim
	cd $(CTRL)/cosim && ngspice vlnggen -- --top-module bunip_ctrl_cosim \
	    $(CURDIR)/sim/bunip_ctrl_cosim.v $(CURDIR)/rtl/bunip_ctrl.sv > vlnggen.log 2>&1
	test -f $(CTRL)/cosim/bunip_ctrl_cosim.so
	cp $(CTRL)/cosim/bunip_ctrl_cosim.so $@

# drawn rectifier, one GDS a cell; the parent's GDS holds the leaves too
RECT_CELLS := bunip_rect bunip_rect_core bunip_rect_famp bunip_rect_iamp bunip_rect_cmp \
              bunip_rect_res

gds: $(RECT_CELLS:%=$(GDS)/%.gds)

$(RECT_CELLS:%=$(GDS)/%.gds) &: layout/bunip_rect.py
	$(PYTHON_EXE) layout/bunip_rect.py $(GDS)

layout-png: $(RECT_CELLS:%=doc/%.png)

doc/%.png: $(GDS)/%.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@

# the project's own tests
test: ctrl gds
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# every check of every configuration, one after another
signoff: ctrl gds
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; \
	done

# the tests and every configuration side by side, the cores split between
# them (CHECK_JOBS_BUNIP, CHECK_JOBS_SAFE), logs in build/check
check: ctrl gds
	PYTHON=$(PYTHON) scripts/check.sh

# whole channel at typical, switching sequence
channel: ctrl gds
	signoff sim signoff/bunip.toml channel --corner tt -j 1

# logic bench and reset test in Icarus, stock flow of the controller
logic:
	$(PYTHON) scripts/logic.py --work build/logic

flow:
	$(PYTHON) scripts/flow.py --work build/flow

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------

.PHONY: crossings crossing-runs mismatch model-records

RECORD_JOBS   ?= 1
CROSSINGS_OUT ?= build/crossings
MISMATCH_OUT  ?= build/mismatch
MODEL_OUT     ?= build/model
MISMATCH_TT   := signoff sim signoff/bunip.toml trip --corner tt --samples 100
MISMATCH_SS   := signoff sim signoff/bunip.toml trip --corner ss_cold --samples 30

# trip sigma, 100 samples at tt and 30 at ss_cold
# A failed sample must still reach the record, so signoff's exit status is
# left to the script, which fails on a run that gave no figure.
mismatch:
	mkdir -p $(MISMATCH_OUT)
	-$(MISMATCH_TT) -j $(RECORD_JOBS) --out $(MISMATCH_OUT)/tt > $(MISMATCH_OUT)/tt.txt 2>&1
	-$(MISMATCH_SS) -j $(RECORD_JOBS) --out $(MISMATCH_OUT)/ss_cold > $(MISMATCH_OUT)/ss_cold.txt 2>&1
	$(PYTHON) scripts/mismatch.py doc/mismatch.rst \
	    --run $(MISMATCH_OUT)/tt "$(MISMATCH_TT)" \
	    --run $(MISMATCH_OUT)/ss_cold "$(MISMATCH_SS)"

# each block's shortest bench at the crossing corners, one folder a run
CROSSING_CORNERS := ss_cold_rclow ff_hot_lv_rclow ff_hot_lv_rchigh ss_hot_lv_rchigh
# The reference monitor's crossings are corners of signoff/bunip_refmon.toml,
# which CI runs.
CROSSING_BENCHES := osc rect trip out stab clk damped_step guard clkmon control
CROSSING_LOGS    := $(foreach corner,$(CROSSING_CORNERS),\
                        $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS_OUT)/$(corner)/$(bench).txt))
CROSSING_AT_rect  := --at amp_pk=100m
CROSSING_AT_out   := --at vout=0.5
CROSSING_AT_guard := --at iref=10u

# the fail-safe benches come from their own configuration
CROSSING_SAFE := damped_step guard clkmon control
crossing_config = signoff/crossings/$(if $(filter $(1),$(CROSSING_SAFE)),bunip_safe,bunip).toml

crossings: ctrl
	rm -rf $(CROSSINGS_OUT)
	$(MAKE) --no-print-directory -j $(RECORD_JOBS) crossing-runs
	$(PYTHON) scripts/crossings.py doc/crossings.rst $(CROSSING_LOGS)

crossing-runs: $(CROSSING_LOGS)

# Each log starts with its command and ends with signoff's exit status, so
# that a failed or unfinished run is recorded rather than stopping make.
CROSSING_SIM = $(strip signoff sim $(call crossing_config,$(*F)) $(*F) --corner $(*D) \
                   --schematic --samples 0 $(CROSSING_AT_$(*F)) -j 1)

$(CROSSINGS_OUT)/%.txt:
	mkdir -p $(@D)
	echo "$(CROSSING_SIM)" > $@
	$(CROSSING_SIM) --out $(CROSSINGS_OUT)/$* >> $@ 2>&1; echo "exit status $$?" >> $@

# model records on the parameters of one model bench run at tt
# A folder that already holds a run is used again rather than rerun.
MODEL_TT := signoff sim signoff/bunip.toml model --corner tt -j 1

model-records: $(MODEL_OUT)/tt.txt
	$(PYTHON) scripts/model_records.py doc/model_records.rst $(MODEL_OUT)/tt/spec/model/tt "$(MODEL_TT)"

$(MODEL_OUT)/tt.txt:
	mkdir -p $(MODEL_OUT)
	$(MODEL_TT) --out $(MODEL_OUT)/tt > $@.part 2>&1
	mv $@.part $@

# ----------------------------------------------------------------------------
# Smallest case of ngspice's step control on the self-timed clock
# ----------------------------------------------------------------------------

.PHONY: clock-steps

CASES := build/cases

# The decks are plain ngspice, so the kit's models and cell SPICE come from
# a header written here.
clock-steps: ctrl
	mkdir -p $(CASES)
	rm -f $(CASES)/clock_steps_*.txt
	printf '.lib %s tt\n.include %s\n' $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice \
	    $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice > $(CASES)/kit.spice
	ngspice -b tests/cases/clock_steps_direct.sp > $(CASES)/clock_steps_direct.log 2>&1
	ngspice -b tests/cases/clock_steps_bridge.sp > $(CASES)/clock_steps_bridge.log 2>&1
	$(PYTHON) scripts/clock_steps.py $(CASES)/clock_steps_direct.txt $(CASES)/clock_steps_bridge.txt

# ----------------------------------------------------------------------------
# Datasheet plots outside CI
# ----------------------------------------------------------------------------

.PHONY: plots plot-runs

PLOTS_OUT  ?= build/plots
PLOT_VENV  := build/plot-venv
PLOT_RUNS  := channel_wave/tt rect_sweep/tt rect_sweep/ss_cold rect_sweep/ff_hot \
              trip_temp/tt_1v62 trip_temp/tt trip_temp/tt_1v98 \
              out_sweep/tt out_sweep/ss_cold out_sweep/ff_hot
PLOT_LOGS  := $(PLOT_RUNS:%=$(PLOTS_OUT)/%.txt)

plots: ctrl gds $(PLOT_VENV)/bin/python
	rm -rf $(PLOTS_OUT)
	$(MAKE) --no-print-directory -j $(RECORD_JOBS) plot-runs
	$(PLOT_VENV)/bin/python scripts/plots.py $(PLOTS_OUT) doc

plot-runs: $(PLOT_LOGS)

$(PLOTS_OUT)/%.txt:
	mkdir -p $(@D)
	signoff sim signoff/plots/bunip.toml $(*D) --corner $(*F) -j 1 --out $(PLOTS_OUT)/$* > $@ 2>&1

$(PLOT_VENV)/bin/python:
	$(PYTHON) -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet matplotlib numpy

# ----------------------------------------------------------------------------
# Datasheet table from the last sign-off run in build/signoff
# ----------------------------------------------------------------------------

.PHONY: characteristics

RUN_LABEL ?= the last make check in this folder

characteristics:
	$(PYTHON) scripts/characteristics.py doc/characteristics.rst --label "$(RUN_LABEL)" \
	    --run signoff/bunip.toml build/signoff/bunip/spec/values.csv \
	    --run signoff/bunip_safe.toml build/signoff/bunip_safe/spec/values.csv \
	    --run signoff/bunip_refmon.toml build/signoff/bunip_refmon/spec/values.csv \
	    --run signoff/bunip_rect.toml build/signoff/bunip_rect/spec/values.csv
