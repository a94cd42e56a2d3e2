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
a window around the reference (20 to 38 mV below it, depending on temperature), which makes
start-up and load steps fast while the small-signal Gm stays low. The boost reaches full current
within a few mV of its threshold.
A power-good comparator on a divider of its own, a switched test sink on VOUT and an analog test
mux complete the macro.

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
     - test mux output: the gate through 4.4 Mohm, or fb through a buffer; read it with at least 1 Gohm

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
low and VOUT discharges through the two dividers (120 and 385 kohm). When EN rises with both
rails present the bias starts within about 1 us, the boost slews the gate, and the loop takes
over as fb comes within the boost's window of VREF. PG rises when VOUT passes 96% of 1.2 V and
falls only below 84%, which lies under the lowest VOUT of an in-specification load step, so a
load step never clears PG.

The comparator reads VOUT through its own 385 kohm divider, which has no capacitor, so it sees
VOUT as it is during start-up and not the lead that the loop's feed-forward capacitor gives fb.
Its taps lie at 95.56% and 84.31% of 1.2 V, and the comparator's own delay brings the rising
trip to 96.0 to 96.3% on a 20 us sweep (row pg_rise_trip, schematic, in the table above). In a
start-up VOUT still rises while the comparator responds, so PG rises with VOUT at 96.4 to 97.2%
of 1.2 V (row pg_rise_in_startup, extracted core, in the table above). At 0.5 mA VOUT can ring
by some tens of mV as it reaches regulation, faster than the comparator follows. Over 19
mismatch samples at slow_cold, with the comparator's and the loop's offsets, PG rose with VOUT
at 95.4 to 100.5% of 1.2 V (make limits, extracted core, in the tester limits document).

The regulator only sources current. When the load falls quickly, a discharge path in the
amplifier takes up to a few mA from VOUT while fb stays well above VREF, so VOUT returns within
about 1 us. The same path also acts for a short time after EN rises, whatever fb is, so an
output that still holds charge at enable is discharged before it is regulated. VOUT carries the
500 pF capacitor of the bench in every figure below; a smaller capacitor moves the output pole
and is not characterised.

The test mux connects the gate (SEL = 01) to ATEST through a 4.4 Mohm resistor, or fb (SEL = 10)
through a unity-gain buffer in the test block, so you can change SEL while the regulator runs.
The buffer has an untrimmed offset of its own, so the fb reading carries it. Leave SEL at 00 in
the application. SINK_EN switches a sink of 9.5 to 13 mA onto VOUT on a linear ramp, 60 to 80 ns
from 10 to 90%, and releases it over 60 to 100 ns. It is the load step of the undershoot row,
and the sequencer uses it to check that PG holds.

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

Figures of a full `signoff run` of signoff/flashstart.toml and signoff/ldo_core.toml (signoff 1.6c) by .ci/run in a fresh clone with an empty HOME and nothing beside it, on the sources of commit 327fc17 (the commit that carries these tables changes only documentation), fixed seeds; its last line was ``SIGNOFF PASS``.

