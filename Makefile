# Nanrail
SIGNOFF ?= signoff
CONFIG := signoff/nanrail.toml
CORNER ?= tt
BENCHES := buffer startup ugf loop wake swing supply trim cosim
PYTHON ?= python3
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build test signoff gm layout layout_plot $(BENCHES) clean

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

# the drawn input stage
# Magic exits with 0 even when its script stops on an error, so the GDS is removed first and checked after.
layout:
	@rm -f build/layout/nanrail_input.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/nanrail_input.tcl < /dev/null
	@test -s build/layout/nanrail_input.gds

# the layout picture in doc/
layout_plot: layout
	$(PYTHON_EXE) doc/layout_plot.py

# the whole sign-off of both configurations
signoff: build
	$(SIGNOFF) run signoff/nanrail_input.toml
	$(SIGNOFF) run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
