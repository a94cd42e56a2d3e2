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

bias_ok stayed low in some mismatch samples of the whole circuit
   Bench startup at tt, sample 2, regulates VOUT but never raises PG, because bias_ok stays low;
   bench loop and load_step show the same sample. The detector compares M29's current with the
   degenerated replica M33, and in the worst of 40 samples of bench bias at tt it trips only when
   the bias current reaches 99% of its final value, so a little more mismatch keeps it low. M28,
   M29 and M33 at four times their area (same W/L, M29 then 30% wider) put the trip at 0.85 to
   0.99 of the final current over 40 samples at each of the three corners (0.93 to 0.99 at
   slow_cold), because the longer devices moved its nominal point, so that trial was not kept.
   Figures from bench bias with ``--samples 40``. The item stands in signoff/pending (bias-ok-mismatch).

Power-good
----------

PG started high in the step run
   At 1.10 V the input lies inside the hysteresis band, where the operating point has two
   solutions. The step run of bench pgood starts from 0.9 V.

PG gave four edges and the rising trip spread from 94.3 to 98.2% over 20 mismatch samples at tt
   ``signoff sim signoff/flashstart.toml pgood --corner tt --samples 20`` on the first comparator
   gave pg_edges of 2 to 4 and pg_rise_pct of 94.32 to 98.21%. The tap switches were driven
   through a NOR straight from the second stage, with nothing regenerative in the path, so a slow
   crossing left them half on. The offset came from a 20 um2 input pair and an 8 um2 NMOS mirror,
   against the kit's threshold mismatch of about 12 mV um per device. Bench pgood now takes ib_pg,
   en_hv and bias_ok from an instance of ldo_bias, and sweeps VOUT each way in ramp_us (20 us, and
   100 us for the edge count). Attempts, each on bench pgood at tt:

   1. Input pair W 20 L 8, NMOS mirror W 4 L 20 in strong inversion, a Schmitt trigger ahead of
      the switch drivers: PG pulsed high for 160 ns at enable with VOUT at 0.9 V, because the
      mirror's 0.5 pF diode node charged after the output node.
   2. Mirror W 2 L 10: no pulse, but 96.53% rising and 83.57% falling on the 20 us sweep, since
      the first stage's output had to slew about 1 V on the small overdrive of the sweep.
   3. A comparator of three mirrors, the tap side through one NMOS mirror and the vref side through
      an NMOS and a PMOS mirror onto o2, so that the faster tap path holds o2 low while the mirrors
      start. Input pair W 40 L 4: 96.54% and 83.70%, and 96.22% and 84.00% on the 100 us sweep, so
      the error was the slew of o2 across 2.4 V.
   4. An NMOS second stage on o2: 96.22% and 83.60%. A PMOS diode clamp on the high side of o2
      gave 83.79% falling, but 6.1 uA with PG high, since the clamp takes the whole vref-side
      current.
   5. A PMOS second stage that trips one threshold below VAUX, and two PMOS diodes that hold o2
      two thresholds below VAUX while PG is low: 96.48% and 84.00% on the 20 us sweep, 96.23% and
      84.18% on the 100 us sweep, 4.2 uA with PG high and 4.6 uA with PG low. The clamp first drew
      5.8 uA with EN low through the device that holds o2 low, so a PMOS switch on enb now feeds it.

   Attempt 5 is kept. The static rising trip lies 0.23% above the divider's 96.0%. With the NMOS
   mirrors at W 4 L 20 and the PMOS mirror at W 2 L 20, to halve their share of the offset, PG
   pulsed high for 76 ns at enable: the clamp has no pull-down until the tap-side mirror conducts,
   and the larger mirror conducts later. The W 2 L 10 mirrors are kept. Their start-up margin was
   not measured beyond the corner, crossing and mismatch runs of bench pgood.

   Over 20 samples at tt the rising trip spans 95.80 to 97.33% on the 20 us sweep, which leaves
   0.17% to the 97.5% limit, and the falling trip's mean plus 3 sigma is 84.88% (1.019 V). PG has
   exactly two edges in every sample on both sweeps. At the three corners and the five crossings
   the nominal trips lie within 96.38 to 96.60% and 83.90 to 84.18%, with ib_pg from 0.72 uA at
   slow_cold to 1.53 uA at fast_hot. In the whole circuit at tt the undershoot is 143.6 mV
   (142.5 mV before) and PG rises 1.92 us after EN (1.78 us before).

PG went high at enable with the larger mirrors, and stayed high with VOUT at 1.14 V
   The clamp of o2 was fed as soon as en rose, while the only pull-down on o2 was the tap-side
   mirror, whose diode node charges from the pair after en. With NMOS mirrors of W 4 L 20 and
   PMOS mirrors of W 2 L 20, bench pgood at tt with VOUT held at 1.14 V gave PG high 0.3 us after
   en, and PG then stayed high, because the tap had already switched to pg_fall. Now o2 is held at
   VSS and the clamp's feed is off until hold falls. hold is the inverse of ready, a node that a
   0.5 uA copy of ib_pg charges into the gate of an NMOS of W 8 L 8. The hold thus scales with the
   same bias current and gate oxide as the mirrors' own time constants. At tt it releases 0.59 us
   after en, once the tap-side diode node has settled. With a quarter of that capacitor (release
   0.27 us after en) PG still stayed low. Bench pgood now raises EN with VOUT held at 0, 0.6, 1.0
   and 1.14 V and prints the peak of PG after EN (pg_startup_glitch_v), the lowest o3, which is
   the Schmitt trigger's input and rests near VAUX while PG is low (o3_startup_min_v), and the
   hold time from EN (t_hold_us).

