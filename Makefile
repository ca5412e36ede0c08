# Nanrail
SIGNOFF ?= signoff
CONFIG := signoff/nanrail.toml
CROSSINGS := benches/crossings.toml
CORNER ?= tt
# more signoff sim options for the longer runs, for example -j 2
SIMFLAGS ?=
BENCHES := buffer startup ugf loop wake slew opmargin swing supply ctrl railgate deadband trim cosim model
PYTHON ?= python3
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TOOLS := signoff ngspice iverilog vvp magic netgen klayout yosys openroad sta
BLOCKS := nanrail_input nanrail_sum nanrail_trimdac nanrail_raildac nanrail_output nanrail_bias nanrail_trimref nanrail_inswitch nanrail_ctrl

.PHONY: all install build rtl layout layout_plot plots currents test check signoff gm sumfold step sar $(BENCHES) flow crossings trimrange mismatch ringing clean

all: build buffer

# Python packages of the tests, and the tools that the machine must have
install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in $(TOOLS); do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done

build: rtl layout

# compile the trim logic, the cosim bench builds its own copy
rtl:
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/nanrail_trim_sar.vvp rtl/nanrail_trim_sar.sv

# the drawn blocks, the trim DAC script draws both DACs
# Magic exits with 0 even when its script stops on an error, so the GDS files are removed first and checked after.
layout:
	@rm -f $(BLOCKS:%=build/layout/%.gds)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/nanrail_input.tcl < /dev/null
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/nanrail_sum.tcl < /dev/null
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/nanrail_trimdac.tcl < /dev/null
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/nanrail_output.tcl < /dev/null
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/nanrail_bias.tcl < /dev/null
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/nanrail_trimref.tcl < /dev/null
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/nanrail_inswitch.tcl < /dev/null
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/nanrail_ctrl.tcl < /dev/null
	@for cell in $(BLOCKS); do test -s build/layout/$$cell.gds || { echo "missing build/layout/$$cell.gds" >&2; exit 1; }; done

# the layout picture in doc/
layout_plot: layout
	$(PYTHON_EXE) doc/layout_plot.py

# the datasheet plots, from runs of the ugf and wake benches
plots: layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r doc/requirements.txt
	$(PYTHON) doc/plots.py

# the datasheet's table of supply and device currents, on the schematics at tt
currents: layout
	$(SIGNOFF) sim $(CONFIG) currents --corner tt --schematic --out build/signoff/currents
	$(PYTHON) doc/currents.py

# one bench at one corner, CORNER=ss or ff for the others
$(BENCHES): layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

gm: layout
	$(SIGNOFF) sim signoff/nanrail_input.toml gm --corner $(CORNER)

# the summing stage's mirror and fold units from its layout, 10 mismatch samples
sumfold: layout
	$(SIGNOFF) sim signoff/nanrail_sum.toml sumfold --corner $(CORNER)

# the steps of both trim DACs from their layouts
step: layout
	$(SIGNOFF) sim signoff/nanrail_trimdac.toml step --corner $(CORNER)
	$(SIGNOFF) sim signoff/nanrail_raildac.toml step --corner $(CORNER)

# the trim logic through the stock flow, into build/flow
flow:
	$(PYTHON) benches/flow.py

# the trim logic's Icarus benches, whose rows are at tt alone
sar:
	$(SIGNOFF) sim $(CONFIG) sar --corner tt

# the whole sign-off of every configuration
signoff: build
	for block in $(BLOCKS); do $(SIGNOFF) run signoff/$$block.toml || exit 1; done
	$(SIGNOFF) run $(CONFIG)

test: install
	$(PYTHON) -m pytest -q tests

# everything CI runs: set-up, build, every sign-off, the pending list and the tests
# The drawn blocks' own sign-offs are short, so they run beside the macro's and their reports are printed after.
check: install build
	@status=0; \
	echo "== sign-off"; \
	mkdir -p build; \
	blocks=""; \
	for block in $(BLOCKS); do \
	    $(SIGNOFF) run signoff/$$block.toml > build/signoff_$$block.log 2>&1 & blocks="$$blocks $$!"; \
	done; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	for job in $$blocks; do wait $$job || status=1; done; \
	for block in $(BLOCKS); do cat build/signoff_$$block.log; done; \
	echo "== pending"; \
	cat signoff/pending; \
	echo "== tests"; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

# longer runs outside CI, recorded in doc/crossings.rst
crossings: layout
	$(SIGNOFF) sim $(CROSSINGS) $(BENCHES) --corner ss_cold_hv,ff_hot_lv,ss_low_rc,ff_high_rc --samples 0 --out build/signoff/crossings

trimrange: layout
	$(SIGNOFF) sim $(CROSSINGS) trim --corner ff_high_rc_trim,ss_low_rc_trim --out build/signoff/trimrange

mismatch: layout
	$(SIGNOFF) sim $(CROSSINGS) ugf --corner tt --out build/signoff/mismatch

# ringing at the start of a fast step, recorded in doc/datasheet.rst
# The source resistance and the edge time are each swept alone, at ss and ff, into 10 pF and 100 pF.
ringing: layout
	$(SIGNOFF) sim $(CONFIG) slew --corner ss,ff --at cl=1e-11,1e-10 --at rsrc=1000,20000,50000 $(SIMFLAGS) --out build/signoff/ringing_source
	$(SIGNOFF) sim $(CONFIG) slew --corner ss,ff --at cl=1e-11,1e-10 --at tedge=3e-8,1e-7 $(SIMFLAGS) --out build/signoff/ringing_edge

clean:
	rm -rf build
