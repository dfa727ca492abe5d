Crossings
=========

The sign-off corners pair slow transistors with cold and wcs passives, and fast transistors with
hot and bcs passives. ``make crossings`` runs each block's shortest bench once at the four
crossings below, outside CI, with no mismatch samples. The benches use the drawn array's
extracted netlist and the other blocks' schematics.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Passives
   * - ss_hot
     - ss
     - 1.08 V
     - 95 C
     - wcs
   * - ff_low_hot
     - ff
     - 1.08 V
     - 95 C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 95 C
     - wcs

Results
-------

Every row that the four benches hold was met at every crossing but one: the bias current
error on the startup bench's 100 us supply ramp with pd low misses its 5% there, as at the
corners (startup_accuracy, in the pending list). The figures below come from
the run of ``make crossings`` with the benches as committed, except the comparator's three
rows, which come from its bench rerun alone at the four crossings after its trim switches
became one multi-finger device a bit (same script, ``run_one`` of scripts/crossings.py); the
other benches were not rerun after that change. An earlier run stopped the start-up bench at
ff_low_hot with 'timestep too small' on its pd node (see the design failures), and the
start-up bench now runs at reltol = 1e-5.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_low_hot
     - ss_bcs
     - ff_wcs
     - Limit
   * - bias ready after pd release (us)
     - 1.07
     - 0.68
     - 0.74
     - 0.97
     - 1.5
   * - bias ready after a 1 us supply ramp (us)
     - 0.90
     - 0.37
     - 0.91
     - 0.60
     - 1.5
   * - bias current error at ready, pd release and 1 us ramp (%)
     - 0.0004
     - 0.006
     - 0.009
     - 0.0015
     - 5
   * - supply-level detector trip, falling supply with pd low (V)
     - 0.906
     - 0.750
     - 0.974
     - 0.694
     - below 1.08
   * - vdd when ready rises on a 100 us ramp with pd low (V)
     - 0.916
     - 0.756
     - 0.982
     - 0.706
     -
   * - bias current error at ready on that ramp (%, unmet)
     - 18.6
     - 30.4
     - 14.5
     - 47.6
     - 5
   * - top-plate switch time constant (ns)
     - 2.78
     - 1.16
     - 3.90
     - 1.24
     - 5
   * - top-plate switch off-current (nA)
     - 2.2
     - 8.4
     - 0.02
     - 9.9
     - 20
   * - sampled error 230 ns into the first track (mV)
     - 0.0004
     - 0.019
     - 0.0000
     - 0.026
     - 0.24
   * - TG off to dac_ok, dac_ok to TG on (ns)
     - 1.02, 2.18
     - 0.68, 1.68
     - 0.88, 1.68
     - 0.51, 1.33
     - 0.2
   * - TG off to b9 reference on, reference off to TG on (ns)
     - 2.33, 1.26
     - 1.49, 1.11
     - 2.24, 0.76
     - 1.07, 0.92
     - 0.2
   * - top plate's rise as the top-plate switch opens (mV, printed only)
     - 11.5
     - 17.8
     - 8.2
     - 17.5
     -
   * - trim steps 31 to 32, 32 to 33, 0 to 1 (mV)
     - 1.03, 1.01, 1.08
     - 1.16, 1.12, 1.18
     - 0.67, 0.65, 0.69
     - 1.26, 1.22, 1.26
     - 0.6 to 1.4
   * - comparator decision at 0.25 mV (ns)
     - 9.3
     - 4.9
     - 11.5
     - 5.3
     - 25
   * - comparator noise, estimate from .noise (uV rms)
     - 133
     - 149
     - 87
     - 134
     - 200
   * - MSB step error at the end of the clock-high half (LSB)
     - 0.019
     - 0.012
     - 0.017
     - 0.016
     - 0.25

The start-up rows come from the startup bench run alone at the four crossings with the
configuration of scripts/crossings.py (signoff sim, no mismatch) after the supply-level
detector lost its resistor; the other rows were not rerun. Under mismatch, make trip-samples
runs the startup bench at ss_bcs, the crossing with the highest trip (see the datasheet).

The trim step at ss_bcs (0.65 mV) has the same small margin to its lower limit as at the ss
corner. The pedestal is largest at the fast crossings, where the trim range (code 0 at -37 mV at
ff_low_hot and -40 mV at ff_wcs, comparator bench) still covers it several times over.
