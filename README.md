# flashstart-ldo

flashstart-ldo is a 1.2 V low-dropout regulator hard macro on SKY130 for a duty-cycled digital
domain that wakes often. Its main figure is the time from EN to regulation, which must stay under
10 us at 10 mA into a 500 pF cap_mim_m3_1 decoupling capacitor. VIN runs from 1.45 to 1.95 V and
the auxiliary rail VAUX from 3.0 to 3.6 V, over -40 to 85 C. The bench supplies the 0.6 V
reference and a 10 MHz tester clock.

The pass device is an NMOS source follower (nfet_g5v0d10v5 in an isolated p-well, body tied to
VOUT). A PMOS-input folded-cascode error amplifier on VAUX drives its gate above VIN. A capacitor
Cp of 25 pF from gate to ground sets the dominant pole, and a 3.2 pF feed-forward capacitor
across the upper divider adds a zero near crossover, so fb leads VOUT. Both shape the loop: Cp
for the phase margin, the feed-forward capacitor for the phase margin and for how early the boost
sees a load step. A dead-zone boost in the amplifier adds up to about 300 uA into the gate while fb lies
more than 20 to 38 mV below vref (less when cold), and a matching pull-down acts while fb lies
well above it and for a short time after EN rises, so Cp slews fast at start-up and after a load step while the small-signal Gm stays
modest. The boost's own input pair runs into diodes, and its vref side is mirrored six times
into the detector node ahead of the threshold, a current from a low-threshold 1.8 V mirror on
VIN. The threshold and the rest clamps cost no VAUX current, and the detector node is charged by
six times the pair's signal current. The boost reaches full current within a few mV of its
threshold. While fb lies well above vref, the pull-down also discharges VOUT by up to
a few mA, since the follower can only source. It also acts for a short time after EN rises,
whatever fb is, so an output that still holds charge at enable is discharged before it is
regulated. A 3.6 pF capacitor from VIN into the load mirror's
diode cancels the VIN ripple that the pass array's Cgd injects into the gate. A diode from the
gate to VIN keeps the gate within about 1 V of VIN in dropout, so VOUT leaves dropout without
overshoot when VIN rises after VAUX. A power-good comparator on a divider of its own without a
capacitor, so that it sees VOUT and not fb's lead, a test block with a switched sink
and an analog mux, and a small SystemVerilog sequencer let a tester measure the
enable-to-regulation time in clock cycles.

The regulation loop (ldo_core: amplifier, pass array, divider, Cp and the feed-forward capacitor)
is drawn, and its extracted netlist is what the sign-off simulates. The other blocks are
simulated from their schematics.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the user guide: pins, operating
conditions, the electrical characteristics of the last whole run, typical curves, the output
noise estimate and the production test procedure with its guard-banded limits. A Python model
of the DC output error (`flashstart/model.py`) takes its parameters from block simulations of
the amplifier and the pass stage at each corner, and bench model compares it with the whole
circuit. `make limits` derives the tester's VOUT windows and the sequencer's LIMIT from it and
from the start-up bench, and writes them to `doc/tester_limits.rst`, the datasheet and
`rtl/ldo_selftest_limits.sv`.

## Block diagram

