# HurryWake

HurryWake is a 10-bit, 1 MS/s charge-redistribution SAR ADC hard macro on IHP SG13G2 at 1.2 V,
for the diagnostics channel of an optical transceiver. The host keeps it powered down between
polls. On release it starts its bias, trims its comparator offset with the same state machine
that runs the conversions, and delivers the first valid code within 5 us. The host holds pd
high until vdd is within its range. The array is a single-ended, binary-weighted set of 1024
cap_cmim units, each 2.74 um square, sized from Pelgrom matching so that 3 sigma of the mid-code
DNL is 0.35 LSB with kc = 1 %um.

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
ngspice with every analog block as transistors and the control logic as its RTL under d_cosim. The rows
that the comparator's new pair, the wider TGs and the model's lag deck changed give the figures
of the run of .ci/run on commit 54772e4 at tt, which the run on commit afdacef gave again.

| figure | tt | limit | run |
|---|---|---|---|
| valid conversions from power-down release | 6 of 6 | at least 6 | macro, extracted array |
| codes for the centres of 1002, 21, 769, 254, 513, 510 | 1002, 21, 769, 254, 513, 510 | within 32 LSB | macro, extracted array |
| distance from the end-point line | 0 LSB | at most 1 LSB | macro, extracted array |
| power from vdd and vref at 1 MS/s, with logic_supply's rail capacitor | 36.3 uW | at most 100 uW | macro, extracted array, CI run of commit cb7465d |
| power-down release to first valid code | 2.31 us | at most 5 us (3 us stretch) | macro, extracted array, CI run of commit cb7465d |
| trim code found at wake-up | 42 | | macro, extracted array |
| comparator offset after trim, 10 mismatch samples | -0.32 to 0.42 mV | within 2 mV | offset, extracted array, CI run of commit cb7465d |
| comparator offset at code 32, 10 mismatch samples | -10.6 to -8.0 mV | reported | offset, extracted array, CI run of commit cb7465d |
| trim steps 31 to 32, 32 to 33, 0 to 1 | 1.03, 0.99, 1.03 mV | 0.6 to 1.4 mV (project rows) | comparator, schematic |
| comparator decision time at 0.25 mV | 5.3 ns | 25 ns (project row) | comparator, schematic |
| comparator noise (an estimate from .noise) | 101 uV rms | 200 uV (project row) | comparator, schematic |
| bias ready after pd release, after the end of a 1 us vdd ramp with pd low | 0.82 us, 0.81 us | at most 1.5 us | startup, schematic |
| bias ready, 10 mismatch samples, tt, ss, ff | 0.55 to 0.88, 1.03 to 1.23, 0.30 to 0.68 us | at most 1.5 us (project row) | startup, schematic, CI run of commit cb7465d |
| bias current error when ready rises, after pd release and after the 1 us ramp | 0.0022 %, 0.0022 % | at most 5 % | startup, schematic |
| supply-level detector trip, falling supply with pd low; highest of 30 mismatch samples at ss_bcs, cell woken from pd and ramped cell | 0.842 V; 0.998 V, 1.002 V | below 1.08 V at 3 sigma (project rows) | startup, schematic; make trip-samples |
| vdd when ready rises on a 100 us vdd ramp with pd low, and the bias current error then | 0.851 V, 35.8 % | at most 5 %, not met (signoff/pending) | startup, schematic |
| trim code and codes after a 10 us vdd ramp with pd low, tt and ss | 43 and 43; every code 1 LSB high at tt, the six as ideal at ss | | make ramp, extracted array |
| power-down current, with the logic's cells on the clamped rail, ff, 1.32 V, 95 C | 1.49 uA: analog blocks 1.40, header 0.060, rest of logic_supply 0.026, cells under 0.001 uA | at most 2 uA | pd, extracted array and the logic's cells, CI run of commit cb7465d |
| track time constant spread over vin | 0.22 ns | 0.5 ns budget | sampler, extracted array |
| top-plate switch time constant, off-current | 1.9 ns, 0.24 nA | 5 ns, 20 nA (project rows) | sampler, extracted array |
| top plate and sampled error 230 ns into a track that lifts the bottom plates from 0 to 0.98 V | 0.0001 mV, 0.0017 mV | 0.24 mV (project rows) | sampler, extracted array |
| TG off to dac_ok, dac_ok to TG on | 0.63 ns, 1.42 ns | 0.2 ns (project rows) | sampler, extracted array |
| TG off to b9 reference on, reference off to TG on | 1.42 ns, 0.82 ns | 0.2 ns (project rows) | sampler, extracted array |
| top plate's rise as the top-plate switch opens | 6.6 mV | printed | sampler, extracted array |
| MSB step error 31 ns after dac_ok rises | 0.018 LSB | 0.25 LSB (project row) | cdac, extracted array |
| worst-code DNL, 99.7th percentile of 1000 mismatch draws, the signed-off stream | 0.284 LSB | below 0.5 LSB | model, extracted array |
| the same over ten further streams, the typical figure | 0.302 to 0.356 LSB, mean 0.328 | | model, extracted array, make dnl-streams |
| lowest SNDR of 20 draws, full-scale tone at 489.3 kHz | 60.4 dB (57.7 dB at ss) | at least 56 dB (59 dB stretch) | model, extracted array |
| largest code difference, model against transistors, six DC inputs | 0 LSB (0 at ss, 1 at ff) | at most 1 LSB | agreement, extracted array |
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

The model's sampled error reads the tracking sampler's lag at each input level from an ac
deck at the corner. At ss that lag peaks about 1.4 ns high near 0.6 V, where both devices of
each TG are near threshold, and it sets the model's lowest SNDR there.

CI runs every row at tt, ss (1.08 V, -40 C) and ff (1.32 V, 95 C), and its log holds those
figures. Rows still open at any corner are listed in signoff/pending with their measured
figures. doc/crossings.rst records the block benches at the crossings of the corners,
doc/design.md explains the trim, the model, the logic and the layout, doc/run_time.md gives the
CI run's time, doc/failures.rst the design failures and doc/design_review.rst the review's
findings with the runs that cover them.

## Commands

- `make` builds the logic and runs the whole macro at tt, printing its codes and figures.
- `make test` runs the unit tests (the project's test command).
- `make bench BENCH=offset CORNER=ss` runs one bench at one corner.
- `make layout`, `make weights` and `make kit-rules` draw the array, print its extracted weights
  and measure the two kit rules.
- `make crossings` runs each block's shortest bench at the four crossings, outside CI.
- `make ramp` runs the whole macro on a 10 us supply ramp with pd held low at tt and ss and
  prints its trim code and six codes once the supply is up, outside CI.
- `make trip-samples` runs the startup bench under 30 mismatch samples at ss and at the crossing
  ss_bcs and prints the supply-level detector's trip and the bias ready time, outside CI.
- `make sine CORNER=ss PHASE=0.25` converts a full-scale 468.75 kHz sine on the whole macro
  and prints its SNDR beside the model's on the same sampling instants, outside CI.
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
