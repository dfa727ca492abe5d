# HurryWake

HurryWake is a 10-bit, 1 MS/s charge-redistribution SAR ADC hard macro on IHP SG13G2 at 1.2 V,
for the diagnostics channel of an optical transceiver. The host keeps it powered down between
polls. On release it starts its bias, trims its comparator offset with the same state machine
that runs the conversions, and delivers the first valid code within 5 us. The array is a
single-ended, binary-weighted set of 1024 cap_cmim units, each 2.74 um square, sized from Pelgrom
matching so that 3 sigma of the mid-code DNL is 0.35 LSB with kc = 1 %um.

```
 vin ──[ sampler: 11 TGs ]──── b9..b0, bt ──[ cdac: 1024 cap_cmim, switches on vref ]── top ─────────────┐
 vcm ──[ top-plate switch ]──────────────────────────────────────────────────────────────────────────────┤
            dac_ok ─────────────────────────> predrivers                                                 v
 clk ─[clock gate]─> [ sar_ctrl ] ── track, topsw_open, dac_off, dac[9:0], comp_en, trim[5:0] ──> [ comparator ] <── vcm
                         ^  ^                                                                         │      ^ vbp
                         │  └── comp ─────────────────────────────────────────────────────────────────┘      │
                         └───── bias_ready and rail_ok ──[ logic_supply ]<── bias_ready ──[ bias ] ──────────┘
 vdd ──[ logic_supply: header, clamp, rail capacitor, rail_ok ]── vdd_logic ──> sar_ctrl's cells
```

## Results

Figures from `signoff sim signoff/hurrywake.toml BENCH --corner tt` (and `signoff/cdac.toml` for
the cdac bench), except where a row names the CI run. doc/datasheet.md gives every figure over
the three corners from one CI run. The array is drawn, and every bench that holds it (macro,
pd, sampler, offset, cdac, model and agreement) simulates its extracted netlist with the other
blocks' schematics. The comparator and startup benches have no array. The whole-macro run is
ngspice with every analog block as transistors and the control logic as its RTL under d_cosim.

