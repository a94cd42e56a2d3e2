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

   LIMIT = floor((10 us - 0.1 us - 3.432 us) / 0.1 us) = 64

The worst case is slow_cold sample 1.

.. list-table::
   :header-rows: 1

   * - case
     - EN to PG, 0.5 mA (us)
     - EN to 2%, 10 mA (us)
     - EN to PG, 10 mA (us)
     - gap (us)
   * - tt
     - 2.299
     - 4.409
     - 2.318
     - 2.110
   * - slow_cold
     - 3.435
     - 6.383
     - 3.464
     - 2.948
   * - fast_hot
     - 1.499
     - 2.896
     - 1.505
     - 1.397
   * - ss_hot
     - 2.505
     - 4.806
     - 2.528
     - 2.301
   * - ff_hot_low
     - 1.707
     - 3.227
     - 1.718
     - 1.520
   * - ff_cold_high
     - 2.011
     - 4.040
     - 2.017
     - 2.028
   * - ss_low_rc
     - 2.703
     - 4.661
     - 2.715
     - 1.957
   * - ff_high_rc
     - 1.842
     - 4.057
     - 1.853
     - 2.214
   * - slow_cold, 9 mismatch samples
     -
     -
     -
     - 0.394 to 3.432

PG never rose at 0.5 mA in slow_cold sample 2, although VOUT regulated,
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
     - 0.0665
     - 0.560
     - 2
     - 1.1786
     - 1.2214
   * - 10 mA
     - 0.0423
     - 1.460
     - 2
     - 1.1795
     - 1.2205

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
     - 1.19985
     - 1.19986
     - 0.0083
     - 0.078
     - 82.6
     - 137.8
     - -0.025
     - -0.004
     - -0.019
   * - tt
     - 10
     - 1.19982
     - 1.19982
     - 0.0001
     - 0.078
     - 82.6
     - 137.8
     - -0.025
     - 0.359
     - 0.352
   * - slow_cold
     - 0.5
     - 1.19980
     - 1.19986
     - 0.0665
     - 0.108
     - 82.0
     - 121.5
     - -0.031
     - -0.026
     - -0.090
   * - slow_cold
     - 10
     - 1.19977
     - 1.19981
     - 0.0423
     - 0.108
     - 82.0
     - 121.5
     - -0.031
     - -0.007
     - -0.063
   * - fast_hot
     - 0.5
     - 1.19980
     - 1.19980
     - 0.0001
     - 0.099
     - 80.3
     - 174.5
     - -0.039
     - 0.028
     - 0.017
   * - fast_hot
     - 10
     - 1.19976
     - 1.19976
     - 0.0000
     - 0.099
     - 80.3
     - 174.5
     - -0.039
     - 1.531
     - 1.494
   * - ss_hot
     - 0.5
     - 1.19944
     - 1.19944
     - 0.0006
     - 0.285
     - 75.9
     - 120.0
     - -0.903
     - -0.016
     - -0.015
   * - ss_hot
     - 10
     - 1.19853
     - 1.19857
     - 0.0336
     - 0.285
     - 75.9
     - 120.0
     - -0.903
     - 1.657
     - 1.590
   * - ff_hot_low
     - 0.5
     - 1.19972
     - 1.19972
     - 0.0000
     - 0.131
     - 79.1
     - 157.5
     - -0.877
     - 0.031
     - 0.040
   * - ff_hot_low
     - 10
     - 1.19884
     - 1.19886
     - 0.0194
     - 0.131
     - 79.1
     - 157.5
     - -0.877
     - 1.696
     - 1.663
   * - ff_cold_high
     - 0.5
     - 1.20000
     - 1.20000
     - 0.0000
     - 0.002
     - 90.0
     - 180.0
     - -0.009
     - 0.001
     - -0.005
   * - ff_cold_high
     - 10
     - 1.19999
     - 1.19999
     - 0.0008
     - 0.002
     - 90.0
     - 180.0
     - -0.009
     - 0.023
     - 0.023
   * - ss_low_rc
     - 0.5
     - 1.19981
     - 1.19982
     - 0.0062
     - 0.099
     - 81.7
     - 153.0
     - -0.030
     - -0.023
     - -0.022
   * - ss_low_rc
     - 10
     - 1.19978
     - 1.19979
     - 0.0013
     - 0.099
     - 81.7
     - 153.0
     - -0.030
     - -0.008
     - -0.011
   * - ff_high_rc
     - 0.5
     - 1.19978
     - 1.19978
     - 0.0075
     - 0.112
     - 80.3
     - 139.1
     - -0.039
     - 0.037
     - 0.037
   * - ff_high_rc
     - 10
     - 1.19974
     - 1.19974
     - 0.0057
     - 0.112
     - 80.3
     - 139.1
     - -0.039
     - 1.921
     - 1.877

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
     - -0.269
     - 1.967
     - -3.391 to 3.719
     - 1.20053
     - 12.97
     - 0.0106
   * - 10
     - -0.269
     - 1.967
     - -3.391 to 3.719
     - 1.20051
     - 12.96
     - 0.0061

Command: ``signoff sim signoff/flashstart.toml model --corner tt --samples 20 -j 2 --out build/limits/model_mismatch.tt``.
