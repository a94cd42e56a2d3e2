Tester limits
=============

This page is written by ``make limits`` (flashstart/limits.py) and is not edited by hand.
The start-up and model figures come from ``signoff sim`` at the three sign-off corners and the
five crossings of crossings/crossings.toml, with the extracted regulation core and the
schematic of the other blocks, with nominal devices and over fixed-seed mismatch samples.
The run folders are under build/limits/.

Sequencer LIMIT
---------------

The self-test counts EN to the synchronised PG at the test's load of 0.5 mA,
within one clock. The specification's row is EN to VOUT within 2% at 10 mA.
The gap below is EN to 2% at 10 mA less EN to PG at 0.5 mA, so a count of at most LIMIT proves
EN to 2% within 10 us at every corner, crossing and mismatch sample below. The
start-up bench loads VOUT with a resistor, which draws a little less than 0.5 mA below
regulation and so gives PG slightly early and the gap slightly long.

The gap G that LIMIT covers is the larger of the largest gap below (2.840 us, at
slow_cold sample 11) and the guard over the 19 mismatch samples at slow_cold: their
mean (2.046 us) plus 3 times their standard deviation (0.743 us), the statistic
of the specification's accuracy row. G is 4.273 us.

   LIMIT = floor((10 us - 0.1 us - 4.273 us) / 0.1 us) = 56

.. list-table::
   :header-rows: 1

   * - case
     - EN to PG, 0.5 mA (us)
     - VOUT at PG, 0.5 mA (%)
     - EN to 2%, 10 mA (us)
     - EN to PG, 10 mA (us)
     - VOUT at PG, 10 mA (%)
     - gap (us)
   * - tt
     - 4.277
     - 96.89
     - 4.447
     - 4.228
     - 96.93
     - 0.170
   * - slow_cold
     - 3.913
     - 96.88
     - 6.406
     - 4.334
     - 96.42
     - 2.493
   * - fast_hot
     - 2.747
     - 96.96
     - 2.959
     - 2.837
     - 97.15
     - 0.212
   * - ss_hot
     - 4.414
     - 96.55
     - 4.842
     - 4.469
     - 96.64
     - 0.428
   * - ff_hot_low
     - 3.143
     - 97.23
     - 3.230
     - 3.083
     - 97.05
     - 0.088
   * - ff_cold_high
     - 3.088
     - 95.75
     - 3.936
     - 3.752
     - 96.75
     - 0.848
   * - ss_low_rc
     - 2.998
     - 96.71
     - 4.677
     - 3.247
     - 96.35
     - 1.679
   * - ff_high_rc
     - 3.787
     - 96.90
     - 4.101
     - 3.866
     - 96.91
     - 0.314
   * - slow_cold, 19 mismatch samples
     -
     - 95.43 to 100.48
     -
     -
     -
     - 0.264 to 2.840

VOUT at PG is the output when PG rises, as a share of 1.2 V.

PG never rose at 0.5 mA in slow_cold sample 2, although VOUT regulated,
so the self-test times out and fails such a part. These cases bound no LIMIT.

Commands: ``signoff sim crossings/crossings.toml startup --corner tt --samples 0 -j 1 --at iload=0.0005,0.01 --out build/limits/startup.tt`` and the
same for each corner; the mismatch samples at the corner with the largest nominal gap:
``signoff sim crossings/crossings.toml startup --corner slow_cold --samples 20 -j 4 --at iload=0.0005,0.01 --out build/limits/startup_mismatch``.

VOUT window
-----------

