CONFIG := signoff/hurrywake.toml
CORNER ?= tt
VVP := build/rtl/sar_ctrl_cosim.vvp
RTL := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv

.PHONY: all rtl cdac layout weights picture bench test signoff crossings clean kit-rules plots logic

all: rtl layout
	signoff sim $(CONFIG) macro --corner tt

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

cdac:
	python3 scripts/gen_cdac.py spice/cdac.sp

layout:
	$${PYTHON_EXE:-python3} scripts/draw_cdac.py build/gds/cdac.gds

# doc/cdac_layout.png is generated; it is committed for the README
picture: layout
	$${PYTHON_EXE:-python3} scripts/cdac_png.py build/gds/cdac.gds doc/cdac_layout.png

weights: layout
	signoff extract signoff/cdac.toml cdac
	python3 scripts/cdac_weights.py build/extracted/cdac.spice

bench: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

logic:
	python3 scripts/logic_bench.py

test: rtl
	$${PYTHON_EXE:-python3} tests/run.py

signoff: rtl layout
	signoff run $(CONFIG)

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: rtl layout
	python3 scripts/crossings.py build/crossings

# the datasheet's plots, from the files of a whole signoff run's model and macro benches
RUNS ?= build/signoff/hurrywake/spec
SOURCE ?= a signoff run
plots:
	python3 scripts/datasheet_plots.py $(RUNS) --corner tt --out doc --source "$(SOURCE)"

kit-rules: layout
	$${PYTHON_EXE:-python3} scripts/kit_rules.py build/gds/cdac.gds cdac

# the control logic through the stock OpenROAD flow, outside signoff (signoff's bench is "flow")
.PHONY: flow logic-netlist
flow:
	$${PYTHON_EXE:-python3} scripts/flow.py --out build/flow

# the flow's synthesised logic as the kit's cells, for the pd bench
logic-netlist:
	$${PYTHON_EXE:-python3} scripts/logic_netlist.py --out build/logic

clean:
	rm -rf build
