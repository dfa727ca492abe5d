# HurryWake datasheet

HurryWake is a 10-bit, 1 MS/s successive-approximation ADC hard macro on IHP SG13G2 at 1.2 V,
for the diagnostics channel of an optical transceiver. It converts a single-ended input from 0
to 1.0 V against an external 1.0 V reference. The host keeps it powered down between polls. On
release of pd it starts its bias, trims its comparator offset and delivers its first valid code
within 5 us, then converts continuously at 1 MS/s until pd is asserted again.

The converter samples on the bottom plates of a binary-weighted array of 1024 cap_cmim units,
each 2.74 um square and sized from Pelgrom matching so that 3 sigma of the mid-code DNL is 0.35
LSB. A PMOS-input StrongARM comparator with a 6-bit capacitive trim of about 1 mV a step decides
the bits, and one state machine runs both the conversion and the wake-up trim search.

## Block diagram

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

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vref | in | 1.0 V reference, feeds the reference switches only |
| vcm | in | 0.5 V, top-plate and comparator reference |
| vin | in | 0 to 1.0 V |
| clk | in | 16 MHz, may run during power-down |
| pd | in | power-down, active high, asynchronous; held high until vdd is within its range |
| data[9:0] | out | last code, loaded in cycle 14 of each conversion |
| valid | out | high for one clock cycle with each new code |
| ready | out | trim done, conversions running |
| trim[5:0] | out | trim code found at wake-up, for test |

## Operating conditions

| parameter | min | typ | max |
|---|---|---|---|
| vdd | 1.08 V | 1.2 V | 1.32 V |
| temperature | -40 C | 27 C | 95 C |
| vref, through at most 10 ohm with 100 pF at the pin | | 1.0 V | |
| vcm, through at most 10 ohm with 100 pF at the pin | | 0.5 V | |
| vin source impedance, with 1 pF at the pin | | | 500 ohm |
| clk, with edges of 0.5 ns | | 16 MHz | |

The three corners are tt (1.2 V, 27 C), ss (1.08 V, -40 C, slow passives) and ff (1.32 V,
95 C, fast passives). The block benches were also run at the crossings of these ranges (slow
and cold, fast and hot at 1.08 V, passives against transistors), outside the sign-off run.

## Electrical characteristics

Every figure below comes from one sign-off run on a clean clone, the run of .ci/run on commit
54772e4, unless its row names another run. The run on commit afdacef gave the same figures
wherever they were compared (the transistors' six codes at every corner in the agreement bench,
the model, offset, rail and comparator benches, and the wake and end-point figures of the
stretch rows) but the comparator's decision time, which the comparator deck's 1 ns maximum
step moved by up to 0.05 ns; the decision-time row is that run's, and the deck's present 0.5 ns
maximum step gives it again to the digits shown (CI run of commit cb7465d). Against the CI run of commit f6630c1 it adds the
comparator's 32 um pair with 25 fF of estimated wiring on each integrating node, bottom-plate
TGs 1.5 times wider and the model's lag read at every input level. The source column says whether a figure comes
from the model, the schematic or the extracted layout. The array is drawn, so every
transistor-level bench that holds it simulates its extracted netlist, with the other blocks
on their schematics and the control logic as its RTL under ngspice's d_cosim. The model is the
real-number SystemVerilog model, whose parameters its own bench measures at each corner on the
extracted array and the block schematics.

