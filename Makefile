BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build sim test clean

all: build
	signoff sim signoff/satin.toml exposure --corner tt

build: $(BUILD)/benches/satin_bench_sequencer.vvp $(BUILD)/benches/satin_clock.txt

$(BUILD)/benches/satin_bench_sequencer.vvp: benches/satin_bench_sequencer.sv rtl/satin_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s satin_bench_sequencer -o $@ $^

# 50 MHz clock for the cosimulated sequencer, an edge every 10 ns for 200 us
# edges sit half a Verilog time unit off the 10 ns grid, so that rounding never holds the
# cosimulation one unit behind an edge
$(BUILD)/benches/satin_clock.txt: Makefile
	mkdir -p $(dir $@)
	awk 'BEGIN { for (i = 0; i < 20000; i++) printf "%.9e %s\n", 5e-9 + i * 10e-9, (i % 2 == 0) ? "1s" : "0s" }' > $@

sim: build
	signoff sim signoff/satin.toml $(BENCH) --corner tt

test: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD)
