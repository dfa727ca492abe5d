# Run time of CI

ngspice takes tstep as its largest time step unless the deck gives a maximum step, so each
deck's tstep follows what it resolves (1 ns for the macro and offset benches). The macro gave the
same codes, trim code and wake time at tt, ss and ff with 1 ns as with 0.1 ns, and power within
0.2%. About 70% of its time points fall in the few ns after each clock edge, where the comparator
regenerates, the logic's outputs switch and the array settles, and 85% of its time goes into
loading the matrix.

Whole-macro sine records of 33 conversions at ss stopped with 'timestep too small' while the
comparator regenerated on a clear input, after the step had grown to its 1 ns maximum, and a
0.3 ns maximum step carried them through. The macro deck (and so the agreement bench's macro run)
therefore takes `.tran 1n 12u 0 0.3n`. With it, signoff sim of the macro at tt, ss and ff gave the
same six codes, trim codes (41, 43, 42) and wake times (2.25, 2.50, 2.12 us, within 0.02 ns) as
the run of .ci/run on commit f6630c1 at 1 ns, and power within 0.07% (33.394, 25.425 and
70.712 uW against 33.371, 25.408 and 70.688 uW). At tt it took 948 s of CPU against 785 s at
1 ns, the two run side by side on the same machine, so about 21% more, or about 8 CPU minutes
for the macro bench and as much for the agreement bench over the three corners. At ss and ff it
took 983 and 1010 s. The offset bench keeps its 1 ns maximum: its trim search and windows run
at reltol = 1e-5, which also carried the stopped records through, and its comparator is in
reset until ready, while the bias cell starts at reltol = 1e-4.

At its end .ci/run prints the wall time and the CPU minutes of the whole run (the user and
system time of every process it waited for), the CPU minutes over two as an estimate of a run
held to two cores, and the minutes of each bench summed over its run folders
(scripts/ci_minutes.py: each simulation from its deck or command line to the end of its log,
one thread each). Where more simulations ran than cores, that table counts their wall time,
which exceeds their CPU time.

| runs of | count | minutes, CI run of 2acf0de | minutes, CI run of 0e89eb4 | minutes, run of f6630c1, shared machine | minutes, run of 54772e4 | minutes, run of cb7465d |
|---|---|---|---|---|---|---|
| offset, 10 samples at each corner | 30 | 204.7 | 128.3 | 269.3 | 152.2 | 299.0 |
| agreement: macro and block decks | 3 | 41.1 | 70.3 (39.5 CPU) | 125.3 | 203.9 | 115.3 |
| model: block decks, draws, tones | 3 | 19.0 | 41.8 (21.4 CPU) | 91.0 | 61.4 | 89.2 |
| startup, nominal and 10 samples at each corner | 33 | 36.7 | 25.3 | 34.1 | 76.4 | 65.0 |
| macro | 3 | 21.5 | 19.9 | 38.6 | 34.4 | 57.2 |
| pd, ff | 1 | 11.0 | 11.9 (7.8 CPU) | 21.8 | 11.3 | 12.9 |
| rail, tt | 1 | | | 14.8 | 27.6 | 33.0 |
| comparator, sampler, flow, logic, the array's configuration | 11 | 13.5 | 15.1 | 18.3 | 49.4 | 28.5 |
| planted faults | 7 | 25.6 | 25.3 | 29.7 | 45.3 | 60.4 |
| total of the table | 91 | 373.0 | 338.1 | 642.9 | 661.7 | 760.7 |
| whole run: wall time on 8 cores | | 3431 s | 2412 s | 5007 s | 5728 s | 6247 s |
| whole run: CPU minutes | | 367.6 | 277.8 | 405.9 | 418.2 | 666.9 |
| two cores, an estimate (CPU minutes over two) | | 184 minutes | 139 minutes | 203 minutes | 209 minutes | 333 minutes |

The run of .ci/run on a clean clone of commit f6630c1 added the rail bench at tt and the model's
held-input and kickback decks, and two to three other simulations ran beside it throughout, so
its figures are high by an amount that was not measured. The budget of 370 CPU minutes is
therefore not shown for it, and ci_time stays in signoff/pending.

The run of .ci/run on a clean clone of commit 54772e4 had the machine to itself. It adds the
lag deck to the model and agreement benches, the macro's 0.3 ns maximum step, the comparator's
wider pair and the wider TGs, and took 418.2 CPU minutes and 5728 s, over the budget of 370.
The rail bench started after every other bench and ran alone for about 28 minutes, and the
planted faults ran 749 s after the rest, so the wall time has a serial tail of about 40 minutes.
The agreement bench repeats the macro run and the model bench's block decks at every corner.
ci_time stays in signoff/pending.

Commit 60c7031 makes three cuts, each checked with signoff sim outside CI against the run of
.ci/run on commit 54772e4, on a machine shared with three to five other simulations (the make
sine records), so its CPU figures are indicative only:
- The agreement bench's six inputs are held at DC, and the model's lag, the sine's terms and the
  curvature term are each multiplied by the input's slope or curvature, which a held input
  lacks (the model test test_slope_terms_leave_a_held_input). Its sampler deck therefore stops
  after the first sample after wake-up, at 1.42 us in place of 17.42 us, and its lag deck is
  left out. At tt every parameter that it prints and all six codes are as in the CI run of
  54772e4 (code difference 0), and the whole bench took 887 CPU seconds; the sampler deck ran
  4 s, against 204 CPU seconds for the full deck, and the lag deck 46 CPU seconds. The model
  bench, whose sampler deck now takes its count of sine samples from the bench, printed every
  figure at tt as in that CI run.
- The comparator and kickback decks take a 1 ns maximum step in place of 0.2 ns. At tt, ss and
  ff every threshold, trim step and noise figure of the comparator bench, and both floating
  thresholds of the kickback deck, came out the same; the decision time moved by at most
  0.05 ns (10.03 against 10.08 ns at ss). Each search run holds about 636 time points in place
  of 1070. The comparator deck runs 15 times in a CI run (the comparator, model and agreement
  benches and two planted faults at three corners) and the kickback deck 9 times.
- The rail bench's rows come first among the project rows. In the run of 54772e4 signoff
  started the benches in the order of the first row that reads each, locked rows first, and the
  rail bench started 54 minutes in and ran alone for its last 23 minutes.

The run of .ci/run on a clean clone of commit afdacef (green, the lock compared, both
configurations SIGNOFF PASS, faults 3 of 3 in 1055 s) took 8066 s and 474.9 CPU minutes, but
three make sine records ran beside it for its whole length, with 11 to 21 runnable processes on
the 8 cores, so both figures are high by an amount not measured and it shows nothing against
the budget. Its run folders give offset 406.4, agreement 154.6, model 130.5, startup 79.5,
macro 62.5, rail 41.0 and pd 28.1 minutes of wall time. Its rail bench started 75 minutes in,
after the flow and before the sampler, the startup samples and the comparator, as the new order
of the rows asks, and ran alone for its last 12 minutes.

The startup bench now runs its deck a second time with the supply ramped over 100 us and the
clocks stopped, at a 500 ns maximum step. Its nominal run at tt took 77 CPU seconds in place of
61 (ngspice alone on the same deck, outside signoff, with other simulations on the machine), so
its 33 runs add about 9 CPU minutes to a whole run. A 100 ns maximum step gave the same figures
at about 40 CPU seconds more a run, and a clock kept running would cost many times more.
The run of .ci/run on a clean clone of commit 15ee1a8 (green, both configurations' verdicts as
the pending list allows) took 4915 s and 511.8 CPU minutes, but two to four simulations of
make ramp and of the startup bench at the crossings ran beside it for about its first 20
minutes, so it shows nothing against the budget. Its startup bench took 54.5 run-folder
minutes for 33 runs. `make ramp`, outside CI, took about 22 CPU minutes a corner for its 20 us
of whole macro (signoff sim at tt and ss side by side, with other simulations on the machine).

The startup bench now also sweeps each bias cell's supply from 1.32 V down to 0.6 V in 4 mV
steps with pd low, for the supply-level detector's trip. The two sweeps took 9.2 CPU seconds of
analysis (10.6 s of wall time) in the deck's DC part run alone at tt, outside signoff, so its
33 runs add about 6 CPU minutes to a whole run. `make trip-samples`, outside CI, runs the bench
under 30 mismatch samples at ss and at the crossing ss_bcs: its 62 runs took 156 run-folder
minutes and 20.2 minutes of wall time on the 8 cores, with one other simulation beside it for
about 3 minutes. It exits non-zero, since the 100 us ramp's current error misses its row there.

The comparator deck now takes a 0.5 ns maximum step in place of 1 ns, since one of its search
runs stopped at ss with the present bias cell (Design failures, section "Comparator and
bias"). With the present cell its ss deck took 255 CPU seconds at 0.5 ns and 234 at 0.8 ns,
and with the old cell 235 at 1 ns (ngspice alone, the three side by side), so its 15 runs in a
CI run add about 5 CPU minutes.

The run of .ci/run on a clean clone of commit cb7465d (green, hurrywake SIGNOFF OPEN on
startup_accuracy alone, faults 3 of 3) had the machine to itself and took 6247 s and 666.9 CPU
minutes. Its host was slower than that of the run of 54772e4: one offset sample (tt sample 1,
the CI deck rerun with ngspice alone, one other simulation beside it) took 562 CPU seconds, and
537 with the bias cell of commit 4c72a2f in its place, against about 300 s of run-folder time
a sample in the run of 54772e4 (152.2 minutes for 30) with eight runs side by side. The rail
bench started 54 minutes in and ended 17 minutes before the end, and the planted faults took
those last 17 minutes.

A trial that did not land: ngspice sets trtol = 1 wherever XSPICE devices are present (the
d_cosim logic and the bench flops), which the macro and offset decks hold, so the trial of
trtol = 20 above changed nothing. The option xtrtol = 7 keeps the default trtol. On offset tt
sample 1 it took 15,285 time points in place of 25,191 and 213 CPU seconds in place of 270,
with the same trim code (42), but the trimmed offset moved from +0.013 to -0.186 mV and the
untrimmed from -10.027 to -9.944 mV, beyond the search's 0.1 mV, so both benches keep trtol = 1.
The macro deck was not tried with it.

The plan's step that merges the macro, model and agreement benches moves figures that locked
rows read (macro.power_uw, model.dnl_p997_lsb, agreement.code_diff_lsb) to other bench names,
and the project cannot change the locked rows, so that step waits for the lock to change.
Until then the agreement bench simulates the whole macro a second time at every corner; one
whole-macro run at tt took 948 CPU seconds beside one other run (above) and about 580 in the
agreement bench here (its 887 less its block decks, taken from their own runs), so the six
runs of the two benches are roughly 60 to 100 of the run's CPU minutes.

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
