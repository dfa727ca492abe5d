Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix that the
design now carries.

Control logic under d_cosim
---------------------------

- **The whole-circuit run hung at its first time point.** ngspice's d_cosim stalls when the
  wrapped module has more than 32 output bits, and the first wrapper had 33. The wrapper is now
  held at 32 bits. The half-step enable, the 33rd signal, is made by an inverter from ready in
  the control cell, because it is high exactly while ready is low.
- **The operating point of the macro failed.** d_cosim holds every output low at the operating
  point, so the top-plate switch was open and the top plate had no DC path. Every run now has
  rshunt = 1 Tohm, which moves the floating top plate by far less than a microvolt a conversion.

Benches
-------

- **Code measures wrote stray files and printed nothing.** In an ngspice control block, ``>``
  inside a ``let`` is taken as an output redirect. The comparisons use ``gt``.
- **The first offset bench read the same threshold in every sample.** It took the first fall of
  comp in each window as the decision, but the comparator clears comp whenever comp_en falls, so
  it read the ramp at the first clear. Bench flops now sample comp and comp_en at each rising
  clock edge, as the logic does, and the first comparison that reads 0 marks the threshold.
- **The offset bench's threshold ramp was fine only near zero.** It gave four values of the
  untrimmed offset over 30 samples and trim steps from 0.08 to 3.7 mV at tt. The bench now runs
  a successive approximation of the comparator's reference, halving the move after each
  comparison, and prints nothing when a search is unfinished or runs out of reach.
- **The first successive-approximation bench stopped with 'timestep too small'.** Behavioural
  sources that switched the trim pins and the search windows on ``time``, and a gate on the
  solved clk node, stalled the Newton iteration. The windows are now PWL sources with 2 ns edges
  that also blend the trim pins, and the search reads only the bench flops' bridge outputs.
- **One sample then stopped at a comparison within a few tens of microvolts of the threshold**,
  with both latch outputs rising together (tt, 1 ns tstep, reltol = 1e-4). The search drives
  the late comparisons into the range that the comparator bench already found decided by solver
  error at reltol = 1e-4. The offset bench now runs at reltol = 1e-5, as the comparator bench
  does, and makes ten comparisons a window rather than up to twenty.
- **The start-up bench stopped at the pd edge with 'timestep too small'**, first at ff, 1.08 V
  and 95 C (crossings), then in one of ten ff mismatch samples of a CI run after a 5 fF wire
  had been put on pd. A 20 fF wire or a 1 ns edge only moved the failure to other samples. The
  bench now runs at reltol = 1e-5, as the offset and comparator benches do, and all 30 samples,
  the three corners and the four crossings then ran (decks of that CI run, rerun outside
  signoff).
- **The sampler bench loaded the top plate with a MIM in place of the comparator.** It read
  the top plate's rise at the switch's opening as 13.2 mV at tt, against 14.1 mV with the
  comparator and its bias cell, which the bench now holds.
- **The offset bench's operating point failed outright in one ss mismatch sample** (sample 5,
  after the trim switches became multi-finger transistors and every draw changed). Every node
  voltage went to NaN in gmin stepping, and source stepping and the transient operating point
  failed as well; every other sample needed gmin stepping too. The bench now starts from zero
  (uic) with the supply ramping in 20 ns while pd is high. That sample then ran, and tt
  sample 1 gave the same trim code, ready time and offsets within 3 uV as from the operating
  point (decks of that CI run, rerun outside signoff).
- **The trim fault's copy stalled the comparator bench at pd** (tt, 47 ns into one of its
  runs, 'timestep too small'), so the faulty row gave no value rather than a failing one and
  the fault counted as not caught. pd now has the 5 fF wire of the start-up bench, and the
  faulty copy then ran and failed trim_step_31_32 at tt, but stopped the same way at ss (54 ns,
  a comparison within 20 uV of the threshold with the half step on, in the half-step search
  that follows the trim-step searches). As at the offset bench, a comparison that close to
  the threshold can stall the time step. That cause was wrong, as the entry below says.
- **A settling measure found no crossing.** A ``{param}`` in a control-block ``meas`` is not
  evaluated. Levels in control blocks are literal values of the corner's parameters.
