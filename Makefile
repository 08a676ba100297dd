PYTHON ?= python3
BUILD := build
COSIM := $(BUILD)/cosim/stilmon_cosim.so
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all cosim lint test signoff check sim clean

all: cosim

# ngspice's vlnggen names the library after the first .v file, so the wrapper
# is copied under that ending before Verilator reads it as SystemVerilog
$(COSIM): rtl/stilmon_cosim.sv rtl/stilmon_seq.sv
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cp rtl/stilmon_cosim.sv $(BUILD)/cosim/stilmon_cosim.v
	cd $(BUILD)/cosim && ngspice vlnggen -- -sv stilmon_cosim.v $(abspath rtl/stilmon_seq.sv) > vlnggen.log 2>&1 \
		|| { tail -40 vlnggen.log; exit 1; }
	test -f $@

cosim: $(COSIM)

lint:
	verilator --lint-only -Wall rtl/stilmon_seq.sv
	verilator --lint-only -Wall rtl/stilmon_cosim.sv rtl/stilmon_seq.sv

test:
	$(PYTHON) -m pytest -q

signoff: cosim
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: lint test signoff

# one bench at one corner while designing: make sim BENCH=conversion CORNER=tt AT=iin=0
sim: cosim
	signoff sim signoff/stilmon.toml $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

clean:
	rm -rf $(BUILD)
