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

   LIMIT = floor((10 us - 0.1 us - 1.821 us) / 0.1 us) = 80

The worst case is slow_cold sample 5.

.. list-table::
   :header-rows: 1

   * - case
     - EN to PG, 0.5 mA (us)
     - EN to 2%, 10 mA (us)
     - EN to PG, 10 mA (us)
     - gap (us)
   * - tt
     - 2.077
     - 3.142
     - 2.745
     - 1.065
   * - slow_cold
     - 3.197
     - 4.628
     - 4.387
     - 1.432
   * - fast_hot
     - 1.444
     - 2.144
     - 1.592
     - 0.700
   * - ss_hot
     - 2.341
     - 3.694
     - 3.401
     - 1.353
   * - ff_hot_low
     - 1.636
     - 2.348
     - 2.114
     - 0.711
   * - ff_cold_high
     - 1.786
     - 2.636
     - 1.884
     - 0.850
   * - ss_low_rc
     - 2.599
     - 3.271
     - 3.157
     - 0.671
   * - ff_high_rc
     - 1.790
     - 2.891
     - 1.964
     - 1.100
   * - slow_cold, 9 mismatch samples
     -
     -
     -
     - 0.516 to 1.821

PG never rose at 0.5 mA in slow_cold sample 3, although VOUT regulated,
so the self-test times out and fails such a part. These cases bound no LIMIT.

Commands: ``signoff sim crossings/crossings.toml startup --corner tt --samples 0 -j 1 --at iload=0.0005,0.01 --out build/limits/startup.tt`` and the
same for each corner; the mismatch samples at the corner with the largest nominal gap:
``signoff sim crossings/crossings.toml startup --corner slow_cold --samples 10 -j 2 --at iload=0.0005,0.01 --out build/limits/startup_mismatch``.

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
     - 0.0060
     - 0.350
     - 2
     - 1.1784
     - 1.2216
   * - 10 mA
     - 0.0236
     - 1.220
     - 2
     - 1.1792
     - 1.2208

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
     - 1.19991
     - 0.0001
     - 0.044
     - 84.6
     - 137.6
     - -0.020
     - 0.015
     - 0.007
   * - tt
     - 10
     - 1.19989
     - 1.19989
     - 0.0033
     - 0.044
     - 84.6
     - 137.6
     - -0.020
     - 0.381
     - 0.379
   * - slow_cold
     - 0.5
     - 1.19992
     - 1.19992
     - 0.0037
     - 0.039
     - 86.2
     - 120.9
     - -0.024
     - 0.005
     - 0.005
   * - slow_cold
     - 10
     - 1.19990
     - 1.19990
     - 0.0029
     - 0.039
     - 86.2
     - 120.9
     - -0.024
     - 0.026
     - 0.020
   * - fast_hot
     - 0.5
     - 1.19968
     - 1.19968
     - 0.0000
     - 0.160
     - 78.1
     - 175.3
     - -0.051
     - 0.052
     - 0.044
   * - fast_hot
     - 10
     - 1.19963
     - 1.19963
     - 0.0001
     - 0.160
     - 78.1
     - 175.3
     - -0.051
     - 1.549
     - 1.508
   * - ss_hot
     - 0.5
     - 1.19976
     - 1.19976
     - 0.0000
     - 0.108
     - 80.9
     - 119.0
     - -0.885
     - 0.052
     - 0.052
   * - ss_hot
     - 10
     - 1.19887
     - 1.19890
     - 0.0236
     - 0.108
     - 80.9
     - 119.0
     - -0.885
     - 1.747
     - 1.700
   * - ff_hot_low
     - 0.5
     - 1.19964
     - 1.19964
     - 0.0001
     - 0.165
     - 78.0
     - 157.9
     - -0.882
     - 0.056
     - 0.056
   * - ff_hot_low
     - 10
     - 1.19876
     - 1.19878
     - 0.0211
     - 0.165
     - 78.0
     - 157.9
     - -0.882
     - 1.717
     - 1.675
   * - ff_cold_high
     - 0.5
     - 1.19999
     - 1.19999
     - 0.0000
     - 0.006
     - 89.5
     - 180.1
     - -0.009
     - 0.004
     - -0.002
   * - ff_cold_high
     - 10
     - 1.19998
     - 1.19998
     - 0.0027
     - 0.006
     - 89.5
     - 180.1
     - -0.009
     - 0.027
     - 0.027
   * - ss_low_rc
     - 0.5
     - 1.19992
     - 1.19992
     - 0.0000
     - 0.040
     - 85.0
     - 152.3
     - -0.024
     - 0.005
     - 0.011
   * - ss_low_rc
     - 10
     - 1.19989
     - 1.19990
     - 0.0024
     - 0.040
     - 85.0
     - 152.3
     - -0.024
     - 0.022
     - 0.022
   * - ff_high_rc
     - 0.5
     - 1.19967
     - 1.19967
     - 0.0001
     - 0.165
     - 78.4
     - 139.8
     - -0.049
     - 0.060
     - 0.045
   * - ff_high_rc
     - 10
     - 1.19962
     - 1.19962
     - 0.0000
     - 0.165
     - 78.4
     - 139.8
     - -0.049
     - 1.937
     - 1.874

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
     - -0.114
     - 2.414
     - -4.320 to 5.587
     - 1.19989
     - 15.12
     - 0.0060
   * - 10
     - -0.114
     - 2.414
     - -4.320 to 5.587
     - 1.19987
     - 15.11
     - 0.0041

Command: ``signoff sim signoff/flashstart.toml model --corner tt --samples 20 -j 2 --out build/limits/model_mismatch.tt``.
