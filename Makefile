CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test channel signoff clean crossings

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