.. list-table::
   :header-rows: 1
   :widths: auto

   * - row
     - conditions
     - tt
     - slow_cold
     - fast_hot
     - limit
     - view
     - status
   * - vout_accuracy
     - VOUT, systematic plus 3 sigma mismatch, untrimmed, exact 0.6 V reference, both load ends and both supply ends (schematic transistors)
     - 1.187 / 1.201 / 1.215
     - 1.187 / 1.201 / 1.215
     - 1.187 / 1.201 / 1.214
     - ≥ 1.176 and ≤ 1.224 V
     - extracted ldo_core, other blocks schematic
     - met
   * - phase_margin
     - regulation loop phase margin at 0.5 and 10 mA into 500 pF (extracted core)
     - 76.09 / 79.41 / 82.73
     - 79.57 / 81.85 / 84.12
     - 72.17 / 77.1 / 82.03
     - ≥ 55 deg
     - extracted ldo_core, other blocks schematic
     - met
   * - psrr_100k
     - rejection of VIN ripple at 100 kHz, 10 mA (extracted core)
     - 43.52
     - 36.43
     - 46.69
     - ≥ 26 dB
     - extracted ldo_core, other blocks schematic
     - met
   * - enable_to_regulation
     - EN to VOUT within 2% of its final value, 10 mA load (whole circuit, transistors)
     - 4.447
     - 6.406
     - 2.959
     - ≤ 10 us
     - extracted ldo_core, other blocks schematic
     - met
   * - undershoot
     - VOUT undershoot for a 0.5 to 10 mA step with a 100 ns edge from the on-chip sink (extracted core)
     - 109.9
     - 81.72
     - 132.5
     - ≤ 150 mV
     - extracted ldo_core, other blocks schematic
     - met
   * - ground_current
     - current from VIN and VAUX less the load current, 0.5 mA load (transistors)
     - 111.7
     - not run
     - not run
     - ≤ 120 uA
     - extracted ldo_core, other blocks schematic
     - met
   * - shutdown_current
     - current from VIN and VAUX with EN low, at 85 C (transistors)
     - 0.09777
     - 0.03994
     - 0.2462
     - ≤ 1 uA
     - extracted ldo_core, other blocks schematic
     - met
   * - enable_to_regulation_tt
     - EN to VOUT within 2% of its final value, 10 mA load, whole circuit at the typical corner
     - 4.447
     - not run
     - not run
     - ≤ 10 us
     - extracted ldo_core, other blocks schematic
     - met
   * - bias_startup
     - beta-multiplier bias current within 5% of its final value after EN, rails already up
     - 0.5887
     - 0.7611
     - 0.4573
     - ≤ 2 us
     - schematic
     - met
   * - selftest_pass
     - whole circuit and sequencer: PASS latched after EN, power-good, sink step and sample
     - 1
     - 1
     - 1
     - ≥ 1
     - extracted ldo_core, other blocks schematic
     - met
   * - selftest_count
     - sequencer count against the transistor-level EN to power-good time
     - 0.5515
     - 0.3068
     - 0.4759
     - ≤ 1 cycles
     - extracted ldo_core, other blocks schematic
     - met
   * - model_agreement
     - DC output error model against the transistor-level loop, at 0.5 and 10 mA
     - 0.001372 / 0.003682 / 0.005992
     - 0.02436 / 0.03785 / 0.05133
     - 3.47e-05 / 0.0007054 / 0.001376
     - ≤ 3 mV
     - model against the extracted core
     - met
   * - sequencer_bench
     - self-checking bench around the model and reset test in Icarus: failures and unknown outputs
     - 0
     - not run
     - not run
     - ≤ 0
     - RTL in Icarus
     - met
   * - sequencer_setup_slack
     - worst setup slack of the routed sequencer, slow and fast Liberty corners, 5% derate
     - 7.991
     - not run
     - not run
     - ≥ 0 ns
     - routed sequencer, sky130hd
     - met
   * - sequencer_hold_slack
     - worst hold slack of the routed sequencer, slow and fast Liberty corners, 5% derate
     - 0.1511
     - not run
     - not run
     - ≥ 0 ns
     - routed sequencer, sky130hd
     - met
   * - sequencer_route
     - routing and DRC violations left in the routed sequencer
     - 0
     - not run
     - not run
     - ≤ 0
     - routed sequencer, sky130hd
     - met
   * - enable_to_regulation_4us
     - 
     - 4.447
     - 6.406
     - 2.959
     - ≤ 4 us
     - extracted ldo_core, other blocks schematic
     - stretch, missed
   * - psrr_1m
     - 
     - 19.37
     - 17.6
     - 19.59
     - ≥ 20 dB
     - extracted ldo_core, other blocks schematic
     - stretch, missed
   * - sink_current_min
     - sink current with VOUT at 1.0 V
     - 11
     - 9.926
     - 12.45
     - ≥ 9.5 mA
     - schematic
     - met
   * - sink_current_max
     - sink current with VOUT at 1.2 V
     - 11.01
     - 9.93
     - 12.46
     - ≤ 13 mA
     - schematic
     - met
   * - sink_edge
     - 10 to 90% edge of the sink current
     - 68.68
     - 74.55
     - 66.36
     - ≥ 60 and ≤ 80 ns
     - schematic
     - met
   * - sink_slope_ratio
     - steepest slope of the sink current over its 10 to 90% mean slope
     - 1.189
     - 1.226
     - 1.173
     - ≤ 1.3
     - schematic
     - met
   * - sink_ramp_current_settled
     - error of the ramp current's set point (vx) when the ramp starts, against its final value
     - 0.1048
     - 0.1128
     - 0.0651
     - ≤ 1 %
     - schematic
     - met
   * - sink_precurrent
     - largest sink current from SINK_EN rising to the start of the ramp
     - 0.009518
     - 0.006654
     - 0.01289
     - ≤ 0.02 mA
     - schematic
     - met
   * - sink_fall_edge
     - 90 to 10% fall of the sink current after SINK_EN falls
     - 77.47
     - 87.36
     - 69.5
     - ≥ 60 and ≤ 100 ns
     - schematic
     - met
   * - sink_current_min_hot
     - sink current with VOUT at 1.0 V, slow and hot at low supply
     - not run
     - 9.537
     - not run
     - ≥ 9.5 mA
     - schematic
     - met
   * - sink_current_max_cold
     - sink current with VOUT at 1.2 V, fast and cold at high supply
     - not run
     - not run
     - 12.91
     - ≤ 13 mA
     - schematic
     - met
   * - sink_edge_hot
     - 10 to 90% edge of the sink current, slow and hot at low supply
     - not run
     - 75.33
     - not run
     - ≥ 60 and ≤ 80 ns
     - schematic
     - met
   * - sink_edge_cold
     - 10 to 90% edge of the sink current, fast and cold at high supply
     - not run
     - not run
     - 65.02
     - ≥ 60 and ≤ 80 ns
     - schematic
     - met
   * - sink_slope_ratio_hot
     - steepest slope of the sink current over its 10 to 90% mean slope, slow and hot at low supply
     - not run
     - 1.203
     - not run
     - ≤ 1.3
     - schematic
     - met
   * - sink_slope_ratio_cold
     - steepest slope of the sink current over its 10 to 90% mean slope, fast and cold at high supply
     - not run
     - not run
     - 1.152
     - ≤ 1.3
     - schematic
     - met
   * - sink_fall_edge_hot
     - 90 to 10% fall of the sink current, slow and hot at low supply
     - not run
     - 89.38
     - not run
     - ≥ 60 and ≤ 100 ns
     - schematic
     - met
   * - sink_fall_edge_cold
     - 90 to 10% fall of the sink current, fast and cold at high supply
     - not run
     - not run
     - 68.89
     - ≥ 60 and ≤ 100 ns
     - schematic
     - met
   * - sink_precurrent_cold
     - largest sink current before the ramp starts, fast and cold at high supply
     - not run
     - not run
     - 0.01199
     - ≤ 0.02 mA
     - schematic
     - met
   * - sink_amp_phase_margin
     - phase margin of the sink's amplifier with its sink device and degeneration, sink on VOUT with 500 pF held by the regulator
     - 88.04
     - 86.12
     - 89.82
     - ≥ 45 deg
     - extracted ldo_core, other blocks schematic
     - met
   * - follower_phase_margin
     - phase margin of the fb follower driving 10 pF and 1 Gohm on ATEST through the mux
     - 92.74
     - 92.49
     - 93.01
     - ≥ 45 deg
     - extracted ldo_core, other blocks schematic
     - met
   * - phase_margin_mismatch
     - phase margin in every one of 20 mismatch samples at 0.5 and 10 mA, so that no sample runs the boost in regulation
     - 74.46 / 79.67 / 84.62
     - 77.71 / 82.15 / 86.42
     - 70.9 / 77.34 / 83.44
     - ≥ 55 deg
     - extracted ldo_core, other blocks schematic
     - met
   * - boost_idle_up
     - boost output current into the gate in regulation, in every one of 20 mismatch samples, at 0.5 and 10 mA (amplifier and pass stage schematics: a DC state)
     - 4.161e-05 / 5.043e-05 / 6.481e-05
     - 8.274e-10 / 1.034e-09 / 1.409e-09
     - 0.02496 / 0.02959 / 0.03728
     - ≤ 100 nA
     - schematic
     - met
   * - boost_idle_down
     - pull-down boost current out of the gate in regulation, in every one of 20 mismatch samples, at 0.5 and 10 mA (amplifier and pass stage schematics: a DC state)
     - 4.072 / 6.956 / 10.64
     - 2.957 / 6.136 / 10.78
     - 10.99 / 14.36 / 17.91
     - ≤ 100 nA
     - schematic
     - met
   * - vaux_current
     - VAUX load at 0.5 mA, so that a later charge pump can supply it
     - 48.64
     - 34.16
     - 74.46
     - ≤ 80 uA
     - extracted ldo_core, other blocks schematic
     - met
   * - startup_overshoot
     - VOUT overshoot after EN at 10 mA
     - 0.1216
     - 0.08118
     - 0.2813
     - ≤ 24 mV
     - extracted ldo_core, other blocks schematic
     - met
   * - power_good_time
     - EN to PG rising at 10 mA
     - 4.228
     - 4.334
     - 2.837
     - ≤ 10 us
     - extracted ldo_core, other blocks schematic
     - met
   * - pg_through_step
     - PG stays high through the sink's load step
     - 1
     - 1
     - 1
     - ≥ 1
     - extracted ldo_core, other blocks schematic
     - met
   * - pg_rise_trip
     - PG rising threshold as a share of 1.2 V
     - 96.12
     - 96.26
     - 96.02
     - ≥ 94.5 and ≤ 97.5 %
     - schematic
     - met
   * - pg_fall_trip
     - PG falling threshold as a share of 1.2 V
     - 84
     - 83.87
     - 84.18
     - ≥ 82 and ≤ 86 %
     - schematic
     - met
   * - pg_delay
     - tap crossing to PG
     - 0.1349
     - 0.1854
     - 0.1017
     - ≤ 0.5 us
     - schematic
     - met
   * - pg_startup_glitch
     - PG peak after EN with VOUT held at 0, 0.6, 1.0 and 1.14 V, below the rising trip
     - 2.334e-08
     - 1.065e-07
     - 3.452e-08
     - ≤ 0.1 V
     - schematic
     - met
   * - pg_ramp_held_low
     - PG peak with VOUT ramped to 95% of 1.2 V in 1 us, or to 87.5% in 0.2 us, once the comparator is up, and then held
     - 4.719e-09
     - 4.023e-09
     - 8.52e-09
     - ≤ 0.1 V
     - schematic
     - met
   * - pg_rise_in_startup
     - VOUT when PG rises after EN, as a share of 1.2 V, at 0.5 and 10 mA: the band of pg_rise_trip in a real start-up
     - 96.89 / 96.91 / 96.93
     - 96.42 / 96.65 / 96.88
     - 96.96 / 97.06 / 97.15
     - ≥ 94.5 and ≤ 97.5 %
     - extracted ldo_core, other blocks schematic
     - met
   * - pg_rise_trip_mismatch
     - PG rising threshold in every one of 20 mismatch samples
     - 95.57 / 96.07 / 96.83
     - not run
     - not run
     - ≥ 94.5 and ≤ 97.5 %
     - schematic
     - met
   * - pg_fall_trip_mismatch
     - PG falling threshold, mean and 3 sigma over 20 mismatch samples: below 1.026 V, the lowest VOUT of an in-spec load step
     - 83.1 / 83.97 / 84.84
     - not run
     - not run
     - ≥ 82 and ≤ 85.5 %
     - schematic
     - met
   * - pg_startup_glitch_mismatch
     - PG peak after EN with VOUT held below the rising trip, in every one of 20 mismatch samples
     - 2.142e-08 / 2.33e-08 / 2.353e-08
     - not run
     - not run
     - ≤ 0.1 V
     - schematic
     - met
   * - pg_edges
     - PG edges while VOUT sweeps up and down through both trips in 20 and in 100 us, in every one of 20 mismatch samples
     - 2
     - not run
     - not run
     - ≥ 2 and ≤ 2
     - schematic
     - met
   * - atest_vout
     - VOUT excursion while SEL steps 00, 01, 00, 10, 01, 10 with ATEST precharged to 0 V or VAUX
     - 4.326 / 5.414 / 6.434
     - 3.321 / 5.239 / 7.18
     - 4.506 / 5.075 / 5.337
     - ≤ 24 mV
     - extracted ldo_core, other blocks schematic
     - met
   * - atest_pg
     - PG stays high while SEL steps
     - 1
     - 1
     - 1
     - ≥ 1
     - extracted ldo_core, other blocks schematic
     - met
   * - vout_sel10
     - VOUT with fb on the mux, SEL = 10
     - 1.2
     - 1.2
     - 1.2
     - ≥ 1.176 and ≤ 1.224 V
     - extracted ldo_core, other blocks schematic
     - met
   * - sequencing_off
     - VOUT peak with EN low, either rail first, 1 and 100 us ramps
     - 0.0001278 / 0.002867 / 0.005757
     - 0.0001248 / 0.002385 / 0.004789
     - 0.0005988 / 0.0005988 / 0.006997
     - ≤ 0.1 V
     - extracted ldo_core, other blocks schematic
     - met
   * - sequencing_on
     - VOUT peak with EN high, either rail first, 1 and 100 us ramps
     - 1.2 / 1.201 / 1.206
     - 1.2 / 1.201 / 1.202
     - 1.2 / 1.201 / 1.204
     - ≤ 1.26 V
     - extracted ldo_core, other blocks schematic
     - met
   * - phase_margin_gm_sweep
     - phase margin with the amplifier's bias current 20% low and 20% high, at 0.5 and 10 mA
     - 75.67 / 78.99 / 83.61
     - 79.35 / 81.28 / 85.08
     - 71.26 / 77 / 82.78
     - ≥ 55 deg
     - extracted ldo_core, other blocks schematic
     - met
   * - psrr_100k_slow_hot
     - rejection of VIN ripple at 100 kHz, 10 mA, slow transistors at 85 C and the lowest supplies
     - not run
     - 32.61
     - not run
     - ≥ 26 dB
     - extracted ldo_core, other blocks schematic
     - met
   * - psrr_100k_fast_low_supply
     - rejection of VIN ripple at 100 kHz, 10 mA, fast transistors at 85 C with VIN 1.45 V and VAUX 3.0 V
     - not run
     - not run
     - 31.69
     - ≥ 26 dB
     - extracted ldo_core, other blocks schematic
     - met
   * - undershoot_fast_low_supply
     - undershoot of the sink's load step, fast transistors at 85 C with VIN 1.45 V and VAUX 3.0 V
     - not run
     - not run
     - 131
     - ≤ 150 mV
     - extracted ldo_core, other blocks schematic
     - met
   * - undershoot_mismatch
     - undershoot of the sink's load step in every one of 20 mismatch samples
     - 94.21 / 107 / 116.6
     - not run
     - not run
     - ≤ 150 mV
     - extracted ldo_core, other blocks schematic
     - met
   * - release_overshoot
     - VOUT overshoot when the sink lets go, 10 to 0.5 mA
     - 109.6
     - 79.92
     - 133.7
     - ≤ 150 mV
     - extracted ldo_core, other blocks schematic
     - met
   * - loop_state_vout
     - VOUT at the operating point of the loop bench
     - 1.2
     - 1.2
     - 1.2
     - ≥ 1.176 and ≤ 1.224 V
     - extracted ldo_core, other blocks schematic
     - met
   * - loop_state_pg
     - PG high at the operating point of the loop bench
     - 1
     - 1
     - 1
     - ≥ 1
     - extracted ldo_core, other blocks schematic
     - met
   * - loop_state_bias_ok
     - bias_ok high at the operating point of the loop bench
     - 1
     - 1
     - 1
     - ≥ 1
     - extracted ldo_core, other blocks schematic
     - met
   * - psrr_state_vout
     - VOUT at the operating point of the PSRR bench
     - 1.2
     - 1.2
     - 1.2
     - ≥ 1.176 and ≤ 1.224 V
     - extracted ldo_core, other blocks schematic
     - met
   * - psrr_state_pg
     - PG high at the operating point of the PSRR bench
     - 1
     - 1
     - 1
     - ≥ 1
     - extracted ldo_core, other blocks schematic
     - met
   * - psrr_state_bias_ok
     - bias_ok high at the operating point of the PSRR bench
     - 1
     - 1
     - 1
     - ≥ 1
     - extracted ldo_core, other blocks schematic
     - met
   * - model_line_regulation
     - model's line regulation, VIN 1.45 to 1.95 V, less that of the transistor loop of bench dc at the same VIN ends, at 0.5 and 10 mA
     - 0.001111 / 0.001261 / 0.001411
     - 0.0434 / 0.05091 / 0.05841
     - 0.0004664 / 0.01414 / 0.02781
     - ≤ 0.1 mV/V
     - model against the extracted core
     - met
   * - model_agreement_mismatch
     - DC output error model against the transistor-level loop at 0.5 and 10 mA, in every one of 20 mismatch samples
     - 2.589e-05 / 0.0007514 / 0.009208
     - not run
     - not run
     - ≤ 3 mV
     - model against the extracted core
     - met