| parameter | min | typ (tt) | max | limit | source |
|---|---|---|---|---|---|
| resolution | | 10 bits | | | |
| conversion rate, 16 cycles of the 16 MHz clock | | 1 MS/s | | | |
| worst-code DNL, 99.7th percentile of 1000 mismatch draws | 0.283 LSB (ff) | 0.284 LSB | 0.284 LSB (ss) | below 0.5 LSB | model, extracted array |
| worst-code DNL, largest of the 1000 draws | 0.363 LSB (ff) | 0.363 LSB | 0.364 LSB (ss) | | model, extracted array |
| worst-code DNL p99.7 of ten further streams of 1000 draws, the typical figure | | 0.302 to 0.356 LSB, mean 0.328 LSB | | | model, extracted array, make dnl-streams at tt |
| SNDR, lowest of 20 draws, full-scale tone at 489.3 kHz | 57.7 dB (ss) | 60.4 dB | 60.4 dB (tt) | at least 56 dB (59 dB stretch) | model, extracted array |
| SNDR, mean of the 20 draws | 58.2 dB (ss) | 60.7 dB | 60.7 dB (tt) | | model, extracted array |
| ENOB of the lowest SNDR | 9.30 bits (ss) | 9.74 bits | 9.74 bits (tt) | | model, extracted array |
| INL at six DC inputs from 2% to 98% of full scale, end-point line | 0 LSB | 0 LSB | 0 LSB | at most 1 LSB | macro, extracted array |
| codes for the centres of 1002, 21, 769, 254, 513 and 510 | 1001, 21, 768, 253, 512, 509 (ff) | as ideal | as ideal | within 32 LSB | macro, extracted array |
| offset and gain error of the end-point line through the six codes | 0 LSB, 0 %FS | 0 LSB, 0 %FS | 0 LSB, 0 %FS | reported | macro, extracted array |
| largest code difference, model against transistors, at the six inputs | 0 LSB | 0 LSB | 1 LSB (ff) | at most 1 LSB | agreement, extracted array |
| comparator offset after the trim search, 10 mismatch samples a corner, CI run of commit cb7465d | -0.44 mV (ff) | -0.32 to +0.42 mV | +0.49 mV (ff) | within 2 mV | offset, extracted array |
| comparator offset at trim code 32, 10 mismatch samples a corner, CI run of commit cb7465d | -13.9 mV (ff) | -10.6 to -8.0 mV | -5.8 mV (ss) | reported | offset, extracted array |
| trim code found at wake-up, without mismatch | 42 (tt) | 42 | 43 (ss, ff) | | macro, extracted array |
| trim step, codes 31 to 32, 32 to 33 and 0 to 1 | 0.67 mV (ss) | 0.99 to 1.03 mV | 1.24 mV (ff) | 0.6 to 1.4 mV | comparator, schematic |
| comparator noise, an estimate from .noise | 73 uV rms (ss) | 101 uV rms | 124 uV rms (ff) | at most 200 uV rms | comparator, schematic |
| comparator decision time, 0.25 mV beyond the threshold, run of afdacef | 3.7 ns (ff) | 5.3 ns | 10.0 ns (ss) | at most 25 ns | comparator, schematic |
| power from vdd and vref at 1 MS/s, logic excluded, logic_supply included, CI run of commit cb7465d | 26.6 uW (ss) | 36.3 uW | 76.3 uW (ff) | at most 100 uW at tt | macro, extracted array |
| logic power at 16 MHz, converting | | 73.6 uW | | reported | flow, routed logic, typical Liberty |
| power-down current of vdd and vref, ff, 1.32 V, 95 C, CI run of commit cb7465d | | | 1.49 uA: analog blocks 1.40 uA, header 0.060 uA, rest of logic_supply 0.026 uA, cells under 0.001 uA | at most 2 uA | pd, extracted array and the logic's cells |
| power-down release to the first valid code, CI run of commit cb7465d | 2.12 us (ff) | 2.31 us | 2.50 us (ss) | at most 5 us (3 us stretch) | macro, extracted array |
| bias ready after pd release, and after the end of a 1 us vdd ramp with pd low, signoff sim | 0.31 us (ff) | 0.82 us, 0.81 us | 1.21 us (ss) | at most 1.5 us | startup, schematic |
| bias current error when ready rises, after pd release and after the 1 us ramp, signoff sim | 0.0003% (ff) | 0.0022%, 0.0022% | 0.0073% (ff) | at most 5% | startup, schematic |
| supply-level detector trip, falling supply with pd low, signoff sim | 0.750 V (ff) | 0.842 V | 0.942 V (ss) | below 1.08 V, 3 sigma (project rows) | startup, schematic |
| vdd when ready rises on a 100 us vdd ramp with pd low, signoff sim | 0.758 V (ff) | 0.851 V | 0.952 V (ss) | | startup, schematic |
| the same, 10 mismatch samples a corner, CI run of commit cb7465d | 0.741 V (ff) | 0.836 to 0.871 V | 0.973 V (ss) | | startup, schematic |
| bias current error when ready rises on that 100 us ramp, signoff sim | 19.4% (ss) | 35.8% | 42.8% (ff) | at most 5%, not met | startup, schematic |
| bias ready, 10 mismatch samples a corner, CI run of commit cb7465d | 0.30 us (ff) | 0.55 to 0.88 us | 1.23 us (ss) | at most 1.5 us | startup, schematic |
| spread of the track time constant over vin, from steps | 0.19 ns (ss) | 0.22 ns | 0.27 ns (ff) | 0.5 ns budget | sampler, extracted array |
| small-signal lag of the tracking sampler over the input range | 8.8 ns (ff) | 10.2 to 10.6 ns | 15.1 ns (ss) | | model bench's lag deck, extracted array |
| top-plate switch time constant with the array on the top plate | 1.0 ns (ff) | 1.9 ns | 4.7 ns (ss) | at most 5 ns | sampler, extracted array |
| worst setup or hold slack of the logic at 16 MHz, slow and fast corners, 5% derate | | 0.125 ns | | at least 0 | flow, routed logic |
| antenna diode cells on clk, pd, bias_ready and comp of the routed logic | | 0 | | 0 | flow, routed logic |
| route violations, DRC markers, LVS errors of the routed logic | | 0, 0, 0 | | 0 | flow, routed logic |

