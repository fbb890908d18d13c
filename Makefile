# lowrail-clock

VENV = build/venv
PYTHON ?= $(VENV)/bin/python
CORNER ?= tt_025C_1v80
LOOP_RUN = build/signoff/closed_loop.sim.loop/spec/loop/$(CORNER)

.PHONY: venv test lint check ring-rc lock tuning behavioural bench fit-typical noise-plot synth-check flow crossings phases-compare layout layout-plot clean

# Python packages in a venv of the project's own
venv: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV)/bin/pip install --quiet numpy pytest matplotlib
	touch $@

# unit tests of the project's measurements
test: venv
	$(PYTHON) -m pytest -q

# Verilator's lint over the controller
# Every lint_off comment in rtl/ must have a comment line above it that gives the reason.
lint:
	verilator --lint-only -Wall --top-module pll_ctrl rtl/*.sv
	@awk 'FNR == 1 { above = "" } /verilator lint_off/ && above !~ /^[ \t]*\/\/ *[^ ]/ { print FILENAME ":" FNR ": lint waiver with no reason above it"; bad = 1 } { above = $$0 } END { exit bad }' rtl/*.sv

# lint, unit tests, the ring layout, then every bench at every corner and the ring's own sign-off
# The ring's sign-off is short and runs beside the core's, with its report printed after it. The supply trunks'
# current density is then checked at the ring current that the regulator bench measured in band 11 at vreg 1.30 V
# at ff_n40C_1v89, the largest the ring draws. Any failure fails the target.
RING_CURRENT_MA = 6.65
RING_CURRENT_RUN = "regulator bench, ring_i_130_ma at ff_n40C_1v89, signoff sim signoff/pll.toml regulator at fa8058e"
check: lint test layout
	@status=0; \
	PATH=$(abspath $(dir $(PYTHON))):$$PATH signoff run signoff/ring.toml > build/layout/signoff.log 2>&1 & ring=$$!; \
	PATH=$(abspath $(dir $(PYTHON))):$$PATH signoff run signoff/pll.toml || status=1; \
	wait $$ring || status=1; \
	echo; echo "signoff run signoff/ring.toml:"; cat build/layout/signoff.log; \
	echo; $(PYTHON) -m lowrail.supply_density build/layout/supply_segments.txt \
		--current-ma $(RING_CURRENT_MA) --run $(RING_CURRENT_RUN) || status=1; \
	exit $$status

# the drawn ring with wire resistance, outside CI
# Its runs took 23 to 66 minutes a corner beside the core's sign-off, so CI leaves it out.
ring-rc: venv layout
	PATH=$(abspath $(dir $(PYTHON))):$$PATH signoff run benches/ring_rc.toml

# closed loop on transistors at one corner, with its plot
# CI runs the two-run form, because the closed form needs more than its 30 CPU minutes at every corner.
# signoff/closed_loop.toml is the core's configuration with every time-out doubled, since the closed form with its bound
# rerun needs more than the loop bench's 120 minutes.
# signoff sim also exits non-zero when a figure misses its row, so the bench's own log decides whether to plot. A
# failed bench stops the target with its own failure line, and a missed row fails the target after the plot.
lock: venv layout
	@LOOP_FORM=closed PATH=$(abspath $(dir $(PYTHON))):$$PATH signoff sim signoff/closed_loop.toml loop --corner $(CORNER); \
	status=$$?; \
	if [ ! -f $(LOOP_RUN)/command.log ]; then \
		echo "the loop bench did not start; see signoff's message above"; \
		exit 1; \
	fi; \
	if ! grep -q '^wall_minutes = ' $(LOOP_RUN)/command.log; then \
		grep -h '^loop bench failed' $(LOOP_RUN)/command.log \
			|| echo "the loop bench stopped with neither its figures nor a failure line; see $(LOOP_RUN)/command.log"; \
		exit 1; \
	fi; \
	$(PYTHON) -m lowrail.lock_plot $(LOOP_RUN)/closed.txt doc/plots/lock_typical.png \
		--ref ref --fb fb --vctrl vctrl --enable pump_en --level 0.9 \
		--title "Closed loop on transistors, $(CORNER)" || exit 1; \
	exit $$status

# oscillator tuning at every corner, with its plot
TUNING_RUN = build/signoff/tuning/spec/vco
JOBS ?= 3
tuning: venv layout
	PATH=$(abspath $(dir $(PYTHON))):$$PATH signoff sim signoff/pll.toml vco --corner tt_025C_1v80,ss_125C_1v71,ff_n40C_1v89 \
		-j $(JOBS) --out build/signoff/tuning
	$(PYTHON) -m lowrail.tuning_plot doc/plots/tuning.png \
		$(TUNING_RUN)/tt_025C_1v80/run.log $(TUNING_RUN)/ss_125C_1v71/run.log $(TUNING_RUN)/ff_n40C_1v89/run.log

# behavioural loop, used to set the loop values
behavioural: venv
	mkdir -p build/behavioural
	ngspice -b benches/dev/behavioural_loop.sp > build/behavioural/loop.log
	$(PYTHON) -m lowrail.lock_plot build/behavioural/loop.txt build/behavioural/loop.png --title "Behavioural loop"

# committed typical fit, from the model bench's fit decks
# signoff sim exits non-zero while a row of the bench is not measured, so the copy step checks the fit itself
FIT_RUN = build/signoff/fit-typical
fit-typical: venv layout
	rm -rf $(FIT_RUN)
	-PATH=$(abspath $(dir $(PYTHON))):$$PATH signoff sim signoff/pll.toml model --corner tt_025C_1v80 --out $(FIT_RUN)
	$(PYTHON) -m lowrail.fit copy $(FIT_RUN)/spec/model/tt_025C_1v80/fit.txt model/fit_typical.txt --corner tt_025C_1v80

# phase noise by source at typical, from the table of a model bench run (make bench BENCH=model)
NOISE_TABLE ?= build/signoff/pll.sim.model/spec/model/tt_025C_1v80/phase_noise.txt
noise-plot: venv
	$(PYTHON) -m lowrail.noise_plot $(NOISE_TABLE) doc/plots/phase_noise.png

# one bench at one corner while designing
bench: venv layout
	PATH=$(abspath $(dir $(PYTHON))):$$PATH signoff sim signoff/pll.toml $(BENCH) --corner $(CORNER)

# controller through Yosys, to show that the RTL synthesises
synth-check:
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -p "read_slang rtl/*.sv --top pll_ctrl; synth -top pll_ctrl; check -assert; stat"

# controller through the OpenROAD flow on sky130hd, placed, routed and timed at both corners, into build/flow
flow:
	flow/run_flow.sh

# block benches at the crossings of the ranges, outside CI
CROSSINGS = ss_n40C_1v71,ff_125C_1v71,ss_125C_1v71_rclow,ff_n40C_1v89_rchigh
CROSSING_BENCHES = pump pfd divider switch regulator ring vco
CROSSING_JOBS ?= 2
crossings: venv layout
	@status=0; for bench in $(CROSSING_BENCHES); do \
		echo "crossings: $$bench"; \
		PATH=$(abspath $(dir $(PYTHON))):$$PATH signoff sim benches/crossings.toml $$bench \
			--corner $(CROSSINGS) -j $(CROSSING_JOBS) --out build/signoff/crossings/$$bench || status=1; \
	done; exit $$status

# phase spacing of the ring against a conventional wiring of its cells, both on the schematic, 20 mismatch samples each, outside CI
# signoff sim exits non-zero while the spacing row is missed, so the summary step decides
COMPARE_RUN = build/signoff/phases-compare
phases-compare: venv
	-PATH=$(abspath $(dir $(PYTHON))):$$PATH signoff sim benches/phases_compare.toml phases phases_conventional --schematic \
		--corner tt_025C_1v80 -j 4 --out $(COMPARE_RUN)
	$(PYTHON) -m lowrail.phases summary $(COMPARE_RUN)/spec

# ring layout from the kit's device generators, as build/layout/ring.gds
# Magic exits 0 after a failed Tcl command, so the script's own end marker decides
layout:
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ring.tcl \
		< /dev/null > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	@grep -q "^ring layout written" build/layout/magic.log || (tail -20 build/layout/magic.log; exit 1)
	@test -s build/layout/ring.gds

# plot of the ring layout, through KLayout's Python module
layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/ring.gds doc/plots/ring_layout.png

clean:
	rm -rf build/signoff build/behavioural build/layout build/fit_cache build/flow