The drawn regulation core on its own, extracted, in the same run (``signoff run signoff/ldo_core.toml``, last line ``SIGNOFF PASS``):

.. list-table::
   :header-rows: 1
   :widths: auto

   * - row
     - conditions
     - tt
     - slow_cold
     - fast_hot
     - limit
     - view
     - status
   * - core_phase_margin
     - phase margin of the regulation core alone, bench bias and enables, 0.5 and 10 mA into 500 pF
     - 76.04 / 79.35 / 82.66
     - 79.42 / 82.61 / 85.79
     - 73.53 / 76.75 / 79.97
     - ≥ 55 deg
     - layout
     - met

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
     - line regulation, model (mV/V)
     - line regulation, transistors (mV/V)
     - model error (mV)
   * - tt
     - 1.19991
     - 1.19989
     - -0.020
     - 0.371
     - 0.370
     - 0.0061
   * - slow_cold
     - 1.19987
     - 1.19984
     - -0.027
     - 0.013
     - -0.031
     - 0.0512
   * - fast_hot
     - 1.19989
     - 1.19986
     - -0.031
     - 1.544
     - 1.516
     - 0.0000
   * - ss_hot
     - 1.19967
     - 1.19877
     - -0.891
     - 1.716
     - 1.675
     - 0.0206
   * - ff_hot_low
     - 1.19981
     - 1.19894
     - -0.871
     - 1.712
     - 1.676
     - 0.0178
   * - ff_cold_high
     - 1.20001
     - 1.20000
     - -0.008
     - 0.025
     - 0.025
     - 0.0024
   * - ss_low_rc
     - 1.19988
     - 1.19985
     - -0.026
     - 0.010
     - 0.011
     - 0.0044
   * - ff_high_rc
     - 1.19986
     - 1.19983
     - -0.031
     - 1.935
     - 1.892
     - 0.0000

