PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := dco_core dco_buf tdc_line edge_aligner edge_enabler saff_bank vpa_div8 ref_buf post_div
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))
RTL := $(wildcard rtl/*.sv)

.PHONY: all deps netlist lint test loop cases crossings fcw-sweep synth signoff clean

all: netlist lint

deps: build/deps.stamp

build/deps.stamp:
	@mkdir -p build $(HOME)/.xschem
	$(PYTHON) -m pip install -q numpy pytest cocotb==1.9.2
	@touch $@

netlist: $(NETLISTS)

# parallel xschem runs need their own undo store and an existing ~/.xschem
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $< >build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/cells/$*.log; exit 1; }

LOGIC := $(filter-out rtl/adpll_cosim.sv,$(RTL))

# verilator lint, then yosys elaboration with no latch anywhere
lint:
	verilator --lint-only -Wall -Wno-DECLFILENAME --top-module adpll_ctrl $(LOGIC)
	yosys -q -p "read_slang $(LOGIC) --top adpll_ctrl; proc; check -assert; \
	  select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$sr"

test: deps netlist
	$(PYTHON) -m pytest -q tests

loop: deps netlist
	signoff sim signoff/adpll.toml loop --corner tt

# corner tables of the model; every signoff run empties its bench folder, so each csv is copied
# out before the next run
CORNERS := tt ss_1v14_125c ff_1v26_m40c
CASE_RUNS := build/cases

cases: deps netlist
	@mkdir -p $(CASE_RUNS)
	@set -e; for corner in $(CORNERS); do \
	  for bench in model tdc; do \
	    echo "signoff sim $$bench --corner $$corner"; \
	    signoff sim signoff/adpll.toml $$bench --corner $$corner >$(CASE_RUNS)/$${bench}_$$corner.log 2>&1 \
	      || echo "signoff sim $$bench --corner $$corner exited non-zero, see $(CASE_RUNS)/$${bench}_$$corner.log"; \
	    case $$bench in model) table=dco_points;; tdc) table=tdc_codes;; esac; \
	    found=$$(find build/signoff/adpll.sim.$$bench -name $$table.csv); \
	    test "$$(echo "$$found" | grep -c .)" = 1 || { echo "no single $$table.csv from the $$bench bench at $$corner"; exit 1; }; \
	    cp "$$found" $(CASE_RUNS)/$${table}_$$corner.csv; \
	  done; \
	  $(PYTHON) model/make_cases.py --corner $$corner --dco $(CASE_RUNS)/dco_points_$$corner.csv \
	    --tdc $(CASE_RUNS)/tdc_codes_$$corner.csv --tdc-log $(CASE_RUNS)/tdc_$$corner.log; \
	done

.PHONY: plots
# every plot from one signoff run, named in its titles
PLOT_RUN ?= build/signoff/adpll/spec
plots: build/plots.stamp
	@test -n "$(LABEL)" || { echo "usage: make plots LABEL='CI pass of revision 1a2b3c4' [PLOT_RUN=$(PLOT_RUN)]"; exit 1; }
	$(PYTHON) doc/plots.py $(PLOT_RUN) "$(LABEL)"

build/plots.stamp:
	@mkdir -p build
	$(PYTHON) -m pip install -q matplotlib
	@touch $@

# cold start of the model at every FCW code, at each corner on the committed tables; writes doc/fcw_sweep.md
FCW_SWEEP_WORKERS ?= 3
FCW_SWEEP_CORNERS ?= $(CORNERS)
FCW_SWEEP_OUT ?= doc/fcw_sweep.md

fcw-sweep: deps
	$(PYTHON) benches/fcw_sweep.py --workers $(FCW_SWEEP_WORKERS) --corners $(FCW_SWEEP_CORNERS) --out $(FCW_SWEEP_OUT)

# the logic through Yosys on the kit's cells and OpenSTA at the slow and fast corners, outside CI;
# writes flow/synth_results.md
synth:
	$(PYTHON) flow/synth.py --out flow/synth_results.md

# each block's shortest bench at the crossings, once, outside CI; writes doc/crossings.md
crossings: deps netlist
	$(PYTHON) crossings/run.py

signoff: deps netlist
	signoff run signoff/dco_core.toml
	signoff run signoff/adpll.toml

clean:
	rm -rf build