- **The trim fault's copy still stalled its comparator bench at ss** ('timestep too small' at
  node pd, 54 ns, in the CI runs of commits dabe12a to b78a18f), so signoff discarded that run
  and did not count the fault as caught. 54 ns falls in the run's first decision, 1.25 mV from
  the trial offset, not in the comparison near the threshold. pd comes through 200 ohm, and the
  5 fF wire made a 1 ps pole. With 20 fF both copies run at every corner, and the clean copy's
  figures are those of the CI run of b78a18f (signoff sim of each copy at each corner).

Trim
----

- **A fixed half-step capacitor does not centre the trim search.** A one-sided binary search
  ends with its residual between minus one step and zero whatever fixed capacitance is added,
  because that capacitance only moves the raw offset. The half-step capacitor is switched in
  while the search runs and out afterwards, which moves the residual to within half a step.
- **The trim step was 1.6 mV at tt and 2.1 mV at ff, and the 31 to 32 step was about 36%
  larger than the 32 to 33 step.** The bank switched whole units onto xb alone, so the load on
  xb changed with the code, and the step with it. Every trim unit is now a unit over a second
  unit to ground, switched at the lower plate so that it moves half a unit, and the complement
  of each bit switches the same units onto xa. The sum of the two nodes is then the same at
  every code. A 0.5 kohm resistor in the tail's source holds the pair's current down at ff,
  where the step was largest. With 35 fixed units a side this gave steps of 1.03 to 1.06 mV at
  tt, 0.63 to 0.69 mV at ss and 1.28 to 1.32 mV at ff (comparator bench, schematic).
- **With an estimated 25 fF of wiring on xa and xb, no count of fixed units kept 10% margin on
  the trim-step rows at both ss and ff.** The load took the ss step to 0.58 to 0.60 mV with 35
  fixed units. The ff step stayed about 2.05 times the ss step whatever the fixed units or the
  tail resistor (a tail resistor of twice the length lowered both alike), while the window of
  0.66 to 1.26 mV allows 1.91. 24 fixed units gave 0.635 mV at ss and 1.299 mV at ff, about 6%
  and 7% of margin. The step follows the pair's Id/gm, which in strong inversion grows with
  the tail current (about three times higher at ff than at ss) and falls with mobility. The
  pair is now 32 um wide at L = 0.5 um, closer to weak inversion, with one fixed unit a side:
  the ratio falls to 1.84 and the steps are 0.67 to 0.71 mV at ss, 0.99 to 1.03 mV at tt and
  1.18 to 1.24 mV at ff (comparator bench, schematic, with the 25 fF). 48 um gave 1.80 but
  steps of 0.44 mV at ss, which no fixed count can raise, and 24 um gave 1.85.
- **The 25 fF could not live in spice/wires.sp as a subcircuit that the comparator calls.**
  signoff takes a cell's subcircuits only from the cell's own file, so the run stopped with no
  .subckt for it. scripts/gen_comparator.py types the two capacitors into the comparator. They
  must leave the generator when the comparator is drawn, since its extraction then carries the
  wiring and LVS has no such devices.

Sampler
-------

- **TGs sized from their ss on-resistance alone spread the track time constant by 0.88 ns at
  tt.** The several pF of channel capacitance vary with vin and are charged through the 500 ohm
  source. The TGs now use L = 0.18 um with the PMOS at 0.65 times the NMOS, which balances the
  mid-scale resistance peak against that capacitance (0.18 to 0.25 ns of spread).
- **No plain NMOS or fixed-well transmission gate met both top-plate switch limits.** An NMOS
  at minimum length leaks seven times too much at ff for the conductance it gives at ss, and a
  longer one leaks more. A PMOS with its well at vdd hardly conducts at vcm at ss, and a well tied
  to vcm forward-biases when the top plate swings up. The PMOS now has its own well, switched to
  vcm while the switch is closed and to vdd while it is open (5.1 ns at ss, 9.4 nA at ff).
- **The top-plate switch's 5.1 ns at ss was above the 5 ns that a full-scale step after wake-up
  needs** (second review of the plan, case 1). The PMOS is now 170 um wide: 4.56 ns at ss and
  9.9 nA at ff (sampler bench, schematic, one run at each corner).