| figure | tt | limit | run |
|---|---|---|---|
| valid conversions from power-down release | 6 of 6 | at least 6 | macro, extracted array |
| codes for the centres of 1002, 21, 769, 254, 513, 510 | 1002, 21, 769, 254, 513, 510 | within 32 LSB | macro, extracted array |
| distance from the end-point line | 0 LSB | at most 1 LSB | macro, extracted array |
| power from vdd and vref at 1 MS/s, with logic_supply's rail capacitor | 33.4 uW | at most 100 uW | macro, extracted array |
| power-down release to first valid code | 2.25 us | at most 5 us (3 us stretch) | macro, extracted array |
| trim code found at wake-up | 41 | | macro, extracted array |
| comparator offset after trim, 10 mismatch samples | -0.41 to 0.59 mV | within 2 mV | offset, extracted array, CI run of commit 0e89eb4 |
| comparator offset at code 32, 10 mismatch samples | -12.7 to -8.1 mV | reported | offset, extracted array, CI run of commit 0e89eb4 |
| trim steps 31 to 32, 32 to 33, 0 to 1 | 1.06, 1.03, 1.06 mV | 0.6 to 1.4 mV (project rows) | comparator, schematic |
| comparator decision time at 0.25 mV | 6.2 ns | 25 ns (project row) | comparator, schematic |
| comparator noise (an estimate from .noise) | 117 uV rms | 200 uV (project row) | comparator, schematic |
| bias ready after pd release, after a vdd ramp | 0.80 us, 0.76 us | at most 1.5 us | startup, schematic |
| bias ready, 10 mismatch samples, tt, ss, ff | 0.48 to 0.81, 1.00 to 1.19, 0.26 to 0.67 us | at most 1.5 us (project row) | startup, schematic, CI runs of commits b78a18f and 0e89eb4 |
| bias current error when ready rises | 0.002 %, 0.002 % | at most 5 % | startup, schematic |
| power-down current, with the logic's cells on the clamped rail, ff, 1.32 V, 95 C | 1.26 uA: analog blocks 1.17, header 0.060, rest of logic_supply 0.026, cells under 0.001 uA | at most 2 uA | pd, extracted array and the logic's cells |
| track time constant spread over vin | 0.22 ns | 0.5 ns budget | sampler, extracted array |
| top-plate switch time constant, off-current | 1.9 ns, 0.24 nA | 5 ns, 20 nA (project rows) | sampler, extracted array |
| top plate and sampled error 230 ns into a track that lifts the bottom plates from 0 to 0.98 V | 0.0001 mV, 0.0017 mV | 0.24 mV (project rows) | sampler, extracted array |
| TG off to dac_ok, dac_ok to TG on | 0.63 ns, 1.42 ns | 0.2 ns (project rows) | sampler, extracted array |
| TG off to b9 reference on, reference off to TG on | 1.42 ns, 0.82 ns | 0.2 ns (project rows) | sampler, extracted array |
| top plate's rise as the top-plate switch opens | 14.0 mV | printed | sampler, extracted array |
| MSB step error 31 ns after dac_ok rises | 0.018 LSB | 0.25 LSB (project row) | cdac, extracted array |
| worst-code DNL, 99.7th percentile of 1000 mismatch draws, the signed-off stream | 0.284 LSB | below 0.5 LSB | model, extracted array |
| the same over ten further streams, the typical figure | 0.302 to 0.356 LSB, mean 0.328 | | model, extracted array, make dnl-streams |
| lowest SNDR of 20 draws, full-scale tone at 489.3 kHz | 60.3 dB | at least 56 dB (59 dB stretch) | model, extracted array |
| largest code difference, model against transistors, six DC inputs | 0 LSB (also at ss and ff) | at most 1 LSB | agreement, extracted array |
| failed checks of the logic's self-checking bench | 0 | 0 | logic, RTL around the model |
| unknown outputs after reset, Icarus | 0 | 0 | logic, RTL |
| output bits not 0 while pd is high or bias_ready is low | 0 | 0 (project row) | logic, RTL |
| worst setup or hold slack, slow and fast corners, 5% derate | 0.125 ns | at least 0 | flow, routed logic |
| route violations, DRC markers, LVS errors | 0, 0, 0 | 0 | flow, routed logic |
| antenna diode cells on clk, pd, bias_ready, comp | 0 | 0 (project row) | flow, routed logic |
| lowest vdd_logic while converting, below vdd | 1.68% | 5% (project row) | rail, the logic's cells |
| pd release to vdd_logic within 5%, then to rail_ok | 15.1 ns, 57.2 ns | 50 ns, after the rail (project rows) | rail, the logic's cells |
| the cells' codes and trim codes against the RTL's, same pattern | 4 of 4 equal | all (project row) | rail, the logic's cells |
| clock cycles from bias_ready_logic to ready after a 5 ns pd pulse | 10, a whole trim search | 10 (project row) | rail, the logic's cells |
| logic power at 16 MHz, converting | 73.6 uW | reported | flow, routed logic, typical Liberty |

CI runs every row at tt, ss (1.08 V, -40 C) and ff (1.32 V, 95 C), and its log holds those
figures. Rows still open at any corner are listed in signoff/pending with their measured
figures. doc/crossings.rst records the block benches at the crossings of the corners.

The untrimmed offset of about -10 mV at tt comes mostly from the top-plate switch. The
comparator alone gives -0.52 mV at code 32, while the top plate rises 14.0 mV as the switch
opens in the sampler bench, whose load and timing differ from the offset bench's. The trim
search opens the same switch, so it removes that rise with the comparator's own offset. In the
CI runs of commits dabe12a and b78a18f the trimmed offset over ten samples lay from -0.39 to
+0.60 mV at tt (half step 0.52 mV, mean +0.11 mV) and from -0.46 to +0.71 mV at ff (half step
0.65 mV, mean +0.21 mV), but at ss nine of ten samples were positive, from -0.10 to +0.39 mV
against a half step of 0.32 mV (mean +0.15 mV). The CI run of commit 0e89eb4, whose windows sit
in the first two conversions after ready, gave -0.41 to +0.59 mV at tt (mean +0.10 mV), -0.43
to +0.73 mV at ff (mean +0.22 mV) and +0.01 to +0.39 mV at ss, all ten positive (mean +0.15
mV). The item stands in signoff/pending.

