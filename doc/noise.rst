Output noise
============

This file is written by ``make noise`` (scripts/noise_report.py) and is not edited by hand.
You can rerun the target to refresh it.

The output noise of flashstart-ldo is an estimate from ngspice's small-signal ``.noise``
analysis, linearised about the settled loop with EN high, the test sink off and the mux open.
ngspice has no periodic noise analysis and its devices are silent in transient, so nothing
here comes from a transient run. ldo_core is simulated from its extracted layout and the
other blocks from their schematics, as in sign-off.

The testbench is benches/noise.sp, run through noise/noise.toml, which includes
signoff/flashstart.toml and adds the noise benches and their rows. VIN carries the input
source of the analysis and VOUT is the output, with 500 pF of cap_mim_m3_1 and a constant
load of 0.5 or 10 mA. The 100 ohm source resistor of the reference is made silent, so the
figures are the macro's own noise with an ideal 0.6 V reference. The sweep runs from 10 Hz
to 1 MHz at 20 points a decade, and the rms figure is integrated over that band. The sparse
solver is forced because KLU gives wrong ``.noise`` results.

Gmin and source stepping fail on the boost detector's clamps, so ngspice finds the operating
point by its transient fallback. Every run prints VOUT, PG and bias_ok at that point, and
the rows noise_state_vout, noise_state_pg and noise_state_bias_ok hold them.

Results
-------

Output spectral density in nV/sqrt(Hz), rms noise from 10 Hz to 1 MHz in uV, and the share
of the output noise power at 10 kHz that comes from the res_high_po divider.

=========  ======  ========  ======  =======  =====  ========  ===========
corner     load    VOUT (V)  10 kHz  100 kHz  1 MHz  rms (uV)  divider (%)
=========  ======  ========  ======  =======  =====  ========  ===========
tt         0.5 mA  1.1999    83.2    59.9     24.4   46.5      28.7
tt         10 mA   1.1999    83.2    59.4     23.9   44.7      28.7
slow_cold  0.5 mA  1.1999    78.8    55.3     18.5   39.6      27.3
slow_cold  10 mA   1.1999    78.8    54.6     18     38.3      27.4
fast_hot   0.5 mA  1.1997    84.4    60.6     32.9   52.3      29.5
fast_hot   10 mA   1.1996    84.4    60.1     30.7   49.4      29.5
=========  ======  ========  ======  =======  =====  ========  ===========

Contributors
------------

The largest contributors to the output noise power at 10 kHz, tt and 10 mA. Each extracted
device of ldo_core is named by the schematic instances of the same model and size, and
their shares are summed. Devices of the other blocks are summed by block.

=====================================  ============================  ================  ==============  =========
instances                              role                          model             size            share (%)
=====================================  ============================  ================  ==============  =========
xea.xm11, xea.xm12                     folding current sources       nfet_g5v0d10v5    w=20 l=4 nf=10  48.9
xpass.xr1 to xpass.xr96, 96 instances  divider                       res_high_po_1p41  l=4.22          28.7
xea.xm9, xea.xm10                      input pair                    pfet_g5v0d10v5    w=90 l=1 nf=8   20.3
xea.xm17, xea.xm18                     load mirror                   pfet_g5v0d10v5    w=8 l=4 nf=4    1.27
xea.xm5, xea.xm13, xea.xm14            NMOS cascodes and their bias  nfet_g5v0d10v5    w=4 l=1         0.72
xea.xm1, xea.xm2, xea.xm6              bias mirror                   nfet_g5v0d10v5    w=4 l=4 nf=2    0.0411
xea.xm23 to xpass.xm3, 11 instances                                  nfet_g5v0d10v5    w=1 l=0.5       0.0191
xbias                                                                                                  0.00997
=====================================  ============================  ================  ==============  =========

The same power summed by block:

===============  =========
block            share (%)
===============  =========
ldo_core         100
ldo_bias         0.00997
ldo_pgood        3.29e-05
ldo_test         7.24e-06
bench resistors  4.29e-13
===============  =========

Fully-on switches
-----------------

The kit's nfet_g5v0d10v5 model gives a fully-on device a negative channel thermal noise,
which ngspice adds to the total and prints as nan for that generator. Such a switch in the
noise path would make the estimate read low. The amplifier's enable switches are off while
EN is high. Two NMOS switches that are fully on in regulation touch the loop: the
comparator's tap switch xpgood.xm48 on the pg_fall tap of the divider, and xpass.xm3, which
holds the gate of the off pull-down xpass.xm4.

