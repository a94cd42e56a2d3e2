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
sees a load step. A dead-zone boost in the amplifier adds up to about 300 uA into the gate while fb
lies more than about 16 mV below vref, and a matching pull-down acts while fb lies well above it,
so Cp slews fast at start-up and after a load step while the small-signal Gm stays modest. The
boost detector's nodes are clamped just under conduction, so the boost starts within a few ns of
leaving the dead zone. While fb lies well above vref, the pull-down also discharges VOUT by up to
a few mA, since the follower can only source. A 3.6 pF capacitor from VIN into the load mirror's
diode cancels the VIN ripple that the pass array's Cgd injects into the gate. A diode from the
gate to VIN keeps the gate within about 1 V of VIN in dropout, so VOUT leaves dropout without
overshoot when VIN rises after VAUX. A power-good comparator, a test block with a switched sink
and an analog mux, and a small SystemVerilog sequencer let a tester measure the
enable-to-regulation time in clock cycles.

The regulation loop (ldo_core: amplifier, pass array, divider, Cp and the feed-forward capacitor)
is drawn, and its extracted netlist is what the sign-off simulates. The other blocks are
simulated from their schematics.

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
          |                                                    |   fb, pg_rise, pg_fall, 3.2 pF feed-forward
        +---------------+  pg_rise / pg_fall against vref      |              |
        |   ldo_pgood   |<--------------------------------------              |
        +---------------+--> PG (VIN level, 96% rising, 84% falling)          |
        +---------------+  sink 9.5-13 mA, 60-100 ns edge <-------------------+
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

With EN low, or with either rail absent, every current path from VAUX is off, the gate is held at
VSS from the VIN side and PG is low. The select inputs reach the gate and fb through a 1 Mohm or
larger resistor, so changing SEL while the regulator runs keeps VOUT within its window. The test
sink draws 9.5 to 13 mA from VOUT with a 60 to 100 ns edge, which is the load step of the
undershoot row.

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
`signoff/ldo_core.toml`. `signoff/pending` lists what is open, among them the undershoot rows,
which the extracted core misses.

<!-- RESULTS_TABLE begin: written by scripts/results_table.py, do not edit -->

Figures of a full `signoff run signoff/flashstart.toml` (signoff 1.6c) on the sources of the commit that carries this table, schematic netlists, fixed seeds; CI reruns the same command; last line `SIGNOFF OPEN`.

| row | limit | tt | slow_cold | fast_hot | view | status |
|---|---|---|---|---|---|---|
| vout_accuracy | ≥ 1.176 and ≤ 1.224 V | 1.184 to 1.213 | 1.184 to 1.214 | 1.183 to 1.213 | schematic | met |
| phase_margin | ≥ 55 deg | 90.88 | 93.93 | 86.78 | schematic | met |
| psrr_100k | ≥ 26 dB | 30.27 | 26.66 | 32.63 | schematic | met |
| enable_to_regulation | ≤ 10 us | 2.178 | 2.997 | 1.542 | schematic | met |
| undershoot | ≤ 150 mV | 142.5 | 126.7 | 140.4 | schematic | met |
| ground_current | ≤ 120 uA | 54.02 | not run | not run | schematic | met |
| shutdown_current | ≤ 1 uA | 0.0935 | 0.03867 | 0.228 | schematic | met |
| enable_to_regulation_tt | ≤ 10 us | 2.178 | not run | not run | schematic | met |
| bias_startup | ≤ 2 us | 0.3898 | 0.5384 | 0.2756 | schematic | met |
| selftest_pass | ≥ 1 | 1 | 1 | 1 | schematic | met |
| selftest_count | ≤ 1 cycles | 0.179 | 0.2105 | 0.1407 | schematic | met |
| model_agreement | ≤ 3 mV | not run | not run | not run | none | not built, on signoff/pending: the DC output-error model and its command bench are not built yet |
| sequencer_bench | ≤ 0 | not run | not run | not run | none | not built, on signoff/pending: the sequencer's self-checking Icarus bench and reset test are not built yet |
| sequencer_setup_slack | ≥ 0 ns | not run | not run | not run | none | not built, on signoff/pending: the sequencer's OpenROAD flow script is not built yet |
| sequencer_hold_slack | ≥ 0 ns | not run | not run | not run | none | not built, on signoff/pending: the sequencer's OpenROAD flow script is not built yet |
| sequencer_route | ≤ 0 | not run | not run | not run | none | not built, on signoff/pending: the sequencer's OpenROAD flow script is not built yet |
| enable_to_regulation_4us | ≤ 4 us | 2.178 | 2.997 | 1.542 | schematic | stretch, met |
| psrr_1m | ≥ 20 dB | 19.95 | 18.03 | 20.11 | schematic | stretch, missed |
| sink_current_min | ≥ 9.5 mA | 11 | 9.75 | 12.69 | schematic | met |
| sink_current_max | ≤ 13 mA | 11 | 9.753 | 12.7 | schematic | met |
| sink_edge | ≥ 60 and ≤ 100 ns | 80.36 | 84.02 | 68.28 | schematic | met |
| phase_margin_mismatch | ≥ 55 deg | 90.46 | 93.38 | 86.24 | schematic | met |
| vaux_current | ≤ 80 uA | 44.02 | 30.94 | 67.65 | schematic | met |
| startup_overshoot | ≤ 24 mV | 6.338e-06 | 2.478e-07 | 9.732e-05 | schematic | met |
| power_good_time | ≤ 10 us | 1.776 | 2.531 | 1.157 | schematic | met |
| pg_through_step | ≥ 1 | 1 | 1 | 1 | schematic | met |
| pg_rise_trip | ≥ 94.5 and ≤ 97.5 % | 96.11 | 96.11 | 96.12 | schematic | met |
| pg_fall_trip | ≥ 82 and ≤ 86 % | 84.03 | 84.06 | 84.02 | schematic | met |
| pg_delay | ≤ 0.5 us | 0.0319 | 0.04643 | 0.02775 | schematic | met |
| atest_vout | ≤ 24 mV | 6.289 | 7.039 | 5.161 | schematic | met |
| atest_pg | ≥ 1 | 1 | 1 | 1 | schematic | met |
| vout_sel10 | ≥ 1.176 and ≤ 1.224 V | 1.2 | 1.2 | 1.2 | schematic | met |
| sequencing_off | ≤ 0.1 V | 0.001631 | 0.001707 | 0.001915 | schematic | met |
| sequencing_on | ≤ 1.26 V | 1.208 | 1.203 | 1.204 | schematic | met |

