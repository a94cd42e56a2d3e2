Design review
=============

The plan of flashstart-ldo was reviewed before any design work, against the requirements and the
plan alone. Each finding below names the case that failed on paper, the change made to the plan,
and the bench row that now covers it. The result column gives the figures of the sign-off run named
in the README's results table, with ldo_core from its extracted layout and the other blocks from
their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 24 20 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - Load-step undershoot over 150 mV at fast_hot: static VGS shift of about 200 mV plus a 35 mV
       gate dip from the pass device's overlap charge.
     - high
     - Dead-zone boost in ldo_ea (up to about 300 uA into the gate while fb is more than about 16 mV
       low, none in regulation); pass array kept near 6 mm.
     - Row undershoot at every corner (bench load_step).
     - Met since R21: 109.9 mV at tt, 81.7 at slow_cold and 132.5 at fast_hot on the extracted core
       (limit 150).
   * - R2
     - The sink's spread made the undershoot row test a different step at each corner.
     - medium
     - Sink of at least 9.5 mA and at most 13 mA, with a 60 to 100 ns edge, at every corner.
     - Rows sink_current_min, sink_current_max and sink_edge (bench sink).
     - Met: 9.93 to 12.46 mA over the three corners (limits 9.5 and 13), 9.54 mA slow and hot and 12.91
       mA fast and cold; edge 65.0 to 75.3 ns (limits 60 and 80).
   * - R3
     - Phase margin of 52 to 58 degrees at fast_hot and 0.5 mA against a 62 degree budget.
     - medium
     - Weak-inversion bias so that Gm goes as 1/R, Cp of 25 pF, 120 kohm divider with a
       feed-forward capacitor, CGS counted in the pole budget.
     - Row phase_margin at every corner (bench loop); project row phase_margin_mismatch, 20
       mismatch samples at every corner; row phase_margin_gm_sweep (R14).
     - Met: 76.1, 79.6 and 72.2 degrees at tt, slow_cold and fast_hot on the extracted core (limit 55),
       at least 70.9 degrees in all 120 mismatch samples and 71.3 with the Gm moved by 20%.
   * - R4
     - Slew, ground-current and VAUX budgets could not all hold at slow_cold and fast_hot.
     - medium
     - Amplifier quiescent current of about 40 uA at tt, large-signal current from the boost, VAUX
       budgeted at fast_hot.
     - Rows ground_current (bench iq, tt) and vaux_current (bench iq, every corner).
     - Met: ground current 111.7 uA at tt (limit 120); VAUX current 48.6, 34.2 and 74.5 uA at tt,
       slow_cold and fast_hot (limit 80).
   * - R5
     - Start-up budget used a 1.9 V gate target and the typical slew, so it missed 4 us at
       slow_cold.
     - low
     - The boost slews Cp at start-up; the budget is set at slow_cold.
     - Rows enable_to_regulation and enable_to_regulation_4us; bench startup also prints the gate
       slew, the overshoot and t_pg.
     - Met: EN to regulation 4.45, 6.41 and 2.96 us at tt, slow_cold and fast_hot (limit 10); the 4 us
       stretch row misses at tt and slow_cold. Overshoot below 0.3 mV; EN to PG 4.23, 4.33 and
       2.84 us.
   * - R6
     - Changing the test mux select disturbed the loop: ATEST's 10 pF shared charge with Cp, and a
       10 Mohm pin load shifted VOUT.
     - high
     - 1 Mohm isolating resistor in each mux path, ATEST read with at least 1 Gohm.
     - Rows atest_vout and atest_pg (bench atest, SEL stepped with ATEST precharged to 0 V and to
       VAUX, at 0.5 and 10 mA); row vout_sel10 (bench dc).
     - Met: VOUT excursion 6.4, 7.2 and 5.3 mV at tt, slow_cold and fast_hot (limit 24), PG held in
       every case; VOUT with SEL = 10 at 1.200 V at every corner.
   * - R7
     - With VAUX up and VIN absent the level shifter's state was undefined, so VOUT could follow
       VIN up with EN low or overshoot with EN high.
     - high
     - Enable and level shifter resolve to off while either rail is absent; run_lv from the VIN
       side holds the gate low whenever the VAUX side is not running.
     - Rows sequencing_off and sequencing_on (bench sequencing at every corner, either
       rail first, 1 and 100 us ramps, EN low and high); row shutdown_current.
     - Met: VOUT peak with EN low 5.8, 4.8 and 7.0 mV (limit 100 mV), with EN high 1.206, 1.202 and
       1.204 V (limit 1.26) at tt, slow_cold and fast_hot; shutdown current 0.098, 0.040 and
       0.246 uA (limit 1).
   * - R8
     - A falling power-good trip at 92% fell on every in-spec load step.
     - medium
     - Rising trip at 96% and falling trip at 84%, each a divider tap selected by the comparator's
       output; the sequencer keeps a sticky pg_drop flag.
     - Rows pg_rise_trip, pg_fall_trip and pg_delay (bench pgood), pg_through_step (bench
       load_step). Row sequencer_bench (bench sequencer): a 30 ns PG dip in each of the 32
       cycles of the sink window, dips of 1, 3, 5 and 99 ns, a 450 ns drop, and two dips after
       the window that must not count.
     - Met: rising trip 96.12, 96.26 and 96.02%, falling trip 84.00, 83.87 and 84.18%, tap to PG 0.135,
       0.185 and 0.102 us, PG held through the step at every corner. Bench sequencer: no failure
       in 129 checks and the reset test. It found that a dip in the last two cycles of the
       window was lost, and the sequencer now waits two cycles before it decides (design notes,
       Sequencer).
   * - R9
     - The sequencer could pass before regulation, wrap its count, or ignore the gap between PG
       and settling.
     - medium
     - PG held low until bias_ok; start taken only while idle and with pg low; saturating
       subtraction; LIMIT derived from the largest gap that the startup bench shows.
     - Rows selftest_pass and selftest_count (bench selftest); bench startup prints
       pg_to_settle_us. Row sequencer_bench (bench sequencer): start with PG already high and
       while busy, reset while waiting and while sinking, PG that never comes, count within
       one cycle and pass exactly when count <= LIMIT over 31 delays on both sides of LIMIT,
       and the reset test with and without an edge at time 0. ``make limits`` derives LIMIT
       from bench startup at the three corners and five crossings (doc/tester_limits.rst).
     - Met: PASS latched at every corner; count within 0.55, 0.31 and 0.48 cycles at tt, slow_cold and
       fast_hot (limit 1). Bench sequencer: no failure. LIMIT is 56 cycles (see R24).

