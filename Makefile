CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all function unit test psrr-seeds clean

all: cosim

include rtl/Makefile.inc

# Main job: the whole amplifier with the sequencer at the typical corner
function: all
	signoff sim signoff/chopamp.toml function --corner tt

# Measurement code against signals with known answers
unit:
	python3 -m pytest -q tests

# Every configuration through sign-off, then the open items
test: all unit
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config | tee build/$$(basename $$config .toml).log; \
		tail -n 1 build/$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# PSRR over five more mismatch draws at the typical corner
psrr-seeds: all
	signoff sim signoff/chopamp.toml psrr --samples 5 | tee build/psrr-seeds.log

clean:
	rm -rf build
