CONFIG := signoff/hurrywake.toml
CORNER ?= tt
VVP := build/rtl/sar_ctrl_cosim.vvp
RTL := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv

.PHONY: all rtl cdac layout weights picture bench test signoff crossings clean kit-rules plots logic

all: rtl layout
	signoff sim $(CONFIG) macro --corner tt

rtl: $(VVP) build/rtl/rail_pattern.vvp

$(VVP): $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

# the rail bench's pattern source around its own copy of sar_ctrl
build/rtl/rail_pattern.vvp: rtl/sar_ctrl.sv benches/rail_pattern.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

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

# the datasheet's plots: the model's from a whole signoff run's model bench files, the wake-up
# waveform from a macro run of its own at tt, since the deck writes it only with wake_plot=1
RUNS ?= build/signoff/hurrywake/spec
SOURCE ?= a signoff run
plots: rtl layout
	signoff sim $(CONFIG) macro --corner tt --at wake_plot=1 --out build/plots
	python3 scripts/datasheet_plots.py $(RUNS) --wake build/plots/spec/macro --corner tt --out doc --source "$(SOURCE)"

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

# ten further streams of 1000 DNL draws on the array of a model bench run at the corner; outside CI
.PHONY: dnl-streams
dnl-streams: rtl layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/dnl_streams/$(CORNER)
	python3 scripts/dnl_streams.py build/dnl_streams/$(CORNER)/spec/model/$(CORNER) --corner $(CORNER) \
		--out build/dnl_streams/$(CORNER)/streams.txt

# the rail bench at ss and ff, outside CI, which judges it at tt
.PHONY: rail-corners
rail-corners: rtl logic-netlist
	signoff sim $(CONFIG) rail --corner ss,ff --out build/rail_corners

# a near-Nyquist full-scale sine on the whole macro beside the model, outside CI; PHASE is a
# share of the record's bin spacing (0, 0.25, 0.5 or 0.75)
.PHONY: sine
PHASE ?= 0
sine: rtl layout
	signoff sim $(CONFIG) sine --corner $(CORNER) --at phase=$(PHASE) --out build/sine/$(CORNER)_phase$(PHASE)

# the startup bench under 30 fixed-seed mismatch samples at ss and at the crossing ss_bcs, for
# the supply-level detector's trip and the bias ready time at 1.08 V; outside CI
.PHONY: trip-samples
trip-samples: rtl layout
	python3 scripts/crossings.py --config-only build/trip_samples
	signoff sim build/trip_samples/hurrywake.toml startup --corner ss,ss_bcs --samples 30 --out build/trip_samples/runs

# the whole macro on a 10 us supply ramp with pd held low, at tt and ss, outside CI
.PHONY: ramp
ramp: rtl layout
	signoff sim $(CONFIG) ramp --corner tt,ss --out build/ramp