Rising trip 0.5% above the divider on the 20 us sweep with the larger mirrors
   The larger mirrors brought the static rising trip (500 us sweep) from 96.23 to 96.05%, but the
   lag on the 20 us sweep grew to 0.49%, because o2 rested at 0.77 V, about 1 V under its trip,
   and carried more drain capacitance. Attempts, each on bench pgood at tt with sweeps of 20 and
   500 us (rising and falling trips), all with the start-up hold:

   1. Larger mirrors and the second stage at W 0.5 L 10, the current density of the PMOS mirror
      diode, so that o2 trips where turn sits: 96.54% and 83.43% at 20 us, 96.05% and 84.12% at
      500 us.
   2. Attempt 1 with the lower clamp diode's body on its source, which removes its body effect
      and lifts the rest of o2 to 1.07 V: 96.28% and 83.41% at 20 us, 95.90% and 84.04% at
      500 us. Clamp diodes of W 4 gave the same trips, and so did a 3 uA tail. Over 20 samples
      at 20 us the rising trip spanned 95.72 to 97.28% (mean 96.28%, sigma 0.33%).
   3. Attempt 2 with the second stage at W 0.5 L 12, which trips o2 a little lower: 96.12% and
      83.25% at 20 us, 95.73% and 83.86% at 500 us, and over 20 samples 95.52 to 97.18%. At the
      crossings ff_hot_low, ff_high_rc and ss_hot the falling step of the bench no longer crossed
      the falling trip, and at ff_high_rc the trips were 92.77% and 79.84%, with 14 uA while PG
      was low. The long second stage and the body-tied clamp both leak when hot, and o2 then sits
      near its trip. With the clamp's body back on VAUX and L 14 the trips at ff_high_rc were
      still 94.93% and 82.06%, and at L 10 95.95%.
   4. Larger mirrors, body-tied clamp, and the first second stage (W 1 L 2): 96.57% at tt and
      96.43% at ff_high_rc on the 20 us sweep.
   5. The first mirrors (NMOS W 2 L 10, PMOS W 1 L 10), body-tied clamp and the first second
      stage: 96.42% and 84.02% at tt, 96.32% and 84.15% at ff_high_rc.

   Attempt 5 is kept. The larger mirrors no longer glitch at enable, but over 20 samples they
   took the rising trip's sigma only from 0.365% to 0.33%, and their capacitance on o2 added
   0.15% of lag. With the smaller mirrors the nominal 20 us trip still lies 0.4% above the
   divider's 96.0%, so the centre of the spread moves only 0.06% from the first cut. The lag of o2 across
   its swing sets it, and a further cut needs a second stage whose trip lies nearer the clamp
   and holds there when hot.

   With attempt 5, ``signoff sim signoff/flashstart.toml pgood load_step startup selftest`` gave
   a rising trip over 20 samples of 95.61 to 97.41% at tt (sigma 0.38%), 95.63 to 97.56% at
   slow_cold, where one sample lies above the 97.5% limit, and 95.62 to 97.32% at fast_hot. The
   falling trip's mean plus 3 sigma was 84.97% at tt, 84.92% at slow_cold and 85.09% at fast_hot.
   PG had exactly two edges in every sample, and stayed low after EN in every sample at all three
   corners and in the nominal circuit at the five crossings. The hold ends 0.57 us after EN at
   fast_hot, 0.86 us at tt and 1.24 us at slow_cold, while PG rises 1.35, 2.13 and 3.24 us after
   EN in bench startup. The rising-trip margin at tt is therefore smaller than the first cut's, and
   the slow_cold sample is listed as open.

PG rose in start-up with VOUT at 83 to 90% of 1.2 V
   pg_rise and pg_fall were taps of the loop divider, and the 3.2 pF feed-forward capacitor spans
   its upper half, so while VOUT rose the taps led it (pg_rise at 0.634 V where the ratio gives
   0.594 V) and the hysteresis then held PG high. No row read VOUT when PG rose in a start-up.
   Row pg_rise_in_startup (VOUT at PG's rising edge in bench startup, 0.5 and 10 mA, within the
   94.5 to 97.5% band of pg_rise_trip) read 84.98 and 85.23% at tt, 90.44 and 90.02% at
   slow_cold, and 83.02 and 84.54% at fast_hot (10 and 0.5 mA). Row pg_ramp_held_low (bench
   pgood, VOUT ramped to 95% in 1 us and to 87.5% in 0.2 us, then held) read PG at 1.70 V at tt.
   The comparator now reads a divider of its own on VOUT, with no capacitor. Attempts, each on
   bench startup at the three corners with the extracted core, 10 and 0.5 mA:

   1. A divider of 96 units of res_high_po_0p69, W 0.69 L 8.442 (4.48 kohm, 2.8 uA), with the
      same tap ratios: 97.43 and 97.52% at tt, 96.49 and 96.57% at slow_cold, 97.50 and 98.37%
      at fast_hot. pg_ramp_held_low met. VOUT now crosses 96% at about 60 to 100 mV/us, and the
      comparator's o2 node needs 0.2 us to slew to the second stage's trip on the small
      overdrive, so PG rose about 1.4% late. At fast_hot and 0.5 mA VOUT rings by about 50 mV at
      some 40 MHz as it reaches regulation, and PG rose after the ringing.
   2. Attempt 1 with a 4 uA tail in the comparator: 97.31 and 97.37% at tt, 98.11 and 98.68% at
      fast_hot. With a second stage of W 1 L 1 on a 1 uA load besides, 97.13 and 97.16% at tt,
      98.12 and 98.67% at fast_hot. At 2 uA the W 1 L 10 PMOS mirror onto o2 nears the edge of
      saturation below the second stage's trip, so o2 stalls there at fast_hot. Not kept.
   3. Attempt 1 with 86 units and taps at 45 and 51 units from VSS (95.56% and 84.31% of 1.2 V,
      3.1 uA), so that the comparator's delay of about 0.45% on the 20 us sweep centres the
      measured trip on 96%: 96.91 and 96.94% at tt, 96.51 and 96.60% at slow_cold, 97.15 and
      96.96% at fast_hot. Bench pgood at tt: rising trip 96.12% (96.41% before), falling trip
      84.00%, over 20 mismatch samples 95.58 to 96.83% rising and a falling mean plus 3 sigma of
      84.84%. Ground current at tt 111.8 uA (108.7 uA before).

   Attempt 3 is kept. The fast_hot figure at 0.5 mA depends on where in the ringing the
   comparator fires, which no comparator at these currents can follow. With the pull-down
   threshold moved later (Amplifier and loop), the row reads 96.42 to 97.15% at the three corners
   and 95.75 to 97.23% at the five crossings (make crossings).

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

