flashstart-ldo datasheet
========================

flashstart-ldo is a 1.2 V linear regulator hard macro on SKY130 for a digital domain that is
switched on and off often. It reaches regulation within 10 us of EN at 10 mA into a 500 pF
cap_mim_m3_1 decoupling capacitor, from VIN of 1.45 to 1.95 V, with an auxiliary rail VAUX of
3.0 to 3.6 V for its amplifier, over -40 to 85 C. You supply the 0.6 V reference, and for
production test a 10 MHz clock for the self-test sequencer that comes with the macro.

The pass device is an NMOS source follower (nfet_g5v0d10v5 in an isolated p-well, body tied to
VOUT), so VOUT follows the gate one VGS lower and the output impedance is low without a large
loop gain at high frequency. A folded-cascode amplifier on VAUX drives the gate above VIN. A
25 pF capacitor from the gate to ground sets the dominant pole, and a 3.2 pF feed-forward
capacitor across the upper half of the divider adds a zero near crossover. A dead-zone boost
in the amplifier charges or discharges the gate capacitor with up to about 300 uA when fb leaves
a window around the reference, which makes start-up fast while the small-signal Gm stays low.
A power-good comparator, a switched test sink on VOUT and an analog test mux complete the macro.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - type
     - level
     - function
   * - VIN
     - supply
     - 1.45 to 1.95 V
     - pass device drain, power-good output stage
   * - VAUX
     - supply
     - 3.0 to 3.6 V
     - bias, amplifier, comparator, test block
   * - VSS
     - ground
     - 0 V
     -
   * - VOUT
     - output
     - 1.2 V
     - regulated output, 0.5 to 10 mA
   * - VREF
     - input
     - 0.6 V
     - reference, drawn from a source of 100 ohm or less
   * - EN
     - input
     - 0 / 1.8 V
     - enable, active high
   * - PG
     - output
     - 0 / VIN
     - power good, rises at 96% of 1.2 V and falls at 84%
   * - SINK_EN
     - input
     - 0 / 1.8 V
     - switches the 9.5 to 13 mA test sink onto VOUT
   * - SEL0, SEL1
     - input
     - 0 / 1.8 V
     - test mux select: 01 gate, 10 fb, 00 and 11 open
   * - ATEST
     - analog
     - 0 to VAUX
     - test mux output, through 1 Mohm; read it with at least 1 Gohm

The sequencer ldo_selftest (rtl/ldo_selftest.sv) is synthesised with the digital domain of your
chip on sky130hd cells and connects to the macro as below.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk, rst_n
     - input
     - 10 MHz clock, active-low asynchronous reset
   * - start
     - input
     - begins a test; taken only while idle and with pg low
   * - pg
     - input
     - PG of the macro, synchronised inside
   * - en, sink_en
     - output
     - drive EN and SINK_EN of the macro
   * - done
     - output
     - end of the test; the results hold until reset
   * - pass
     - output
     - PG stayed high through the sink window, count at most LIMIT, no time-out
   * - pg_drop
     - output
     - PG fell during the sink window, however briefly
   * - count[7:0]
     - output
     - EN to PG in clock cycles, within one; 255 on a time-out

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
   * - VIN
     - 1.45
     - 1.7
     - 1.95
     - V
   * - VAUX
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VREF
     -
     - 0.6
     -
     - V
   * - load current
     - 0.5
     -
     - 10
     - mA
   * - output capacitor (cap_mim_m3_1)
     -
     - 500
     -
     - pF
   * - junction temperature
     - -40
     - 27
     - 85
     - C
   * - logic inputs, high level
     - 1.62
     - 1.8
     - 1.98
     - V
   * - sequencer clock
     -
     - 10
     -
     - MHz

Normal operation
----------------

Keep EN low while VIN and VAUX come up, in either order. With EN low, or with either rail
absent, every current path from VAUX is off, the gate is held at VSS from the VIN side, PG is
low and VOUT discharges through the 120 kohm divider. When EN rises with both rails present the
bias starts within about 1 us, the boost slews the gate, and the loop takes over as fb comes
within the boost's window of VREF. PG rises when VOUT passes 96% of 1.2 V and falls only below
84%, which lies under the lowest VOUT of an in-specification load step, so a load step never
clears PG.

The regulator only sources current. When the load falls quickly, a discharge path in the
amplifier takes up to a few mA from VOUT while fb stays well above VREF, so VOUT returns within
about 1 us. VOUT carries the 500 pF capacitor of the bench in every figure below; a smaller
capacitor moves the output pole and is not characterised.

