Design review
=============

The plan was reviewed before design work by reading it against the specification. Each finding
below was worked as a concrete case by hand. The table keeps the case, its severity, the fix that
the design carries and the test or run that now covers it. Where the part that covers a finding
is not built yet, the pending list names it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - dac_en reached the reference inverters through one gate while track passed the sampler's
       non-overlap chain, so for about 0.3 ns the MSB switch fought the TG with the top plate held
       (about 59 LSB at 2% and 98% inputs).
     - high
     - The array's predrivers also need dac_ok, which the sampler derives from its own TG gates.
     - macro bench (function, dc_linearity); sampler bench prints gap_off_ns and gap_on_ns
   * - 2
     - At ss, 1.08 V, -40 C only 0.58 V is left for the pair's Vsg and the tail. A saturated tail
       source leaves the pair below threshold, and the comparator misses the 31 ns half cycle.
     - high
     - The tail is a switch whose on level is vbp, with a long-L pair.
     - comparator bench at ss (tdec_ns, tail_drop_mv)
   * - 3
     - A PMOS-input StrongARM rests with both outputs low, where a NAND latch gives Q = Qb = 1, so
       the decision is lost at the capture edge.
     - high
     - NOR SR latch.
     - macro bench at every corner; comparator bench prints hold_ok
   * - 4
     - With the clock running in power-down about 40 flip-flops draw 15 to 23 uA at ff, and
       d_cosim draws no supply current, so the pd bench cannot see it.
     - high
     - One gate stops the clock at the logic's input while pd is high; the synchroniser sits
       behind it.
     - pd bench with the clock running and the synthesised logic as the kit's cells (pd_current pending at 4.5 uA at ff)
       (pd_logic_leakage) until the synthesised cells are simulated
   * - 5
     - The TG time constant varies with vin, worst near 0.5 V at ss, and 21 ns of it gives HD3 near
       -39 dBc at a near-Nyquist input that the model did not see.
     - high
     - Spread of the track time constant at most 0.5 ns; the model takes the time constant
       against vin from a sampler run.
     - sampler bench (tau_spread_ns); sndr_model, whose sampled error comes from a 490 kHz sine
   * - 6
     - pd entered from a 1.0 V track left the top plate near -0.49 V, and a switch closed only for
       the trim cycles left the search 16 steps or more off.
     - high
     - The top-plate switch stays closed through power-down and the wait for ready.
     - offset bench starts with the top plate at -0.47 V and wakes with another input
   * - 7
     - With vdd ramping and pd low nothing reset the logic, which could convert with trim 000000.
     - high
     - The logic is held in reset while pd is high or the bias cell's ready is low, and ready
       waits for a supply-level detector. On slow ramps the bias is then up to 36% short, so the
       host holds pd high until vdd is in range.
     - startup bench ramps vdd over 1 us and 100 us with pd low (startup_accuracy pending on the
       100 us ramp); make ramp; logic_reset (Icarus reset test)
   * - 8
     - A 98% input leaves the top plate near 0 V at the MSB decision, and a switch sized for ss
       leaks about 0.2 uA at ff, 95 C, about 1.2 LSB at that code.
     - high
     - Off-current at most 20 nA at ff with 0.5 V across it.
     - macro bench at ff with its 98% input; sampler bench prints topsw_leak_na
   * - 9
     - A binary search leaves a one-sided residual of up to a full step, and the step grows to
       about 1.4 mV at ff.
     - medium
     - A half-step capacitor centres the search. A fixed one only shifts the offset, so it is
       switched in while the search runs and out afterwards.
     - offset_trimmed at all corners; the comparator bench's trim step rows at every corner;
       the offset bench prints trim_step_mean_mv, the mean step from code 32 to the trim code
   * - 10
     - The CI budget did not multiply by corners, samples and faults (179 CPU minutes).
     - medium
     - Budget written as runs times minutes; the offset bench leaves the array codes at zero.
     - wall time printed at the end of CI
   * - 11
     - A residual offset clips a full-scale sine, and a trim with the top-plate switch closed did
       not cover its injection.
     - low
     - The search opens the top-plate switch once before its comparisons, as at sampling.
     - macro offset_lsb; sndr_model
   * - 12
     - A 1% gain error put on the top-plate parasitic would make the model miss agreement by
       about 10 LSB at 98%.
     - low
     - With bottom-plate sampling the parasitic only scales the comparator's input. The model
       will compute the top plate by charge conservation.
     - model_agreement

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A 20 ns top-plate switch saturates near 60 uA when tracking lifts the top plate by 0.95 V,
       and leaves about 20 mV after the track window, so the first code after a wake at 98% is
       about 20 LSB wrong.
     - high
     - The top-plate switch is sized for about 5 ns at ss within the 20 nA leakage limit. The
       macro bench wakes at 98%. The sampler bench's first track lifts the bottom plates from 0
       to 0.98 V.
     - project rows topsw_tau, topsw_leak, first_track_top and first_track_error (sampler bench);
       function rows (macro bench, waking at 98%); the model bench's sampler deck (full-scale step after wake-up, 490 kHz sine)
   * - 14
     - Evenly spaced DC inputs stay 96 mV from mid-scale, so a DAC that settles late at the MSB
       decision passes every row.
     - high
     - The macro bench converts the centres of codes 21, 254, 510, 513, 769 and 1002, so a wrong
       early decision costs at least 2 LSB.
     - function and dc_linearity rows (macro bench); project row msb_settling (array bench);
       the agreement bench at these inputs
   * - 15
     - One track signal cannot keep the TGs off while the top-plate switch is closed, so a trim
       pulsing track put vin on the bottom plates and ran the search to its limit.
     - high
     - The logic drives the top-plate switch (topsw) and the TGs (track) separately. Through the
       wait and the search the TGs are off and the bottom plates grounded, and topsw opens once
       before the six comparisons.
     - function rows (macro bench, waking at 98% after the trim); offset rows (offset bench)

