# HurryWake

HurryWake is a 10-bit, 1 MS/s charge-redistribution SAR ADC hard macro on IHP SG13G2 at 1.2 V,
for the diagnostics channel of an optical transceiver. The host keeps it powered down between
polls. On release it starts its bias, trims its comparator offset with the same state machine
that runs the conversions, and delivers the first valid code within 5 us. The array is a
single-ended, binary-weighted set of 1024 cap_cmim units, each 2.74 um square, sized from Pelgrom
matching so that 3 sigma of the mid-code DNL is 0.35 LSB with kc = 1 %um.

```
 vin ──[ sampler: 11 TGs ]──── b9..b0, bt ──[ cdac: 1024 cap_cmim, switches on vref ]── top ──┐
 vcm ──[ top-plate switch ]─────────────────────────────────────────────────────────────────┤
            dac_ok ─────────────────────────> predrivers                                      v
 clk ─[pd gate]─> [ sar_ctrl ] ── track, topsw, dac_en, dac[9:0], comp_en, trim[5:0] ──> [ comparator ] <── vcm
                      ^  ^                                                                 │    ^ vbp
                      │  └── comp ─────────────────────────────────────────────────────────┘    │
                      └───── ready ────────── [ bias: beta multiplier, start-up, pd clamps ] ────┘
```

## Results

Figures from `signoff sim signoff/hurrywake.toml BENCH --corner tt` on the schematic (no layout
is drawn yet). The whole-macro run is ngspice with every analog block as transistors and the
control logic as its RTL under d_cosim.

| figure | tt | limit | run |
|---|---|---|---|
| valid conversions from power-down release | 6 of 6 | at least 6 | macro, schematic |
| codes for the centres of 1002, 21, 769, 254, 513, 510 | 1003, 21, 770, 255, 514, 511 | within 32 LSB | macro, schematic |
| distance from the end-point line | 0.76 LSB | at most 1 LSB | macro, schematic |
| offset, gain error of the end-point line | -0.02 LSB, 0.10 %FS | reported | macro, schematic |
| power from vdd and vref at 1 MS/s | 25.8 uW | at most 100 uW | macro, schematic |
| power-down release to first valid code | 2.25 us | at most 5 us (3 us stretch) | macro, schematic |
| trim code found at wake-up | 40 | | macro, schematic |
| comparator offset after trim, 10 mismatch samples | -0.27 to 0.91 mV | within 2 mV | offset, schematic |
| comparator offset at code 32, 10 mismatch samples | -16.6 to -9.8 mV | reported | offset, schematic |
| bias ready after pd release, after a vdd ramp | 0.80 us, 0.76 us | at most 1.5 us | startup, schematic |
| bias current error when ready rises | 0.002 %, 0.002 % | at most 5 % | startup, schematic |
| power-down current, ff, 1.32 V, 95 C | 1.10 uA | at most 2 uA | pd, schematic |
| track time constant spread over vin | 0.20 ns | 0.5 ns budget | sampler, schematic |
| top-plate switch time constant, off-current | 1.8 ns, 0.24 nA | 5 ns, 20 nA (project rows) | sampler, schematic |
| top plate and sampled error 230 ns into a track that lifts the bottom plates from 0 to 0.98 V | 0.0001 mV, 0.0019 mV | 0.24 mV (project rows) | sampler, schematic |
| gap from TG off to dac_ok, dac_ok to TG on | 0.63 ns, 0.48 ns | positive | sampler, schematic |
| comparator decision time at 0.25 mV | 4.4 ns | 25 ns | comparator, schematic |
| comparator noise (an estimate from .noise) | 136 uV rms | 200 uV | comparator, schematic |
| MSB step error at the end of the clock-high half | 0.034 LSB | 0.25 LSB (project row) | cdac, schematic |

The whole macro also converts all six inputs at ss (1.08 V, -40 C) and ff (1.32 V, 95 C) in the
same CI run. Rows still open at any corner are listed in signoff/pending with their measured
figures. The offset bench finds each threshold by a ramp that is fine only within a few mV of
zero, so its code-32 offset and its trim step are coarse (see signoff/pending).

Five of the six codes are one above their centres in this run. A common shift of just over half
an LSB would give that: the trim leaves up to half a step, about 0.8 LSB at tt, and the end-point
line removes a common shift but not the rounding of each code. This run's trimmed offset was not
measured on its own.

One macro run at tt took 11.2 minutes of wall time (673 s) on its own core while the offset
bench's ten ss samples ran beside it, and 23 minutes inside an earlier full CI run with eight
simulations at once. The plan budgets
8 minutes, so the macro is the longest run of CI.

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

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file; cdac.sp and comparator.sp are typed out by scripts/gen_cdac.py and scripts/gen_comparator.py |
| rtl/ | sar_ctrl.sv and its d_cosim wrapper |
| benches/ | ngspice testbenches |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| scripts/ | the array and comparator generators and the macro bench's figures |
| tests/ | unit tests, planted faults |
| doc/ | design review table and design failures |

## Commands

- `make` builds the logic and runs the whole macro at tt, printing its codes and figures.
- `make test` runs the unit tests (the project's test command).
- `make bench BENCH=offset CORNER=ss` runs one bench at one corner.

## Tools

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with
its d_cosim and Icarus library, Icarus Verilog 13, Python 3 and the IHP SG13G2 PDK under
PDK_ROOT. `signoff run signoff/hurrywake.toml` runs every bench at the typical, slow and fast
corners and judges each figure against the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.
