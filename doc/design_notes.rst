Design notes
============

Each note records a failure met while designing, its cause and the fix. Figures come from
``signoff sim`` runs of the named bench on the schematic unless a note says otherwise.

Pass stage
----------

Deep n-well junctions removed from the schematic
   With the kit's ``diode_pw2dn`` (12000 um2) between VOUT and VIN, a VOUT ramp of 17.5 V/ms
   through 10 ohm drew 0.85 mA, as if the junction were 48 nF. The AC capacitance of the same
   instance was about 4 pF, so the transient charge of the kit's diode models scales with the
   area twice. ``ps2dn`` and ``pw2nd_05v5`` behave the same. Both well diodes were taken out of
   ldo_pass; the 4 pF they add to the 500 pF on VOUT is left to the extracted layout.

Bias
----

Core fell back to zero after the start-up kick
   The bias_ok detector compared the PMOS current with the nbias replica, so it tripped while
   nbias was still low and ended the kick. The detector now senses a replica diode fed by the PMOS
   mirror.

Output current overshoot of 2 to 5 times at start-up
   The kick pulled pbias down, which pushed current through every mirror before the detector
   answered. The kick now injects into nbias from VAUX, which leaves 1.2 to 1.5 times.

nbias swung to -0.14 V at enable
   pbias falling coupled through the Miller capacitance of the K device. The nbias kick and a
   single-unit M1 removed it.

bias_ok hung at mid-rail at slow_cold with crowbar current
   The comparator had only 13% margin at the final current. A PMOS switched by the detector's
   own output adds 15% of hysteresis.

en_hv glitched to 2.4 V during a 1 us VAUX ramp with VIN absent
   The level-shift node lagged VAUX. An 8 fF MIM from that node to VAUX and a smaller inverter
   PMOS hold it.

Enable took 315 ns at slow_cold and needed VIN of 1.42 V at fs, -40 C, VAUX 3.6 V
   The level-shift pull-down was L 8. It is now L 5.

run_lv glitched high and fell up to 1.4 us after EN went low
   The weak pull-up on the VIN-side node was slow. A static gate on VIN replaced it, so run_lv
   has no static current.

No operating point converged without the transient fallback
   The kick was switched by bias_ok, whose detector has hysteresis, and bias_ok also released
   the gate through run_lv. On the way to the solution, gmin and source stepping reached the point
   where bias_ok snaps high, ended the kick and let the gate go in a single step, and they failed
   there. Benches dc, loop, psrr, load_step and atest then fell back to a transient operating
   point, which left PG and the bias logic unsettled (PG at 1.454 V with VIN at 1.45 V in dc at
   slow_cold, and 0.5 mV more VOUT excursion in atest at tt). The kick now has its own sense node,
   pulled up by 0.4 uA from four L 20 PMOS and pulled down by a copy of the nbias diode, so it
   fades as the bias current rises and has no latch. run_lv follows en_hv alone, as the
   amplifier's power-down already does. The benches start PG high with a .nodeset, because the
   power-good comparator is a latch within its hysteresis band. Every operating point of those
   five benches now converges by gmin stepping at tt, slow_cold and fast_hot. Bias start-up takes
   0.46 to 0.76 us instead of 0.28 to 0.54 us, with no output current overshoot, and enable to
   regulation takes 1.73 to 3.31 us instead of 1.54 to 3.00 us. The copy sinks 1.4 times the
   pull-up current at slow_cold with VAUX at 3.6 V, the smallest ratio of the corners and
   crossings that were run, so start stays low in regulation.

Devices longer than 20 um did not simulate
   The kit's bins stop at L 20 ("could not find a valid modelname"). Long devices are stacks of
   L 20 devices.

Power-good
----------

PG started high in the step run
   At 1.10 V the input lies inside the hysteresis band, where the operating point has two
   solutions. The step run of bench pgood starts from 0.9 V.

Test block
----------

Sink edge of 64 ns at tt
   A 0.7 uA imbalance in the amplifier slewed the large gate up from 0 V, so the current lagged
   the ramp and then caught up fast. The ramp now starts after a 200 kohm by 1 pF delay, and a
   1/100 replica diode presets the sink gate near threshold (about 0.2 mA) until then.

