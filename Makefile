# Nanrail
SIGNOFF ?= signoff
CONFIG := signoff/nanrail.toml
CORNER ?= tt
BENCHES := buffer startup ugf loop wake swing supply trim cosim
PYTHON ?= python3

TOOLS := signoff ngspice iverilog vvp

.PHONY: all install build test check signoff gm $(BENCHES) clean

all: build buffer

# Python packages of the tests, and the tools that the machine must have
install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in $(TOOLS); do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done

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

test: install
	$(PYTHON) -m pytest -q tests

# everything CI runs: set-up, build, both sign-offs, the pending list and the tests
check: install build
	@status=0; \
	echo "== sign-off"; \
	$(SIGNOFF) run signoff/nanrail_input.toml || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	echo "== pending"; \
	cat signoff/pending; \
	echo "== tests"; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

clean:
	rm -rf build
