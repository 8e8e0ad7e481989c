CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test channel signoff clean crossings threshold-shift short-sinks bias-low bias-high tolerance model-gain-error \
	noise-gain test-copy

all: rtl layout

include mk/rtl.mk
include mk/layout.mk
include mk/plots.mk

test:
	tclsh tests/all.tcl

channel: rtl
	signoff sim signoff/channel.toml channel --corner tt

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

check: test signoff

clean:
	rm -rf build

# each block's shortest testbench at the crossings of the specification's ranges, outside CI
CROSSINGS := ff_hot_low_supply ss_cold_passives_low ff_hot_passives_high ss_hot_low_supply tt_hot_low_supply \
	ff_hot_low_supply_passives_high
CROSSING_BENCHES := stage1_step ota1_loop ota2_loop output_settle trim channel

crossings: rtl
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim mk/crossings.toml $$bench --corner $$corner --samples 0 || status=1; \
	done; done; exit $$status

# test copies of the project with a patch from tests/cases, run outside CI
# threshold-shift: a +1 mV comparator threshold, calibration must still count
# short-sinks: 1 um column and folding sinks, their 1/f noise in the read noise
# tolerance: reltol halved in every transient testbench, whose figures must not move
# bias-low, bias-high: IBIAS 10% low or high in stage1_step, at the hot corners of the settling rows
# model-gain-error: the model's first-stage gain 1% high, which model_agreement must catch
# noise-gain: read noise with C1 of 2, 4 and 8 units beside the project's 16, for the noise_gain plot
TEST_CONFIG ?= signoff/channel.toml
SIM_FLAGS ?=

threshold-shift:
	$(MAKE) test-copy NAME=comparator_threshold_shift BENCH=channel CORNERS="tt ss_cold ff_hot"

short-sinks:
	$(MAKE) test-copy NAME=short_sinks BENCH=noise CORNERS=tt

bias-low:
	$(MAKE) test-copy NAME=stage1_bias_low BENCH=stage1_step TEST_CONFIG=mk/crossings.toml \
		CORNERS="ss_hot_low_supply tt_hot_low_supply ff_hot_low_supply_passives_high"

bias-high:
	$(MAKE) test-copy NAME=stage1_bias_high BENCH=stage1_step TEST_CONFIG=mk/crossings.toml \
		CORNERS="ss_hot_low_supply tt_hot_low_supply ff_hot_low_supply_passives_high"

model-gain-error:
	$(MAKE) test-copy NAME=model_gain_error BENCH=model CORNERS=tt

tolerance:
	$(MAKE) test-copy NAME=half_reltol BENCH="stage1_step output_settle comparator trim channel model" CORNERS=ff_hot

# Every gain runs from the schematics, because the drawn stage1 holds 16 units. The lower gains
# miss read_noise by design, so each run's exit status is passed over and the table's writer
# judges the runs from what they printed.
NOISE_GAIN_RUN := build/signoff/channel.sim.noise/spec/noise/tt_temp_27.0

noise-gain: rtl
	rm -rf build/noise_gain
	for units in 2 4 8; do \
		$(MAKE) test-copy NAME=stage1_c1_$${units}_units BENCH=noise CORNERS=tt \
			SIM_FLAGS="--schematic --at temp=27" || true; \
	done
	signoff sim signoff/channel.toml noise --corner tt --schematic --at temp=27 --out build/noise_gain/c1_16_units || true
	tclsh scripts/noise_gain.tcl build/noise_gain/noise_gain.txt \
		2 build/test_copy/stage1_c1_2_units/$(NOISE_GAIN_RUN) \
		4 build/test_copy/stage1_c1_4_units/$(NOISE_GAIN_RUN) \
		8 build/test_copy/stage1_c1_8_units/$(NOISE_GAIN_RUN) \
		16 build/noise_gain/c1_16_units/spec/noise/tt_temp_27.0

test-copy: rtl
	rm -rf build/test_copy/$(NAME) && mkdir -p build/test_copy/$(NAME)/build
	git ls-files | tar -cf - -T - | tar -xf - -C build/test_copy/$(NAME)
	cp -r build/rtl build/test_copy/$(NAME)/build/rtl
	cd build/test_copy/$(NAME) && patch -p1 < tests/cases/$(NAME).patch
	$(MAKE) -C build/test_copy/$(NAME) layout
	@status=0; for corner in $(CORNERS); do for bench in $(BENCH); do \
		(cd build/test_copy/$(NAME) && signoff sim $(TEST_CONFIG) $$bench --corner $$corner $(SIM_FLAGS)) || status=1; \
	done; done; exit $$status
