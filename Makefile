CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test channel signoff clean crossings threshold-shift

all: rtl

include mk/rtl.mk

test:
	tclsh tests/all.tcl

channel: rtl
	signoff sim signoff/channel.toml channel --corner tt

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

check: test signoff

clean:
	rm -rf build

# each block's shortest testbench at the crossings of the specification's ranges, outside CI
CROSSINGS := ff_hot_low_supply ss_cold_passives_low ff_hot_passives_high
CROSSING_BENCHES := stage1_step ota1_loop ota2_loop trim channel

crossings: rtl
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim mk/crossings.toml $$bench --corner $$corner --samples 0 || status=1; \
	done; done; exit $$status

# the whole channel with a +1 mV comparator threshold shift, outside CI
threshold-shift: rtl
	rm -rf build/threshold_shift && mkdir -p build/threshold_shift
	git ls-files | tar -cf - -T - | tar -xf - -C build/threshold_shift
	cp -r build/rtl build/threshold_shift/build_rtl
	cd build/threshold_shift && mkdir -p build && mv build_rtl build/rtl && patch -p1 < tests/cases/comparator_threshold_shift.patch
	@status=0; for corner in tt ss_cold ff_hot; do \
		(cd build/threshold_shift && signoff sim signoff/channel.toml channel --corner $$corner) || status=1; \
	done; exit $$status
