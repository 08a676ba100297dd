PYTHON ?= python3
BUILD := build
COSIM := $(BUILD)/cosim/stilmon_cosim.so
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUTS := $(patsubst layout/%.py,$(BUILD)/gds/%.gds,$(wildcard layout/stilmon_*.py))
MACRO := $(BUILD)/gds/stilmon.gds
LEF := $(BUILD)/lef/stilmon.lef
IMAGES := $(patsubst $(BUILD)/gds/%.gds,doc/img/%.png,$(LAYOUTS) $(MACRO))
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all cosim layout lef images lint test signoff check sim crossings overrange ripple model-records plots clean

all: cosim layout

# ngspice's vlnggen names the library after the first .v file, so the wrapper
# is copied under that ending before Verilator reads it as SystemVerilog
$(COSIM): rtl/stilmon_cosim.sv rtl/stilmon_seq.sv rtl/stilmon_clock_gate.sv
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cp rtl/stilmon_cosim.sv $(BUILD)/cosim/stilmon_cosim.v
	cd $(BUILD)/cosim && ngspice vlnggen -- -sv stilmon_cosim.v $(abspath rtl/stilmon_seq.sv rtl/stilmon_clock_gate.sv) > vlnggen.log 2>&1 \
		|| { tail -40 vlnggen.log; exit 1; }
	test -f $@

cosim: $(COSIM)

# the klayout module is in the PDK's Python, not in the project's venv
$(BUILD)/gds/%.gds: layout/%.py layout/devices.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "set PYTHON_EXE to a Python with the klayout module"; exit 1; }
	mkdir -p $(BUILD)/gds
	$(KLAYOUT_PYTHON) $<

# the comparator places the stage and switch cells
$(filter $(BUILD)/gds/stilmon_comp%,$(LAYOUTS)): layout/comp_shapes.py layout/stilmon_comp_stage.py layout/stilmon_comp_switch.py

# the integrator places the buffer cell, and both draw on the same rows
$(filter $(BUILD)/gds/stilmon_integ%,$(LAYOUTS)): layout/integ_rows.py layout/stilmon_integ_buffer.py

# the macro places the four blocks as their own scripts drew them
$(MACRO): $(addprefix $(BUILD)/gds/,stilmon_bias.gds stilmon_cell.gds stilmon_comp.gds stilmon_integ.gds)

layout: $(LAYOUTS) $(MACRO)

$(LEF): $(MACRO) layout/stilmon_lef.tcl
	mkdir -p $(BUILD)/lef
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/stilmon_lef.tcl > $(BUILD)/lef/magic.log 2>&1 \
		|| { tail -20 $(BUILD)/lef/magic.log; exit 1; }
	test -f $@

lef: $(LEF)

# committed plots for the README, made from the GDS
doc/img/%.png: $(BUILD)/gds/%.gds layout/render.py
	mkdir -p doc/img
	$(KLAYOUT_PYTHON) layout/render.py $< $@

images: $(IMAGES)

lint:
	verilator --lint-only -Wall rtl/stilmon_seq.sv rtl/stilmon_clock_gate.sv
	verilator --lint-only -Wall rtl/stilmon_cosim.sv rtl/stilmon_seq.sv rtl/stilmon_clock_gate.sv

test:
	$(PYTHON) -m pytest -q

signoff: cosim layout lef
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: lint test signoff

# one bench at one corner while designing: make sim BENCH=conversion CORNER=tt AT=iin=0
sim: cosim layout
	signoff sim signoff/stilmon.toml $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

# runs outside CI, recorded in doc/notes/crossings.md, doc/notes/overrange.md
# and doc/notes/supply-rejection.md
crossings overrange ripple: cosim layout
	benches/outside_ci.sh $@

# linearity and long spectra on the model at each corner, recorded in
# doc/notes/model-records.md; the tables for the datasheet go to doc/data
model-records: cosim layout
	benches/outside_ci.sh model
	$(PYTHON) -m stilmon.records model build/model doc/data

# datasheet plots from the recorded tables (needs matplotlib)
plots:
	$(PYTHON) -m stilmon.plots doc/data doc/img

clean:
	rm -rf $(BUILD)
