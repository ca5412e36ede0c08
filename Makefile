# Nanrail
SIGNOFF ?= signoff
CONFIG := signoff/nanrail.toml
CORNER ?= tt
BENCHES := buffer startup ugf loop wake swing supply trim cosim
PYTHON ?= python3

.PHONY: all build test signoff gm $(BENCHES) clean

all: build buffer

# compile the trim logic, the cosim bench builds its own copy
build:
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/nanrail_trim_sar.vvp rtl/nanrail_trim_sar.sv

# one bench at one corner, CORNER=ss or ff for the others
$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

gm:
	$(SIGNOFF) sim signoff/nanrail_input.toml gm --corner $(CORNER)

# the whole sign-off of both configurations
signoff: build
	$(SIGNOFF) run signoff/nanrail_input.toml
	$(SIGNOFF) run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
