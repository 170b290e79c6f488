# IQ upconverter
PYTHON ?= python3
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all rtl test signoff check typical clean

all: rtl

rtl: build/rtl/wake_sequencer.vvp

build/rtl/wake_sequencer.vvp: rtl/wake_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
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