Sink off current read as +/-0.5 uA
   Trapezoidal ringing on the stiff 0.2 ohm sense path of bench sink. The bench uses Gear
   integration.

vref load of 2.1 uA at fast_hot and sink current 1% under its maximum
   The ramp divider was 2 x 160 kohm and the degeneration resistor 2.97 um long. The divider is
   now 2 x 180 kohm and the resistor 3.03 um.

Test mux select moved VOUT with ATEST precharged
   The first mux joined the gate and fb to ATEST through 1 Mohm, so ATEST's 10 pF, precharged to
   0 V or to VAUX, charged through fb, the loop's input. fb now reaches the mux through a unity
   follower (a weak-inversion mirror diode holds it within 0.3%) and the gate through 4.4 Mohm,
   which draws 0.5 uA from the gate with the pin at 0 V.

Amplifier and loop
------------------

Load-step undershoot of 159.5 mV at tt and 173.6 mV at fast_hot (row undershoot, at most 150)
   With the first dead-zone boost (limit about 150 uA, gain 80) the gate did not move until about
   45 ns after fb began to fall, and the sink's edge is over in about 60 ns, so VOUT fell by most
   of the follower's VGS step from 0.5 to 10 mA. Attempts, each run with ``signoff sim`` on bench
   load_step:

   1. Input pair W 120 L 1.5, tail 20 uA and a pull-down boost: 156.4 mV at tt.
   2. The pull-down boost alone, sizes as before: 153.4 mV at tt.
   3. Boost output mirror and its current limit doubled (M26 and M36 W 40, about 300 uA, no
      quiescent cost): 149.0 mV at tt, 143.4 mV at fast_hot, 131.5 mV at slow_cold.

   Moving the input pair to L 1 for PSRR (below) brought tt back to 152.2 mV in a full run, and a
   450 uA limit (152.2 mV) or a Cp of 20 pF (154.3 mV) did not help: the boost's detection, not
   its strength, was late. The fix came with the start-up overshoot below: C1, the feed-forward
   capacitor across the upper divider, went from 0.4 pF to 1.6 pF, about four times the fb node's
   capacitance to ground, so fb carries VOUT's edge at about 1.6 times its DC share and the boost
   sees the step sooner. 129.7 mV at tt and 118.0 mV at fast_hot on bench load_step; the phase margin
   at fast_hot rose from 75.7 to 80.8 degrees, since the divider's zero adds phase. The wider dead
   zone of the next note cost 20 mV, and C1 is now 3.2 pF.

Loop unstable in some mismatch samples, phase margin down to -12 degrees at fast_hot
   ``signoff sim ... loop --corner fast_hot --samples 20`` on the design with 5 uA boost sinks
   gave 80.8 degrees nominal but -12.4 to 81.6 degrees over the samples, and the load step at tt
   spread from 104 to 143 mV. The boost sinks M22 and M37 took 5 of the 9 uA tail, which leaves a
   dead zone of only about 8 mV at fb, and the tail and the sinks come from different mirrors of
   small reference devices, so in some samples a boost ran in regulation and its gain of 160 sat
   inside the loop. Attempts, each with 20 samples of bench loop at fast_hot and bench load_step at
   tt:

   1. Sinks of 6 uA: -12 degrees gone (81.0 to 82.0), but an undershoot of 166.8 mV at tt.
   2. Boost pair W 40 L 1 with 5 uA sinks: 126.6 mV at tt, still -42 degrees in a sample; W 80 L 2:
      still -50 degrees, so most of the offset lies in the mirrors rather than the pair.
   3. Sinks of 5.5 uA with the W 40 L 1 pair: 80.6 to 81.7 degrees, 149.7 mV at tt.
   4. Attempt 3 with C1 of 2.3 pF (145.4 mV) and of 3.2 pF (142.5 mV at tt, 140.4 mV at
      fast_hot; 86.2 to 87.1 degrees over the samples; start-up at slow_cold 3.0 us).

   Attempt 4 is kept, and the project row phase_margin_mismatch now runs bench loop with 20
   mismatch samples at every corner and both loads. Over the same samples the undershoot at tt
   still spreads from 128.9 to 150.5 mV; the specification's row judges the nominal circuit, and
   the spread is listed in signoff/pending.

