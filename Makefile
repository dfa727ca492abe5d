CONFIG := signoff/hurrywake.toml
CORNER ?= tt
VVP := build/rtl/sar_ctrl_cosim.vvp
RTL := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv

.PHONY: all rtl cdac layout weights picture bench test signoff crossings clean kit-rules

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

test: rtl
	$${PYTHON_EXE:-python3} tests/run.py

signoff: rtl layout
	signoff run $(CONFIG)

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: rtl layout
	python3 scripts/crossings.py build/crossings

kit-rules: layout
	$${PYTHON_EXE:-python3} scripts/kit_rules.py build/gds/cdac.gds cdac

clean:
	rm -rf build