The estimate keeps ngspice's total. For each run, the first table gives the largest share
of the output power that the negative generators remove over the sweep and the rms with
them set to zero, and the second lists the devices that the model makes negative. The row
noise_negative_share holds that share under 1000 ppm, so a negative generator in the noise
path fails the run.

=========  ======  ===================  ===================  =====================
corner     load    negative generators  share removed (ppm)  rms without them (uV)
=========  ======  ===================  ===================  =====================
tt         0.5 mA  21                   0.297                46.5
tt         10 mA   21                   0.298                44.8
slow_cold  0.5 mA  22                   1.08                 39.6
slow_cold  10 mA   22                   1.08                 38.3
fast_hot   0.5 mA  21                   0.125                52.4
fast_hot   10 mA   21                   0.126                49.4
=========  ======  ===================  ===================  =====================

===========  =================================
device       negative in
===========  =================================
xbias.xm7    every run
xbias.xm15   every run
xbias.xm36   every run
xbias.xm43   every run
xpgood.xm3   every run
xpgood.xm4   every run
xpgood.xm17  every run
xpgood.xm42  every run
xpgood.xm43  every run
xpgood.xm48  slow_cold 0.5 mA, slow_cold 10 mA
xpgood.xm51  every run
xtest.xm24   every run
xtest.xm30   every run
xtest.xm36   every run
xtest.xm44   every run
xtest.xm59   every run
xtest.xm63   every run
xtest.xm81   every run
xtest.xm87   every run
xtest.xm90   every run
xtest.xm91   every run
xtest.xm92   every run
===========  =================================

Poly resistor noise
-------------------

benches/res_noise.sp feeds one divider unit (res_high_po_1p41, L = 4.221 um) from a current
source and compares its ``.noise`` output power with 4kTR at the simulated temperature. The
row res_noise_ratio holds the ratio within 0.98 to 1.02.

=========  ===============  ================  =====
corner     temperature (C)  resistance (ohm)  ratio
=========  ===============  ================  =====
tt         27               1250              1
slow_cold  -40              1376.2            1
fast_hot   85               1108.3            1
=========  ===============  ================  =====

Runs
----

Each corner was run by the command shown. The lines are what ``signoff sim`` printed: each
run's figures, then each row's verdict. A non-zero exit code follows with the end of the
error output.

``signoff sim noise/noise.toml noise res_noise --corner tt --samples 0 -j 1 --out build/noise/tt``

::

   noise tt iload=0.0005: vout_noise=1.1999, op_gate_v=1.9074, op_pg_high=1, op_bias_ok=1, noise_rms_uv=46.482, noise_10k_nv=83.248, noise_100k_nv=59.937, noise_1m_nv=24.372, rms_check_uv=46.499, rms_mismatch_pct=0.038255, rms_positive_uv=46.499, negative_share_ppm=0.29714, negative_generators=21, divider_share_10k_pct=28.677
   noise tt iload=0.01: vout_noise=1.1999, op_gate_v=2.0785, op_pg_high=1, op_bias_ok=1, noise_rms_uv=44.742, noise_10k_nv=83.235, noise_100k_nv=59.351, noise_1m_nv=23.891, rms_check_uv=44.759, rms_mismatch_pct=0.036762, rms_positive_uv=44.759, negative_share_ppm=0.29849, negative_generators=21, divider_share_10k_pct=28.68
   res_noise tt: res_ohm=1250, temp_c=27, noise_ratio=1
   row noise_state_vout, met on the schematic: 1.19989 V (at least 1.176, at most 1.224) at tt iload=0.01; 2 values from 1.1999 to 1.1999
   row noise_state_pg, met on the schematic: 1 (at least 1) at tt iload=0.0005; 2 values from 1 to 1
   row noise_state_bias_ok, met on the schematic: 1 (at least 1) at tt iload=0.0005; 2 values from 1 to 1
   row noise_negative_share, met on the schematic: 0.298487 ppm (at most 1000) at tt iload=0.01; 2 values from 0.29714 to 0.29849
   row noise_integration, met on the schematic: 0.0382548 % (at most 2) at tt iload=0.0005; 2 values from 0.036762 to 0.038255
   row res_noise_ratio, met: 1 (at least 0.98, at most 1.02) at tt
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/noise/tt/spec