- **The b9 reference NMOS was still on 0.12 ns after the first TG turned on at tt**, once the
  array's own switch gates were measured rather than dac_ok, since their drivers lag dac_ok.
  The TG turn-on interlock has two more long-channel stages, which give 0.84 ns at tt, 0.76 ns
  at ss and 0.92 ns at ff (sampler bench, extracted array).
- **The sampler bench's operating point failed at ss when starting from the array reset state.**
  The bench sets ``.nodeset`` on vref, vcm, vin and the top plate.
- **A time constant from the settling area was dominated by solver residue.** About 20 uV of
  residue over 300 ns swamped the integral. The bench takes the time constant from the 63%
  crossing after each 50 mV step.
- **With the model reading the lag at every level, its lowest SNDR at ss fell to 55.86 dB,
  under the 56 dB row.** The TGs, near threshold at mid-scale at 1.08 V and -40 C, spread the
  lag by 1.37 ns over the input. TGs 1.5 times wider (0.75 um of NMOS and 0.495 um of PMOS a
  unit, drivers scaled alike) take the spread to 0.89 ns and the lowest SNDR to 57.73 dB
  (model bench at ss). The step-based spread of the sampler bench rose from 0.19 to 0.27 ns at
  ff, from the added channel capacitance. The pd current at ff is 1.47 uA in the CI run of commit
  54772e4 against 1.26 uA before it, with the comparator's wider pair in the same change.

Comparator and bias
-------------------

- **The comparator never decided at ss.** The tail gate was held at vbp from a 1/1 um diode, and
  the tail dropped 184 mV at tt and about 100 mV at ss, because the diode's length differed from
  the tail's and their thresholds diverged when cold. The diode now has the tail's length
  (0.3/0.13 um) and the tail is 16 um wide.
- **A ready timer charged by the bias current spread five times over the corners**, and the
  always-on start-up sink matched the sense current at ss, so the start-up oscillated. Ready now
  comes from an RC timer on rppd and a MIM that starts once the core current flows, and the sink
  mirrors an eighth of the core current.
- **The first half-step design switched between two floating MIM plates** and gave 0.9 of a
  step at ff, because the plates swing below ground at reset and turn the off switch on. The
  half step is now one unit whose bottom plate is either grounded or held by a second unit in
  series.
- **The SR latch was left metastable by the operating point** and drew about 100 uA at ff in
  power-down. The latch is cleared while comp_en is low, through a third NOR input.
- **Decisions within 0.3 mV of the threshold came out at random at ff with reltol = 1e-4.**
  The comparator bench runs at reltol = 1e-5, and each step of its threshold search uses
  alterparam with reset.