The power at ff is 32 uW above that of the CI run of commit 0e89eb4, whose macro had no
logic_supply. The rail capacitor's gate leakage flows only while the rail is on. A block deck
of logic_supply (outside CI, schematic) put it at 2.3 uA at tt, 0.19 uA at ss and 23.5 uA at
ff, about 31 uW at 1.32 V, which accounts for most of the rise; it was not separated in the
macro itself. The supply-level detector without its resistor draws more than the one before
it, and the power rose by 1.0 uW at tt, 0.4 uW at ss and 1.5 uW at ff between the CI runs of
commits 15ee1a8 and cb7465d. The power row holds at tt.

Noise figures are estimates. ngspice's devices are silent in transient, so the comparator's
noise comes from .noise with the comparator held in its integration phase, integrated up to
1/(2 Tint), and the model adds it as a Gaussian draw at every decision.

The signed-off DNL figure comes from the model bench's one stream of 1000 draws. Ten further
streams with seeds fixed in advance (`make dnl-streams`) give 0.302 to 0.356 LSB at tt, mean
0.328 LSB, close to the 0.35 LSB of the sizing equation at mid-code, so 0.33 LSB is the typical
figure and 0.284 LSB the signed-off one.

## Model against the transistors on a sine

`make sine CORNER=... PHASE=0` converts a full-scale 468.75 kHz sine (bin 15 of 32 at 1 MS/s)
on the whole macro (extracted array, no mismatch, the logic as RTL under d_cosim), 33
conversions after wake-up, and runs the model on its nominal array without noise on the same
clock edges. The model's tone starts 2.11 ns earlier, the measured difference of the two
sampling instants, so that both read the same input levels. The first conversion after wake-up
is dropped. Figures from make sine on commit afdacef, outside CI:

| corner | transistors | model | model less transistors | ideal quantiser, same instants | codes that differ, mean difference |
|---|---|---|---|---|---|
| tt | 61.83 dB | 63.16 dB | +1.33 dB | 62.03 dB | 17 of 32, +0.53 LSB |
| ss | 58.26 dB | 57.86 dB | -0.40 dB | 62.31 dB | 13 of 32, -0.16 LSB |
| ff | 60.92 dB | 62.74 dB | +1.83 dB | 65.37 dB | 21 of 32, +0.66 LSB |

Every code of the model lies within 1 LSB of the transistors' code. The project asks the model to lie
within 0.5 dB of the transistors at every corner; it does not at tt and ff, and the miss stands
in the pending list (sine_agreement). On 32 samples the model's offset of about half an LSB
against the transistors moves which samples round up; the ideal quantiser alone spreads from
62.0 to 65.4 dB over the three sets of instants. At ss the model's trim code is 42 and the
transistors' 43.

## Logic supply

The logic's cells sit on vdd_logic, which logic_supply switches off and clamps to vss while pd
is high, so they draw nothing in power-down. A 70 pF MOS capacitor holds the rail through the
clock edges, and the logic sees the bias cell's ready only once rail_ok says that the rail is
good. The figures come from the rail bench, which runs the synthesised cells as transistors
behind logic_supply and the bias cell with a seeded comparator pattern, against the RTL given
the same pattern (signoff sim at tt, schematic).

| parameter | tt | limit |
|---|---|---|
| lowest vdd_logic while converting, below vdd, with the busiest clock edge | 1.68% | at most 5% |
| pd release to vdd_logic within 5% of vdd | 15.1 ns | at most 50 ns |
| rail_ok after the rail is within 5% | 42.1 ns later | after it |
| pd release to rail_ok | 57.2 ns | |
| codes and trim codes of the cells against the RTL's | 4 of 4 equal | every one |
| a 5 ns pd pulse in a conversion, then bias_ready_logic to ready | 10 cycles, a whole trim search | 10 cycles |

The header's off-current at ff is 0.060 uA and the rest of logic_supply draws 0.026 uA in
power-down (pd bench). At ss the rail bench stops with 'timestep too small' near rail_ok's rise
after the first release, so its rows are judged at tt only (see the pending list).

## Conversion timing

A conversion takes 16 cycles of the 16 MHz clock.

| cycles | what happens |
|---|---|
| 0 to 3 | track: the bottom-plate TGs and the top-plate switch are on, the reference switches are off |
| end of 3 | the sampling instant: the top-plate switch opens first, then the TGs, and the reference switches are enabled once the TGs are off |
| 4 to 13 | ten decisions, MSB first; the trial bit is set at the rising edge, the array settles while clk is high and the comparator decides while clk is low |
| 14 | data[9:0] is loaded and valid is high |
| 15 | the bottom plates are grounded with the top-plate switch closed, then track starts again |

