# lowrail-clock

VENV = build/venv
PYTHON ?= $(VENV)/bin/python
CORNER ?= tt_025C_1v80
LOOP_RUN = build/signoff/pll.sim.loop/spec/loop/$(CORNER)

.PHONY: venv test check lock tuning behavioural bench clean

# Python packages in a venv of the project's own
venv: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV)/bin/pip install --quiet numpy pytest matplotlib
	touch $@

# unit tests of the project's measurements
test: venv
	$(PYTHON) -m pytest -q

# unit tests, then every bench at every corner
check: test
	PATH=$(abspath $(dir $(PYTHON))):$$PATH signoff run signoff/pll.toml

# closed loop on transistors at one corner, with its plot
# signoff sim exits non-zero while a row of the bench is not measured, so the plot step decides
lock: venv
	-PATH=$(abspath $(dir $(PYTHON))):$$PATH signoff sim signoff/pll.toml loop --corner $(CORNER)
	$(PYTHON) -m lowrail.lock_plot $(LOOP_RUN)/closed.txt doc/plots/lock_typical.png \
		--ref 'v(xcore.xpfd.ref_retimed)' --fb 'v(fb)' --vctrl 'v(xcore.vctrl)' --enable 'v(pump_en)' --level 0.9 \
		--title "Closed loop on transistors, $(CORNER)"

# oscillator tuning at every corner, with its plot
TUNING_RUN = build/signoff/tuning/spec/vco
JOBS ?= 3
tuning: venv
	PATH=$(abspath $(dir $(PYTHON))):$$PATH signoff sim signoff/pll.toml vco --corner tt_025C_1v80,ss_125C_1v71,ff_n40C_1v89 \
		-j $(JOBS) --out build/signoff/tuning
	$(PYTHON) -m lowrail.tuning_plot doc/plots/tuning.png \
		$(TUNING_RUN)/tt_025C_1v80/run.log $(TUNING_RUN)/ss_125C_1v71/run.log $(TUNING_RUN)/ff_n40C_1v89/run.log

# behavioural loop, used to set the loop values
behavioural: venv
	mkdir -p build/behavioural
	ngspice -b benches/dev/behavioural_loop.sp > build/behavioural/loop.log
	$(PYTHON) -m lowrail.lock_plot build/behavioural/loop.txt build/behavioural/loop.png --title "Behavioural loop"

# one bench at one corner while designing
bench: venv
	PATH=$(abspath $(dir $(PYTHON))):$$PATH signoff sim signoff/pll.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build/signoff build/behavioural