The planted trim fault (each trim bank on the other integrating node) makes the comparator
bench print negative trim steps at all three corners (-1.06, -0.65 and -1.34 mV from code 31
to 32 at tt, ss and ff, signoff sim of the faulty copy), and the cdac configuration's layout
fault is caught by LVS. The other two planted faults are one MSB unit left out of the
placement table, so that the schematic and the drawn array both hold 511 units on b9
(dnl_model on the model bench), and the trial bit kept when comp says the DAC is above the
input (logic_bench).

## Model

model/hurrywake_model.sv is a real-number model of the analog blocks around the same
rtl/sar_ctrl.sv, run under Icarus. The top plate follows charge conservation over each plate's
capacitance, the termination unit and the top plate's parasitic capacitance. The comparator
adds its threshold, its trim step times the code and a Gaussian noise, and the sampler adds the
sampled error against vin, read from a table of its value at zero slope and its lag behind the
sampling instant. Each unit is drawn as the kit draws it, one draw of 1% scaled by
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
and the top plate's drift while it floats (one more read in model/sampler.sp). A moving input
still reads the sine table. The model then gives the transistors' codes and trim codes at tt,
ss and ff (run of .ci/run on commit f6630c1). Left out are a first trim comparison
that leaves the top plate 0.175 mV higher at tt, since the comparator's tail node rests lower
after power-down, and a memory of the previous input of up to 0.17 mV after a falling step,
whose cause was not found.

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

## Run time

ngspice takes tstep as its largest time step, so each deck's tstep follows what it resolves
(1 ns for the macro and offset benches). The macro gave the same codes, trim code and wake time
at tt, ss and ff with 1 ns as with 0.1 ns, and power within 0.2%. About 70% of its time points
fall in the few ns after each clock edge, where the comparator regenerates, the logic's outputs
switch and the array settles, and 85% of its time goes into loading the matrix. One macro run
at tt took 10 minutes of wall time while other simulations shared the machine.

At its end .ci/run prints the wall time and the CPU minutes of the whole run (the user and
system time of every process it waited for), the CPU minutes over two as an estimate of a run
held to two cores, and the minutes of each bench summed over its run folders
(scripts/ci_minutes.py: each simulation from its deck or command line to the end of its log,
one thread each). Where more simulations ran than cores, that table counts their wall time,
which exceeds their CPU time.

| runs of | count | minutes, CI run of 2acf0de | minutes, CI run of 0e89eb4 | minutes, run of f6630c1, shared machine |
|---|---|---|---|---|
| offset, 10 samples at each corner | 30 | 204.7 | 128.3 | 269.3 |
| agreement: macro and block decks | 3 | 41.1 | 70.3 (39.5 CPU) | 125.3 |
| model: block decks, draws, tones | 3 | 19.0 | 41.8 (21.4 CPU) | 91.0 |
| startup, nominal and 10 samples at each corner | 33 | 36.7 | 25.3 | 34.1 |
| macro | 3 | 21.5 | 19.9 | 38.6 |
| pd, ff | 1 | 11.0 | 11.9 (7.8 CPU) | 21.8 |
| rail, tt | 1 | | | 14.8 |
| comparator, sampler, flow, logic, the array's configuration | 11 | 13.5 | 15.1 | 18.3 |
| planted faults | 7 | 25.6 | 25.3 | 29.7 |
| total of the table | 91 | 373.0 | 338.1 | 642.9 |
| whole run: wall time on 8 cores | | 3431 s | 2412 s | 5007 s |
| whole run: CPU minutes | | 367.6 | 277.8 | 405.9 |
| two cores, an estimate (CPU minutes over two) | | 184 minutes | 139 minutes | 203 minutes |