Review of the first landing
---------------------------

The first landing (all four blocks on the schematic, the logic under d_cosim) was reviewed by
reading its netlists, benches and RTL against one full sign-off run, and the plan's sections on
the drawn array, the model and the CI budget were checked by hand against their budgets.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The trim step was 1.6 mV at tt and about 2.1 mV at ff against about 1 mV a step, and the
       31 to 32 step was 36% larger than the 32 to 33 step. The residual after trim was above
       half an LSB at ss and 95 C and gave 0.76 LSB of INL at tt.
     - high
     - Complementary trim banks of half units, so that every step lies between 0.6 and 1.4 mV
       at every corner. Over ten samples (CI run of commit dabe12a) the residual lies from
       -0.39 to +0.60 mV at tt and from -0.46 to +0.71 mV at ff, but nine of ten are positive
       at ss (-0.10 to +0.39 mV, half step 0.32 mV), and the item stays pending.
       Most of the untrimmed offset (about -10 mV at tt with the drawn array) comes from the
       top-plate switch, whose opening lifts the top plate 14.0 mV in the sampler bench at tt,
       against -0.52 mV for the comparator alone. The trim search opens the same switch, so
       it absorbs the rise. A half-width dummy switch would cancel it but doubles the junction
       on the top plate, against the leak limit at ff, so it was not added.
     - project rows trim_step_31_32, trim_step_32_33 and trim_step_lsb (comparator bench) at
       every corner; offset_trimmed; dc_linearity; the pedestal is printed by the sampler bench
   * - 17
     - The offset bench's threshold ramp was fine only near zero: four values of the untrimmed
       offset over 30 samples, trim steps from 0.08 to 3.7 mV at tt.
     - medium
     - A successive approximation of the comparator's reference in the bench, halving its move
       after each comparison, fine to better than 0.1 mV over +-49 mV at code 32.
     - offset bench at every corner (offset_trimmed, offset_untrimmed, trim_step_mean_mv)
   * - 18
     - CI took 48 to 60 minutes, because every deck stepped at most 0.1 or 0.2 ns and the trim
       fault reran 30 offset samples of 4 to 5 minutes.
     - high
     - tstep chosen per deck with the macro's codes, trim code and wake time unchanged at tt, ss
       and ff; shorter offset windows; the trim fault aimed at a comparator row; the two
       configurations run side by side. Model loading sets the rest of the time, so each trim
       bit's unit switches became one multi-finger transistor (510 transistors to 396, an offset
       sample 9.8 to 8.0 minutes at tt).
     - wall time printed by .ci/run; ci_time on the pending list until it is within 30 minutes
   * - 19
     - Side dummies with their top plates on vss take away the fringe that every inner column's
       bottom plate gets from its neighbours' top-plate lines, so the bit that holds both edge
       columns is 3 to 6 fF short and the worst-code DNL reaches 0.57 to 0.80 LSB.
     - high
     - The side dummy columns' top plates go to top (about 0.75 pF more on the top plate).
     - extracted weights and MSB-to-top coupling printed by ``make weights`` in CI; dnl_model on
       the extracted array
   * - 20
     - A fault planted in the array netlist alone cannot reach the extracted array, which every
       bench then simulates.
     - high
     - The schematic generator and the drawing script read one placement table.
     - test of the generated netlists; planted fault missing_msb_unit, caught by dnl_model
   * - 21
     - The CI budget counted 3 CPU minutes for the trim fault and ran the analog configuration
       after the models one, about 32 minutes in series.
     - medium
     - Budget corrected; both configurations run side by side.
     - wall time printed by .ci/run
   * - 22
     - The drawn b9 carries about 1 pF beyond its units, and the array bench started its step
       with dac_ok already high, so the delay through dac_ok to the switch gates was outside its
       31 ns.
     - low
     - The array bench steps from dac_ok rising through a 200 ohm source and loads the top plate
       with the comparator and its bias cell.
     - msb_settling on the extracted array at every corner (cdac configuration)
   * - 23
     - The kit's density rules fail on a lone array of 81% Metal5.
     - low
     - None needed. Density is left to the chip, since the array is no finished tile.
     - design notes, Layout
   * - 24
     - clk and pd were fed from ideal sources without source impedance.
     - low
     - Every bench feeds them through 200 ohm with 0.5 ns edges.
     - every bench

