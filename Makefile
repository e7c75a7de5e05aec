# ------------------------------------------------------------------------------
# Makefile
# Build, test and sign off the burst driver
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/burst_driver.toml
CELLS   := stack_n stack_p ring_n ring_p bias_mirror decap_bias decap_vddl decap_vdd \
           coupling_cap gate_bias_resistor reference_resistor burst_driver
RINGED  := stack_n stack_p bias_mirror
MIRRORS := bias_mirror

.PHONY: all install cells pout test unit rules signoff pending clean

all: install cells pout cosim

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

cells:
	$(PYTHON) driver/cells.py $(CELLS)

# The pout bench at the typical corner, on the schematic
pout: cells
	$(SIGNOFF) sim $(CONFIG) pout --corner tt --schematic --samples 0

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: tools unit cells rules rtl synth cosim signoff pending

unit:
	$(PYTHON) -m pytest -q

rules: cells
	$(PYTHON) -m rules.check --rings $(RINGED:%=build/gds/%.gds) --dummies $(MIRRORS:%=build/gds/%.gds)

signoff: cells cosim
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Burst sequencer
# ------------------------------------------------------------------------------

SEQUENCER    := rtl/burst_sequencer.v
SEQUENCER_TB := tests/rtl/burst_sequencer_tb.v
RTL_TOOLS    := iverilog vvp verilator yosys ngspice g++

.PHONY: tools rtl synth cosim

tools:
	@missing=""; \
	for tool in $(RTL_TOOLS); do \
	    command -v $$tool >/dev/null 2>&1 || missing="$$missing $$tool"; \
	done; \
	if [ -n "$$missing" ]; then \
	    echo "missing tools:$$missing" >&2; \
	    exit 1; \
	fi

# vvp exits 0 on an early $finish, so only the testbench's last line is a pass
rtl: tools
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/burst_sequencer_tb.vvp $(SEQUENCER_TB) $(SEQUENCER)
	vvp -n build/rtl/burst_sequencer_tb.vvp > build/rtl/burst_sequencer_tb.log 2>&1 \
	    || { cat build/rtl/burst_sequencer_tb.log; exit 1; }
	@tail -n 1 build/rtl/burst_sequencer_tb.log \
	    | grep -x 'burst_sequencer_tb: [0-9]* checks passed' \
	    || { cat build/rtl/burst_sequencer_tb.log; echo "rtl: the testbench printed no pass line" >&2; exit 1; }

synth: tools
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log \
	    -p 'read_verilog $(SEQUENCER)' \
	    -p 'synth -top burst_sequencer' \
	    -p 'check -assert' \
	    -p 'select -assert-none t:$$_DLATCH*' \
	    -p 'tee -o build/rtl/synth_stat.txt stat'

cosim: build/cosim/burst_sequencer.so

# vlnggen stops on an inputs.h in its folder, and ngspice exits 0 when the
# build fails, so the folder starts empty and the library itself is checked
build/cosim/burst_sequencer.so: $(SEQUENCER) | tools
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(abspath $(SEQUENCER)) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "cosim: vlnggen made no $@" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Sizing study, outside CI
# ------------------------------------------------------------------------------
# Rewrites driver/sizing_results.toml, benches/load_network.sp and the figures in
# doc/sizing. About 26 minutes on 8 cores.

.PHONY: sizing
sizing:
	$(PYTHON) -m pip install --quiet -e '.[sizing]'
	$(PYTHON) driver/sizing.py

# ------------------------------------------------------------------------------
# Simulation cost, outside CI
# ------------------------------------------------------------------------------

.PHONY: speed
speed: cells
	$(SIGNOFF) extract $(CONFIG) stack_n stack_p
	$(PYTHON) benches/speed.py

# ------------------------------------------------------------------------------
# Pout with extracted stacks, outside CI
# ------------------------------------------------------------------------------
# Four simulations at once, about 9 minutes.

.PHONY: pout-stacks
pout-stacks: cells
	$(SIGNOFF) extract $(CONFIG) stack_n stack_p
	$(PYTHON) benches/pout_stacks.py

# ------------------------------------------------------------------------------
# Mismatch runs, outside CI
# ------------------------------------------------------------------------------
# The pout bench over MC_SAMPLES mismatch samples at tt and MC_CORNER_SAMPLES at
# ff_cold and ff_hot, MC_JOBS simulations at once, summarised from build/mc.
# One run took 35 s at tt and 40 to 50 s at ff_cold and ff_hot on one core, so
# the whole set takes about half an hour on 8 free cores.

MC_SAMPLES        ?= 300
MC_CORNER_SAMPLES ?= 40
MC_JOBS           ?= $(shell nproc)

.PHONY: mc
mc: cells
	$(PYTHON) benches/mc.py --jobs $(MC_JOBS) tt=$(MC_SAMPLES) ff_cold=$(MC_CORNER_SAMPLES) ff_hot=$(MC_CORNER_SAMPLES)

# ------------------------------------------------------------------------------
# Outphasing sweep plot, outside CI
# ------------------------------------------------------------------------------
# Runs the sweep bench at tt and draws doc/driver/sweep.png, named after the
# commit, the signoff version and the date.

.PHONY: sweep-plot
sweep-plot: cells
	$(PYTHON) -m pip install --quiet -e '.[sizing]'
	rm -rf build/sweep_plot
	$(SIGNOFF) sim $(CONFIG) sweep --corner tt --schematic --samples 0 -j 1 --out build/sweep_plot
	$(PYTHON) benches/sweep_plot.py build/sweep_plot/spec/sweep/tt/command.log \
	    --run "commit $$(git rev-parse --short HEAD), $$($(SIGNOFF) --version), $$(date +%F)"