The test mux connects the gate (SEL = 01) or fb (SEL = 10) to ATEST, each through a 1 Mohm
resistor, so you can change SEL while the regulator runs. Leave SEL at 00 in the application.
SINK_EN switches a sink of 9.5 to 13 mA onto VOUT with a 60 to 100 ns edge at both ends. It is
the load step of the undershoot row, and the sequencer uses it to check that PG holds.

Electrical characteristics
--------------------------

Every row of the sign-off configurations at each corner: tt (27 C, VIN 1.7 V, VAUX 3.3 V),
slow_cold (ss, -40 C, 1.45 V, 3.0 V, passives high) and fast_hot (ff, 85 C, 1.95 V, 3.6 V,
passives low). Where a row has several conditions or mismatch samples at one corner, the cell
gives the least, the median and the greatest figure; a row with a 3-sigma statistic gives the
mean less and plus three sigma of its 20 fixed-seed samples. The view column says whether the
figure comes from the extracted layout of the regulation core with the other blocks as
schematics, from the schematics alone, from the model, from the RTL or from the routed
sequencer. Rows marked missed are not met, and are listed with their reasons in
signoff/pending.

.. CHARACTERISTICS begin: written by scripts/datasheet_tables.py, do not edit
.. CHARACTERISTICS end

The DC model (flashstart/model.py) adds the figures below at every corner and crossing, from
block simulations of the amplifier on its bias and of the pass stage. They are listed with the
commands that made them in the tester limits document (doc/tester_limits.rst).

.. MODEL begin: written by make limits (flashstart/limits.py), do not edit

.. list-table::
   :header-rows: 1

   * - corner
     - VOUT at 0.5 mA (V)
     - VOUT at 10 mA (V)
     - load regulation (mV)
     - line regulation (mV/V)
     - model error (mV)
   * - tt
     - 1.19991
     - 1.19989
     - -0.020
     - 0.005
     - 0.0012
   * - slow_cold
     - 1.19992
     - 1.19990
     - -0.024
     - 0.006
     - 0.0047
   * - fast_hot
     - 1.19968
     - 1.19963
     - -0.051
     - 0.010
     - 0.0014
   * - ss_hot
     - 1.19976
     - 1.19887
     - -0.889
     - 0.014
     - 0.0320
   * - ff_hot_low
     - 1.19964
     - 1.19876
     - -0.883
     - 0.020
     - 0.0198
   * - ff_cold_high
     - 1.19999
     - 1.19998
     - -0.009
     - 0.002
     - 0.0012
   * - ss_low_rc
     - 1.19992
     - 1.19989
     - -0.024
     - 0.006
     - 0.0035
   * - ff_high_rc
     - 1.19967
     - 1.19962
     - -0.049
     - 0.010
     - 0.0020

Over 30 fixed-seed mismatch samples of the amplifier and the divider, the model's VOUT at
0.5 mA spreads by the 3-sigma figures below; the accuracy row above is judged on the
transistors instead.

.. list-table::
   :header-rows: 1

   * - corner
     - offset sigma (mV)
     - VOUT 3 sigma (mV)
   * - tt
     - 2.071
     - 12.49
   * - slow_cold
     - 2.099
     - 12.63
   * - fast_hot
     - 2.039
     - 12.30


.. MODEL end

Typical curves
--------------

All curves are at tt, with the regulation core from its extracted layout and the other blocks
from their schematics, from runs that ``make plots`` starts on the same sources.

.. figure:: img/startup_tt.png

   Start-up, 10 mA into 500 pF: EN, gate, VOUT and PG.

.. figure:: img/load_step_tt.png

   Load step from 0.5 mA with the test sink, and its release: VOUT, SINK_EN and PG.

.. figure:: img/psrr_tt.png

   Rejection of VIN ripple at 10 mA.

.. figure:: img/loop_tt.png

   Loop gain and phase at 0.5 and 10 mA, loop broken at fb.

Output noise
------------

The output noise is an estimate from ngspice's small-signal ``.noise`` analysis about the
settled loop, with EN high, the sink off and the mux open. ngspice has no periodic noise
analysis and its devices are silent in transient, so no figure here comes from a transient run.
The figures below come from ``make noise`` on the extracted core with the other blocks as
schematics, and exclude the noise of your reference. The output noise document (doc/noise.rst)
gives the commands, the contributors and the check that the res_high_po divider units make
4kTR of noise (ratio 1.00 at -40, 27 and 85 C).