Line regulation is given at 10 mA. Over 20 fixed-seed mismatch samples at tt, the model
follows each sample's offset and divider ratio, and its VOUT spreads by the 3-sigma
figures below; the accuracy row above is judged on the transistors instead.

.. list-table::
   :header-rows: 1

   * - load (mA)
     - offset sigma (mV)
     - VOUT 3 sigma (mV)
     - largest model error (mV)
   * - 0.5
     - 1.868
     - 13.53
     - 0.0092
   * - 10
     - 1.868
     - 13.53
     - 0.0031


.. MODEL end

Typical curves
--------------

All curves are at tt, with the regulation core from its extracted layout and the other blocks
from their schematics, from the runs that ``make plots`` started on the sources of commit
e5c1ee8, the circuit of the electrical characteristics above.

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
     - 83.3
     - 60.0
     - 25.1
     - 47.6
   * - tt
     - 10 mA
     - 83.3
     - 59.4
     - 24.5
     - 45.8
   * - slow_cold
     - 0.5 mA
     - 78.8
     - 55.3
     - 18.6
     - 40.4
   * - slow_cold
     - 10 mA
     - 78.7
     - 54.6
     - 18.1
     - 39.1
   * - fast_hot
     - 0.5 mA
     - 84.8
     - 60.8
     - 34.3
     - 53.7
   * - fast_hot
     - 10 mA
     - 84.8
     - 60.4
     - 32.0
     - 50.6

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
   is the shutdown current, which the specification bounds at 1 uA at 85 C.
