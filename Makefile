CONFIG := signoff/hurrywake.toml
CORNER ?= tt
VVP := build/rtl/sar_ctrl_cosim.vvp
RTL := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv

.PHONY: all rtl cdac bench test signoff clean

all: rtl
	signoff sim $(CONFIG) macro --corner tt

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

cdac:
	python3 scripts/gen_cdac.py spice/cdac.sp

bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: rtl
	python3 tests/run.py

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