Third review
------------

The landings that drew the array and added the model, the logic's bench, the flow and the
datasheet were reviewed by reading their benches, model and RTL and by one full CI run of a clean
clone of commit 2acf0de, and the switched logic supply was then read against the specification
by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - A whole CI run of commit 2acf0de took 6312 s on 8 cores of one host, against CI's limit of
       120 minutes, and 3338 s on another. It spent about 740 CPU minutes, 408 of them in the
       offset bench's 30 samples, so the next bench would take the slower host past the limit,
       and a host with fewer cores further.
     - high
     - .ci/run prints its wall time, its CPU minutes, the CPU minutes over two as the estimate of
       a two-core run, and each bench's minutes from its run folders. The offset bench finds its
       thresholds in the first two conversions after ready, without the third window, and runs
       the bias cell's start at reltol = 1e-4; the startup bench runs 4 us, the pd bench 2 us,
       and the macro stops after its sixth code; the model and agreement benches run their
       decks side by side. On one host the CPU time fell from 367.6 to 277.8 minutes, to 76%
       and not to half.
     - the run-time lines of .ci/run; CI run of commit 0e89eb4 (2412 s and 277.8 CPU minutes
       on 8 cores, two cores an estimate of 139 minutes); ci_time pending
   * - 25
     - With the synthesised logic simulated as the kit's cells, the power-down current at ff,
       1.32 V, 95 C was 4.52 uA against 2 uA. The cells leaked 3.34 uA, where the plan allowed
       0.5 uA for the logic and its clock gate.
     - high
     - The cells sit on vdd_logic from logic_supply, whose header is off and whose clamp holds
       the rail at vss while pd is high.
     - pd_current: 1.26 uA at ff with the cells on vdd_logic (run of .ci/run on f6630c1), of
       which 0.060 uA the header, 0.026 uA the rest of logic_supply and under 0.001 uA the cells
   * - 27
     - The model's one stream of 1000 draws gives a worst-code DNL p99.7 of 0.284 LSB, while
       other streams of the same model give 0.30 to 0.37 LSB, so the signed-off figure is the
       luckiest of many.
     - medium
     - The locked row keeps its stream. ``make dnl-streams`` runs ten further streams of 1000
       with seeds fixed in the script, and the datasheet gives their spread beside the
       signed-off figure.
     - make dnl-streams at tt: 0.302 to 0.356 LSB, mean 0.328 LSB
   * - 28
     - The model read 0 or 1 LSB above the transistors at every corner, so model_agreement sat
       at its limit.
     - medium
     - Traced runs of the macro and the model at tt showed the sampled pedestal of a held input
       as the main cause: the table taken from a sine follows the sine's curvature, while a DC
       input reads a flat pedestal. The comparator's kickback on the floating top plate moves
       the threshold by about -0.2 mV. The model takes a held input's pedestal (model/held.sp),
       the kickback and the trim steps above code 32 (model/kickback.sp) and the top plate's
       drift while it floats (model/sampler.sp) from block runs at the corner.
     - model_agreement, with margin_lsb printed: the same codes and trim codes as the
       transistors at tt, ss and ff (run of .ci/run on commit f6630c1)
   * - 29
     - The rail capacitor was sized on the mean cycle (40 pF). At ff the clock tree and 51
       flip-flops draw most of 4.1 pC within a ns of the edge, faster than the header's time
       constant, so the rail drops 81 to 103 mV.
     - medium
     - 70 pF of MOS capacitor, 5,520 um2, sized for the whole cycle's charge at ff.
     - rail_droop on the rail bench, with the sampling edge after a code of 0111111111: 1.68%
       at tt; ss and ff pending (rail_corners)
   * - 30
     - A pd pulse of a few ns leaves the flip-flops without the reset that pd gave them while
       the rail collapses, and they return in random states with bias_ready already high.
     - medium
     - rail_ok falls with pd and rises about 57 ns after the header turns on, and the logic
       sees bias_ready only through an always-on AND with it.
     - rail_retrim and rail_codes on the rail bench: a 5 ns pulse in the middle of a
       conversion, then a whole trim search of 10 cycles and the RTL's codes at tt; ss and ff
       pending (rail_corners)
   * - 31
     - trim reset to 32, so trim[5] was 1 in reset and 0 on the clamped rail. Resetting trim to
       0 alone would break the search, which never sets trim[5].
     - low
     - trim resets to 0 and the IDLE step loads 32.
     - logic_bench (every output's reset value), logic_reset_levels (reset test)
   * - 32
     - With gates that force topsw and dac_en in power-down, every bench would still drive them
       from the RTL's reset values, so a missing gate would pass every bench.
     - low
     - Every output is 0 in reset: topsw_open and dac_off take the place of topsw and dac_en,
       and the sampler's and the array's input stages invert them.
     - pd bench with the cells on the clamped rail driving the blocks; macro and offset benches
       with logic_supply
   * - 33
     - An antenna diode cell on clk, pd, bias_ready or comp would conduct from a high input into
       the clamped rail.
     - low
     - None in the flow: the routed netlist is checked.
     - flow_input_antennas (flow bench, count of antenna cells on those inputs)
   * - 34
     - The sampler bench's track time constant spreads by 0.26 ns over the input at ss, taken
       from steps, while the lag that the model reads from a full-scale 490 kHz sine spans
       13.39 to 13.96 ns over the input range there. That spread is worth about -61 dB of
       distortion and holds the model's lowest SNDR at ss to 57.93 dB against the 59 dB stretch.
     - low
     - The bottom-plate TGs are 1.5 times wider (0.75 um of NMOS and 0.495 um of PMOS a unit at
       L = 0.18 um) with their gate drivers scaled alike. The model now reads the lag at every
       level from an ac deck (finding 41), where the spread at ss is 1.37 ns, and the wider TGs
       take it to 0.89 ns and the lowest SNDR at ss from 55.86 to 57.73 dB (signoff sim of the
       model bench at ss, extracted array).
     - sndr_model and sndr_model_stretch at ss; the sampler bench's rows at every corner

Review of the steps beyond the specification
--------------------------------------------

The plan's steps beyond the specification and the comparator's layout were read against the
specification, the landed design and the budgets, by hand calculation and with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - A mode that keeps the trim code through power-down needs six always-on flip-flops on
       the pin clock, which may run in power-down. They draw about 0.9 uA each at ff, 1.32 V
       and 95 C, so the pd row would read about 7.9 uA, and nothing clears their valid flag
       when the chip powers up with pd high, so a random kept code (000000 is about -43 mV)
       can come out of the first wake.
     - high
     - The mode is dropped.
     - None needed
   * - 36
     - A kept trim code is wrong after a change of temperature. At ss the trim step grows 1.55
       times from -40 C to 95 C and the top plate's pedestal 1.40 times, so a 1-sigma die
       searched cold and woken hot is left at +2.1 mV, outside the 2 mV row.
     - medium
     - The mode is dropped. A refined search around a kept code would save only 3 of the 8
       trim cycles.
     - None needed
   * - 37
     - Gating the clock of the trim, data and DAC registers alone leaves about 54 uW of logic
       power, because the synchroniser, state, counter, result and control flip-flops take
       about 25 uW. Enables written as the decision cycles miss the MSB load, the clear in cycle
       14, the IDLE load of 32 and the data load, which would break the codes and the trim.
     - medium
     - Not built yet. The plan gates every group of flip-flops, each enable taken from the
       RTL's own write conditions, with the target of 36 uW from a count of flip-flops clocked
       at each edge.
     - Not built yet. The logic bench, the reset test and the rail bench will hold the
       function, and the flow's power at 1 MS/s the figure.
   * - 38
     - The trim step at ss is 0.63 mV on a schematic with no wire load on the comparator's
       integrating nodes, against the 0.6 mV row. Joining about 100 MIM top plates a node
       adds an estimated 20 to 30 fF, which takes the step to about 0.55 mV. Once the
       comparator is drawn, the trim fault patched into the schematic would no longer reach
       the extracted netlist.
     - medium
     - An estimated 25 fF on xa and on xb, typed into the comparator by its generator. No count
       of fixed units then kept 10% margin at both ss and ff, since the ff step stayed 2.05
       times the ss step. The input pair is now 32 um wide, closer to weak inversion, which
       takes the ratio to 1.84, with one fixed unit a side. The generator and the drawing
       script will read one description of the banks when the comparator is drawn.
     - trim_step rows at every corner (comparator bench, schematic with the 25 fF: 0.67 to
       0.71 mV at ss, 0.99 to 1.03 mV at tt, 1.18 to 1.24 mV at ff); trim_wrong_node
   * - 39
     - Two cores for 120 minutes give about 240 CPU minutes on the slower host, less the serial
       tail of the offset samples, while the CPU budget was 370 minutes and the rail bench and
       later benches were not priced.
     - medium
     - The target becomes 200 CPU minutes on the slower host with the step that merges the
       macro, model and agreement benches; until then the budget stays at 370 CPU minutes, and
       every new bench is priced before it lands.
     - CPU minutes printed by .ci/run; ci_time stays pending until the target is met

Held-out runs against the model
-------------------------------

The review then ran the model against the transistors outside CI. The model's sampler deck was
run at ss with the input held at DC in place of the sine, and the whole macro converted a
full-scale sine near Nyquist at tt and ss, with the sampling instants read from the top-plate
switch's control, beside the model on the same tone with its nominal array and no noise.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - The model's pedestal for a moving input came from pairs of sine samples of opposite
       slope. At ss it read -5.87, -5.81 and -7.44 mV at 0.038, 0.5 and 0.962 V, while the same
       deck with the input held at those levels gives -6.44, -6.68 and -6.83 mV. Applied to DC
       inputs, this bows the model's DC codes by about 0.9 mV at mid-scale, and it read 1 LSB
       high at codes 513 and 510 at ss.
     - medium
     - The pedestal of a moving input is the held deck's, at five DC levels. The lag comes from an
       ac deck of the tracking sampler (finding 41), with an offset and a term even in the
       slope from the sine's pairs less the DC pedestal, and the lag squared times the input's
       curvature, which is 0.86 mV at either end of the tone.
     - model_agreement with margin_lsb; unit tests of the sampler terms (known terms given back, a swapped slope and missing samples fail)
   * - 41
     - On a full-scale 468.75 kHz sine at ss, four records of 32 conversions of the whole macro
       (extracted array, no mismatch) gave 56.27 to 59.04 dB, 0.41 LSB rms beyond quantisation,
       while the model gives 58.44 dB and 0.32 LSB rms. The transistors' error power is 1.6
       times the model's, so the model reads about 1.3 dB high, and the transistors' lowest
       SNDR of 20 draws at ss would be about 56.6 dB where the model signs off 57.93 dB.
     - medium
     - The missing term is the sampler's lag at ss, which is flat at 13.84 ns up to about 0.45 V
       and peaks 1.4 ns higher near 0.6 V, where both devices of each TG are near threshold.
       The sixteen phases of the model's sine straddled the peak. A copy of the macro bench
       converting the sine at ss gave held samples that the sampler deck, given the same
       inputs, reproduces to 0.019 mV rms, so nothing in the conversion adds error. The model
       reads the lag at each level from an ac deck (model/lag.sp), and with it reads the
       macro's samples to 0.049 mV rms, against 0.25 mV for the sine table. Its lowest SNDR at
       ss then fell to 55.86 dB, and wider TGs (finding 34) bring it to 57.73 dB. make sine
       converts the tone on the whole macro beside the model.
     - sndr_model at ss; make sine's records, pending as sine_agreement
   * - 42
     - Two of those records stopped with 'timestep too small' while the comparator regenerated
       on a clear input, after the time step had grown to its 1 ns maximum. A 0.3 ns maximum
       step carried both through and left the third record's codes unchanged. The macro
       bench's six conversions do not meet the stop, but a longer whole-macro run can.
     - medium
     - The macro deck takes a 0.3 ns maximum step. It gave the same codes, trim codes and wake
       times at tt, ss and ff as at 1 ns, with power within 0.07% and about 21% more CPU time.
       The sine deck also takes it, but one of its ss records (phase 0, before the wider TGs
       and the comparator's new pair) still stopped at 26.5 us.
     - macro bench at every corner; the sine deck's stop at ss is pending as sine_agreement

Findings from the model, the logic's benches, the flow and the bias cell
------------------------------------------------------------------------

These came from the runs that built the model, the logic's benches and the flow, and from the
bias cell's benches, each named in the last column. They are numbered R1 to R8, apart from the
reviews' findings.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The plan gave the logic and its clock gate 0.5 uA in power-down. The synthesised logic,
       simulated as the kit's cells at ff, 1.32 V and 95 C, leaks 3.3 uA, so the pd bench reads
       4.5 uA against 2 uA.
     - high
     - None yet. The logic's supply must be switched off while pd is high, with its outputs
       held at their power-down values.
     - pd bench with the logic's cells; pd_current pending
   * - R2
     - A plain AND gate on the clock can cut a clock pulse short when the asynchronous pd
       changes while clk is high.
     - medium
     - The clock gate is the kit's latch-based sg13g2_lgcp_1, whose enable passes only while
       clk is low.
     - flow bench (the cell is the first the clock meets); logic bench, pd in a conversion
   * - R3
     - The model leaves out the comparator's kickback on the floating top plate, so its trim
       residual can differ from the transistors' by up to one step, and it reads 0 to 1 LSB
       above them at the six DC inputs.
     - low
     - None. The agreement row holds at 1 LSB at tt and ff.
     - model_agreement
   * - R4
     - A sampler term fitted as a quadratic pedestal and lag missed single samples by 0.57 mV
       at ss.
     - low
     - The model reads a table of the pedestal and the lag at the nine levels of a sine sampled
       at sixteen phases.
     - unit tests of the table; sndr_model and model_agreement
   * - R5
     - In simulation the logic's reset acts on an edge, so outputs stay unknown while pd is high
       from time zero. In silicon the reset is a level.
     - low
     - None in the logic. The reset test raises pd from an unknown value, and the model's
       driver waits for ready.
     - logic_reset
   * - R6
     - The routed logic draws 72 uW at 16 MHz, most of it clock power of its 51 flip-flops,
       against the plan's 5 uW for the clock gate and buffers.
     - low
     - None. Logic power is reported apart from the macro's power row, as the specification
       asks.
     - logic_power (reported)
   * - R7
     - make sine sampled the model about 2.1 ns before the transistors (the d_cosim bridges)
       on the same tone, so the model read other input levels, up to 3 LSB apart near
       Nyquist. With the model's tone shifted by that difference every code of the two
       records lies within 1 LSB of the other, but the model's codes sit on average 0.53 LSB
       above the transistors' at tt and 0.66 LSB at ff (0.16 LSB below at ss), and on 32
       samples such an offset moves which samples round up. SNDR model less transistors is
       then +1.33, -0.40 and +1.83 dB at tt, ss and ff against the 0.5 dB asked (make sine on
       commit afdacef). The records behind finding 41 carried the same shift; how much of
       their gap it made was not separated by a run.
     - low
     - The bench shifts the model's tone by the measured difference of the instants. The
       half-LSB offset is not separated by a run and is not in the model; at the six DC inputs
       the agreement bench reads it as 0 LSB at tt and 0 or 1 LSB at ff (finding 28).
     - unit tests of the shift and its sign; make sine's records, pending as sine_agreement
   * - R8
     - The supply-level detector's trip rode on a resistor drop that follows the core current,
       38 mV rms at ss_bcs, so about one part in 70 never woke at 1.08 V.
     - high
     - Two matched diodes, no resistor: 14 mV rms.
     - startup_trip rows; make trip-samples