The run of .ci/run on a clean clone of commit f6630c1 added the rail bench at tt and the model's
held-input and kickback decks, and two to three other simulations ran beside it throughout, so
its figures are high by an amount that was not measured. The budget of 370 CPU minutes is
therefore not shown for it, and ci_time stays in signoff/pending.

Both runs were on a clean clone with an empty HOME, on the same 8-core host, with nothing else
running; the run of 2acf0de was timed with /usr/bin/time, since its .ci/run printed only its
wall time. The CPU figures in brackets were sampled with ps every 5 s during the run of 0e89eb4
(a script of the session, not kept): the model and agreement benches run their decks side by
side, so in that run more simulations than cores ran at once and their decks' wall time was
about twice their CPU time. The run of 0e89eb4 takes 76% of the CPU minutes of 2acf0de on the
same host, not half. The third review measured 2acf0de at about 740 CPU minutes and 6312 s on a
slower host, where 0e89eb4 would then take about 560 CPU minutes, and a run held to two cores
there about 280 minutes, past CI's 120. ci_time stays in signoff/pending with these figures.

The cuts, each with every row, sample count, corner and planted fault as before:
- The offset bench finds the threshold in the first two conversions after ready (the logic's
  code, then code 32), counted from the first clock edge after ready, and leaves out the third
  window (the LSB-flipped code), whose step the comparator bench holds at every corner. It runs
  the bias cell's start at reltol = 1e-4 and the trim search and the windows at 1e-5: 4.3
  minutes a sample in place of 6.8 (run folders of the two CI runs). doc/failures.rst has the
  five attempts.
- The startup bench runs 4 us in place of 6 us and averages its final current from 3.5 to 4 us.
- The pd bench runs 2 us in place of 3 us and averages from 1 to 2 us, sixteen clock cycles.
- The macro bench stops 45 ns after the sixth valid code, at about 7.5 us in place of 9.6 us.
- The model and agreement benches run their block decks side by side, and the agreement its
  whole-macro run beside them, one thread each. This shortens the longest chain of the run and
  saves no CPU time.

Every figure that a row reads was compared, run folder by run folder, between the CI runs of
2acf0de and 0e89eb4 on the same host. The model, agreement, comparator, sampler, flow and
logic figures are the same at every corner, and the macro's codes, trim codes and wake times
too, with its power within 0.001 uW. pd_current moved from 4.5165 to 4.5169 uA, and one startup
figure moved (ss sample 2, current error at ready, 0.08331 to 0.08330%). Every one of the
30 offset samples found the same trim code. The trimmed offsets moved by at most 0.052 mV at tt
(sample 2), 0.112 mV at ss (sample 8, -0.099 to +0.012 mV) and 0.043 mV at ff (sample 6), the
untrimmed by at most 0.007 mV at tt, 0.117 mV at ss (sample 5) and 0.006 mV at ff. Three of
the 60 offsets, all at ss, thus moved by more than 0.1 mV, the bench's own bound on a finished
search. Windows one conversion later gave the new figures within 0.03 mV at ss (seven samples,
signoff sim outside CI), so the move is not the bias cell still settling after ready. The
landed bench's windows changed the trim code 100 ns before their search, where the new second
window has 310 ns, and its ten comparisons could fall in two conversions; which of the two
moved the figures was not separated by a run.

The offset bench's trim search and windows run at reltol = 1e-5 (doc/failures.rst). The bench
spends about 85% of its time loading the transistor models, about 5.6 us for each transistor
at each iteration. Each trim bit's unit switches are therefore one transistor of 2^b unit
fingers, which draws its mismatch from the same area, and the netlist holds 396 transistors in place of 510. One offset sample
at tt (sample 1, four runs on the machine) then took 8.0 minutes in place of 9.8, and one
macro run at tt 7.6 minutes, with the same six codes, trim code 41, wake time 2.25 us and
30.6 uW. Trials on the same offset sample gave no further gain worth its cost: reltol = 1e-4
takes 5.7 minutes but once stalled at a balanced latch and decides comparisons near the
threshold by solver error; KLU gained 2%, tstep 2 ns 5%, slower bench and logic bridge edges
and trtol = 20 nothing. Of that sample's 45,168 accepted time points, 44% fall within 5 ns
after a rising clock edge and 41% within 10 ns after a falling one, where the comparator
decides.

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

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vref | in | 1.0 V reference, feeds the reference switches only |
| vcm | in | 0.5 V, top-plate and comparator reference |
| vin | in | 0 to 1.0 V |
| clk | in | 16 MHz, may run during power-down |
| pd | in | power-down, active high, asynchronous |
| data[9:0] | out | last code, loaded in cycle 14 |
| valid | out | high for one cycle with each new code |
| ready | out | trim done, conversions running |
| trim[5:0] | out | trim code found at wake-up, for test |