Notes of the same run:

- ldo_bias, ldo_pgood, ldo_test, ldo_ea, ldo_pass: simulated from the SPICE netlist, with no layout extracted
- ground_current: the specification sets ground current at the typical corner only
- enable_to_regulation_tt: the main function on transistors at the typical corner alone, held from the first whole circuit on
- ldo_bias: simulated from the SPICE netlist, with no layout extracted
- sequencer_bench: an RTL simulation does not depend on the analog corner
- sequencer_setup_slack: the flow script times its own slow and fast Liberty corners
- sequencer_hold_slack: the flow script times its own slow and fast Liberty corners
- sequencer_route: the flow script runs the stock flow once
- ldo_test: simulated from the SPICE netlist, with no layout extracted
- ldo_pass, ldo_pgood: simulated from the SPICE netlist, with no layout extracted
- bench dc: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
- bench loop: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
- bench psrr: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
- bench load_step: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
- bench atest: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled

<!-- RESULTS_TABLE end -->

## Curves

Start-up and the sink's load step and release at the typical corner, 10 mA into 500 pF, with the
drawn core as extracted and the other blocks from their schematics. `make plots` made both from
its own `signoff sim signoff/flashstart.toml startup --corner tt` and `... load_step --corner tt`
runs on the sources of this commit (`scripts/plot_figures.py` draws them).

![Start-up at tt: EN, gate, VOUT and PG](doc/img/startup_tt.png)

![Load step at tt: VOUT, SINK_EN and PG](doc/img/load_step_tt.png)

## Layout

ldo_core is drawn by `layout/ldo_core.tcl` in Magic from the kit's device generators, placed and
wired by hand coordinates. The amplifier (west) is in rows of devices with routing channels
between them and a met4 spine on its east side. Its input pair is a common centroid of eight
two-finger units per side with a dummy at each end, and the boost pair and the mirrors are
interdigitated. The boost detector's nodes keep to one short channel, since their capacitance
sets the boost's delay. The pass stage (east) holds the pass array in ten rows of 60 fingers in
its deep n-well, with the p-well on VOUT and an n-well ring on VIN. Cp is placed over the array
and north of it, the divider is 96 equal units in two rows with dummies at both ends, and the
gate clamp and hold sit south of it. `make layout` writes the GDS and a flat extraction with
parallel fingers merged under `build/layout/`. `make plots` draws the picture below.

![ldo_core layout: amplifier west, pass stage east](doc/img/ldo_core_layout.png)

## Building and testing

The project needs the SKY130 kit in `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice 45 with
the d_cosim code model, Icarus Verilog, Magic (the core's layout and its extraction), Python 3
with numpy, scipy and pytest (matplotlib and the klayout module for the plots), and the sign-off
command `signoff`. `signoff` judges every figure against the
specification's limits; only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make main` | netlists the schematics, compiles the sequencer, runs start-up and the self-test of the whole circuit at typical and prints their figures |
| `make test` | runs the measurement tests (pytest), then `signoff run` on every configuration in `signoff/` |
| `make plots` | reruns start-up and the load step at typical and redraws `doc/img/` |
| `make layout` | draws ldo_core with Magic into `build/layout/` (part of `make all`) |
| `make crossings` | runs each block's shortest bench at the crossing corners and writes `doc/crossings.rst` (outside CI) |
| `python3 scripts/results_table.py --run TEXT` | rewrites the results table above from the last `signoff run signoff/flashstart.toml` in `build/signoff/flashstart`, naming the run as TEXT |

CI runs `.ci/run`, which installs the Python packages, prints `signoff/pending` and calls
`make test`. In a clean clone with an empty HOME on 8 cores it took 367 s (369 s in a clone with nothing beside it), of which the full sign-off
run is almost all.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf schematics, one block a file; `xschem/gen/` holds the scripts that type out the regular ones (`ldo_pgood.sch` comes from `python3 xschem/gen/ldo_pgood.py xschem/ldo_pgood.sch` and `ldo_pass.sch` from `python3 xschem/gen/ldo_pass.py`; each carries a text line naming its generator and is changed only through the script) |
| `layout/` | the Magic script of the drawn core (`ldo_core.tcl`, which sources `ldo_pass.tcl` and `ldo_ea.tcl`) and the check configurations of the two cells |
| `crossings/` | the configuration of the crossing corners, outside `signoff/` so that CI does not run it whole |
| `spice/` | ldo_core and the top level, hand-written; `make` assembles the drawn core's schematic from `spice/ldo_core.spice` and the two leaf netlists |
| `rtl/` | the sequencer |
| `benches/` | ngspice decks, one per figure group |
| `flashstart/` | measurement code used by the benches' post-processing |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
| `scripts/` | the results table, the plots and the crossings run |
| `tests/` | tests of the measurement code and of the results table; `tests/cases/` holds the project's own test decks and `tests/faults/` the planted faults, each a patch whose first lines say it is a deliberate test bug |