Sink current 9.39 mA at ss, 85 C and 13.15 mA at ff, -40 C; edge 45.5 to 112.7 ns
   The first sink set its current with one res_high_po of W 50 and L 3.03 and its edge with a
   MIM ramp capacitor, so the current carried the resistor's whole corner and +514 ppm/K body
   coefficient, and the edge carried the product of the resistor and MIM corners (about 1.33 to
   0.73 of typical). A 4 uA amplifier also lagged the ramp at slow corners and then caught up,
   which shortened the edge further. Attempts, each run on bench sink in ngspice with the kit
   files and settings of signoff's own decks at tt, slow_cold, fast_hot and the five corners of
   ``crossings/crossings.toml``, and attempt 4 again with ``signoff sim``:

   1. Degeneration as two segments of L 0.5, where the contact heads (no temperature coefficient
      in the kit's model) are 59% of the resistance, and the ramp capacitor as the inverted gate
      of a pfet_g5v0d10v5 to VAUX: current 9.91 to 13.37 mA, edge 55.2 to 114.0 ns.
   2. Attempt 1 with the ramp at two thirds of vref and three segments, so the amplifier's offset
      weighs less: current 9.92 to 13.38 mA, edge 55.0 to 115.0 ns. The ramp voltage itself
      spread only 75.2 to 116.2 ns, and the amplifier's lag made the rest.
   3. Attempt 2 with the amplifier, its mirrors and the gate preset at three times the current
      (12 uA tail, 24 uA slew), so the sink current follows the ramp within 2 ns at every corner,
      and the ramp gate re-centred (W 10): current 9.61 to 12.89 mA, edge 62.8 to 96.4 ns.
   4. Attempt 3 with the input pair at 21 fingers against 15, whose offset rises with
      temperature as the degeneration does, and the degeneration re-centred (W 44.6): current
      9.62 to 12.85 mA, edge 63.3 to 96.1 ns.

   Attempt 4 is kept. The resistor corner alone moves the current by 12.5 to 14.8%, so about 1%
   is left at each end of the 9.5 to 13 mA window. The sink draws 40 uA from VAUX while it runs
   at tt (14 uA before), none while off.

   The load step was easier than before. The faster amplifier held vs at its offset of about
   35 mV as soon as SINK_EN rose, so the sink drew 0.5 to 0.9 mA for the 100 ns before the ramp
   started, and VOUT had already fallen about 25 mV at fast_hot when the edge began. Bench
   load_step read 129.2 mV at tt, 116.7 mV at slow_cold and 101.2 mV at fast_hot, where the first
   sink gave 142.5, 126.7 and 140.4 mV. The next two notes close this.

Sink current of 0.5 to 0.9 mA before its ramp starts
   The sink must draw nothing until the ramp starts, so that the load step is the one of the
   undershoot row. The gate is now held by a full-size replica of the sink device (M62, 6 uA)
   through the preset switches, the amplifier's output stage stays switched off (M94, M95) until
   the ramp starts, and sense, the amplifier's input from vs, sits a small share of the way from
   vs to vref, so the ramp starts below the amplifier's offset and the current rises from zero.
   Attempts on bench sink at tt and fast_hot:

   1. A 60 mV shift at sense with the 1/33 replica: 0.17 mA before the ramp at tt.
   2. The replica at full size: 57 uA at tt and 0.12 mA at fast_hot. The pull-up was enabled one
      stage before the pull-down while the slow delay node crossed, and pushed the gate up 120 mV
      before the ramp started.
   3. The pull-up enabled one stage after the pull-down (M100, M101): 11.5 uA at tt, 15.2 uA at
      fast_hot with -40 C.

   Attempt 3 is kept. Bench sink prints the largest current from SINK_EN rising to the last rise
   of the ramp through 1% of its final value as isink_pre_ma. The amplifier's tail couples a bump
   of about 20 mV onto the held ramp when SINK_EN rises, which has mostly decayed when the ramp
   starts, so the first crossing would end the window too early.

Sink current fell from 10 mA to zero in under 20 ns when SINK_EN fell
   The gate was pulled to VSS at once, and the regulator, which can only source, overshot. The
   amplifier now stays on until the delay node falls (active, M82 to M87), the ramp is emptied
   through R2 and R3 (M92 with its break-before-make logic M88 to M91 and M96 to M99), the current
   follows the ramp down, and the gate is parked at VSS about 200 ns after SINK_EN falls. The
   current's zero lies a little above the ramp's end, so the fall is shorter than the rise by an
   amount set by that distance. Attempts on bench sink, 1 and 5 at the three corners and the five
   corners of ``crossings/crossings.toml``, 2 to 4 at ss_low_rc and ff_high_rc, where the edges are
   shortest and longest:

   1. 60 mV shift with the 21 to 15 finger pair: fall 55.6 ns at ss_low_rc and 56.9 ns at fast_hot
      with -40 C, 91.8 ns at ff_high_rc. The pair's offset rises with temperature, so the distance
      between the zero and the ramp's end, and the fall with it, changed from cold to hot.
   2. 45 mV shift: rise 58.8 to 91.6 ns, fall 59.6 to 98.5 ns.
   3. Output stage at four times the tail (M57, M58): rise 59.1 and fall 60.4 ns at ss_low_rc, so
      the loop's tracking lag, not its slew, shapes the edges.
   4. Matched input pair (M51 at 15 fingers) and a 20 mV shift: the fall's spread against the ramp
      fell from 6.5% to 2.6%, but the residual offset of about 15 mV left only 5 mV of shift.
   5. A 35 mV shift, the ramp capacitor M77 at W 10.55 and R12 (3.6 kohm) in the discharge path:
      current 9.56 to 12.90 mA, rise 61.7 to 95.9 ns, fall 61.6 to 97.4 ns.

   Attempt 5 is kept. The sink's current window now has 0.6 to 0.8% left at its ends (9.62 to
   12.85 mA before), since the offset's temperature coefficient no longer offsets R5's. The sink
   draws up to 53 uA from VAUX while it runs, at fast_hot, and none while off.

   With both edges defined, bench load_step reads an undershoot of 134.0 mV at tt, 107.5 mV at
   slow_cold and 156.1 mV at fast_hot (162.3 mV at ff_hot_low), and a release overshoot of 89.8,
   78.0 and 94.7 mV (100.8 mV at ff_hot_low). The undershoot row is missed at fast_hot and at the
   fast crossing with low supply, now that the step starts from the base load.

