CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all function test clean

all: cosim

include rtl/Makefile.inc

# Main job: the whole amplifier with the sequencer at the typical corner
function: all
	signoff sim signoff/chopamp.toml function --corner tt

# Every configuration through sign-off, then the open items
test: all
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config | tee build/$$(basename $$config .toml).log || status=1; \
		tail -n 1 build/$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
