Tester limits
=============

This page is written by ``make limits`` (flashstart/limits.py) and is not edited by hand.
The start-up and model figures come from ``signoff sim`` at the three sign-off corners and the
five crossings of crossings/crossings.toml, with nominal devices, the extracted regulation core
and the schematic of the other blocks. The mismatch figures come from 30 fixed-seed
samples of the amplifier on its bias and the pass stage, by the command bench offset of
limits/mismatch.toml. The run folders are under build/limits/.

Sequencer LIMIT
---------------

The count is EN to the synchronised PG within one clock. VOUT reaches 2% of its final value
at most the largest gap below after PG rises, so a count of at most LIMIT proves EN to 2%
within 10 us at any corner the bench covers:

   LIMIT = floor((10 us - 0.1 us - 0.926 us) / 0.1 us) = 89

.. list-table::
   :header-rows: 1

   * - corner
     - EN to PG (us)
     - EN to 2% (us)
     - gap (us)
   * - tt
     - 2.745
     - 3.142
     - 0.397
   * - slow_cold
     - 4.385
     - 4.628
     - 0.244
   * - fast_hot
     - 1.592
     - 2.144
     - 0.552
   * - ss_hot
     - 3.401
     - 3.694
     - 0.293
   * - ff_hot_low
     - 2.114
     - 2.348
     - 0.233
   * - ff_cold_high
     - 1.884
     - 2.636
     - 0.752
   * - ss_low_rc
     - 3.157
     - 3.271
     - 0.114
   * - ff_high_rc
     - 1.964
     - 2.891
     - 0.926

Commands: ``signoff sim crossings/crossings.toml startup --corner tt --samples 0 -j 1 --out build/limits/startup.tt`` and the same for each corner.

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
     - 0.0091
     - 0.350
     - 2
     - 1.1784
     - 1.2216
   * - 10 mA
     - 0.0320
     - 1.220
     - 2
     - 1.1793
     - 1.2207

The model's parameters and its VOUT against the transistor loop at each corner. Load
regulation is the model's VOUT at 10 mA less that at 0.5 mA, line regulation its change
from VIN 1.45 to 1.95 V at the load of the line, both from the model alone.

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
     - line regulation (mV/V)
   * - tt
     - 0.5
     - 1.19991
     - 1.19991
     - 0.0012
     - 0.044
     - 84.6
     - 137.5
     - -0.020
     - 0.006
   * - tt
     - 10
     - 1.19989
     - 1.19989
     - 0.0007
     - 0.044
     - 84.6
     - 137.5
     - -0.020
     - 0.005
   * - slow_cold
     - 0.5
     - 1.19992
     - 1.19992
     - 0.0004
     - 0.040
     - 86.1
     - 120.9
     - -0.024
     - 0.006
   * - slow_cold
     - 10
     - 1.19990
     - 1.19990
     - 0.0047
     - 0.040
     - 86.1
     - 120.9
     - -0.024
     - 0.006
   * - fast_hot
     - 0.5
     - 1.19968
     - 1.19968
     - 0.0007
     - 0.159
     - 78.1
     - 175.2
     - -0.051
     - 0.012
   * - fast_hot
     - 10
     - 1.19963
     - 1.19963
     - 0.0014
     - 0.159
     - 78.1
     - 175.2
     - -0.051
     - 0.010
   * - ss_hot
     - 0.5
     - 1.19976
     - 1.19976
     - 0.0028
     - 0.110
     - 80.9
     - 118.9
     - -0.889
     - 0.013
   * - ss_hot
     - 10
     - 1.19887
     - 1.19890
     - 0.0320
     - 0.110
     - 80.9
     - 118.9
     - -0.889
     - 0.014
   * - ff_hot_low
     - 0.5
     - 1.19964
     - 1.19965
     - 0.0068
     - 0.167
     - 78.0
     - 157.9
     - -0.883
     - 0.020
   * - ff_hot_low
     - 10
     - 1.19876
     - 1.19878
     - 0.0198
     - 0.167
     - 78.0
     - 157.9
     - -0.883
     - 0.020
   * - ff_cold_high
     - 0.5
     - 1.19999
     - 1.19999
     - 0.0012
     - 0.006
     - 89.5
     - 179.9
     - -0.009
     - 0.003
   * - ff_cold_high
     - 10
     - 1.19998
     - 1.19998
     - 0.0003
     - 0.006
     - 89.5
     - 179.9
     - -0.009
     - 0.002
   * - ss_low_rc
     - 0.5
     - 1.19992
     - 1.19992
     - 0.0026
     - 0.041
     - 85.0
     - 152.2
     - -0.024
     - 0.007
   * - ss_low_rc
     - 10
     - 1.19989
     - 1.19989
     - 0.0035
     - 0.041
     - 85.0
     - 152.2
     - -0.024
     - 0.006
   * - ff_high_rc
     - 0.5
     - 1.19967
     - 1.19968
     - 0.0091
     - 0.163
     - 78.5
     - 139.7
     - -0.049
     - 0.011
   * - ff_high_rc
     - 10
     - 1.19962
     - 1.19963
     - 0.0080
     - 0.163
     - 78.5
     - 139.7
     - -0.049
     - 0.010

Mismatch
--------

The model's VOUT over mismatch, from the amplifier's offset and the divider ratio of each
sample. The specification's accuracy row is judged on the transistors, not on these figures.

.. list-table::
   :header-rows: 1

   * - corner
     - offset mean (mV)
     - offset sigma (mV)
     - VOUT mean (V)
     - VOUT 3 sigma (mV)
   * - tt
     - 0.735
     - 2.071
     - 1.19899
     - 12.49
   * - slow_cold
     - 0.745
     - 2.099
     - 1.19897
     - 12.63
   * - fast_hot
     - 0.841
     - 2.039
     - 1.19877
     - 12.30

Command: ``signoff sim limits/mismatch.toml offset --corner tt --samples 30 -j 1 --out build/limits/offset.tt`` and the same at
slow_cold and fast_hot.