Sink current 4.5 times steeper at its start than the specified step
   The ramp was an RC charge of a gate-oxide capacitor toward 0.72 of vref, so the current rose as
   1 - exp(-t/tau) and its 10 to 90% time of 64 to 96 ns hid a front of 0.43 mA/ns at fast_hot
   against 0.095 mA/ns for 0.5 to 10 mA in 100 ns. The ramp is now the slew of a unity follower
   (M112 to M115) that charges about 1.6 pF, mostly gate oxide (M116 and the inputs on ramp), with
   its tail current, so the ramp is linear from its rest level to within about 100 mV of its top. The
   tail is a copy of the current that a second amplifier (M102 to M111) forces through R15, an
   n-diffusion resistor, with vx about 150 mV. The rows sink_slope_ratio (steepest slope at most
   1.3 times the 10 to 90% mean slope, printed by bench sink from a 50 ps rerun of the rise with
   slopes over 1 ns) and sink_edge at most 80 ns now hold the step.

   Budget at tt: 0.35 V of live ramp (from the current's zero to the top) times about 1.6 pF
   (M116, the follower's tail and inputs and the amplifier's input) over 6.5 uA is 86 ns, and
   the current's 10 to 90% spans 0.8 of it, 69 ns. The reference's output (vo) swings about
   1.1 V on 0.15 pF from half of its 5 uA tail, about 70 ns, and settles in about 160 ns, while
   the ramp starts 170 ns or more after SINK_EN. The spread is that of the tail current alone,
   since gate-oxide capacitance moves by under 1% over every corner and crossing
   (nfet_g5v0d10v5 in inversion, 287 fF per 100 um2), where cap_mim_m3_1 moves by 12% with the
   resistors. A resistor corner alone takes the whole 60 to 80 ns window with res_high_po
   (325 +/- 45 ohm/sq, a ratio of 1.32), and the passive crossings put ss against low passives and
   ff against high ones, so a threshold-referenced current cannot cancel it: with gate oxide, Vth
   over R spreads 1.58 to 1 over the rows' five cases (VGS 0.71 to 0.92 V, R 0.84 to 1.16 of tt).
   res_generic_nd has a corner of 120 +/- 12 ohm/sq but +1420 ppm/K, which the PTAT offset of
   M104 (16 units against M103's one, in weak inversion) cancels: vx is 25 mV of vref plus
   n UT ln 16.

   Attempts, each run on bench sink in ngspice with the kit files and settings of signoff's own
   decks at tt, slow_cold, fast_hot, slow_cold at 85 C, fast_hot at -40 C, ss_low_rc and
   ff_high_rc (trial copies outside the project):

   1. Follower pair W 10, reference amplifier on a 2 uA tail with 1 pF compensation: the
      reference slewed for 400 ns, past the start of the ramp (tt: edge 104.6 ns, fall 165 ns).
      Its tail went to 5 uA, the compensation to 0.15 pF and C1 to 1.8 pF, so the ramp starts
      170 to 350 ns after SINK_EN, once vx has settled.
   2. Follower pair W 40: the current lagged the ramp by about 10 ns at its start and then caught
      up at 1.8 times its slope (tt: ratio 1.81). The sink's amplifier slews its gate from the
      preset level (about 0.64 V) to conduction, and the current's slope during the catch-up is
      the gate's slew times the sink's transconductance. Output stage M57 and M58 at half:
      ratio 1.50. Halving the pull-up alone moved the amplifier's systematic offset and took the
      current to 10.0 mA.
   3. The ramp held at VSS until it starts and released through an RC on the reset gate: 1.22 at
      tt, but the start then depended on the reset device's threshold. With the sense shift at
      71 mV instead of 35 mV, so that the falling ramp reaches the current's zero, the amplifier
      pulled the sink gate down to 0.34 V while the ramp crossed the dead band: 1.78.
   4. The ramp rests just under the current's zero (tapp, 0.175 of vref), the shift is 157 mV
      (R11 at 264 squares), the falling ramp heads for VSS (M119, M120), and M57 and M58 are at
      2/3: ratio 1.25 to 1.35, current 9.59 to 12.91 mA, edge 61.3 to 77.8 ns. The remaining
      excess was the follower's own rounding over the last 150 mV at 85 C.
   5. A second input beside M50 at the current's final level, so the sink's amplifier takes the
      lower of the two and the ramp can run past it: 1.29 to 1.37. The two inputs sit in moderate
      inversion, so the limit acted from 150 mV below its level.
   6. Attempt 4 with the follower pair at W 160 in 8 fingers (deep weak inversion) and the mirror
      at W 40: ratio 1.13 to 1.26, edge 63.3 to 75.2 ns, current 9.58 to 12.90 mA, fall 68.4 to
      87.4 ns.

   On the way the reference set point was moved twice. With M104 at 8 units and vset 0.1 V, vx
   rose 16% from -40 to 85 C against 19.5% for R15, and with the follower's rounding the edge
   spread 56.2 to 79.0 ns (ss_low_rc to ff_high_rc). At 16 units and 25 mV the ramp is about 5%
   faster hot than cold, which offsets the rounding. R15 at W 4 (to halve the active-width
   corner) added junction capacitance on vx and the reference rang for 500 ns; it is at W 2.

   Attempt 6 is kept. Runs with ``signoff sim signoff/flashstart.toml sink --corner C --samples 0
   -j 2`` and, for the passive crossings, ``signoff sim crossings/crossings.toml sink --corner C
   --samples 0 -j 2``:

   ============================= ========== ========== ========== ========== ========== ========== ==========
   figure                        tt         slow_cold  fast_hot   slow_cold  fast_hot   ss_low_rc  ff_high_rc
                                                                  85 C       -40 C
   ============================= ========== ========== ========== ========== ========== ========== ==========
   current at VOUT 1.0 V (mA)    11.00      9.93       12.45      9.54       12.91      12.84      9.61
   current at VOUT 1.2 V (mA)    11.01      9.93       12.46      9.55       12.91      12.85      9.62
   10 to 90% rise (ns)           68.7       74.5       66.4       75.3       65.0       64.6       74.4
   slope ratio                   1.19       1.23       1.17       1.20       1.15       1.14       1.27
   90 to 10% fall (ns)           77.5       87.4       69.5       89.4       68.9       70.8       85.4
   before the ramp (uA)          9.5        6.7        12.9       7.3        12.0       8.1        10.2
   vx error at start (%)         0.10       0.11       0.07       0.11       0.11       0.29       0.08
   VAUX while on (uA)            51.1       39.3       65.6       41.5       64.9       50.0       51.6
   off, both rails (nA)          0.23       0.15       4.13       0.71       0.19       0.15       4.13
   ============================= ========== ========== ========== ========== ========== ========== ==========

   The sink draws 39 to 66 uA from VAUX while it runs (53 uA before) and at most 4.1 nA from both
   rails while off. The ramp current's reference overshoots its final value by 21 to 28% when
   SINK_EN rises (ramp_current_overshoot_pct) and has settled within 0.3% when the ramp starts
   (row sink_ramp_current_settled). The fb follower, the mux and the ports are unchanged. The
   amplifier with its new output stage and shift gives 88.0, 86.1 and 89.8 degrees at tt,
   slow_cold and fast_hot (``signoff sim signoff/flashstart.toml sink_loop --corner C --samples 0
   -j 2``).

   One case outside the rows misses. The crossing runs also ran the rows' temperature
   variants, and at ff with high passives and -40 C the slope ratio is 1.36
   (sink_slope_ratio_cold at ff_high_rc); every other figure of that run is within its row. Its
   waveforms have not been read yet.

   On the present extracted core, bench load_step (``signoff sim signoff/flashstart.toml
   load_step --corner C --samples 0 -j 2``) gives an undershoot of 152.9 mV at tt and 166.6 mV at
   fast_hot (151.4 and 170.8 mV at VIN 1.45 V and VAUX 3.0 V), and a release overshoot of 138.0
   and 136.1 mV (137.1 and 141.7 mV). With the RC sink on the same core it gave 167.7 mV and
   118.2 mV at tt. The release overshoot rose by 20 mV. A likely cause, not yet checked on the
   waveforms, is that the linear fall ends at full slope, where the exponential one tailed off
   while the pass device's current recovered.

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

PSRR at 100 kHz of 24.9 dB slow and hot at low supply (row psrr_100k, at least 26)
   At ss, 85 C, VIN 1.45 V, VAUX 3.0 V and 10 mA the pass array sits at the edge of saturation, so
   the loop gain at DC falls to about 35 dB, and VIN reaches the gate through the array's Cgd. The
   amplifier's Gm must then pull the injected current back out, and more Gm costs VAUX current.
   A 4 pF capacitor from VIN into the diode side of the load mirror (node mirror) injects a copy of
   the same current there, and the mirror takes it out of the gate. It costs no quiescent current.
   In the kit's MIM units of at most 30 um it is two 30 x 30 units (3.6 pF), with the bottom plate
   on VIN. Runs of bench psrr with ``signoff sim``: 34.8 dB slow and hot and 33.0 dB fast and hot
   at low supply with the 4 pF, 33.6 and 32.4 dB with the two units, and 38.3 to 49.6 dB at the
   three corners. The pole it adds at the mirror took the phase margin at tt from 90.9 to 77.2
   degrees and start-up at slow_cold from 3.0 to 3.7 us. The DC gain at 85 C and 1.45 V is still
   35 dB, which leaves VOUT 1.2 mV low at 10 mA.

Load-step undershoot with no margin for extraction (142.5 mV at tt, 147.6 mV fast and hot at low supply)
   The boost detector's node (boost) rested at 0.15 V in regulation, with M22 in triode. On a step,
   the pair's excess current of about 1 uA had to charge it to M23's threshold near 0.6 V, which took
   20 to 30 ns after fb left the dead zone, while the sink's edge moves VOUT by about 5 mV/ns.
   Attempts, each on bench load_step at tt and at the crossings ff_hot_low and ss_hot:

   1. Cp of 50 pF: 140.0 mV at tt, 149.2 mV fast and hot at low supply. The gate dips less
      through Cgs, but the boost slews a larger Cp.
   2. Pass array of 4 mm: 140.4 and 144.9 mV, with PSRR down to 31.0 dB slow and hot, since the
      new capacitor now overcancels.
   3. Cp of 50 pF with the 4 mm array: 138.9 and 147.6 mV.
   4. A source-follower clamp on each detector node (M44 on boost, M45 on boost_dn), biased from a
      stack of a replica of M23 (M43) and a wide diode (M42) at 0.1 uA. The node now rests about
      0.2 V below M23's threshold, so the detector starts from there. With both clamps at W 1 L 0.5
      the undershoot fell to 108.6 mV at tt, but VOUT sat 2.5 mV low, because the pull-down path has
      no threshold and M38 conducted. M45 at L 1 rests boost_dn lower, and the pull-up threshold
      M35 went from 0.25 to 0.5 uA, so that M24 (which carries about 30 times M23's rest current
      through its drain's DIBL) stays under it. Result: 120.9 mV at tt, 105.9 mV at slow_cold,
      126.8 mV at fast_hot and 135.8 mV fast and hot at low supply, with the test sink of that time;
      20 mismatch samples at tt from 104.4 to 129.9 mV, and bench loop at fast_hot over 20 samples
      at least 71.8 degrees (an earlier clamp level with M44 at W 2 and M35 at 0.25 uA gave a sample
      of 51.6 degrees, with the pull-up boost active in regulation).

   Attempt 4 is kept. A faster boost output (M26 at W 80) made it worse, from the extra capacitance
   on boost_p.

VOUT overshoot of 149.5 mV at tt and 162 mV at fast_hot when the sink lets go (row release_overshoot, at most 150)
   The follower only sources, so after a release the gate must fall by the pass device's VGS step
   before VOUT can return, and only the 0.5 mA load and the divider discharge the 500 pF. The gate
   was then pulled too far, and VOUT rebounded 45 mV low for about 2 us. A discharge path on VOUT
   copies the pull-down boost: M47 mirrors M38 at a gain of 24 into a PMOS mirror (M48, M49), and
   M51 (W 200) takes up to a few mA from VOUT while fb is well above vref, after a threshold of
   0.5 uA set by M54 so that it draws nothing in regulation. The rebound fell from 45 to under 2 mV
   at every corner, and the overshoot to 143.7 mV at tt, but at fast_hot it stayed at 160 mV:
   the sink then turned off in under 20 ns, faster than any loop here can act.

   The sink's ramped release (test block) then took the release overshoot to 78.0 to 100.8 mV
   at the three corners and five crossings on the schematic.

Undershoot of 157 mV at fast_hot with the full step (row undershoot, at most 150)
   Once the test sink drew nothing before its ramp, the step became the full one, and on bench
   load_step the schematic gave 135.0 mV at tt, 157.5 mV at fast_hot and 163.3 mV fast and hot at
   low supply. At fast_hot VOUT falls 143 mV in the first 24 ns of the ramp, since the pass array's
   VGS rises steeply while its current is still small, and the boost takes 16 to 20 ns from fb's
   first movement to its full 300 uA. Attempts, each on bench load_step at fast_hot and tt on the
   schematic:

   Attempts 1 to 4 ran on a netlist with M22 and M37 in one finger (see Layout), which gave 174.9
   and 150.0 mV without any of them.

   1. Boost limit of about 600 uA (M36 at W 80): 171.5 mV at fast_hot and 148.0 mV at tt.
   2. Boost gain of 40 (M26 and M36 at W 80): 173.1 and 150.0 mV.
   3. Cp of 18 pF (ten units): 177.2 and 153.4 mV.
   4. Feed-forward capacitor of 4.8 pF: 170.7 and 147.0 mV.
   5. Boost tail and sinks at 1.5 times (M19 at W 27, M22 and M37 at W 16.5): 169.8 and 143.6 mV
      against 157.2 and 135.0 mV without, and 78.3 uA from VAUX at fast_hot against the row's 80.
      The clamps then hold the nodes lower, since they supply a larger deficit.
   6. Attempts 4 and 5 with a 450 uA limit: 162.8 and 138.7 mV.

   None is kept. The detector's speed is set by about 3.5 uA of excess current into its nodes,
   and the VAUX row leaves no room to raise it. The undershoot rows stand in signoff/pending.

Undershoot of 168 mV at tt and 198 mV at fast_hot on the extracted core
   The drawn core added 70 to 170 fF of wiring to the boost detector's nodes (boost, boost_dn,
   boost_p), against a few tens of fF of device capacitance, and every fF there delays the
   boost: the schematic with 170, 165 and 137 fF added on those nodes gave 174.1 mV at tt.
   Attempts in layout/ldo_ea.tcl, each extracted with ``signoff extract``:

   1. Rows as first drawn, every net on channel tracks and the spine: 172, 166 and 137 fF.
   2. The detector's devices in two rows facing one channel, every terminal into it: 112, 111 and
      99 fF.
   3. Only the detector's nodes into that channel, all other terminals the other way, and a
      2 um track pitch there: 84, 92 and 83 fF, of which 16 to 30 fF is coupling between the
      three nodes.

   Attempt 3 is kept. On the extracted core bench load_step gives 167.8 mV at tt, 129.7 mV at
   slow_cold and 198.0 mV at fast_hot.

   Two checks followed once every other part of the design was built. Neither is a design
   change.

   1. Share of the test step. At fast_hot the sink gives 12.5 mA with a 66 ns edge, a harsher
      step than the specification's 0.5 to 10 mA in 100 ns, which the design review chose so
      that no corner tests an easier step. A trial copy of the test block with the degeneration
      at W 33.9 and the ramp divider 1.5 times longer gave 9.53 mA with a 109 ns edge at
      fast_hot. On the extracted core, bench load_step at fast_hot then read 162.0 mV (165.4 mV
      at VIN 1.45 V and VAUX 3.0 V), against 198.6 mV with the real sink. The sink's spread
      accounts for about 37 mV, and the core still misses the row with the specified step.
   2. A detector on VOUT itself. A common-gate device from VOUT into the boost's output mirror,
      biased from a replica whose gate is held by a capacitor, needs no input pair and no dead
      zone. Its current rises as exp(dV/UT), so reaching the 15 uA that the mirror of gain 20
      needs for 300 uA from a rest current of 0.25 uA takes a droop of about 130 mV at 85 C, and
      a lower rest current or a wider device puts the boost on in regulation under mismatch
      (the 0.5 uA threshold of M35). It would act later than the present detector, so it was
      not built.
   3. Output capacitance. With 100 pF and 200 pF of cap_mim_m3_1 added on VOUT in a trial copy
      of bench load_step, the extracted core gave 194.8 and 191.4 mV at fast_hot against
      198.6 mV. VOUT follows the gate one VGS lower through the step, so the undershoot is the
      pass device's VGS step (at least n UT ln(13/0.5), about 140 mV at 85 C, at any width) plus
      the gate's dip from Cgs, less what the boost lifts the gate within the edge. More
      capacitance on VOUT, inside the macro or on the bench, does not move it.
   4. Clamp rest level. The clamps' wide diode M42 at W 30 and W 10 instead of 100 rests the
      detector's nodes about 45 and 85 mV closer to conduction. On the schematic, bench
      load_step gave 152.6 and 148.9 mV at fast_hot (157.5 mV at W 100) and 132.4 and 130.1 mV
      at tt (134.9 mV). The 9 mV gained at fast_hot is far from the 40 to 50 mV that the drawn
      core adds, so M42 stays at W 100. These trials ran at nominal devices only; a higher rest
      level is the direction in which an earlier clamp setting put the pull-up boost on in
      regulation under mismatch (attempt 4 above).

Boost 20 to 28 ns late on the extracted core, so the undershoot missed at every corner but slow_cold
   fb left the dead zone about 15 ns into the load step, but the gate turned upward only 20 to 28
   ns later. The pair's excess current was at most 3.5 uA near the threshold. It charged the node
   boost (about 110 fF with wiring) across the 0.27 V from its clamp level to M23's threshold, and
   then boost_p across 0.75 V. Within 5 ns of the dead zone's edge the excess is only about 1 uA,
   because the pair's transconductance past the threshold is tens of uS and fb falls about 4 mV/ns.
   The attempts below ran in ngspice on trial copies of bench load_step with signoff's kit files
   and settings. The core was the schematic, with the drawn core's wiring added on the detector
   nodes (65 fF on boost, 60 fF on boost_p, boost_source and boost_dn). The step was a linear
   12.5 mA in 75 ns from the base load, at fast_hot. This setup reproduced the extracted core to
   within 0.5 mV (172.7 against 172.9 mV), and an ideal boost (300 uA, 21 mV dead zone, one 3 ns
   pole) gave 72.1 mV in it.

   1. Clamp rest level closer to M23 (M42 at W 10): 158.6 mV.
   2. boost_p clamped just above M25's conduction by a replica stack: 169.2 mV, and VOUT sat 2 to
      7 mV high. M26 leaked through drain-induced barrier lowering at 1.85 V across it, which its
      replica does not see. The node boost, not boost_p, set the delay.
   3. A 1 pF capacitor from VOUT into a PMOS diode, mirrored into boost with a gain of 8: 161.6
      mV. The diode node follows VOUT as a voltage, and its current grows only as exp(dV/nUT),
      about 1.4 uA of extra current at 60 mV of droop.
   4. Boost tail doubled with the clamp closer: 137.9 mV, with 88 uA from VAUX at fast_hot (row
      vaux_current, at most 80).
   5. A continuous-time comparator with hysteresis beside the boost: 172.2 mV. Its output node
      rests at VSS and must charge to the latch's threshold on the same few uA before it
      regenerates.
   6. Current gain ahead of the threshold: each side of the pair into a diode, the vref side
      mirrored four times into boost, and the threshold a current from VIN: 107.9 mV. The node
      rested on the mirror's triode edge and VOUT sat 3 mV low.
   7. As 6 with thresholds from 5 V PMOS mirrors on VIN: the dead zone opened to 45 to 57 mV at
      VIN 1.45 V, where the reference diode ran out of headroom.

   The fix keeps attempt 6 and mends its faults. The pair (W 80 L 1, tail 12 uA at tt) runs into
   diodes (M55, M56), so its drains are low impedance and their capacitance costs no delay. M57
   mirrors the vref side six times, through the cascode M58, into boost, and M65 holds M56's drain
   at the level of M57's so that the gain holds at slow_cold. The threshold M62 takes the rest
   current from a 1.8 V low-threshold PMOS mirror on VIN (M61 to M63), so the up threshold costs no
   VAUX current and keeps its headroom at VIN 1.45 V. The clamps M44 and M45 supply the rest
   deficit from VIN and hold the nodes under M23 and M38. The pull-down takes the fb side twice
   (M59). M24 has a gain of 16, and M35 is now 3 uA.

   The dead zone is a ratio of currents, so it grows with temperature, and its spread under
   mismatch is about 5 to 6 mV (16 samples at slow_cold). It is measured as the fb step below vref
   at which the boost passes 40 uA with the gate held, in a trial bench of ldo_ea and ldo_bias.
   Three settings were tried, each checked with bench boost_idle over 100 mismatch samples
   (``signoff sim`` with ``--samples 100``) and on the trial load step at fast_hot.

   1. Threshold at 0.78 of the mirrored rest current, dead zone 13.5 mV at slow_cold and 28 mV at
      fast_hot: 118.7 mV, but the boost was on in regulation in 7 of 100 samples at slow_cold. An
      earlier form of the design with a smaller dead zone gave phase margins down to -21 degrees
      in bench loop over 20 samples at slow_cold.
   2. An 18 mV offset from a resistor divider of vref on the boost pair, so that the dead zone is
      mostly a fixed voltage: 20 to 30 mV over the five corners and 128 mV, and one of 100
      samples at slow_cold still had the boost on. It needed 33 resistor units in the layout.
   3. The threshold at 0.72 of the mirrored rest current, with no divider: 20.5 mV at slow_cold,
      29 mV at tt and 38.5 mV at fast_hot, 135 mV, and no sample of 100 at slow_cold with the
      boost on (at most 4 nA).

   Setting 3 is kept. On the extracted core bench load_step gives 111.9 mV at tt, 83.3 mV at
   slow_cold and 138.9 mV at fast_hot, 116.6 mV slow and hot and 132.9 mV fast and hot at low
   supply, with the linear test sink. That meets the row of 150 mV at every corner, but not the
   aim of 120 mV at fast_hot: the mismatch of the small reference devices M1, M3 and M56 sets the
   dead zone, and a dead zone small enough for 120 mV at fast_hot leaves the boost on in
   regulation in some samples at slow_cold. The ground current at tt rose from 57 to about 107 uA
   (row ground_current, at most 120), mostly the mirrored rest current drawn from VIN.

Pull-down boost on in regulation in 1 of 100 samples at slow_cold (rows phase_margin_mismatch, vout_accuracy)
   Once the power-good divider entered ldo_pass, the extracted netlist drew other mismatch
   samples, and in slow_cold sample 8 at 0.5 mA bench loop found VOUT at 1.221 V with a crossover
   of 29.7 MHz and a phase margin of -8.2 degrees, and bench dc read 1.254 V there (vout_accuracy
   1.2418 V as 3 sigma). The pull-down boost ran in regulation. Bench boost_idle over 100 samples
   at slow_cold (``--samples 100``) showed the same in its sample 63 (357 nA from the gate and
   5.1 uA from VOUT), so the pull-down threshold at 0.73 of the mirrored rest current, about
   15 mV above vref at -40 C, was too near the main pair's offset. Settings of M63, each on bench
   boost_idle over those 100 samples, worst pull-down current at slow_cold:

   1. W 16.4: 75 nA.
   2. W 15.8: 45 nA.
   3. W 15 (0.62 of the rest current, about 22 mV at -40 C): 29 nA, and 28 nA at fast_hot.

   Setting 3 is kept. Bench loop at slow_cold over 20 samples then gives 77.7 to 86.4 degrees.
   The pull-down acts later when the sink lets go: bench load_step gives a release overshoot of
   109.6 mV at tt and 133.7 mV at fast_hot on the extracted core (87.3 and 110.1 mV before, row
   release_overshoot at most 150).

EN to 2% of 6.38 us at slow_cold after the boost redesign (row enable_to_regulation, at most 10)
   The sign-off run of the final circuit gave 6.38 us at slow_cold and 4.41 us at tt, against 4.63
   and 3.14 us before; the row is met. In bench startup at slow_cold on the extracted core the gate
   starts to rise about 2.6 us after EN, where an earlier form of the redesign on the schematic
   core started at 1.45 us. VOUT then rests near 1.158 V for about 1 us, 40 mV low, which is the
   dead zone at -40 C seen at VOUT: the boost has let go, and the amplifier's class-A current
   closes the rest. Two likely causes, neither tried yet: the larger dead zone that mismatch asked
   for at -40 C, and about 0.8 pF that M60 (W 16 L 16) adds to ib_ea, which slows the amplifier's
   bias at start-up. The stretch row (4 us) stays listed in signoff/pending.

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

Layout
------

Cp and the feed-forward pair shorted to their top plates
   Each cap_mim_m3_1 unit from the kit's generator ties its bottom plate to met4 along its east
   edge, even with bconnect 0, so met4 straps that crossed from one unit to the next joined both
   plates (Cp to the gate, the feed-forward capacitor to VOUT). ``signoff extract`` showed both
   terminals on one net. The top plates are now joined by met4 only inside the units and in the
   gaps between rows of units.

Deep n-well of the pass array left floating
   The n-well ring around the array was drawn but not tied, and the extracted netlist carried a
   separate well net of 1.86 pF. LVS passed, since the schematic has no well diodes. The ring is
   now tied to each row's VIN strap where the strap crosses it.

Boost sinks changed current in one finger
   M22 and M37 drawn as one 11 um finger (for a shorter detector node) shifted their current
   against the tail by the narrow-width effect, and bench load_step went from 157.2 to 174.9 mV
   at fast_hot. They are back to five fingers.

Whole circuit five times slower on the extracted core
   Magic extracts every finger of the generated devices on its own, so the pass array alone
   simulated as 600 transistors, and bench dc took 34 s a run at tt against 7 s on the schematic,
   with the vout_accuracy row alone at 480 runs. The core is now extracted flat with parallel
   devices merged (layout/extract.tcl), and scripts/core_netlist.py puts the ports in the
   schematic's order: 16 s a run. LVS and the capacitance check of signoff/ldo_core.toml pass on
   this netlist.

VOUT accuracy of 1.243 V at 3 sigma and phase margin down to -35 degrees over mismatch
   The merged extraction first wrote each merged device as M copies of one finger. The kit draws
   one mismatch sample for all copies, sized for one finger, so the input pair's offset came out
   about the root of eight too large (sigma 14 mV at VOUT against 4.9 mV on the schematic), and
   in some samples the boost ran in regulation. Copies are now written as fingers of one device
   with their total width, as the schematic has them: 1.184 to 1.215 V and at least 71.0 degrees.

Operating point found only by the transient fallback with the boost clamps
   With the clamps of the boost detector's nodes (M44, M45) in place, gmin and source stepping
   fail in the benches that hold the whole circuit, on the schematic too; without both clamps they
   converge. A 0.5 uA clamp reference (M41 at L 4, M42 at W 500, M43 at five fingers) did not
   help, nor did nodesets on VOUT, the gate and fb. The AC benches now print the state they
   linearise about, held by rows, and the item stands in signoff/pending.

Amplifier drawn over the cell of an earlier build
   ``load ldo_ea -force`` reads the ldo_ea.mag that an earlier ``make layout`` left in
   build/layout, so the redrawn detector was placed on top of the old one, and the script
   reported stub clashes between devices of both. ldo_core.tcl and ldo_ea.tcl now delete the
   cells' .mag files before they draw.

1.8 V mirror's body tie too close to its last strip
   The pfet_01v8 generator puts the ring 0.57 um from the last strip instead of 0.67 um, so the
   body tie's met2 stub of M61 to M63 passed 0.12 um from that strip's pad (met2.2). The tie
   moves 0.03 um east of the ring's centre for that kind. Its wells are 2.6 um from the 5 V
   wells, above the 2.0 um of nwell.8.

Join of a detector node next to its own stub
   The met2 join between a detector node's two tracks was first kept clear of other nets' stubs
   only, and one landed 0.025 um from a stub of its own net (met2.2). The search now keeps it
   clear of every stub.

Detector labels renamed by the flat extraction
   Labels drawn in ldo_ea came out as xea.boost and xea.pvin in
   build/layout/ldo_core.extracted.spice, and a label repeated in ldo_core over the child's paint
   alone sat on space and named nothing. ldo_core.tcl now paints a short patch of met3 on each
   labelled track and labels that, so boost, boost_p, boost_source, boost_dn, boost_n, pair_fb,
   pair_ref and pvin keep their names.

Node boost at 32.3 fF against its 30 fF budget
   The redrawn detector (M61 to M63 in their own wells on VIN beside M58, M59 and the pair's
   mirrors in the p row, their nodes on the one channel) gave 32.3 fF on boost at the first
   cut, summed over the C lines of build/layout/ldo_core.extracted.spice after ``make layout``.
   About 11 fF of it is coupling to pvin and VIN inside M62. Attempts:

   1. M58 in the n row under M62: 34.0 fF, and boost_n went onto the spine (111 fF).
   2. The n row's detector devices moved to the row's top, next to the channel: 31.1 fF.
   3. Contacts on half of each strip (viadrn and viasrc 50) for the detector's devices: 28.9 fF.
   4. Also no bottom gate contacts (botc 0): 27.1 fF.

   Attempts 2 to 4 are kept. The detector's nodes then carry boost 27.1 fF, boost_p 44.8 fF,
   boost_source 24.4 fF and boost_dn 18.6 fF. On this extracted core,
   ``signoff sim signoff/flashstart.toml load_step --corner fast_hot --samples 0`` gave an
   undershoot of 106.2 mV (112.8 mV at VIN 1.45 V and VAUX 3.0 V), and the same at tt 96.7 mV.

Sequencer
---------

Figures in this section come from ``python3 scripts/sequencer_bench.py`` (bench sequencer) and
``signoff sim signoff/flashstart.toml selftest --corner tt --samples 0``.

PASS with a PG dip in the last two cycles of the sink window
   The asynchronous capture of a PG fall was cleared when the window was disarmed, on the same
   clock edge as the sample, while a fall in the last two cycles was still in its two-flop
   synchroniser. A 30 ns dip in cycle 30 or 31 of the window, or 5 ns before its end, gave pass
   high and pg_drop low. The sequencer now turns the sink off at the end of the window as
   before, waits two more cycles (state CLOSE) for the capture to pass the synchroniser, and
   then sets done and pass. The capture is cleared only in reset, so done comes 34 cycles after
   sink_en rises instead of 32.

pass unknown in the whole-circuit run after the first fix
   The first fix cleared the capture directly from rst_n. In the d_cosim run rst_n is low from
   time 0 with no edge on it, so that flop never left x and pass sat at half the rail (row
   selftest_pass missed at tt). The capture is now cleared by drop_hold, a clocked flop that
   takes its reset on clock edges like the others, and the whole-circuit run gives pass 1 with
   count 22 against 22.24 cycles (error 0.24 cycles). The testbench holds reset from time 0
   with no edge and its macro model drives pg without one, so Icarus covers this case, and the
   reset test runs both with and without an edge at time 0.

Model
-----

Figures in this section come from the model bench on the extracted core, as ``make limits`` runs
it (``signoff sim crossings/crossings.toml model --corner CORNER --samples 0 -j 1``), unless a
note says otherwise.

Line regulation about 100 times too small
   The model gave 0.005 mV/V at tt and 0.010 mV/V at fast_hot at 10 mA, where the transistor loop
   of bench dc gives 0.38 and 1.51 mV/V. The pass stage was characterised at the corner's own
   VIN, with its VGS slope taken over 50 mV and stretched over 0.5 V, and the gate clamp's leakage
   was looked up by load alone, so its large share at VIN 1.45 V never reached the line term. The
   pass stage is now swept at VIN 1.45 and 1.95 V and at the corner's VIN, and both VGS and the
   leakage are looked up by VIN and load. At 10 mA the model now gives 0.381 mV/V at tt (loop
   0.379), 1.549 at fast_hot (1.508) and 0.026 at slow_cold (0.020). Row model_line_regulation
   holds the difference at 0.1 mV/V at 0.5 and 10 mA.

Leakage read with the amplifier unbiased was 5.6 nA too large at VIN 1.45 V
   The first fix took the gate leakage as the gate node's current with the amplifier's bias line
   grounded. At fast_hot and 0.5 mA that gave 5.6 nA into the gate at VIN 1.45 V, while the
   amplifier's zero with the pass stage attached moved only 5 uV between VIN 1.45 and 1.95 V
   (37 uV once that leakage was taken off), so the model's line regulation missed the loop's by
   0.14 mV/V at 0.5 mA and 0.105 mV/V at 10 mA. The unbiased amplifier's output devices carry
   the difference. The leakage is now the change of the gate node's current from the VIN at
   which the amplifier is measured, with the amplifier running and fb_ea held at the reference.
   The misses fell to 0.008 and 0.041 mV/V
   (``signoff sim signoff/flashstart.toml model --corner fast_hot --samples 0 -j 2``).

Line regulation 0.38 mV/V off slow and hot at low supply
   At ss_hot (VIN 1.45 V, 85 C) the amplifier was still measured at the corner's VIN, where the
   clamp conducts and its current grows exponentially with the gate. The gain fitted between the
   gates of 0.5 and 10 mA fell to 53 dB and carried the clamp, so the model's line regulation
   at 10 mA was 1.316 mV/V against the loop's 1.700. The amplifier is now measured at VIN
   1.95 V at every corner, where the clamp leaks least, and the whole leakage at lower VIN comes
   from the table. The gain is 80.9 dB there, the leakage term -0.87 mV at VIN 1.45 V, and the
   model gives 1.747 mV/V (miss 0.047).

DC sweeps of the opened loop fell back to gmin stepping at every point
   A dc sweep of the gate or of fb_ea in the whole circuit took 2.4 s a point, each point
   falling back to gmin stepping (the boost clamps, see Bias), and an fb_ea sweep over 10 mV
   jumped by 8 uA between points as solutions landed on another state. Both benches now ramp
   their source over 1 s in a transient after a 50 ms hold, in steps of at most 4 ms: Cp's
   charging current is then 30 pA, and one ramp takes a few seconds.

Block benches drew other mismatch than the loop
   ngspice draws each device's mismatch in netlist order, so the amplifier and pass stage
   simulated on their own saw other devices than the whole circuit of the same sample, and no
   comparison over mismatch could hold. The block benches now use bench dc's deck with
   flashstart_ldo_open in place of flashstart_ldo, the loop opened at fb and fb_ea and the gate
   forced through its node ``xdut.gate``. With fb joined outside, that deck gives the same VOUT
   as bench dc to 12 digits (1.198405029129 V, tt, seed 2, run by hand). Row
   model_agreement_mismatch compares the model with the loop in 20 samples at tt.

LIMIT could pass a part that settles after 10 us
   LIMIT (89) was 10 us less one clock less the largest gap from PG rising to VOUT within 2%,
   both at 10 mA (0.926 us at ff_high_rc), while the test procedure and bench selftest count EN
   to PG at 0.5 mA, where PG rises earlier. At slow_cold PG rises 3.197 us after EN at 0.5 mA and
   VOUT settles to 2% at 10 mA after 4.628 us, a gap of 1.431 us. The count stays at 0.5 mA, so
   that the sink's step is the specified 0.5 to 10 mA step, and ``make limits`` now takes the
   gap from PG at 0.5 mA to 2% at 10 mA over the eight corners of crossings/crossings.toml and
   10 mismatch samples at the corner with the largest nominal gap. LIMIT is 80, set by slow_cold
   sample 5 (gap 1.821 us). In slow_cold sample 3 PG never rose although VOUT regulated, so the
   self-test fails that part (see the tester limits document).

LIMIT taken from the largest gap of nine samples
   Once PG read VOUT without the loop divider's lead, it rose later and the gap to 2% shrank at
   every corner but slow_cold, where VOUT reaches 96% and then creeps to 98% over about 2 us. The
   largest of a few samples says little about the spread, so ``make limits`` now runs 20 samples
   and takes the gap as the larger of the largest seen and the samples' mean plus a guard over
   their spread. Before the pull-down threshold moved (Amplifier and loop), the gap at slow_cold
   was 2.207 us nominal and 0.306 to 2.892 us over the 19 samples of 20 whose PG rose. A
   one-sided normal tolerance bound (mean plus 4.24 sigma, 99.865% of parts with 95% confidence)
   gave a gap of 5.650 us and LIMIT 42, and bench selftest at slow_cold then counted 43 and failed
   a nominal part. The guard is now 3 sigma, the statistic of the specification's accuracy row,
   which gave LIMIT 53 there. On the final circuit the gap at slow_cold is 2.493 us nominal and
   0.264 to 2.840 us over 19 samples, the guard 4.273 us, and LIMIT 56. The latest PG over those
   samples comes 4.384 us after EN, a count of about 44.

Tap fault caught for the wrong reason
   The planted fault tests/faults/fb_tap_one_unit_low.patch moved the fb tap in the schematic
   alone, so model_agreement failed only because the model's block bench and the drawn core
   differed, which is LVS's check. The fault now moves the tap in the layout too and names row
   vout_sel10. On a copy patched and built by ``make all``, ``signoff sim signoff/flashstart.toml
   dc --corner tt,slow_cold,fast_hot --samples 0 -j 2`` gave VOUT with SEL = 10 of 1.2254 V at tt
   and slow_cold and 1.2252 V at fast_hot (at most 1.224), ``signoff run signoff/ldo_core.toml``
   passed DRC and LVS, and model_agreement held at tt (0.005 mV) with the model's divider ratio
   at 0.4896. The line regulation row missed there (0.31 mV/V at 10 mA), because the pass stage
   is tabulated at VOUT 1.2 V and the loop sat 25 mV higher.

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
