# ============================================================================
# Makefile                  bunip build, tests and sign-off
# ============================================================================

PDK_ROOT  ?= /opt/pdk
PYTHON    ?= python3
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL      := build/ctrl

.PHONY: all ctrl test signoff check channel clean

all: ctrl

# synthesised logic as kit-cell SPICE, and the controller for d_cosim
ctrl: $(CTRL)/bunip_ctrl.spice $(CTRL)/bunip_ctrl_cosim.so

$(CTRL)/typical.lib: $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p $(CTRL)
	cp $< $@

$(CTRL)/bunip_ctrl.json: rtl/bunip_ctrl.sv syn/bunip_ctrl.ys $(CTRL)/typical.lib
	TMPDIR=/tmp yosys -q -l $(CTRL)/yosys.log syn/bunip_ctrl.ys

$(CTRL)/bunip_ctrl.spice: $(CTRL)/bunip_ctrl.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice $@ \
	    --top bunip_ctrl --ports "clk rst_n det out_on VDD VSS"

# ngspice's vlnggen names the library after the first .v file and refuses
# to run where an inputs.h lies, so it runs in a folder of its own.
$(CTRL)/bunip_ctrl_cosim.so: sim/bunip_ctrl_cosim.v rtl/bunip_ctrl.sv
	rm -rf $(CTRL)/cosim && mkdir -p $(CTRL)/cosim
	cd $(CTRL)/cosim && ngspice vlnggen -- --top-module bunip_ctrl_cosim \
	    $(CURDIR)/sim/bunip_ctrl_cosim.v $(CURDIR)/rtl/bunip_ctrl.sv > vlnggen.log 2>&1
	test -f $(CTRL)/cosim/bunip_ctrl_cosim.so
	cp $(CTRL)/cosim/bunip_ctrl_cosim.so $@

# the project's own tests
test: ctrl
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# every check of every configuration
signoff: ctrl
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; \
	done

check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	    echo "---- signoff/pending"; cat signoff/pending; exit $$status

# whole channel at typical, switching sequence
channel: ctrl
	signoff sim signoff/bunip.toml channel --corner tt

clean:
	rm -rf build
