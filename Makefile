# IQ upconverter
PYTHON ?= python3
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all rtl layout layout-picture test signoff check typical clean

all: rtl layout

rtl: build/rtl/wake_sequencer.vvp

build/rtl/wake_sequencer.vvp: rtl/wake_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the drawn core, always redrawn from its script and the schematic's sizes
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/tx_core.py

layout:
	$(KLAYOUT)

layout-picture:
	$(KLAYOUT) -rd png=doc/tx_core_layout.png

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test signoff

# the whole chain with its sequencer, one corner
typical: rtl
	signoff sim signoff/upconverter.toml transmit --corner $(CORNER)

clean:
	rm -rf build

# block benches and the chain's gain and compression at the crossings, run once, outside CI
.PHONY: crossings
crossings:
	$(PYTHON) bench/crossings.py
