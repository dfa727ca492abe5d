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
- **A settling measure found no crossing.** A ``{param}`` in a control-block ``meas`` is not
  evaluated. Levels in control blocks are literal values of the corner's parameters.

Trim
----

- **A fixed half-step capacitor does not centre the trim search.** A one-sided binary search
  ends with its residual between minus one step and zero whatever fixed capacitance is added,
  because that capacitance only moves the raw offset. The half-step capacitor is switched in
  while the search runs and out afterwards, which moves the residual to within half a step.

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
- **The sampler bench's operating point failed at ss when starting from the array reset state.**
  The bench sets ``.nodeset`` on vref, vcm, vin and the top plate.
- **A time constant from the settling area was dominated by solver residue.** About 20 uV of
  residue over 300 ns swamped the integral. The bench takes the time constant from the 63%
  crossing after each 50 mV step.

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

Open
----

- **In one of ten mismatch samples at ss the offset bench never saw ready rise** (sample 6 of
  the CI run), so the trim search never ran. The other 29 samples trimmed to within 1.1 mV. The
  bias cell's start-up and its ready timer under mismatch at -40 C are the suspects, and the
  bench does not yet save the bias cell's own ready to tell them apart.
