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

all: install cells pout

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

test: unit cells rules signoff pending

unit:
	$(PYTHON) -m pytest -q

rules: cells
	$(PYTHON) -m rules.check --rings $(RINGED:%=build/gds/%.gds) --dummies $(MIRRORS:%=build/gds/%.gds)

signoff: cells
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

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
