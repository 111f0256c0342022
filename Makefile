BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build layout layout_plots sim flow sequencer test crossings power_up clean model model_records model_linearity \
	model_wake_cycles model_hold model_early_charge model_plots

all: build
	signoff sim signoff/satin.toml exposure --corner tt

CONTROLS := ramp ramp_1us flat model power
build: $(BUILD)/benches/satin_bench_sequencer.vvp $(BUILD)/benches/satin_clock.txt \
	$(CONTROLS:%=$(BUILD)/benches/%_controls.spice)

$(BUILD)/benches/satin_bench_sequencer.vvp: benches/satin_bench_sequencer.sv rtl/satin_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s satin_bench_sequencer -o $@ $^

# 50 MHz clock for the cosimulated sequencer, an edge every 10 ns for 200 us
# edges sit half a Verilog time unit off the 10 ns grid, so that rounding never holds the
# cosimulation one unit behind an edge
$(BUILD)/benches/satin_clock.txt: Makefile
	mkdir -p $(dir $@)
	awk 'BEGIN { for (i = 0; i < 20000; i++) printf "%.9e %s\n", 5e-9 + i * 10e-9, (i % 2 == 0) ? "1s" : "0s" }' > $@

# sequencer records for the PWL decks: frame cycles, stop time, start pulses in ns
RECORD_ramp := +frame_cycles=100 +stop=92000 +exposure1=1000 +readout1=22000 \
	+exposure2=31400 +readout2=52400 +exposure3=61800 +readout3=82800
RECORD_ramp_1us := +frame_cycles=50 +stop=68000 +exposure1=1000 +readout1=14000 \
	+exposure2=23400 +readout2=36400 +exposure3=45800 +readout3=58800
RECORD_flat := +frame_cycles=100 +stop=62000 +exposure1=1000 +readout1=22000 \
	+exposure2=31400 +readout2=52400
RECORD_model := +frame_cycles=100 +stop=32000 +exposure1=1000 +readout1=22000
RECORD_power := +frame_cycles=100 +stop=32000 +exposure1=1000 +readout1=22000

$(BUILD)/benches/satin_controls_record.vvp: benches/satin_controls_record.sv rtl/satin_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s satin_controls_record -o $@ $^

$(BUILD)/benches/%_controls.spice: $(BUILD)/benches/satin_controls_record.vvp benches/satin_controls.py Makefile
	vvp -n $< $(RECORD_$*) > $(BUILD)/benches/$*_record.txt
	python3 benches/satin_controls.py < $(BUILD)/benches/$*_record.txt > $@

# drawn blocks, one klayout.db script each; PYTHON_EXE must have the klayout module
PYTHON_EXE ?= python3
LAYOUTS := $(patsubst layout/%.py,%,$(wildcard layout/satin_*.py))
layout: $(LAYOUTS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.py
	mkdir -p $(dir $@) $(BUILD)/layout/tmp.$*
	TMPDIR=$(abspath $(BUILD))/layout/tmp.$* $(PYTHON_EXE) $< $@

# the layout plots in doc/ are committed, so they are written only on request
layout_plots: layout
	for cell in $(LAYOUTS); do $(PYTHON_EXE) doc/plot_layout.py $(BUILD)/layout/$$cell.gds doc/$${cell}_layout.png 600 || exit 1; done

sim: build
	signoff sim signoff/satin.toml $(BENCH) --corner tt

# the sequencer's own testbench and reset test, as signoff runs them
.PHONY: sequencer
sequencer:
	sh tb/run

# sequencer through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	bash flow/run

test: build layout
	python3 -m pytest -q tests
# the three configurations run side by side, so that the short drawn-block runs fill the cores that the
# channel's last long runs leave idle; each log is printed whole once all have ended
	@mkdir -p $(BUILD)/test
	@for config in $(CONFIGS); do name=$$(basename $$config .toml); \
		( signoff run $$config > $(BUILD)/test/$$name.log 2>&1; echo $$? > $(BUILD)/test/$$name.rc ) & \
	done; wait; status=0; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); cat $(BUILD)/test/$$name.log; \
		[ "$$(cat $(BUILD)/test/$$name.rc)" = 0 ] || status=1; done; exit $$status

# each block's shortest bench at the crossings of the specification's ranges, two at a time
CROSSINGS := ss_0c_3v0 ss_0c_3v6 ff_70c_3v0 ss_res_bcs_cap_wcs ff_res_wcs_cap_bcs
CROSSING_BENCHES := level_shifter integrator_loop buffer_loop buffer_settle bias_wake droop

crossings: build
	mkdir -p $(BUILD)/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done | \
	xargs -P 2 -n 2 sh -c 'signoff sim signoff/crossings/satin_crossings.toml $$0 --corner $$1 --samples 0 -j 1 \
		--out $(BUILD)/crossings/$$0.$$1 > $(BUILD)/crossings/$$0.$$1.txt 2>&1; echo "$$0 $$1: exit $$?"'
	grep -h "^[a-z_]* [a-z0-9_]*:" $(BUILD)/crossings/*.txt

# the first frames after the rails come up from 0 and the channel sleeps for the datasheet's least wait, against the settled channel
# at each of the five corners, one core each; signoff judges the figure against pedestal_settle's limit
# (row power_up_pedestal) and exits non-zero on a miss
power_up: build layout
	signoff sim signoff/power_up/satin_power_up.toml power_up -j 5 --out $(BUILD)/power_up

# the model bench at one corner: block runs, parameters, and the transistor record beside the model's
MODEL_CORNER ?= tt
HOLD_CORNER ?= ff_hot
MODEL_SOURCES := $(wildcard model/*.py) $(wildcard benches/model_*.sp) $(wildcard cells/*.spice) \
	benches/satin_fixture.spice
model: build
	signoff sim signoff/satin.toml model --corner $(MODEL_CORNER) --out $(BUILD)/model/$(MODEL_CORNER)

# parameters of one corner for the long records, kept until the model, its decks or a cell change
$(BUILD)/model/%.parameters.json: $(MODEL_SOURCES) | build
	mkdir -p $(BUILD)/model
	rm -f $@
	signoff sim signoff/satin.toml model --corner $* --out $(BUILD)/model/$* > $(BUILD)/model/$*.txt 2>&1 || true
	cp $(BUILD)/model/$*/spec/model/$*/parameters.json $@

# long records on the model alone, written into doc/model.rst whether they pass or not
model_records: model_linearity model_wake_cycles model_hold model_early_charge

model_linearity model_wake_cycles model_early_charge model_plots: CORNER = $(MODEL_CORNER)
model_hold: CORNER = $(HOLD_CORNER)

model_linearity model_wake_cycles model_hold model_early_charge:
	-$(MAKE) $(BUILD)/model/$(CORNER).parameters.json
	python3 -m model.records $(@:model_%=%) --parameters $(BUILD)/model/$(CORNER).parameters.json \
		--corner $(CORNER) --target $@

# the datasheet plots in doc/ are committed, so they are made only on request
model_plots:
	-$(MAKE) $(BUILD)/model/$(CORNER).parameters.json
	python3 -m model.plots --parameters $(BUILD)/model/$(CORNER).parameters.json --corner $(CORNER)

clean:
	rm -rf $(BUILD)