Review of the first cut
-----------------------

The first cut, with every block as transistors and met at the three corners on the schematic, was
then read block by block and run at the crossings that the specification's ranges allow. Its
findings are R10 to R20.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 24 20 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R10
     - PSRR at 100 kHz of 24.9 dB slow and hot at low supply (ss, 85 C, VIN 1.45 V, VAUX 3.0 V),
       with the pass array at the edge of saturation.
     - high
     - A 3.6 pF capacitor from VIN into the load mirror's diode cancels the ripple that the pass
       array's Cgd injects into the gate, at no quiescent current.
     - Rows psrr_100k, psrr_100k_slow_hot (slow_cold at 85 C) and psrr_100k_fast_low_supply
       (fast_hot at VIN 1.45 V, VAUX 3.0 V); bench psrr at the five crossings.
     - Met: 43.5, 36.4 and 46.7 dB at tt, slow_cold and fast_hot on the extracted core, 32.6 dB slow
       and hot and 31.7 dB fast and hot at low supply (limit 26). The 1 MHz stretch row misses
       (17.6 dB at slow_cold).
   * - R11
     - Undershoot of 142.5 mV at tt and 147.6 mV fast and hot at low supply, no margin for
       extraction, up to 150.5 mV over mismatch.
     - high
     - Clamps that rest the boost detector's nodes just under conduction; the detector's nodes
       kept to one short channel in the layout. Not enough: see the open rows.
     - Rows undershoot, undershoot_fast_low_supply and undershoot_mismatch (20 samples at tt) on
       the extracted core; bench load_step at the five crossings.
     - Met since R21: 109.9, 81.7 and 132.5 mV at tt, slow_cold and fast_hot, 131.0 mV fast and hot at
       low supply, at most 116.6 mV over 20 samples at tt, on the extracted core. The margin
       left at fast_hot is 17.5 mV.
   * - R12
     - The test sink left its window at the crossings (9.39 to 13.15 mA, 45.5 to 112.7 ns), and
       then drew 0.5 to 0.9 mA before its ramp.
     - medium
     - Degeneration of short res_high_po segments, a gate-oxide ramp capacitor, a faster
       amplifier, the gate held below threshold and the amplifier's output off until the ramp.
     - Rows sink_current_min, sink_current_max, sink_edge, sink_precurrent and their hot and cold
       rows; bench sink at the five crossings.
     - Met: the current, edge, fall and pre-ramp rows at the three corners and the two crossing rows
       (9.54 to 12.91 mA, rise 65.0 to 75.3 ns, fall 68.9 to 89.4 ns, at most 12.9 uA before the
       ramp); the five crossings are in doc/crossings.rst.
   * - R13
     - No operating point converged without ngspice's transient fallback.
     - medium
     - The bias kick now fades with the bias current and run_lv follows en_hv; PG starts from a
       .nodeset. With the boost detector of R21 the schematic core converges by gmin stepping
       (bench dc at tt); the extracted core still does not.
     - Rows loop_state_* and psrr_state_* hold the state the AC benches linearise about.
     - Open: seven benches still take the transient operating point (signoff/pending
       operating-point); the state rows are met at every corner (VOUT 1.200 V, PG and bias_ok
       high).
   * - R14
     - The Gm sweep of R3 was not built.
     - medium
     - Bench loop scales the amplifier's bias line by gm_scale through a current-controlled source.
     - Row phase_margin_gm_sweep (bias 20% low and high, 0.5 and 10 mA, every corner).
     - Met: at least 75.7, 79.3 and 71.3 degrees at tt, slow_cold and fast_hot (limit 55).
   * - R15
     - A test skipped when ngspice was missing.
     - low
     - The skip is gone; the test fails without ngspice.
     - pytest.
     - Done.
   * - R16
     - A generated schematic did not say so.
     - low
     - Each typed-out schematic carries a line naming its generator; the README says which.
     - Reading xschem/ldo_pgood.sch and xschem/ldo_pass.sch.
     - Done.
   * - R17
     - The README called Cp the only compensation.
     - low
     - The README describes Cp's pole and the feed-forward capacitor's zero.
     - Reading the README.
     - Done.
   * - R18
     - Power-good glitched and its trips spread under mismatch; the bench fed it an ideal bias.
     - medium
     - A comparator of three current mirrors with a 160 um2 input pair, a Schmitt trigger ahead of
       the tap switches, and bench pgood fed by ldo_bias.
     - Rows pg_rise_trip_mismatch, pg_fall_trip_mismatch (3 sigma) and pg_edges over 20 samples
       at tt; the nominal pg rows at every corner and crossing.
     - Met: rising trip 95.57 to 96.83% and falling trip mean and 3 sigma 83.10 to 84.84% over 20
       samples, exactly two edges in every sample, PG at most 107 nV after EN with VOUT below
       the trip.
   * - R19
     - VOUT overshot 149.5 mV at tt and 170.7 mV at fast_hot when the sink let go.
     - medium
     - A VOUT discharge path driven by the pull-down boost, and the sink's release ramped over 60
       to 100 ns.
     - Rows release_overshoot and sink_fall_edge with its hot and cold rows.
     - Met: release overshoot 109.6, 79.9 and 133.7 mV at tt, slow_cold and fast_hot (limit 150); fall
       68.9 to 89.4 ns.
   * - R20
     - The sink's amplifier and the fb follower had no stability row.
     - medium
     - Benches sink_loop and follower_loop inject at each amplifier's input on the whole macro with
       its board loads and take the loop gain from the closed-loop ratio.
     - Rows sink_amp_phase_margin and follower_phase_margin, at least 45 degrees, every corner.
     - Met: sink amplifier 88.0, 86.1 and 89.8 degrees, follower 92.7, 92.5 and 93.0 degrees at tt,
       slow_cold and fast_hot (limit 45).
   * - R21
     - The boost acted 20 to 28 ns after fb left its dead zone, so the extracted core undershot
       167.7 mV at tt and 198.6 mV at fast_hot; its detector charged about 110 fF across 0.27 V
       with at most 3.5 uA of excess current.
     - high
     - The boost pair runs into diodes, and its vref side is mirrored six times through a cascode
       into the detector node, where a threshold current from a low-threshold 1.8 V mirror on VIN
       takes the rest current. The node is charged by six times the pair's signal and the
       threshold costs no VAUX current. The dead zone is set for mismatch at -40 C. The detector's
       nodes are labelled and kept on one short channel in the layout (27, 45, 24 and 19 fF).
     - Rows undershoot, undershoot_fast_low_supply and undershoot_mismatch on the extracted core;
       rows boost_idle_up and boost_idle_down (bench boost_idle, 20 samples, every corner, both
       loads); phase_margin_mismatch.
     - Met: undershoot 109.9 mV at tt, 81.7 at slow_cold and 132.5 at fast_hot, 131.0 fast and hot at
       low supply, at most 116.6 over 20 samples at tt (limit 150); the aim of 120 mV is missed
       at fast_hot (see the design notes); boost currents in regulation at most 0.04 nA up and
       17.9 nA down over 20 samples at every corner and both loads (limit 100); phase margin
       over mismatch at least 70.9 degrees. EN to 2% slowed to 6.41 us at slow_cold (limit 10).
   * - R22
     - The test sink's current rose as an RC charge, 4.5 times steeper at its start than the
       specified 0.5 to 10 mA in 100 ns, and its 64 ns edge met the old 60 to 100 ns row.
     - high
     - A linear ramp: a slew-limited follower on gate-oxide capacitance, its tail set by an
       n-diffusion reference with a PTAT offset; edge rows tightened to 80 ns and a slope row
       added.
     - Rows sink_edge and sink_slope_ratio (at most 1.3 times the 10 to 90% mean) at every corner
       and their hot and cold rows; sink_current_min and sink_current_max.
     - Met: edge 66.4 to 74.6 ns at the three corners (limits 60 and 80), slope ratio 1.17 to 1.23 (limit 1.3), current 9.93 to 12.46 mA. A case outside the rows, fast and cold with high passives, gives a ratio of 1.36 (signoff/pending).
   * - R23
     - The model's line regulation was about 100 times too small (0.010 against 1.52 mV/V at
       fast_hot, 10 mA).
     - medium
     - The pass stage is simulated at both ends of VIN, the clamp's leak looked up by VIN and load,
       on bench dc's own deck so that each mismatch sample draws the same devices.
     - Row model_line_regulation (model against bench dc, at most 0.1 mV/V, every corner, both
       loads).
     - Met: the model's line regulation within 0.001, 0.058 and 0.028 mV/V of bench dc at tt, slow_cold
       and fast_hot (limit 0.1).
   * - R24
     - LIMIT covered the PG-to-2% gap at 10 mA, but the test counts EN to PG at 0.5 mA, so a part
       settling after 10 us could pass.
     - high
     - LIMIT is 10 us less one clock less the gap from PG at 0.5 mA to 2% at 10 mA: the largest
       over the corners and crossings, or its mean plus 3 sigma over 20 mismatch samples at the
       worst corner if higher.
     - ``make limits`` (doc/tester_limits.rst names the worst case); rows selftest_pass and
       selftest_count at the test's load.
     - LIMIT = 56, from a gap of 4.273 us, the mean plus 3 sigma over 19 samples at slow_cold whose PG
       rose (doc/tester_limits.rst, make limits on the final circuit); selftest met at every
       corner, count at most 42 and within 0.55 cycles.
   * - R25
     - The planted fb tap fault changed only the schematic, so model agreement failed for a
       reason that is LVS's; and the model row could not see a wrong offset term.
     - medium
     - The tap slip is made in the schematic, its generator and the layout, and its fault names
       vout_sel10; a model row over mismatch samples.
     - The [[fault]] on vout_sel10; row model_agreement_mismatch (20 samples at tt, both loads).
     - Met: the fault fails vout_sel10; model agreement within 0.009 mV over 20 samples at tt (limit
       3).
   * - R26
     - PG rose at 83 to 90% of 1.2 V in start-up: its taps shared the feed-forward capacitor's lead.
     - high
     - Own capacitor-free divider, taps at 95.56 and 84.31%.
     - Rows pg_rise_in_startup, pg_ramp_held_low.
     - Met: 96.42 to 97.15% at three corners.
   * - R27
     - Documents called undershoot unmet, read amplifier offset through the fb buffer, tied the
       enable pull-down to fb, and omitted the bias_ok miss.
     - low
     - Statements corrected.
     - Reading of datasheet and README.
     - Done.
