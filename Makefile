# budboost build and checks

PDK_ROOT ?= /opt/pdk
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CONFIG := signoff/budboost.toml
export TMPDIR := /tmp

.PHONY: all setup ctrl layout test logic tt signoff clean plots flow record

PYTHON_PACKAGES := numpy pytest klayout matplotlib

all: ctrl layout

# Install the Python packages that the scripts and tests import
setup:
	python3 -m pip install -q --disable-pip-version-check $(PYTHON_PACKAGES)

# Synthesise the controller to kit cells as SPICE
ctrl: build/bb_ctrl.spice

build/sky130_fd_sc_hd__tt_025C_1v80.lib:
	mkdir -p build
	ln -sf $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $@

build/bb_ctrl.yosys.spice build/bb_ctrl.cells.v &: rtl/bb_ctrl.sv rtl/bb_ctrl.ys build/sky130_fd_sc_hd__tt_025C_1v80.lib
	yosys -q -l build/bb_ctrl.yosys.log -s rtl/bb_ctrl.ys

build/bb_ctrl.spice: build/bb_ctrl.yosys.spice build/bb_ctrl.cells.v tools/kit_ports.py
	python3 tools/kit_ports.py build/bb_ctrl.yosys.spice build/bb_ctrl.cells.v $(KIT_HD)/spice/sky130_fd_sc_hd.spice -o $@ --ports "clk en below sel0 sel1 pump_clk pgood tap_sel0 tap_sel1 tap_sel2 tap_sel3 discharge"

# Place and route the controller through the stock OpenROAD flow
flow:
	bash flow/run.sh build/flow

# Unit tests and the controller reset test
test: setup ctrl
	python3 -m pytest -v tests
	mkdir -p build/dv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/dv/tb_ctrl_reset.vvp dv/tb_ctrl_reset.sv rtl/bb_ctrl.sv \
		$(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v
	vvp -n build/dv/tb_ctrl_reset.vvp

# Logic benches of the controller around the model
logic:
	bash dv/logic.sh

# Whole circuit at the typical corner
tt: setup ctrl layout
	signoff sim $(CONFIG) startup --corner tt

# Every sign-off configuration
# The pump core's configuration runs beside the whole circuit's, on one core while the whole circuit's takes the
# rest, so that no more ngspice runs share the machine than it has cores. Each writes its own log, printed when
# both are done. With two cores or fewer the two run one after the other, each on every core.
CORES := $(shell nproc)

signoff: ctrl layout
	mkdir -p build/logs
	@echo "signoff: signoff/budboost.toml and signoff/bb_pump.toml on $(CORES) cores, logs in build/logs"
	if [ $(CORES) -gt 2 ]; then \
	  signoff run -j 1 signoff/bb_pump.toml > build/logs/signoff_bb_pump.log 2>&1 & pump=$$!; \
	  signoff run -j $$(( $(CORES) - 1 )) signoff/budboost.toml > build/logs/signoff_budboost.log 2>&1; whole=$$?; \
	  wait $$pump; core=$$?; \
	else \
	  signoff run -j $(CORES) signoff/bb_pump.toml > build/logs/signoff_bb_pump.log 2>&1; core=$$?; \
	  signoff run -j $(CORES) signoff/budboost.toml > build/logs/signoff_budboost.log 2>&1; whole=$$?; \
	fi; \
	cat build/logs/signoff_budboost.log build/logs/signoff_bb_pump.log; \
	echo "signoff/budboost.toml exit $$whole, signoff/bb_pump.toml exit $$core"; \
	test $$whole -eq 0 -a $$core -eq 0

clean:
	rm -rf build

# Pump core layout, redrawn every time because the script is quick
layout: setup
	mkdir -p build/gds
	python3 layout/bb_pump.py build/gds/bb_pump.gds

# Picture of the pump core layout
doc/bb_pump_layout.png: layout layout/plot.py
	klayout -zz -rd gds=build/gds/bb_pump.gds -rd png=$@ -r layout/plot.py

# Model record of 1 ms with the switch toggling at 10 kHz, from block runs at tt
record: ctrl layout
	rm -rf build/plots/record
	signoff sim $(CONFIG) record --corner tt --out build/plots/record

# Datasheet plots from five whole-circuit runs and the model record
# Each run has its own stamp, so make -j runs them side by side. The startup run also takes the 1.62 V point
# of the fast-ring rows and needs two cores. The layout is order-only because it is redrawn on every make,
# and its script stands in for it as a prerequisite.
PLOT_INPUTS := $(CONFIG) signoff/budboost.limits.toml $(wildcard spice/*.spice) benches/supplies.sp benches/others_off.sp \
	benches/threshold.sp benches/threshold_on.sp benches/threshold_others.sp tools/measure.py tools/replay.py \
	tools/stress.py layout/bb_pump.py build/bb_ctrl.spice

plots: setup build/plots/startup_tt.stamp build/plots/regulate_ff_hot.stamp build/plots/switchon_tt.stamp \
	build/plots/outputs_tt.stamp build/plots/modes_tt.stamp record
	python3 doc/plots.py --runs build/plots --out doc

build/plots/startup_tt.stamp: benches/startup.sp model/run.py $(wildcard model/*.sp) $(PLOT_INPUTS) | layout
	rm -rf build/plots/startup_tt
	signoff sim $(CONFIG) startup --corner tt --out build/plots/startup_tt
	touch $@

build/plots/regulate_ff_hot.stamp: benches/regulate.sp $(PLOT_INPUTS) | layout
	rm -rf build/plots/regulate_ff_hot
	signoff sim $(CONFIG) regulate --corner ff_hot --out build/plots/regulate_ff_hot
	touch $@

build/plots/switchon_tt.stamp: benches/switchon.sp $(PLOT_INPUTS) | layout
	rm -rf build/plots/switchon_tt
	signoff sim $(CONFIG) switchon --corner tt --out build/plots/switchon_tt
	touch $@

build/plots/outputs_tt.stamp: benches/outputs.sp $(PLOT_INPUTS) | layout
	rm -rf build/plots/outputs_tt
	signoff sim $(CONFIG) outputs --corner tt --out build/plots/outputs_tt
	touch $@

build/plots/modes_tt.stamp: benches/modes.sp $(PLOT_INPUTS) | layout
	rm -rf build/plots/modes_tt
	signoff sim $(CONFIG) modes --corner tt --out build/plots/modes_tt
	touch $@