.. list-table::
   :header-rows: 1

   * - corner
     - load
     - 10 kHz (nV/sqrt(Hz))
     - 100 kHz (nV/sqrt(Hz))
     - 1 MHz (nV/sqrt(Hz))
     - 10 Hz to 1 MHz (uV rms)
   * - tt
     - 0.5 mA
     - 83.2
     - 59.9
     - 24.4
     - 46.5
   * - tt
     - 10 mA
     - 83.2
     - 59.4
     - 23.9
     - 44.7
   * - slow_cold
     - 0.5 mA
     - 78.8
     - 55.3
     - 18.5
     - 39.6
   * - slow_cold
     - 10 mA
     - 78.8
     - 54.6
     - 18.0
     - 38.3
   * - fast_hot
     - 0.5 mA
     - 84.4
     - 60.6
     - 32.9
     - 52.3
   * - fast_hot
     - 10 mA
     - 84.4
     - 60.1
     - 30.7
     - 49.4

At 10 kHz about half of the noise power comes from the amplifier's folding current sources, a
fifth from its input pair and 29% from the divider. The reference noise reaches VOUT with a
gain of two inside the loop bandwidth, so add it to these figures.

.. figure:: img/noise_tt.png

   Output noise density at tt, 0.5 and 10 mA.

Test procedure
--------------

A production test uses the sequencer for the enable-to-regulation time and a DC measurement
unit for VOUT. Run the steps in this order at room temperature, with VIN and VAUX at their
typical values and VREF from a source accurate to 0.1 mV.

1. Hold EN, SINK_EN, SEL0 and SEL1 low and measure the current from VIN and VAUX together. It
   is the shutdown current (at most 1 uA at 85 C, a few hundred nA at room temperature).
2. Load VOUT with 0.5 mA, reset the sequencer, clock it at 10 MHz and pulse start. The
   sequencer raises en, counts clock cycles until the synchronised PG, switches the sink on for
   32 cycles, watches PG, and raises done two cycles after the sink is off. Read pass, pg_drop
   and count. pass must be 1. count is EN to PG within one cycle.
3. With EN still high and the sink off, measure VOUT at 0.5 mA and at 10 mA and hold each
   against its window below. Measure the ground current at 0.5 mA (the current from both rails
   less the load).
4. Optionally set SEL = 10 and read fb on ATEST with at least 1 Gohm. VREF less fb is the
   amplifier's input offset and the loop's finite gain, which the model puts at well under 1 mV
   at nominal devices. SEL = 01 reads the gate, which less VOUT is the pass device's VGS.

.. TESTER begin: written by make limits (flashstart/limits.py), do not edit

The limits come from ``make limits``, which runs the start-up bench and the model at the
three sign-off corners and the five crossings and writes doc/tester_limits.rst.

.. list-table::
   :header-rows: 1

   * - measurement
     - low
     - high
     - unit
     - derivation
   * - VOUT at 0.5 mA
     - 1.1784
     - 1.2216
     - V
     - the specification's window less the model's error, the model's span over the corners and 2 mV of tester accuracy on each side
   * - VOUT at 10 mA
     - 1.1793
     - 1.2207
     - V
     - the specification's window less the model's error, the model's span over the corners and 2 mV of tester accuracy on each side
   * - count
     -
     - 89
     - cycles
     - 10 us less one clock, less the largest gap from PG rising to VOUT within 2% (0.926 us at ff_high_rc); it is LIMIT of the sequencer
   * - pass
     - 1
     -
     -
     - PG held through the sink window, count at most LIMIT, no time-out

A count within LIMIT proves EN to 2% within 10 us at the corners the start-up bench covers,
because the count reads EN to PG within one cycle and VOUT settles at most that gap after PG.

.. TESTER end

Layout
------

The regulation core (amplifier, pass array, divider, Cp and the feed-forward capacitor) is drawn
by a Magic script and passes DRC and LVS in the sign-off. The amplifier sits west of the pass
stage. The input pair is a common centroid with dummies, and the divider is 96 equal units with
dummies at both ends. Cp lies over the pass array in its deep n-well.

.. figure:: img/ldo_core_layout.png
   :width: 50%

   The drawn regulation core, amplifier on the west and pass stage on the east.

Limitations
-----------

The undershoot rows are not met on the extracted core (see the table above). The boost reaches
its full current 16 to 20 ns after fb leaves its window, which lets VOUT fall too far during
the 60 to 100 ns edge of the sink at tt and at fast and hot corners. The stretch rows for
start-up within 4 us and PSRR of 20 dB at 1 MHz are not met at every corner. Noise figures are
an estimate, as explained above.
