# budboost build and checks

PDK_ROOT ?= /opt/pdk
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CONFIG := signoff/budboost.toml
export TMPDIR := /tmp

.PHONY: all ctrl layout test tt signoff clean

all: ctrl layout

# Synthesise the controller to kit cells as SPICE
ctrl: build/bb_ctrl.spice

build/sky130_fd_sc_hd__tt_025C_1v80.lib:
	mkdir -p build
	ln -sf $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $@

build/bb_ctrl.yosys.spice build/bb_ctrl.cells.v &: rtl/bb_ctrl.sv rtl/bb_ctrl.ys build/sky130_fd_sc_hd__tt_025C_1v80.lib
	yosys -q -l build/bb_ctrl.yosys.log -s rtl/bb_ctrl.ys

build/bb_ctrl.spice: build/bb_ctrl.yosys.spice build/bb_ctrl.cells.v tools/kit_ports.py
	python3 tools/kit_ports.py build/bb_ctrl.yosys.spice build/bb_ctrl.cells.v $(KIT_HD)/spice/sky130_fd_sc_hd.spice -o $@ --ports "clk en below pump_clk pgood"

# Unit tests and the controller reset test
test: ctrl
	python3 -m pytest -v tests
	mkdir -p build/dv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/dv/tb_ctrl_reset.vvp dv/tb_ctrl_reset.sv rtl/bb_ctrl.sv \
		$(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v
	vvp -n build/dv/tb_ctrl_reset.vvp

# Whole circuit at the typical corner
tt: ctrl layout
	signoff sim $(CONFIG) startup --corner tt

# Every sign-off configuration
signoff: ctrl layout
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done

clean:
	rm -rf build

# Pump core layout, redrawn every time because the script is quick
layout:
	mkdir -p build/gds
	$${PYTHON_EXE:-python3} layout/bb_pump.py build/gds/bb_pump.gds

# Picture of the pump core layout
doc/bb_pump_layout.png: layout layout/plot.py
	klayout -zz -rd gds=build/gds/bb_pump.gds -rd png=$@ -r layout/plot.py
