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

The gap G that LIMIT covers is the larger of the largest gap below (2.892 us, at
slow_cold sample 1) and the guard over the 19 mismatch samples at slow_cold: their
mean (2.011 us) plus 3 times their standard deviation (0.858 us), the statistic
of the specification's accuracy row. G is 4.585 us.

   LIMIT = floor((10 us - 0.1 us - 4.585 us) / 0.1 us) = 53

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
     - 4.299
     - 96.94
     - 4.432
     - 4.207
     - 96.91
     - 0.134
   * - slow_cold
     - 4.183
     - 96.60
     - 6.391
     - 4.395
     - 96.51
     - 2.207
   * - fast_hot
     - 1.796
     - 96.96
     - 2.974
     - 2.852
     - 97.15
     - 1.178
   * - ss_hot
     - 2.992
     - 96.24
     - 4.819
     - 4.449
     - 96.63
     - 1.827
   * - ff_hot_low
     - 3.054
     - 97.14
     - 3.241
     - 3.094
     - 97.04
     - 0.187
   * - ff_cold_high
     - 2.558
     - 95.83
     - 4.026
     - 3.878
     - 96.86
     - 1.468
   * - ss_low_rc
     - 2.967
     - 98.23
     - 4.667
     - 3.301
     - 96.17
     - 1.700
   * - ff_high_rc
     - 3.796
     - 96.92
     - 4.083
     - 3.849
     - 96.91
     - 0.287
   * - slow_cold, 19 mismatch samples
     -
     - 95.53 to 101.33
     -
     -
     -
     - 0.306 to 2.892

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
     - 0.0674
     - 0.560
     - 2
     - 1.1786
     - 1.2214
   * - 10 mA
     - 0.0414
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
     - 1.19985
     - 0.0001
     - 0.078
     - 82.6
     - 137.8
     - -0.025
     - -0.004
     - -0.002
   * - tt
     - 10
     - 1.19982
     - 1.19983
     - 0.0028
     - 0.078
     - 82.6
     - 137.8
     - -0.025
     - 0.360
     - 0.362
   * - slow_cold
     - 0.5
     - 1.19980
     - 1.19986
     - 0.0674
     - 0.108
     - 82.0
     - 121.5
     - -0.031
     - -0.026
     - -0.092
   * - slow_cold
     - 10
     - 1.19977
     - 1.19981
     - 0.0414
     - 0.108
     - 82.0
     - 121.5
     - -0.031
     - -0.007
     - -0.060
   * - fast_hot
     - 0.5
     - 1.19980
     - 1.19980
     - 0.0001
     - 0.099
     - 80.3
     - 174.4
     - -0.039
     - 0.028
     - 0.029
   * - fast_hot
     - 10
     - 1.19976
     - 1.19976
     - 0.0001
     - 0.099
     - 80.3
     - 174.4
     - -0.039
     - 1.532
     - 1.501
   * - ss_hot
     - 0.5
     - 1.19944
     - 1.19946
     - 0.0189
     - 0.285
     - 75.9
     - 120.0
     - -0.903
     - -0.016
     - -0.032
   * - ss_hot
     - 10
     - 1.19853
     - 1.19856
     - 0.0231
     - 0.285
     - 75.9
     - 120.0
     - -0.903
     - 1.658
     - 1.612
   * - ff_hot_low
     - 0.5
     - 1.19972
     - 1.19972
     - 0.0000
     - 0.131
     - 79.1
     - 157.5
     - -0.877
     - 0.032
     - 0.032
   * - ff_hot_low
     - 10
     - 1.19884
     - 1.19887
     - 0.0206
     - 0.131
     - 79.1
     - 157.5
     - -0.877
     - 1.697
     - 1.656
   * - ff_cold_high
     - 0.5
     - 1.20000
     - 1.20000
     - 0.0022
     - 0.002
     - 90.0
     - 180.0
     - -0.009
     - 0.001
     - 0.005
   * - ff_cold_high
     - 10
     - 1.19999
     - 1.19999
     - 0.0005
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
     - 0.0059
     - 0.099
     - 81.7
     - 153.0
     - -0.030
     - -0.023
     - -0.035
   * - ss_low_rc
     - 10
     - 1.19978
     - 1.19979
     - 0.0010
     - 0.099
     - 81.7
     - 153.0
     - -0.030
     - -0.008
     - -0.006
   * - ff_high_rc
     - 0.5
     - 1.19978
     - 1.19978
     - 0.0000
     - 0.112
     - 80.3
     - 139.0
     - -0.039
     - 0.037
     - 0.037
   * - ff_high_rc
     - 10
     - 1.19974
     - 1.19974
     - 0.0000
     - 0.112
     - 80.3
     - 139.0
     - -0.039
     - 1.923
     - 1.875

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
     - -0.482
     - 1.867
     - -3.748 to 3.482
     - 1.20110
     - 13.51
     - 0.0117
   * - 10
     - -0.482
     - 1.867
     - -3.748 to 3.482
     - 1.20107
     - 13.51
     - 0.0079

Command: ``signoff sim signoff/flashstart.toml model --corner tt --samples 20 -j 4 --out build/limits/model_mismatch.tt``.