```
 VAUX 3.0-3.6 V --+------------------+-------------------------+
                  |                  |                         |          VIN 1.45-1.95 V
 EN --> +---------------+      +-------------+                 |               |
        |   ldo_bias    |ib_ea |   ldo_ea    |  gate           |      pass nfet_g5v0d10v5
        | rail detect,  |----->| PMOS-in FC  |---+-------------|------| (isolated p-well,
        | level shift,  |      | + dead-zone |   |   Cp 25 pF  |      |  body = VOUT)
        | beta mult.    |      | boost up/dn |  ===  pull-down (run_lv) +------+------> VOUT
        +---------------+      +-------------+  VSS  clamp diode gate->VIN |   500 pF MIM,
          | en_hv bias_ok run_lv (+) vref (-) fb <-------------|-- divider 120 kohm  0.5-10 mA
          |                                                    |   fb, 3.2 pF feed-forward
        +---------------+  pg_rise / pg_fall against vref      |-- divider 385 kohm
        |   ldo_pgood   |<--------------------------------------   pg_rise, pg_fall, no capacitor
        +---------------+--> PG (VIN level, 96% rising, 84% falling)          |
        +---------------+  sink 9.5-13 mA, linear 60-80 ns <------------------+
        |   ldo_test    |  mux: gate / fb -> ATEST   (SINK_EN, SEL1:0)
        +---------------+
 ldo_selftest (SystemVerilog, 10 MHz clk): start -> en ... pg -> count, sink_en, pg_drop, pass, done
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VIN | supply | 1.45 to 1.95 V | pass device drain, power-good output stage, select decoding |
| VAUX | supply | 3.0 to 3.6 V | bias, amplifier, comparator, test block |
| VSS | ground | 0 V | |
| VOUT | output | 1.2 V | regulated output, 0.5 to 10 mA |
| VREF | input | 0.6 V | reference from the bench |
| EN | input | 0 / 1.8 V | enable |
| PG | output | 0 / VIN | power good: rises at 96% of 1.2 V, falls at 84% |
| SINK_EN | input | 0 / 1.8 V | switches the test sink onto VOUT |
| SEL0, SEL1 | input | 0 / 1.8 V | test mux select: 01 gate, 10 fb, 00 and 11 open |
| ATEST | analog | 0 to VAUX | test mux output, read with at least 1 Gohm |

With EN low, or with either rail absent, every current path from VAUX is off, the gate is held
at VSS from the VIN side and PG is low. The mux reaches the gate through a 4.4 Mohm resistor and
fb through a unity-gain buffer, so changing SEL while the regulator runs keeps VOUT within its
window. The buffer has an untrimmed offset of its own, which the fb reading on ATEST carries.
The test sink draws 9.5 to 13 mA from VOUT on a linear ramp with a 60 to 80 ns edge, which is
the load step of the undershoot row.

The sequencer ldo_selftest counts 100 ns clock cycles from its en output to the synchronised PG,
then switches the sink on, watches PG for 32 cycles and samples it. It sets pass when PG stayed
high, the count is at most LIMIT and no time-out occurred (count saturates at 255).

| sequencer port | direction | function |
|---|---|---|
| clk, rst_n | input | 10 MHz tester clock, active-low reset |
| start | input | begins a test, taken only while idle and with pg low |
| pg | input | PG of the macro |
| en, sink_en | output | EN and SINK_EN of the macro |
| done, pass | output | end of test and its verdict, held until reset |
| pg_drop | output | PG fell during the sink window |
| count[7:0] | output | EN to PG in clock cycles, within one |

## Results

Each row of the specification and of the design review, at each corner: the worst figure against
the row's limit (both ends for a two-sided row), the netlist it was simulated on, and its status.
Every bench that holds the whole circuit simulates ldo_core from its extracted layout and the
other blocks from their schematics; signoff then labels the figure "schematic", and the view
column names the extracted core. The drawn core alone passes DRC, LVS and its own row in
`signoff/ldo_core.toml`. `signoff/pending` lists what is open: the operating point, the crossings, the
bias detector under mismatch and the stretch rows.

<!-- RESULTS_TABLE begin: written by scripts/results_table.py, do not edit -->

Figures of a full `signoff run` of signoff/flashstart.toml and signoff/ldo_core.toml (signoff 1.6c) by .ci/run in a fresh clone with an empty HOME and nothing beside it, on the sources of commit 327fc17 (the commit that carries these tables changes only documentation), fixed seeds; last line `SIGNOFF PASS`.

| row | limit | tt | slow_cold | fast_hot | view | status |
|---|---|---|---|---|---|---|
| vout_accuracy | ≥ 1.176 and ≤ 1.224 V | 1.187 to 1.215 | 1.187 to 1.215 | 1.187 to 1.214 | extracted ldo_core, other blocks schematic | met |
| phase_margin | ≥ 55 deg | 76.09 | 79.57 | 72.17 | extracted ldo_core, other blocks schematic | met |
| psrr_100k | ≥ 26 dB | 43.52 | 36.43 | 46.69 | extracted ldo_core, other blocks schematic | met |
| enable_to_regulation | ≤ 10 us | 4.447 | 6.406 | 2.959 | extracted ldo_core, other blocks schematic | met |
| undershoot | ≤ 150 mV | 109.9 | 81.72 | 132.5 | extracted ldo_core, other blocks schematic | met |
| ground_current | ≤ 120 uA | 111.7 | not run | not run | extracted ldo_core, other blocks schematic | met |
| shutdown_current | ≤ 1 uA | 0.09777 | 0.03994 | 0.2462 | extracted ldo_core, other blocks schematic | met |
| enable_to_regulation_tt | ≤ 10 us | 4.447 | not run | not run | extracted ldo_core, other blocks schematic | met |
| bias_startup | ≤ 2 us | 0.5887 | 0.7611 | 0.4573 | schematic | met |
| selftest_pass | ≥ 1 | 1 | 1 | 1 | extracted ldo_core, other blocks schematic | met |
| selftest_count | ≤ 1 cycles | 0.5515 | 0.3068 | 0.4759 | extracted ldo_core, other blocks schematic | met |
| model_agreement | ≤ 3 mV | 0.005992 | 0.05133 | 0.001376 | model against the extracted core | met |
| sequencer_bench | ≤ 0 | 0 | not run | not run | RTL in Icarus | met |
| sequencer_setup_slack | ≥ 0 ns | 7.991 | not run | not run | routed sequencer, sky130hd | met |
| sequencer_hold_slack | ≥ 0 ns | 0.1511 | not run | not run | routed sequencer, sky130hd | met |
| sequencer_route | ≤ 0 | 0 | not run | not run | routed sequencer, sky130hd | met |
| enable_to_regulation_4us | ≤ 4 us | 4.447 | 6.406 | 2.959 | extracted ldo_core, other blocks schematic | stretch, missed |
| psrr_1m | ≥ 20 dB | 19.37 | 17.6 | 19.59 | extracted ldo_core, other blocks schematic | stretch, missed |
| sink_current_min | ≥ 9.5 mA | 11 | 9.926 | 12.45 | schematic | met |
| sink_current_max | ≤ 13 mA | 11.01 | 9.93 | 12.46 | schematic | met |
| sink_edge | ≥ 60 and ≤ 80 ns | 68.68 | 74.55 | 66.36 | schematic | met |
| sink_slope_ratio | ≤ 1.3 | 1.189 | 1.226 | 1.173 | schematic | met |
| sink_ramp_current_settled | ≤ 1 % | 0.1048 | 0.1128 | 0.0651 | schematic | met |
| sink_precurrent | ≤ 0.02 mA | 0.009518 | 0.006654 | 0.01289 | schematic | met |
| sink_fall_edge | ≥ 60 and ≤ 100 ns | 77.47 | 87.36 | 69.5 | schematic | met |
| sink_current_min_hot | ≥ 9.5 mA | not run | 9.537 | not run | schematic | met |
| sink_current_max_cold | ≤ 13 mA | not run | not run | 12.91 | schematic | met |
| sink_edge_hot | ≥ 60 and ≤ 80 ns | not run | 75.33 | not run | schematic | met |
| sink_edge_cold | ≥ 60 and ≤ 80 ns | not run | not run | 65.02 | schematic | met |
| sink_slope_ratio_hot | ≤ 1.3 | not run | 1.203 | not run | schematic | met |
| sink_slope_ratio_cold | ≤ 1.3 | not run | not run | 1.152 | schematic | met |
| sink_fall_edge_hot | ≥ 60 and ≤ 100 ns | not run | 89.38 | not run | schematic | met |
| sink_fall_edge_cold | ≥ 60 and ≤ 100 ns | not run | not run | 68.89 | schematic | met |
| sink_precurrent_cold | ≤ 0.02 mA | not run | not run | 0.01199 | schematic | met |
| sink_amp_phase_margin | ≥ 45 deg | 88.04 | 86.12 | 89.82 | extracted ldo_core, other blocks schematic | met |
| follower_phase_margin | ≥ 45 deg | 92.74 | 92.49 | 93.01 | extracted ldo_core, other blocks schematic | met |
| phase_margin_mismatch | ≥ 55 deg | 74.46 | 77.71 | 70.9 | extracted ldo_core, other blocks schematic | met |
| boost_idle_up | ≤ 100 nA | 6.481e-05 | 1.409e-09 | 0.03728 | schematic | met |
| boost_idle_down | ≤ 100 nA | 10.64 | 10.78 | 17.91 | schematic | met |
| vaux_current | ≤ 80 uA | 48.64 | 34.16 | 74.46 | extracted ldo_core, other blocks schematic | met |
| startup_overshoot | ≤ 24 mV | 0.1216 | 0.08118 | 0.2813 | extracted ldo_core, other blocks schematic | met |
| power_good_time | ≤ 10 us | 4.228 | 4.334 | 2.837 | extracted ldo_core, other blocks schematic | met |
| pg_through_step | ≥ 1 | 1 | 1 | 1 | extracted ldo_core, other blocks schematic | met |
| pg_rise_trip | ≥ 94.5 and ≤ 97.5 % | 96.12 | 96.26 | 96.02 | schematic | met |
| pg_fall_trip | ≥ 82 and ≤ 86 % | 84 | 83.87 | 84.18 | schematic | met |
| pg_delay | ≤ 0.5 us | 0.1349 | 0.1854 | 0.1017 | schematic | met |
| pg_startup_glitch | ≤ 0.1 V | 2.334e-08 | 1.065e-07 | 3.452e-08 | schematic | met |
| pg_ramp_held_low | ≤ 0.1 V | 4.719e-09 | 4.023e-09 | 8.52e-09 | schematic | met |
| pg_rise_in_startup | ≥ 94.5 and ≤ 97.5 % | 96.89 to 96.93 | 96.42 to 96.88 | 96.96 to 97.15 | extracted ldo_core, other blocks schematic | met |
| pg_rise_trip_mismatch | ≥ 94.5 and ≤ 97.5 % | 95.57 to 96.83 | not run | not run | schematic | met |
| pg_fall_trip_mismatch | ≥ 82 and ≤ 85.5 % | 83.1 to 84.84 | not run | not run | schematic | met |
| pg_startup_glitch_mismatch | ≤ 0.1 V | 2.353e-08 | not run | not run | schematic | met |
| pg_edges | ≥ 2 and ≤ 2 | 2 | not run | not run | schematic | met |
| atest_vout | ≤ 24 mV | 6.434 | 7.18 | 5.337 | extracted ldo_core, other blocks schematic | met |
| atest_pg | ≥ 1 | 1 | 1 | 1 | extracted ldo_core, other blocks schematic | met |
| vout_sel10 | ≥ 1.176 and ≤ 1.224 V | 1.2 | 1.2 | 1.2 | extracted ldo_core, other blocks schematic | met |
| sequencing_off | ≤ 0.1 V | 0.005757 | 0.004789 | 0.006997 | extracted ldo_core, other blocks schematic | met |
| sequencing_on | ≤ 1.26 V | 1.206 | 1.202 | 1.204 | extracted ldo_core, other blocks schematic | met |
| phase_margin_gm_sweep | ≥ 55 deg | 75.67 | 79.35 | 71.26 | extracted ldo_core, other blocks schematic | met |
| psrr_100k_slow_hot | ≥ 26 dB | not run | 32.61 | not run | extracted ldo_core, other blocks schematic | met |
| psrr_100k_fast_low_supply | ≥ 26 dB | not run | not run | 31.69 | extracted ldo_core, other blocks schematic | met |
| undershoot_fast_low_supply | ≤ 150 mV | not run | not run | 131 | extracted ldo_core, other blocks schematic | met |
| undershoot_mismatch | ≤ 150 mV | 116.6 | not run | not run | extracted ldo_core, other blocks schematic | met |
| release_overshoot | ≤ 150 mV | 109.6 | 79.92 | 133.7 | extracted ldo_core, other blocks schematic | met |
| loop_state_vout | ≥ 1.176 and ≤ 1.224 V | 1.2 | 1.2 | 1.2 | extracted ldo_core, other blocks schematic | met |
| loop_state_pg | ≥ 1 | 1 | 1 | 1 | extracted ldo_core, other blocks schematic | met |
| loop_state_bias_ok | ≥ 1 | 1 | 1 | 1 | extracted ldo_core, other blocks schematic | met |
| psrr_state_vout | ≥ 1.176 and ≤ 1.224 V | 1.2 | 1.2 | 1.2 | extracted ldo_core, other blocks schematic | met |
| psrr_state_pg | ≥ 1 | 1 | 1 | 1 | extracted ldo_core, other blocks schematic | met |
| psrr_state_bias_ok | ≥ 1 | 1 | 1 | 1 | extracted ldo_core, other blocks schematic | met |
| model_line_regulation | ≤ 0.1 mV/V | 0.001411 | 0.05841 | 0.02781 | model against the extracted core | met |
| model_agreement_mismatch | ≤ 3 mV | 0.009208 | not run | not run | model against the extracted core | met |

Notes of the same run:

- ldo_bias, ldo_pgood, ldo_test: simulated from the SPICE netlist, with no layout extracted
- ground_current: the specification sets ground current at the typical corner only
- enable_to_regulation_tt: the main function on transistors at the typical corner alone, held from the first whole circuit on
- ldo_bias: simulated from the SPICE netlist, with no layout extracted
- ldo_bias, ldo_ea, ldo_pass, ldo_pgood, ldo_test: simulated from the SPICE netlist, with no layout extracted
- sequencer_bench: an RTL simulation does not depend on the analog corner
- sequencer_setup_slack: the flow script times its own slow and fast Liberty corners
- sequencer_hold_slack: the flow script times its own slow and fast Liberty corners
- sequencer_route: the flow script runs the stock flow once
- ldo_test: simulated from the SPICE netlist, with no layout extracted
- sink_current_min_hot: the sink's resistor is highest at 85 C with high passives, which only slow_cold carries
- sink_current_max_cold: the sink's resistor is lowest at -40 C with low passives, which only fast_hot carries
- sink_edge_hot: the ramp current's resistor is highest at 85 C with high passives, which only slow_cold carries
- sink_edge_cold: the ramp current's resistor is lowest at -40 C with low passives, which only fast_hot carries
- sink_slope_ratio_hot: the ramp follower's rounding grows with temperature, and the ramp current is lowest at 85 C with high passives, which only slow_cold carries
- sink_slope_ratio_cold: the ramp current is highest at -40 C with low passives, which only fast_hot carries
- sink_fall_edge_hot: the ramp current's resistor is highest at 85 C with high passives, which only slow_cold carries
- sink_fall_edge_cold: the ramp current's resistor is lowest at -40 C with low passives, which only fast_hot carries
- sink_precurrent_cold: the preset replica draws most with fast transistors, and -40 C moves only the fast corner's temperature
- ldo_bias, ldo_ea, ldo_pass: simulated from the SPICE netlist, with no layout extracted
- ldo_pass, ldo_bias, ldo_pgood: simulated from the SPICE netlist, with no layout extracted
- pg_rise_trip_mismatch: mismatch at the typical corner; the nominal trips hold at every corner in pg_rise_trip
- pg_fall_trip_mismatch: mismatch at the typical corner; the nominal trips hold at every corner in pg_fall_trip
- pg_startup_glitch_mismatch: mismatch at the typical corner; the nominal case holds at every corner in pg_startup_glitch
- pg_edges: mismatch at the typical corner
- pg_edges is 2 in every sample
- psrr_100k_slow_hot: the slow and hot crossing moves only the slow corner's temperature
- psrr_100k_fast_low_supply: the fast and hot crossing at low supply moves only the fast corner's supplies
- undershoot_fast_low_supply: the fast and hot crossing at low supply moves only the fast corner's supplies
- undershoot_mismatch: mismatch is drawn about the typical corner
- model_agreement_mismatch: mismatch at the typical corner; the nominal model holds at every corner in model_agreement
- bench dc: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
- bench loop: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
- bench psrr: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
- bench load_step: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
- bench sink_loop: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
- bench follower_loop: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
- bench atest: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
- commands that simulate no corner: sequencer (an RTL simulation does not depend on the analog corner), sequencer_flow (the script routes the sequencer once and times it at its own slow and fast Liberty corners, which no analog corner moves)
- the project's own commands, whose figures are taken as printed: model, sequencer, sequencer_flow

<!-- RESULTS_TABLE end -->

## Curves

Typical curves at the tt corner into 500 pF, with the drawn core as extracted and the other
blocks from their schematics. `make plots` made them from its own
`signoff sim signoff/flashstart.toml BENCH --corner tt --samples 0` runs of startup, load_step,
psrr and loop, and `signoff sim noise/noise.toml noise --corner tt --samples 0`, on the sources
of commit e5c1ee8, the circuit of the results table (`scripts/plot_figures.py` draws them). Start-up and PSRR are at 10 mA, and the
loop gain and the noise at 0.5 and 10 mA.

![Start-up at tt: EN, gate, VOUT and PG](doc/img/startup_tt.png)

![Load step at tt: VOUT, SINK_EN and PG](doc/img/load_step_tt.png)

![PSRR from VIN at tt, 10 mA](doc/img/psrr_tt.png)

![Loop gain and phase at tt, 0.5 and 10 mA](doc/img/loop_tt.png)

The output noise is an estimate from ngspice's `.noise` analysis of the settled loop, since
ngspice has no periodic noise analysis and its devices are silent in transient. `make noise`
runs it at tt, slow_cold and fast_hot and writes the figures, the largest contributors and the
check of the poly resistors' noise into *Output noise* in `doc/`.

![Output noise density at tt, 0.5 and 10 mA](doc/img/noise_tt.png)

## Layout

ldo_core is drawn by `layout/ldo_core.tcl` in Magic from the kit's device generators, placed and
wired by hand coordinates. The amplifier (west) is in rows of devices with routing channels
between them and a met4 spine on its east side. Its input pair is a common centroid of four
two-finger units per side with a dummy at each end, and the boost pair and the mirrors are
interdigitated. The boost detector's nodes keep to one short channel, since their capacitance
sets the boost's delay, and the detector's 1.8 V mirror (M61 to M63) sits in its own n-wells on
VIN. The pass stage (east) holds the pass array in ten rows of 60 fingers in
its deep n-well, with the p-well on VOUT and an n-well ring on VIN. Cp is placed over the array
and north of it, the loop divider is 96 equal units in two rows with dummies at both ends, and
the gate clamp and hold sit south of it. The power-good divider, 86 equal units in two rows with
dummies, lies south of the rails, away from the feed-forward capacitor, and its VOUT feed crosses
the rails on met4. `make layout` writes the GDS and a flat extraction with
parallel fingers merged under `build/layout/`. `make plots` draws the picture below.

![ldo_core layout: amplifier west, pass stage east](doc/img/ldo_core_layout.png)

## Building and testing

The project needs the SKY130 kit in `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice 45 with
the d_cosim code model, Icarus Verilog, Magic (the core's layout and its extraction), Python 3
with numpy, scipy and pytest (matplotlib and the klayout module for the plots), and the sign-off
command `signoff`. The sequencer's flow needs OpenROAD-flow-scripts in `$FLOW_HOME` (default
`/opt/orfs/flow`) with OpenROAD, Yosys and KLayout (see Sequencer flow, Running the flow).
`signoff` judges every figure against the specification's limits; only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make main` | netlists the schematics, compiles the sequencer, runs start-up and the self-test of the whole circuit at typical and prints their figures |
| `make test` | runs the measurement tests (pytest), then `signoff run` on every configuration in `signoff/` |
| `make plots` | reruns start-up, the load step, PSRR, the loop gain and the noise at typical and redraws `doc/img/` |
| `make layout` | draws ldo_core with Magic into `build/layout/` (part of `make all`) |
| `make sequencer` | runs the sequencer's Icarus testbench and reset test into `build/sequencer/` and prints `failures = N` (bench sequencer of the sign-off) |
| `make flow` | runs the sequencer through the stock OpenROAD flow in `build/flow` and prints its slack and violations, as bench sequencer_flow does (about 100 s on two threads) |
| `make flow-png` | draws the routed sequencer into `doc/img/ldo_selftest_layout.png`, running the flow first if needed |
| `make crossings` | runs each block's shortest bench at the crossing corners and writes `doc/crossings.rst` (outside CI) |
| `make limits` | runs start-up and the model at the three corners and five crossings, start-up over 20 mismatch samples at the corner with the largest PG-to-2% gap and the model over 20 mismatch samples at tt, then writes `doc/tester_limits.rst`, the datasheet's limits and `rtl/ldo_selftest_limits.sv` (outside CI) |
| `make noise` | runs the `.noise` estimate and the poly resistor check at tt, slow_cold and fast_hot and writes *Output noise* in `doc/` (outside CI) |
| `python3 scripts/datasheet_tables.py --run TEXT` | rewrites the datasheet's electrical characteristics from the last `signoff run` of both configurations |
| `python3 scripts/results_table.py --run TEXT` | rewrites the results table above from the last `signoff run signoff/flashstart.toml` in `build/signoff/flashstart`, naming the run as TEXT |