2. Load VOUT with 0.5 mA, reset the sequencer, clock it at 10 MHz and pulse start. The
   sequencer raises en, counts clock cycles until the synchronised PG, switches the sink on for
   32 cycles, watches PG, and raises done two cycles after the sink is off. Read pass, pg_drop
   and count. pass must be 1. count is EN to PG within one cycle.
3. With EN still high and the sink off, measure VOUT at 0.5 mA and at 10 mA and hold each
   against its window below. Measure the ground current at 0.5 mA (the current from both rails
   less the load).
4. Optionally set SEL = 10 and read fb on ATEST with at least 1 Gohm. ATEST reads fb through
   a buffer (the follower in the test block) with an untrimmed offset of its own, so VREF less
   the ATEST reading does not give the amplifier's input offset. SEL = 01 reads the gate, which
   less VOUT is the pass device's VGS.

.. TESTER begin: written by make limits (flashstart/limits.py), do not edit

The limits come from ``make limits``, which runs the start-up bench and the model at the
three sign-off corners, the five crossings and over mismatch, and writes doc/tester_limits.rst.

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
     - 56
     - cycles
     - 10 us less one clock, less the gap from PG rising at 0.5 mA to VOUT within 2% at 10 mA (4.273 us, its mean plus 3 sigma over mismatch at the worst corner); it is LIMIT of the sequencer
   * - pass
     - 1
     -
     -
     - PG held through the sink window, count at most LIMIT, no time-out

