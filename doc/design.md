# Design notes

## Comparator offset and trim

The untrimmed offset of about -10 mV at tt comes mostly from the top-plate switch. The
comparator alone gives -0.84 mV at code 32, while the top plate rises 6.6 mV as the switch
opens in the sampler bench, whose load and timing differ from the offset bench's (14.0 mV
before the TGs were made 1.5 times wider). The trim
search opens the same switch, so it removes that rise with the comparator's own offset. In the
CI runs of commits dabe12a and b78a18f the trimmed offset over ten samples lay from -0.39 to
+0.60 mV at tt (half step 0.52 mV, mean +0.11 mV) and from -0.46 to +0.71 mV at ff (half step
0.65 mV, mean +0.21 mV), but at ss nine of ten samples were positive, from -0.10 to +0.39 mV
against a half step of 0.32 mV (mean +0.15 mV). The CI run of commit 0e89eb4, whose windows sit
in the first two conversions after ready, gave -0.41 to +0.59 mV at tt (mean +0.10 mV), -0.43
to +0.73 mV at ff (mean +0.22 mV) and +0.01 to +0.39 mV at ss, all ten positive (mean +0.15
mV). With the comparator's 32 um pair and the wider TGs (CI run of commit 54772e4) the residual
lies from -0.26 to +0.51 mV at tt (mean +0.14 mV, eight of ten positive), -0.20 to +0.50 mV at
ss (mean +0.06 mV, seven positive, half step 0.34 mV) and -0.22 to +0.82 mV at ff (mean +0.29
mV, eight positive, half step 0.62 mV). The item stands in signoff/pending.

The planted trim fault (each trim bank on the other integrating node) makes the comparator
bench print negative trim steps at all three corners (-1.03, -0.69 and -1.24 mV from code 31
to 32 at tt, ss and ff, the faulty copy in the CI run of commit 54772e4), and the cdac configuration's layout
fault is caught by LVS. The other two planted faults are one MSB unit left out of the
placement table, so that the schematic and the drawn array both hold 511 units on b9
(dnl_model on the model bench), and the trial bit kept when comp says the DAC is above the
input (logic_bench).

## Model

model/hurrywake_model.sv is a real-number model of the analog blocks around the same
rtl/sar_ctrl.sv, run under Icarus. The top plate follows charge conservation over each plate's
capacitance, the termination unit and the top plate's parasitic capacitance. The comparator
adds its threshold, its trim step times the code and a Gaussian noise, and the sampler adds the
sampled error against vin (below). Each unit is drawn as the kit draws it, one draw of 1% scaled by
1/sqrt(area), from one fixed-seed stream.

The model bench (scripts/model_bench.py, bench model) takes every parameter from its own runs
at the corner: an ac deck reads each plate's capacitance and the top plate's on the extracted
array (model/capacitance.sp), the comparator bench's deck gives the threshold, trim step, half
step and noise, and a sampler deck (model/sampler.sp) gives the top plate's rise in the trim
search and the sampled error of a full-scale step after wake-up and of a 490 kHz full-scale
sine, sampled at sixteen phases (at tt the top plate rises 8.6 mV in the trim search and the
sampled input reads 8.8 to 9.7 mV low, the switch's pedestal over the plates' share of the
top plate). It then draws 1000 arrays for DNL from their transition
levels and runs 20 tone records for SNDR. The agreement bench (scripts/agreement_bench.py) runs
the same block decks, the model at the six DC inputs of the macro bench, noiseless as the
transistors are in transient, and the whole macro on transistors.

