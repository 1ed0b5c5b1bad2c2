SIGNOFF ?= signoff
CORNER ?= tt

RTL := rtl/darvox_logic.sv
GATES := build/rtl/darvox_logic_gates.spice
CELLS := build/flow/darvox_logic_cells.spice
MODEL := build/model/obj/model_record
MODEL_SOURCES := model/model_record.sv model/darvox_model.sv $(RTL)

.PHONY: all rtl gates cells cells-copy model weights sweep plots layout layout-png run signoff test clean crossings range

all: rtl cells model layout

# LOGIC
# The logic as XSPICE gates for the loop and wake-up decks. The committed
# cir/darvox_logic_gates.spice is its copy, which `make gates` renews and signoff's rebuilt
# check compares.
rtl: $(GATES)

$(GATES): $(RTL) tcl/logic_gates.tcl
	mkdir -p $(dir $@)
	tclsh tcl/logic_gates.tcl $@

gates: $(GATES)
	cp $(GATES) cir/darvox_logic_gates.spice

# LOGIC AS STANDARD CELLS
# The routed logic as the kit's standard-cell transistors for the power-down deck. The flow runs
# in build/flow, as bench/dwa_flow.tcl runs it by hand. `make cells-copy` renews the committed
# cir/darvox_logic_cells.spice.
cells: $(CELLS)

$(CELLS): $(RTL) flow/config.mk flow/darvox_logic.sdc tcl/logic_cells.tcl
	tclsh tcl/logic_cells.tcl $@

cells-copy: $(CELLS)
	cp $(CELLS) cir/darvox_logic_cells.spice

# LOOP MODEL
model: $(MODEL)

$(MODEL): $(MODEL_SOURCES)
	mkdir -p build/model
	verilator --binary --timing -j 2 --top-module model_record -Mdir build/model/obj \
		-o model_record $(MODEL_SOURCES)

weights: model
	tclsh tcl/weights.tcl

# Outside CI. The model bench at slow, then the amplitude and weight sweeps, written to
# doc/notes/amplitude-sweep.md.
sweep: rtl model layout
	tclsh tcl/sweep.tcl

# Datasheet plots in doc/img from the runs that make sweep leaves, and a new settle run.
plots: layout-png
	tclsh tcl/plots.tcl

# FIRST INTEGRATOR LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/int1.gds

# Magic exits 0 when the script stops on an error, so a stale GDS must not survive it.
build/layout/int1.gds: layout/int1.tcl layout/extblock.py
	mkdir -p $(dir $@)
	rm -f $@
	INT1_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl < /dev/null
	$(PYTHON_EXE) layout/extblock.py $@

layout-png: build/layout/int1.gds
	$(PYTHON_EXE) layout/png.py build/layout/int1.gds doc/img/int1_layout.png

# WHOLE MODULATOR AT ONE CORNER
run: rtl model layout
	$(SIGNOFF) sim signoff/darvox.toml loop --corner $(CORNER)

# CROSSINGS OF THE RANGES AND INPUT RANGE
# Outside CI. Each runs signoff sim on crossings/darvox.toml, three runs at a time, and writes a note.
crossings: rtl layout
	tclsh crossings/run.tcl crossings

range: rtl layout
	tclsh crossings/run.tcl range

# SIGN-OFF AND TESTS
signoff: rtl cells model layout
	$(SIGNOFF) run signoff/darvox.toml

test: rtl model
	tclsh tests/run.tcl

clean:
	rm -rf build spec