## Conversion

A conversion takes 16 cycles of the 16 MHz clock. The TGs and the top-plate switch are on in
cycles 0 to 3. At the edge that ends cycle 3 the top-plate switch opens first, then the TGs, and
dac_ok rises once the TG gates are off. Cycles 4 to 13 decide the bits MSB first (the trial bit
is set at the rising edge, the DAC settles while clk is high and the comparator evaluates while
clk is low). The code is loaded with valid in cycle 14, and cycle 15 grounds the bottom plates
with the top-plate switch closed.

On wake-up the logic waits for the bias cell's ready behind a two-flip-flop synchroniser, opens
the top-plate switch once with the TGs off and the bottom plates grounded, and runs a six-step
binary search of the trim code from 32 with the comparator's half-step capacitor switched in.

## Logic supply

The logic's cells sit on vdd_logic, which spice/logic_supply.sp (hand-written, on vdd) switches
off in power-down. A 100 um PMOS header at L = 0.3 um joins vdd_logic to vdd while pd is low,
and an NMOS clamp holds vdd_logic at vss while pd is high. Each gate is driven only once the
other device's gate has turned it off, so the two never conduct together. A 70 pF MOS capacitor
(5,520 um2 of gate at L = 4 um) holds the rail through the clock edges, sized for a whole
cycle's charge at ff. rail_ok falls with pd and rises about 57 ns (tt) after the header turns
on, from an RC on rppd and MIM, and the logic sees bias_ready only through an always-on AND with
rail_ok. A pd pulse of a few ns therefore holds the logic in reset until the rail is good again,
although the bias cell's ready stays high through it.

Every output of sar_ctrl is 0 in reset, the level of the clamped rail, so power-down, reset
and the rail's return all show the same levels. The top-plate switch and the reference
switches take topsw_open and dac_off, whose 0 closes the switch and grounds every bottom plate,
and trim resets to 0 and is loaded with 32 in the IDLE step. clk, pd, bias_ready and comp reach
the cells from always-on nodes, and the flow bench counts the antenna diode cells on those
inputs of the routed netlist, which would conduct into the clamped rail.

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

## Commands

- `make` builds the logic and runs the whole macro at tt, printing its codes and figures.
- `make test` runs the unit tests (the project's test command).
- `make bench BENCH=offset CORNER=ss` runs one bench at one corner.
- `make layout`, `make weights` and `make kit-rules` draw the array, print its extracted weights
  and measure the two kit rules.
- `make crossings` runs each block's shortest bench at the four crossings, outside CI.
- `make flow` runs the logic through the OpenROAD flow into build/flow, `make logic` runs the
  logic bench and reset test, and `make logic-netlist` writes the logic's cell netlist for the
  pd bench.
- `make plots RUNS=build/signoff/hurrywake/spec` draws the datasheet's plots from a whole
  signoff run's model and macro files (it needs matplotlib).

## Tools

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with
its d_cosim and Icarus library, Icarus Verilog 13, Python 3 with numpy, Yosys with read_slang,
OpenROAD, KLayout, the OpenROAD flow scripts under FLOW_HOME and the IHP SG13G2 PDK under
PDK_ROOT. `make plots` also needs matplotlib. `signoff run signoff/hurrywake.toml` runs every bench at the typical, slow and fast
corners and judges each figure against the specification, and `signoff run signoff/cdac.toml`
checks the drawn array (DRC, LVS and its settling bench). .ci/run starts the two side by side
and prints its wall time. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.