CI runs `.ci/run`, which installs the Python packages, prints `signoff/pending` and calls `make
test`. In a fresh clone with an empty HOME and nothing beside it, on 8 cores with nothing else
running, `make test` took 1613 s (about 27 minutes) on commit 327fc17, within the 30 minutes that
CI aims at. Bench dc is the longest part: its row vout_accuracy runs 480 mismatch and supply
cases, and each takes ngspice's transient operating point on the extracted core.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf schematics, one block a file; `xschem/gen/` holds the scripts that type out the regular ones (`ldo_pgood.sch` comes from `python3 xschem/gen/ldo_pgood.py xschem/ldo_pgood.sch` and `ldo_pass.sch` from `python3 xschem/gen/ldo_pass.py`; each carries a text line naming its generator and is changed only through the script) |
| `layout/` | the Magic script of the drawn core (`ldo_core.tcl`, which sources `ldo_pass.tcl` and `ldo_ea.tcl`), the extraction script, and a check configuration for each cell alone (`ldo_pass.check.toml`, `ldo_ea.check.toml`), for DRC and LVS of that cell's GDS after its script is run by itself in `build/layout/` |
| `crossings/` | the configuration of the crossing corners, outside `signoff/` so that CI does not run it whole |
| `noise/` | the configuration of the noise benches, which includes `signoff/flashstart.toml`, outside `signoff/` so that CI does not run it |
| `spice/` | ldo_core and the top level, hand-written; `make` assembles the drawn core's schematic from `spice/ldo_core.spice` and the two leaf netlists |
| `rtl/` | the sequencer |
| `flow/` | the sequencer's design configuration for OpenROAD-flow-scripts, its SDC and its timing script |
| `benches/` | ngspice decks, one per figure group; `benches/sequencer/` holds the sequencer's Icarus testbench, its reset test and a behavioural model of the macro's EN-to-PG response |
| `flashstart/` | measurement code used by the benches' post-processing, the DC model and its bench, the tester limits, and the parser of the flow's reports |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, tester limits, design review, design notes, the crossings and noise reports, and plots |
| `scripts/` | the results and datasheet tables, the plots, the crossings run, the noise report, the sequencer bench and the sequencer's flow |
| `tests/` | tests of the measurement code, the model, the tables, the noise code, the sequencer bench's log parser and the flow's report parser; `tests/cases/` holds the project's own test decks and `tests/faults/` the planted faults, each a patch whose first lines say it is a deliberate test bug |