PSRR at 100 kHz of 24.9 dB at slow_cold (row psrr_100k, at least 26)
   VIN ripple reaches the gate through the pass device's Cgd, divided by the gate's total
   capacitance, and the loop removes it by Gm/(omega Ctot), so Cp cancels and only the amplifier's
   Gm sets the figure. Attempts on bench psrr at slow_cold:

   1. Input pair W 120 L 1.5: 25.8 dB.
   2. The same with a 20 uA tail: 27.1 dB, but 73.7 uA from VAUX at fast_hot and an undershoot of
      157 mV at tt.
   3. Input pair W 90 L 1, same gate area and offset, same current: 26.6 dB.

   Attempt 3 is kept.

VOUT overshoot of 35.9 mV at fast_hot after EN (row startup_overshoot, at most 24)
   It came with the 300 uA boost limit of undershoot attempt 3: the gate slews at about 8.6 V/us
   at fast_hot and the boost lets go only some tens of ns after fb passes vref. Attempts on bench
   startup at fast_hot, each also run on bench load_step:

   1. Limit back to about 150 uA (M36 W 20): 21.1 mV, but an undershoot of 155.1 mV at tt and
      158.1 mV at fast_hot.
   2. Limit about 225 uA (M36 W 30): 30.4 mV, undershoot 153.3 mV at tt.
   3. Pull-down boost gain of 48: 36.6 mV.
   4. C1 of 0.8 pF (0.0 mV) and of 1.6 pF (0.0 mV): with fb leading VOUT the boost lets go in
      time. The 1.6 pF is kept for the undershoot row.

VOUT rose to 1.317 V at tt and 1.418 V at fast_hot leaving dropout (row sequencing_on)
   The row allows 1.26 V; the worst case is VIN rising in 100 us after VAUX with EN high. In dropout
   fb lies below vref, so the boost drives the gate up to VAUX. When VIN passes 1.2 V the only
   pull-down was the fold's 8 uA, which moved the 35 pF of the gate at about 0.2 V/us while VIN
   kept rising. Attempts on bench sequencing:

   1. A pull-down boost mirroring the vref side of the boost pair (its 5 uA sink M37 takes the
      current in regulation, the excess once fb is well above vref drives M39 at a gain of 24),
      with the pair and tail changes of undershoot attempt 1: 1.269 V at tt with 1 us ramps.
   2. The pull-down boost alone: 1.269 V at tt, 100 us ramp, VAUX first.
   3. Pull-down gain of 48: 1.272 V at tt with 1 us ramps, VIN first.
   4. Two diodes from the gate to VOUT: with W 2 they did not hold the 300 uA boost (1.265 V at
      fast_hot); with W 200 and their bodies at their sources they gave 1.224 V at fast_hot but
      leaked in regulation, and VOUT at fast_hot and 10 mA fell by 10 mV in bench dc.
   5. Two diodes from the gate to VIN with their bodies at their sources: the body junctions
      conducted from VIN into the held gate with EN low, and start-up failed at fast_hot.
   6. One diode M5 from the gate to VIN, body on VSS, W 200 L 0.5: the gate stays within about
      1 V of VIN in dropout. 1.208 V at tt, 1.204 V at fast_hot, 1.204 V at slow_cold; in
      regulation the gate is at most 0.76 V above VIN (slow_cold, 1.45 V, 10 mA), below the
      diode's threshold with its body effect, and VOUT in bench dc did not move.

   Attempt 6 is kept with the pull-down boost of attempt 2; without the pull-down boost the
   undershoot at tt was 138.5 mV instead of 129.7 mV.

Measurement code
----------------

Loop gain too high with a loaded break point
   The current ratio of the double injection had its sign reversed, which only shows when the
   amplifier input draws current. The test with a 10 kohm input resistance on the known two-pole
   loop caught it (tests/test_measure.py), and the sign was corrected.

A sequencing deck rerun by hand gave 1.218 V where signoff had printed 1.269 V
   signoff runs ngspice with ``ngbehavior=hsa``, the compatibility mode the kit's models are
   written for; the same deck without it gave the other figure. Decks
   rerun by hand from a run folder now get ``set ngbehavior=hsa`` in a ``.spiceinit`` beside
   them.