Until this change the model read 0 or 1 LSB above the transistors at the six inputs at every
corner (CI run of commit b78a18f: 1002, 22, 769, 255, 513, 510 at tt against 1002, 21, 769,
254, 513, 510). Traced runs of the macro and the model at tt put the top plate's difference at
the last decisions at +0.52 to -0.20 mV, following the input level. The sine table's pedestal
carries the tracking error of the sine's curvature, while a held input sees a flat pedestal
(-9.26 to -9.29 mV at tt), which accounts for the differences to within 0.13 mV. The model
therefore takes four more terms from block runs at the corner: the sampled error of a held
input (model/held.sp, DC inputs through the sampler onto the extracted array), the
comparator's kickback on the floating top plate and the trim steps above code 32
(model/kickback.sp, threshold searches with the comparator's input floating on a MIM of the
top plate's capacitance, -0.18 mV and 1.033 mV at tt),
and the top plate's drift while it floats (one more read in model/sampler.sp). The model then gives the transistors' codes and trim codes at tt,
ss and ff (run of .ci/run on commit f6630c1). Left out are a first trim comparison
that leaves the top plate 0.175 mV higher at tt, since the comparator's tail node rests lower
after power-down, and a memory of the previous input of up to 0.17 mV after a falling step,
whose cause was not found.

The sampled error is the held deck's pedestal at five DC levels, less the input's slope times
a lag, plus a term even in the slope and the lag squared times the input's curvature. The lag is
the small-signal lag of the tracking sampler from a short ac deck (model/lag.sp, 41 levels),
read at the level the input had 1.5 lags earlier (a shift fitted at ss, where it reads a
32-phase sine deck to 0.008 mV rms against 0.074 mV at one lag), with an offset and the even
term from the 490 kHz sine's pairs of opposite slope. At ss that lag is flat at 13.84 ns up to
about 0.45 V and peaks at 15.21 ns near 0.6 V, where both devices of each TG are near
threshold, while at tt and ff the bump is 0.25 and 0.2 ns. The earlier table, from sixteen
phases of the sine, straddled the peak. The even term is 0.21 to 0.27 ns2/mV at ss (the pairs
sit 0.93 mV above the DC pedestal at mid-scale) and about 0.01 ns2/mV at tt and ff.

The term was found with a copy of the macro bench converting a 468.75 kHz sine at ss (19
conversions, extracted array, outside CI), whose held samples were compared with the sampler
deck given the same inputs, slopes and previous samples: the two agree to 0.019 mV rms beyond a
sine fit, so nothing in the conversion adds error. The sixteen-phase table left 0.25 mV rms
against those samples, and the new terms leave 0.049 mV rms. The same runs ruled out a memory
of the previous conversion (at most 0.016 mV with the samples in another order), a kickback
that depends on the code (the held charge moves by at most 0.03 mV over the last eight
decisions) and DAC settling (every plate within 1 uV of its level at each decision).

## Logic and flow

verif/logic_tb.sv checks the logic around the model: every code of a slow ramp against the
ideal code, the trim search from -40 to +40 mV of offset (both ends of the range), pd in the
middle of a conversion and of the trim search, bias_ready falling while converting, valid for
one cycle every 16, and the top-plate switch at every sampling instant and in reset.
verif/reset_tb.sv drives every input to X before reset and counts unknown outputs after it.
scripts/logic_bench.py (bench logic) runs both.

scripts/flow.py (bench flow, `make flow`) runs rtl/sar_ctrl.sv through the stock OpenROAD flow
on sg13g2_stdcell with the settings in flow/, times the routed logic at the slow and fast
corners with a 5% derate, one corner loaded at a time, runs the kit's KLayout DRC and LVS on
its GDS (the LVS script called directly) and reports its power at the typical corner with the
activity of a gate-level run converting at 1 MS/s. The clock gate at the logic's input is the
kit's latch-based sg13g2_lgcp_1. `make logic-netlist` types the flow's synthesised netlist out
as the kit's cells (scripts/logic_netlist.py), and the pd bench holds them in power-down beside
the d_cosim logic, so that its current includes their leakage.

## Layout

scripts/draw_cdac.py draws the array with klayout.db into build/gds/cdac.gds (`make layout`,
never committed). It reads layout/cdac_placement.txt, which scripts/gen_cdac.py also reads to
type out spice/cdac.sp, so that LVS compares like with like. The units stand in whole columns
in common-centroid order inside a ring of dummies, the top plate runs on TopMetal1, and under
each column a reference-switch slice is sized to its units. The side dummy columns' top plates
go to top, so that every active column sees the same fringe. doc/cdac_layout.png is a picture
of the drawing, generated by scripts/cdac_png.py (`make picture`).

| figure | value | run |
|---|---|---|
| DRC, LVS | clean, match | `signoff run signoff/cdac.toml` |
| block area | 52,584 um2 | draw_cdac.py |
| unit capacitance to top | 12.11 fF | `make weights`, extracted array |
| b9 to b0 weights against their units | 512.006 to 0.999 | `make weights`, extracted array |
| b9 to top outside its own units | 0.074 fF | `make weights`, extracted array |
| largest distance from an N+ area to a substrate tie (LU.b) | 5.03 um | `make kit-rules` |
| smallest space beside a wide Metal5 line | 0.260 um against 0.24 um | `make kit-rules` |

Density is a chip-level check, and the array is no finished tile, so the cdac configuration
leaves density unset and the chip's fill takes care of it. `make kit-rules` measures LU.b and the
wide-line spaces with the project's own script, scripts/kit_rules.py. For one of its test
cases, two wide lines that face each other below the wide-line space along a run where their
edges coincide, the kit's DRC deck run on the same shapes reported nothing.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file; cdac.sp and comparator.sp are typed out by scripts/gen_cdac.py and scripts/gen_comparator.py |
| rtl/ | sar_ctrl.sv with its clock gate, and its d_cosim wrapper |
| model/ | the real-number model, its driver and the model bench's block decks |
| verif/ | the logic's self-checking bench and its reset test |
| flow/ | the OpenROAD flow's configuration, constraints and Tcl steps |
| benches/ | ngspice testbenches |
| signoff/ | the two signoff configurations, the locked limits and the pending list |
| scripts/ | the array and comparator generators, the array's drawing, weights and picture, the kit-rule script, the crossings, the macro bench's figures, the model, agreement, logic and flow benches, the DNL and SNDR measurements and the datasheet's plots |
| tests/ | unit tests, their cases and the planted faults |
| layout/ | the array's placement table |
| doc/ | datasheet with its plots, design review table, design failures, crossings and the layout picture |