The window is the specification's 1.176 to 1.224 V narrowed on each side by the
model's largest error against the transistor loop, the span of the model's VOUT over the
corners (the drift that a test at one temperature and supply can't see), and a tester
accuracy of 2 mV.

.. list-table::
   :header-rows: 1

   * - load
     - model error (mV)
     - span (mV)
     - tester (mV)
     - low (V)
     - high (V)
   * - 0.5 mA
     - 0.0512
     - 0.340
     - 2
     - 1.1784
     - 1.2216
   * - 10 mA
     - 0.0244
     - 1.230
     - 2
     - 1.1793
     - 1.2207

The model's parameters and its VOUT against the transistor loop at each corner. Load
regulation is the model's VOUT at 10 mA less that at 0.5 mA. Line regulation is the change of
VOUT from VIN 1.45 to 1.95 V at the load of the line, from the model and from the transistor
loop of bench dc at both VIN ends.

.. list-table::
   :header-rows: 1

   * - corner
     - load (mA)
     - VOUT model (V)
     - VOUT transistors (V)
     - error (mV)
     - offset (mV)
     - gain (dB)
     - Gm (uS)
     - load regulation (mV)
     - line regulation, model (mV/V)
     - line regulation, transistors (mV/V)
   * - tt
     - 0.5
     - 1.19991
     - 1.19992
     - 0.0061
     - 0.044
     - 84.6
     - 137.5
     - -0.020
     - 0.006
     - 0.007
   * - tt
     - 10
     - 1.19989
     - 1.19989
     - 0.0014
     - 0.044
     - 84.6
     - 137.5
     - -0.020
     - 0.371
     - 0.370
   * - slow_cold
     - 0.5
     - 1.19987
     - 1.19992
     - 0.0512
     - 0.068
     - 84.1
     - 121.1
     - -0.027
     - -0.008
     - -0.066
   * - slow_cold
     - 10
     - 1.19984
     - 1.19986
     - 0.0244
     - 0.068
     - 84.1
     - 121.1
     - -0.027
     - 0.013
     - -0.031
   * - fast_hot
     - 0.5
     - 1.19989
     - 1.19989
     - 0.0000
     - 0.056
     - 82.3
     - 174.1
     - -0.031
     - 0.037
     - 0.037
   * - fast_hot
     - 10
     - 1.19986
     - 1.19986
     - 0.0000
     - 0.056
     - 82.3
     - 174.1
     - -0.031
     - 1.544
     - 1.516
   * - ss_hot
     - 0.5
     - 1.19967
     - 1.19967
     - 0.0000
     - 0.161
     - 79.0
     - 119.1
     - -0.891
     - 0.025
     - 0.039
   * - ss_hot
     - 10
     - 1.19877
     - 1.19879
     - 0.0206
     - 0.161
     - 79.0
     - 119.1
     - -0.891
     - 1.716
     - 1.675
   * - ff_hot_low
     - 0.5
     - 1.19981
     - 1.19982
     - 0.0036
     - 0.083
     - 81.0
     - 157.1
     - -0.871
     - 0.042
     - 0.034
   * - ff_hot_low
     - 10
     - 1.19894
     - 1.19896
     - 0.0178
     - 0.083
     - 81.0
     - 157.1
     - -0.871
     - 1.712
     - 1.676
   * - ff_cold_high
     - 0.5
     - 1.20001
     - 1.20001
     - 0.0024
     - -0.003
     - 90.6
     - 180.0
     - -0.008
     - 0.002
     - 0.007
   * - ff_cold_high
     - 10
     - 1.20000
     - 1.20000
     - 0.0006
     - -0.003
     - 90.6
     - 180.0
     - -0.008
     - 0.025
     - 0.025
   * - ss_low_rc
     - 0.5
     - 1.19988
     - 1.19988
     - 0.0044
     - 0.062
     - 83.6
     - 152.5
     - -0.026
     - -0.006
     - -0.006
   * - ss_low_rc
     - 10
     - 1.19985
     - 1.19985
     - 0.0006
     - 0.062
     - 83.6
     - 152.5
     - -0.026
     - 0.010
     - 0.011
   * - ff_high_rc
     - 0.5
     - 1.19986
     - 1.19986
     - 0.0000
     - 0.069
     - 82.3
     - 138.8
     - -0.031
     - 0.045
     - 0.045
   * - ff_high_rc
     - 10
     - 1.19983
     - 1.19983
     - 0.0000
     - 0.069
     - 82.3
     - 138.8
     - -0.031
     - 1.935
     - 1.892

Commands: ``signoff sim crossings/crossings.toml model --corner tt --samples 0 -j 1 --out build/limits/model.tt`` and the same for each corner.

Mismatch
--------

The model against the transistor loop in 20 fixed-seed mismatch samples at
tt, the runs of the row model_agreement_mismatch. The model's block benches
open the same netlist as the loop, so each sample's offset and divider ratio are those of
the loop it is compared with. The specification's accuracy row is judged on the transistors,
not on these figures.

.. list-table::
   :header-rows: 1

   * - load (mA)
     - offset mean (mV)
     - offset sigma (mV)
     - offset range (mV)
     - VOUT mean (V)
     - VOUT 3 sigma (mV)
     - largest error (mV)
   * - 0.5
     - -0.526
     - 1.868
     - -3.787 to 3.452
     - 1.20118
     - 13.53
     - 0.0092
   * - 10
     - -0.526
     - 1.868
     - -3.787 to 3.452
     - 1.20116
     - 13.53
     - 0.0031

Command: ``signoff sim signoff/flashstart.toml model --corner tt --samples 20 -j 4 --out build/limits/model_mismatch.tt``.