The code in data belongs to the sample taken 11 cycles before valid rises. The tracking
sampler's small-signal lag, mostly the 500 ohm source on the array through the TGs, is 10.2 to
10.6 ns over the input range at tt and 14.2 to 15.1 ns at ss, where it peaks near 0.6 V as both
devices of each TG approach threshold (model bench's lag deck, CI run of commit 54772e4). That
spread sets the model's lowest SNDR at ss.

## Wake-up

pd is asynchronous. While pd is high the clock is stopped at the macro's input by the kit's
latch-based clock gate, the logic is held in reset, the bias cell is off, the comparator is held
in reset, every TG is off and every bottom plate is grounded. The top-plate switch stays closed,
so the top plate rests at vcm.

| step | time |
|---|---|
| pd falls to the bias cell's ready | 0.30 to 1.23 us over the corners and 10 mismatch samples each (startup bench, CI run of commit cb7465d) |
| synchroniser, then the trim search of 8 cycles | 10 cycles, 0.63 us (the logic's cycle count) |
| first conversion to valid | 15 cycles, 0.94 us (the logic's cycle count) |
| pd release to the first valid code | 2.12 us (ff), 2.31 us (tt), 2.50 us (ss) (macro bench, CI run of commit cb7465d) |

The trim search opens the top-plate switch over the grounded bottom plates, as the sampling
instant does, and runs six binary steps from code 32 with a half-step capacitor switched in, so
the switch's charge injection is trimmed out together with the comparator's offset.

The bias cell's ready also waits for the supply. A PMOS and an NMOS diode in series, against an
eighth of the core current, hold its timer empty until vdd reaches about two thresholds, and a
drop below that level clears ready and resets the logic. On a falling supply with pd low
(startup bench, signoff sim) the trip is 0.842 V at tt, 0.942 V at ss and 0.750 V at ff, and
0.906, 0.750, 0.974 and 0.694 V at the crossings ss_hot, ff_low_hot, ss_bcs and ff_wcs. Under 30
fixed-seed mismatch samples (`make trip-samples`) the trip of the cell woken from pd spreads by
13.8 mV rms about 0.941 V at ss and by 14.2 mV rms about 0.974 V at ss_bcs, 0.998 V at the
highest, and every sample is ready 0.72 to 1.05 us after pd release at 1.08 V. The mean plus
four standard deviations, 1.031 V at ss_bcs, stays below the minimum supply. On a slow supply
ramp with pd low the trim search therefore waits for the detector, but the bias
current is still 19% to 43% below its value at the full supply when ready rises on a 100 us
ramp, and the trim code found there is kept until the next pd pulse. The host must hold pd high
until vdd is within its range, and release it only then. The figures of this datasheet hold for
that sequence and for a supply ramp of 1 us or less.

`make ramp` runs the whole macro (extracted array, other blocks on their schematics, the logic
as RTL under d_cosim) on a 10 us supply ramp from 0 V with pd held low, and converts the six
inputs of the macro bench once the supply is up. Figures from make ramp outside CI:

| corner | bias ready at vdd | ready at vdd | trim code | six codes |
|---|---|---|---|---|
| tt | 0.941 V | 1.014 V | 43 | 1003, 22, 770, 255, 514, 511 |
| ss | 1.054 V | 1.08 V, after the ramp | 43 | 1002, 21, 769, 254, 513, 510 |

At ss the trim code is the one found on a wake at the full supply. At tt the search runs while
vdd rises from 0.94 to 1.01 V and ends one step above the 42 of a wake at 1.2 V, and every code
reads 1 LSB high; the ramp lies outside the documented power-up sequence.

## Area

| part | area | source |
|---|---|---|
| capacitor array with its reference switches, drawn | 52,720 um2 | klayout.db drawing of the array |
| control logic, placed and routed | 4,792 um2 of cells in a 157.5 um square block | OpenROAD flow |
| sampler, comparator, bias | not drawn | |

Area is reported and does not gate the release.

## Plots

The plots are made by scripts/datasheet_plots.py (`make plots RUNS=...`) from the files that
the model and macro benches of the CI run of commit b78a18f left in its run folders.
doc/cdac_layout.png is made by scripts/cdac_png.py (`make picture`).

![DNL and INL](model_linearity.png)

DNL and INL of the draw at the 99.7th percentile of 1000 mismatch draws, model at tt.

![Output spectrum](model_spectrum.png)

Output spectrum of the draw with the lowest SNDR of 20, model at tt, 1024 samples of a coherent
full-scale tone at 489.3 kHz.

![Wake-up and trim](macro_wake.png)

The whole macro on transistors at tt: the top plate against vcm, the trim code and the ready
and valid outputs after pd falls at 0.2 us.

![Layout of the array](cdac_layout.png)

The drawn array with its dummy ring and the reference-switch slices under its columns.