Count with 0.5 mA on VOUT, so that the sink's step is the specified 0.5 to
10 mA step. A count within LIMIT then proves EN to 2% at 10 mA within 10 us at the corners and
crossings that the start-up bench covers, and over mismatch to 3 sigma of the gap's spread, because
the count reads EN to PG within one cycle and VOUT settles at most that gap after PG.

.. TESTER end

Layout
------

The regulation core (amplifier, pass array, divider, Cp and the feed-forward capacitor) is drawn
by a Magic script and passes DRC and LVS in the sign-off. The amplifier sits west of the pass
stage. The input pair is a common centroid with dummies. The loop divider is 96 equal units and
the power-good divider, south of the pass stage's rails, 86 equal units, each with dummies at
both ends. Cp lies over the pass array in its deep n-well.

.. figure:: img/ldo_core_layout.png
   :width: 50%

   The drawn regulation core, amplifier on the west and pass stage on the east.

The sequencer is routed on sky130hd cells by the kit's stock OpenROAD flow in a block of 75 by
75 um, with no violation and positive setup and hold slack at the slow and the fast Liberty
corner with a 5% derate (see the sequencer flow document, doc/sequencer_flow.rst). In your chip
it is placed and routed with the rest of the digital domain.

.. figure:: img/ldo_selftest_layout.png
   :width: 40%

   ldo_selftest routed on sky130hd.

Limitations
-----------

The stretch rows for start-up within 4 us and PSRR of 20 dB at 1 MHz are not met at every
corner. Noise figures are an estimate, as explained above. In some mismatch samples the bias
block's bias_ok stays low, so PG never rises although VOUT regulates, and the self-test then
fails such a part.