- **In one of ten mismatch samples at ss the bias cell never left start-up** (sample 6 of the
  offset rows' run), so ready never rose and the trim search never ran. The start-up sense node
  stuck at 0.55 V, below the inverter threshold: the single 0.15/40 um leak NMOS sank about
  0.5 uA, two thirds of the sense current at ss and -40 C. The leak is now four such NMOS in
  series (about 0.15 uA at tt).
- **With the leak cut, the same sample started but its trim ran to code 63 and left 17 mV.** Its
  core current fell over 3 us to about 40% of its start (vbp 0.58 V, the other samples 0.46 V), and the
  starved comparator gave the same answer to every trim comparison. The core's PMOS mirror was
  0.3/0.13 um, the tail's length, and the core runs in weak inversion when cold, where 20 mV of
  mismatch doubles a mirror ratio. The core mirror is now 2/2 um, and vbp comes from a separate
  output branch whose 0.3/0.13 um diode still tracks the tail. A bias-only ngspice deck run
  outside signoff and not kept (40 mismatch samples at ss, 24 at tt and at ff) started every
  sample, with vbp from 0.41 to 0.46 V at ss (one ff sample needed a finer time step at the pd
  edge in that deck); the offset bench's ten ss samples then trimmed to 0.29 to 0.53 mV.
- **A start-up sense on the core's gate let ready rise before vbp had come down** after a supply
  ramp at ss (99% current error when ready rose). On the ramp vbp rides up with vdd on its
  decoupling cap while the core is already running. The sense PMOS now mirrors vbp, so the kick
  holds and the timer waits until vbp itself conducts (0.009% at ss).
- **On a slow supply ramp with pd low, ready rose at a few hundred mV and the trim was kept at
  code 0.** The bias cell's ready waited only for its core current and its RC timer, and on a
  ramp slower than the timer both finish long before vdd is in range. A copy of the startup
  deck with a 100 us ramp, outside signoff, put ready at 0.41 V at tt, 0.55 V at ss and 0.24 V
  at ff, with the output current 92% to 99.6% short of its final value. ``make ramp`` (the
  whole macro on a 10 us ramp with pd low) gave ready at 0.71 V at tt and 0.89 V at ss, trim
  code 0 at both until the next pd pulse, and codes 955, 0, 723, 208, 467, 464 at tt for inputs
  at the centres of 1002, 21, 769, 254, 513 and 510 (18.8 LSB from the end-point line). The
  startup bench ramped over 1 us, shorter than the timer, and the other benches woke at full
  supply, so none showed it. A supply-level detector, a PMOS and an NMOS diode in series with
  rppd against an eighth of the core current, then held the ready timer empty until vdd reached
  0.85 to 0.98 V over the corners, and make ramp gave trim codes 42 at tt and 43 at ss with all
  six codes as ideal. The bias current is still 15% to 36% short when ready rises on a 100 us
  ramp, because the output current follows vdd. Three attempts at the 5% row are listed in the
  pending list, and the datasheet asks the host to hold pd high until vdd is in range.
- **The first supply-level detector stalled the time step.** It had about 55 mV of hysteresis
  from a PMOS that added current once the level was good, and ss mismatch sample 2 of the
  startup bench stopped with 'timestep too small' at its pd node 159 ns after release. Without
  the feedback the same sample ran through, so the detector has none.
- **The supply-level detector tripped above the 1.08 V minimum supply in some parts at ss_bcs**,
  so ready never rose and the macro never woke. Its trip was the supply at which two diodes and
  630 kohm of rppd carried an eighth of the core current. The resistor's drop grows with the
  core current, whose spread under mismatch at -40 C moved the trip by tens of mV, and the
  minimum-area copies added to it. The startup bench ran its mismatch samples only at tt, ss
  and ff (highest 1.048 V, at ss) and the crossings without mismatch, so no part above 1.08 V
  came up. The startup bench now prints each cell's trip from a DC sweep, and make
  trip-samples runs it under 30 samples at ss and at ss_bcs. On the old cell (a clone of the
  landed commit with the new bench) the woken cell's trip at ss_bcs spread 38 mV rms about
  0.997 V, and sample 1 tripped at 1.090 V and never became ready at 1.08 V; sample 19's DC
  sweep found no operating point and gave no trip. In a scratch DC deck of the cell and a
  comparator outside signoff, with the detector's devices four to sixteen times larger but the
  resistor kept, the spread was still 32 mV rms, and 12.5 mV with the core's devices drawn
  without mismatch. The stack now has no resistor, and its diodes, copy and sink are 6 to
  8 um2. make trip-samples gives the woken cell's trip 0.974 V on average at ss_bcs with
  14.2 mV rms, 0.998 V at the highest, and ready 0.72 to 0.75 us after pd release at 1.08 V
  (0.941 V, 13.8 mV rms and 1.02 to 1.05 us at ss). The lower trip leaves the bias current
  further short on a 100 us ramp (35.8% at tt, in the pending list).
- **With that detector the comparator deck stopped at ss** ('timestep too small' at 113 ns,
  reported at node pd) in the run of .ci/run on commit f7ebfaf, in the comparator bench and in
  the model and agreement benches' copies, so their rows gave no value at ss and two planted
  faults caught nothing. The stop fell in the second run of the code-31 search, 2 mV from the
  threshold, while the latch regenerated and pd itself sat at 0.2 nV. The same run went through
  with any of a 0.8 or 0.5 ns maximum step, a tighter charge or truncation tolerance or a
  larger gmin, while itl4 = 100 did not help (ngspice alone on that run). The deck took a 1 ns
  maximum step since commit 60c7031 and takes 0.5 ns now, which gives the same thresholds, trim
  steps and noise as 1 ns with the old cell at ss.
- **An edit of the bias cell dropped its power-down clamps**, and the pd bench read 21 uA at ff
  with the core running. The clamps are back, with one more on the core's gate (1.10 uA).

Array layout
------------

- **The first array schematic held only the active units**, so it could not match a drawing with
  a dummy ring. The schematic generator and the drawing script now read one placement table,
  and the generator types every dummy unit too.

Model
-----

- **The mismatch draws of the model spread only 0.87 times the kit's sigma.** Each draw started
  $dist_normal from its own seed, 1000 plus the draw's index, and the first values drawn from
  neighbouring seeds are correlated. The unit test of the spread over 1000 draws caught it. The
  draws now come from one stream of a fixed seed.
- **A quadratic fit of the sampled error left 0.57 mV at ss.** The model first took the error
  as a quadratic pedestal less a quadratic lag times the slope, fitted over the sixteen sine
  samples, and missed some samples by more than half an LSB. The sampler deck samples the sine
  at sixteen phases, so every level but the two ends is seen on a rising and a falling slope,
  and the model now reads a table of the pedestal and the lag at those nine levels.
- **The capacitance deck read zero for every plate.** `alter @vb0[acmag]` set nothing in the
  ac analysis; `alter vb0 acmag = 1` does.
- **The sine table straddled the sampler's lag peak at ss, so the model read about 2.8 dB high
  there.** On a full-scale 468.75 kHz sine at ss the whole macro gave 56.30 dB where the model
  on the same sampling instants gave 59.11 dB (make sine, phase 0.25, commit 99d2bd0). The
  small-signal lag at ss is flat up to about 0.45 V and peaks 1.4 ns higher near 0.6 V, and the
  sixteen phases of the model's sine put levels at 0.5 and 0.69 V only. The table's pedestal
  also came from pairs of opposite slope, which carry a term even in the slope (0.93 mV at
  mid-scale at ss). The model now takes the pedestal from DC samples, the lag at each level
  from an ac deck (model/lag.sp), and the offset and the even term from the sine's pairs.
- **make sine gave the model the input of another instant than the transistors'.** The d_cosim
  bridges open the macro's top-plate switch about 2.1 ns after the model's clock edge, and the
  bench drove both with the same tone, so near Nyquist the model read inputs up to about 3 mV
  (3 LSB) away from the transistors' and the two records rounded differently: their codes
  differed by up to 3 LSB at tt and ss and 4 LSB at ff (make sine on commit f3cba2a). The bench
  now runs the model a second time with its tone started earlier by the mean difference of the
  instants, which leaves the model's instants where they were, and every code of the two
  records then lies within 1 LSB of the other (make sine on commit afdacef).

Logic and flow
--------------

- **slang would not elaborate the clock gate**, whose kit cell was instanced under the name
  `cell`, a SystemVerilog keyword. Icarus never saw that branch, which is for synthesis only.
  The instance is now `kit_cell`.
- **Icarus cannot read the kit's Verilog cell models** (an ifnone with an edge-sensitive path).
  The flow bench simulates a copy without the timing blocks, with 50 ps on each state element
  so that the zero-delay clock tree cannot race the data.
- **Only 36 of 1005 pins had activity in the first power run.** Icarus leaves celldefine cells
  out of its VCD. The copy drops that marker, and the bench fails if a pin lacks activity.
- **The kit's LVS reported a mismatch although every pair matched.** In its flat mode the
  cells' pin labels merge into the top cell's net names, and the deck's port check then fails.
  The flow bench runs it in deep mode and checks that the log's verdict and the count of
  unmatched entries agree.
- **The kit's DRC ran its extra rules on 8 threads despite one being asked for.** The thread
  count of those rules comes from the density option, now set to one as well.
- **The synthesised logic leaks 3.3 uA at ff in power-down**, against the 0.5 uA that the plan
  gave the logic and the clock gate, so the pd bench reads 4.5 uA against its 2 uA. About 3.0 uA
  is the static leakage of its 241 cells at 95 C and 0.35 uA the running clock at the clock
  gate. The cells now sit on vdd_logic, which logic_supply switches off and clamps to vss in
  power-down; the pd bench reads 1.26 uA at ff with them (signoff sim of the pd bench).

Switched logic supply
---------------------

- **The sampler bench read an off-current of 1.45 mA after topsw became topsw_open.** Its
  second sampler, which stands open to measure the switch's leakage, still tied its switch
  input to ground, which now closes the switch onto the grounded top plate. The input is tied
  to vdd, and the bench again reads 0.24 nA at tt.
- **The model's capacitance deck measured a top plate of 1120 fF instead of 950 fF** after the
  same change, since it still closed the top-plate switch with a 0, and the model's lowest SNDR
  fell from 60.3 to 59.3 dB at tt. The deck now opens the switch and releases the reference
  switches with a 1.
- **The rail bench stopped with 'timestep too small' at ss as the bias cell's ready rose**
  (1.05 us, reltol = 1e-4). Each rise of ready now runs at reltol = 1e-5, and the waits for the
  bias cell at reltol = 1e-3 and trtol = 20, since the rows read nothing in those stretches.
- **At ss the rail bench then stopped with 'timestep too small' at 135 ns**, near rail_ok's
  rise after the first release, and one run at ff had not finished after 45 minutes with the
  machine shared by other runs. One run at tt takes about 30 CPU minutes for its 277 cells as
  transistors over about 5 us. Not mended: CI judges the rail bench's rows at tt, and the ss and
  ff corners stand in the pending list.

Run time
--------

- **A whole CI run took about 740 CPU minutes** (commit 2acf0de, 6312 s on 8 cores of one host,
  close to CI's 120-minute limit, and 3338 s on another). On the host of this work the same
  commit, on a clean clone, took 3431 s and 367.6 CPU minutes (/usr/bin/time around .ci/run),
  205 of them in the offset bench's 30 samples (6.6 to 7.1 minutes each). The attempts on the
  offset bench, each ten mismatch samples at tt with signoff sim outside CI unless it says
  otherwise:

  1. Two windows in place of three, in the first two conversions after ready, the whole run at
     reltol = 1e-5: 7.1 CPU minutes a sample against 11 for the landed deck, both on the host
     of an earlier session with more runs than cores. Every trim code as before; trimmed
     offsets within 0.052 mV of the landed deck's.
  2. The same deck at reltol = 1e-4 throughout: 4.2 CPU minutes a sample on that host, but
     sample 7 found trim code 40 in place of 41 (trimmed -0.44 mV in place of +0.59 mV). The
     last trim comparisons sit within a fraction of a step of the threshold, where the solver
     decides at 1e-4.
  3. reltol = 1e-4 up to bias_ready and in the windows, 1e-5 in the trim search only: 2.7 CPU
     minutes a sample on this host, but sample 8 stalled in its first window (time step too
     small at 2.109 us). A window's last comparisons sit within microvolts of the threshold.
  4. reltol = 1e-4 up to bias_ready and 1e-5 from there on, which the bench now runs: 3.8 CPU
     minutes a sample at tt on this host, and in the CI run of commit 0e89eb4 4.3 minutes a
     sample from the run folders over the three corners, every trim code of the 30 samples as
     before. Three of its 60 offsets, all at ss, moved by 0.11 to 0.12 mV, more than the
     search's 0.1 mV; the run-time notes (doc/run_time.md) give the comparison.
  5. The same with the windows one conversion later, to see whether the bias still settles in
     the first conversion after ready: at ss, seven samples, every figure within 0.03 mV of
     attempt 4's, at 5.9 to 6.2 CPU minutes a sample against 4.1 for attempt 4 at ss, so the
     windows stay in the first two conversions.

- **The macro's end-of-run stop never fired.** The deck was to stop once its counter of valid
  pulses read six, on a node that the save list left out, and ngspice's ``stop when`` reads
  only saved vectors, so the run went on to its bound of 12 us (10.2 to 10.5 CPU minutes at
  each corner against 7.6 to 8.4 for the 9.6 us of the landed deck). The node is saved now,
  and the run stops 45 ns after the sixth code (6.9 CPU minutes at tt).
