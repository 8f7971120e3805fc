CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all function unit test psrr-seeds thd-corners clock-range source-range ripple-loop-off overload edges crossings noise-table layout layout-plot datasheet-plots clean

all: cosim layout

include rtl/Makefile.inc

# Drawn core, rebuilt every time so that a changed block script is never missed
layout:
	@mkdir -p build/layout
	@rm -f build/layout/core.gds
	$(MAGIC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1 || { tail -20 build/layout/core.log; exit 1; }
	@test -s build/layout/core.gds || { echo "layout/core.tcl wrote no build/layout/core.gds"; exit 1; }

# Picture of the drawn core for the README, with KLayout's Python module
PYTHON_EXE ?= /opt/eda/bin/python3
layout-plot: layout
	$(PYTHON_EXE) doc/plot_layout.py build/layout/core.gds core doc/core_layout.png

# Datasheet plots from the folders of the last `make test`, `make ripple-loop-off` and `make edges`, with a
# Python that has matplotlib. EDGES_BEFORE is a `make edges` folder of an earlier revision, for comparison.
PLOT_PYTHON ?= python3
EDGES_BEFORE ?= build/edges_before
datasheet-plots:
	@test -f build/signoff/chopamp/report.json || { echo "run make test first"; exit 1; }
	@test -d build/ripple_loop_off/spec || { echo "run make ripple-loop-off first"; exit 1; }
	@test -d build/edges/spec || { echo "run make edges first"; exit 1; }
	@test -d $(EDGES_BEFORE)/spec || { echo "no earlier make edges folder in $(EDGES_BEFORE)"; exit 1; }
	$(PLOT_PYTHON) doc/plot_datasheet.py build/signoff/chopamp doc build/ripple_loop_off $(EDGES_BEFORE) build/edges

# Output at the phase edges with 2 and 10 mV in at ss_cold, nominal devices
edges: all
	@mkdir -p build
	@signoff sim signoff/chopamp.toml offset --corner ss_cold --at vin=2m,10m --samples 0 -j 2 --out build/edges \
		> build/edges.log 2>&1; status=$$?; cat build/edges.log; exit $$status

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

# Distortion at the corners that the row thd leaves to this target
thd-corners: all
	@mkdir -p build
	@signoff sim signoff/chopamp.toml thd --corner tt,ss_hot,ff_hot -j 2 --out build/thd_corners > build/thd-corners.log 2>&1; \
		status=$$?; cat build/thd-corners.log; exit $$status

# Gain and ripple at 40 and 60 kHz, the ends of the stated clock range
CLOCK_PERIODS := 25u,16.6667u
clock-range: all
	@mkdir -p build
	@signoff sim signoff/chopamp.toml gain --corner tt,ff_hot --at clock_period=$(CLOCK_PERIODS) -j 2 \
		--out build/clock_range/gain > build/clock-range-gain.log 2>&1; status=$$?; cat build/clock-range-gain.log; \
		[ $$status -eq 0 ] || exit $$status; \
		signoff sim signoff/chopamp.toml offset --corner tt,ff_hot --at clock_period=$(CLOCK_PERIODS) --at vin=0 --samples 30 \
		--out build/clock_range/offset > build/clock-range-offset.log 2>&1; status=$$?; cat build/clock-range-offset.log; exit $$status

# Gain with 5 and 10 kOhm of source resistance at ss_cold
source-range: all
	@mkdir -p build
	@signoff sim signoff/chopamp.toml gain --corner ss_cold --at rsource=5k,10k -j 2 --out build/source_range \
		> build/source-range.log 2>&1; status=$$?; cat build/source-range.log; exit $$status

# Offset and ripple with the ripple-reduction loop held, every corner, for comparison with the rows
ripple-loop-off: all
	signoff sim signoff/chopamp.toml offset --corner tt,ss_cold,ss_hot,ff_hot --at rrl=0 --at vin=0 --out build/ripple_loop_off | tee build/ripple-loop-off.log

# Ripple recovery after a 50 mV overload, and rrl_en switched off and on, six samples at every corner
overload: all
	@mkdir -p build
	@signoff sim signoff/overload/overload.toml overload --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/overload \
		> build/overload.log 2>&1; status=$$?; cat build/overload.log; exit $$status

# Noise contributors at ss_hot, schematic and extracted core, and the ripple-reduction loop's devices
noise-table: all
	@for view in schematic extracted; do \
		flag=$$( [ $$view = schematic ] && echo --schematic ); \
		signoff sim signoff/chopamp.toml noise --corner ss_hot $$flag --out build/noise_table/$$view > build/noise_table_$$view.log 2>&1 || { cat build/noise_table_$$view.log; exit 1; }; \
		echo "$$view core:"; cat build/noise_table/$$view/spec/noise/ss_hot/noise_contributors.md; echo; \
		cat build/noise_table/$$view/spec/noise/ss_hot/noise_loop.md; echo; \
	done

# Each block's shortest bench at the crossed corners, CROSSING_JOBS runs at a time
CROSSING_JOBS ?= 2
CROSSED_CORNERS := fs_cold fs_hot sf_cold sf_hot ff_cold ff_hot_1v62 ss_hot_rc_low
CROSSED_BENCHES := startup powerdown leak noise loop cmstep cmgain function
crossings: all
	@mkdir -p build/crossings
	@for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do echo $$bench $$corner; done; done | \
		xargs -P $(CROSSING_JOBS) -n 2 sh -c 'signoff sim signoff/crossings/crossings.toml $$0 --corner $$1 --out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1; grep -h "^row\|^$$0 " build/crossings/$$0_$$1.log'
	@grep -h "^row" build/crossings/*.log | sort > build/crossings/rows.txt
	@echo; grep -c ", met" build/crossings/rows.txt | sed 's/^/rows met: /'; grep -v ", met" build/crossings/rows.txt || true

clean:
	rm -rf build
