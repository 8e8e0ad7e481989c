CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test channel signoff clean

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