``signoff sim noise/noise.toml noise res_noise --corner slow_cold --samples 0 -j 1 --out build/noise/slow_cold``

::

   noise slow_cold iload=0.0005: vout_noise=1.1999, op_gate_v=2.0764, op_pg_high=1, op_bias_ok=1, noise_rms_uv=39.577, noise_10k_nv=78.812, noise_100k_nv=55.269, noise_1m_nv=18.471, rms_check_uv=39.591, rms_mismatch_pct=0.035063, rms_positive_uv=39.591, negative_share_ppm=1.085, negative_generators=22, divider_share_10k_pct=27.349
   noise slow_cold iload=0.01: vout_noise=1.1999, op_gate_v=2.2109, op_pg_high=1, op_bias_ok=1, noise_rms_uv=38.316, noise_10k_nv=78.773, noise_100k_nv=54.6, noise_1m_nv=17.959, rms_check_uv=38.329, rms_mismatch_pct=0.033649, rms_positive_uv=38.329, negative_share_ppm=1.084, negative_generators=22, divider_share_10k_pct=27.351
   res_noise slow_cold: res_ohm=1376.2, temp_c=-40, noise_ratio=1
   row noise_state_vout, met on the schematic: 1.1999 V (at least 1.176, at most 1.224) at slow_cold iload=0.01; 2 values from 1.1999 to 1.1999
   row noise_state_pg, met on the schematic: 1 (at least 1) at slow_cold iload=0.0005; 2 values from 1 to 1
   row noise_state_bias_ok, met on the schematic: 1 (at least 1) at slow_cold iload=0.0005; 2 values from 1 to 1
   row noise_negative_share, met on the schematic: 1.08498 ppm (at most 1000) at slow_cold iload=0.0005; 2 values from 1.084 to 1.085
   row noise_integration, met on the schematic: 0.0350631 % (at most 2) at slow_cold iload=0.0005; 2 values from 0.033649 to 0.035063
   row res_noise_ratio, met: 1 (at least 0.98, at most 1.02) at slow_cold
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/noise/slow_cold/spec

``signoff sim noise/noise.toml noise res_noise --corner fast_hot --samples 0 -j 1 --out build/noise/fast_hot``

::

   noise fast_hot iload=0.0005: vout_noise=1.1997, op_gate_v=1.7513, op_pg_high=1, op_bias_ok=1, noise_rms_uv=52.346, noise_10k_nv=84.442, noise_100k_nv=60.632, noise_1m_nv=32.912, rms_check_uv=52.367, rms_mismatch_pct=0.041019, rms_positive_uv=52.367, negative_share_ppm=0.12502, negative_generators=21, divider_share_10k_pct=29.488
   noise fast_hot iload=0.01: vout_noise=1.1996, op_gate_v=1.9545, op_pg_high=1, op_bias_ok=1, noise_rms_uv=49.384, noise_10k_nv=84.405, noise_100k_nv=60.145, noise_1m_nv=30.739, rms_check_uv=49.403, rms_mismatch_pct=0.038378, rms_positive_uv=49.403, negative_share_ppm=0.12552, negative_generators=21, divider_share_10k_pct=29.51
   res_noise fast_hot: res_ohm=1108.3, temp_c=85, noise_ratio=1
   row noise_state_vout, met on the schematic: 1.19963 V (at least 1.176, at most 1.224) at fast_hot iload=0.01; 2 values from 1.1996 to 1.1997
   row noise_state_pg, met on the schematic: 1 (at least 1) at fast_hot iload=0.0005; 2 values from 1 to 1
   row noise_state_bias_ok, met on the schematic: 1 (at least 1) at fast_hot iload=0.0005; 2 values from 1 to 1
   row noise_negative_share, met on the schematic: 0.125524 ppm (at most 1000) at fast_hot iload=0.01; 2 values from 0.12502 to 0.12552
   row noise_integration, met on the schematic: 0.0410191 % (at most 2) at fast_hot iload=0.0005; 2 values from 0.038378 to 0.041019
   row res_noise_ratio, met: 1 (at least 0.98, at most 1.02) at fast_hot
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/noise/fast_hot/spec
