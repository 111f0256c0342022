BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build sim test clean

all: build
	signoff sim signoff/satin.toml exposure --corner tt

build: $(BUILD)/benches/satin_bench_sequencer.vvp

$(BUILD)/benches/satin_bench_sequencer.vvp: benches/satin_bench_sequencer.sv rtl/satin_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s satin_bench_sequencer -o $@ $^

sim: build
	signoff sim signoff/satin.toml $(BENCH) --corner tt

test: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD)
