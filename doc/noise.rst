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
tt         0.5 mA  1.1999    83.3    60       25.1   47.6      28.7
tt         10 mA   1.1999    83.3    59.4     24.5   45.8      28.7
slow_cold  0.5 mA  1.1999    78.8    55.3     18.6   40.4      27.4
slow_cold  10 mA   1.1999    78.7    54.6     18.1   39.1      27.4
fast_hot   0.5 mA  1.1999    84.8    60.8     34.3   53.7      29.2
fast_hot   10 mA   1.1999    84.8    60.4     32     50.6      29.2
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
xea.xm5 to xea.xm56, 5 instances       NMOS cascodes and their bias  nfet_g5v0d10v5    w=4 l=1         0.733
xea.xm1, xea.xm2, xea.xm6              bias mirror                   nfet_g5v0d10v5    w=4 l=4 nf=2    0.0417
xea.xm23 to xpass.xm3, 10 instances                                  nfet_g5v0d10v5    w=1 l=0.5       0.0174
xbias                                                                                                  0.0103
=====================================  ============================  ================  ==============  =========

The same power summed by block:

===============  =========
block            share (%)
===============  =========
ldo_core         100
ldo_bias         0.0103
ldo_test         7.16e-06
ldo_pgood        1.24e-09
bench resistors  3.56e-13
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
tt         0.5 mA  22                   0.222                47.7
tt         10 mA   22                   0.208                45.8
slow_cold  0.5 mA  23                   0.701                40.4
slow_cold  10 mA   23                   0.587                39.1
fast_hot   0.5 mA  22                   0.11                 53.7
fast_hot   10 mA   22                   0.112                50.6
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
xtest.xm92   every run
xtest.xm108  every run
xtest.xm117  every run
xtest.xm119  every run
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

   noise tt iload=0.0005: vout_noise=1.1999, op_gate_v=1.9078, op_pg_high=1, op_bias_ok=1, noise_rms_uv=47.632, noise_10k_nv=83.285, noise_100k_nv=59.995, noise_1m_nv=25.058, rms_check_uv=47.652, rms_mismatch_pct=0.041197, rms_positive_uv=47.652, negative_share_ppm=0.22191, negative_generators=22, divider_share_10k_pct=28.651
   noise tt iload=0.01: vout_noise=1.1999, op_gate_v=2.0785, op_pg_high=1, op_bias_ok=1, noise_rms_uv=45.821, noise_10k_nv=83.266, noise_100k_nv=59.41, noise_1m_nv=24.509, rms_check_uv=45.839, rms_mismatch_pct=0.03959, rms_positive_uv=45.839, negative_share_ppm=0.20752, negative_generators=22, divider_share_10k_pct=28.658
   res_noise tt: res_ohm=1250, temp_c=27, noise_ratio=1
   row noise_state_vout, met on the schematic: 1.19989 V (at least 1.176, at most 1.224) at tt iload=0.01; 2 values from 1.1999 to 1.1999
   row noise_state_pg, met on the schematic: 1 (at least 1) at tt iload=0.0005; 2 values from 1 to 1
   row noise_state_bias_ok, met on the schematic: 1 (at least 1) at tt iload=0.0005; 2 values from 1 to 1
   row noise_negative_share, met on the schematic: 0.221914 ppm (at most 1000) at tt iload=0.0005; 2 values from 0.20752 to 0.22191
   row noise_integration, met on the schematic: 0.0411967 % (at most 2) at tt iload=0.0005; 2 values from 0.03959 to 0.041197
   row res_noise_ratio, met: 1 (at least 0.98, at most 1.02) at tt
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/noise/tt/spec

``signoff sim noise/noise.toml noise res_noise --corner slow_cold --samples 0 -j 1 --out build/noise/slow_cold``

::

   noise slow_cold iload=0.0005: vout_noise=1.1999, op_gate_v=2.0767, op_pg_high=1, op_bias_ok=1, noise_rms_uv=40.422, noise_10k_nv=78.781, noise_100k_nv=55.3, noise_1m_nv=18.637, rms_check_uv=40.438, rms_mismatch_pct=0.038232, rms_positive_uv=40.438, negative_share_ppm=0.70076, negative_generators=23, divider_share_10k_pct=27.369
   noise slow_cold iload=0.01: vout_noise=1.1999, op_gate_v=2.2108, op_pg_high=1, op_bias_ok=1, noise_rms_uv=39.098, noise_10k_nv=78.727, noise_100k_nv=54.626, noise_1m_nv=18.082, rms_check_uv=39.113, rms_mismatch_pct=0.036829, rms_positive_uv=39.113, negative_share_ppm=0.58651, negative_generators=23, divider_share_10k_pct=27.382
   res_noise slow_cold: res_ohm=1376.2, temp_c=-40, noise_ratio=1
   row noise_state_vout, met on the schematic: 1.19986 V (at least 1.176, at most 1.224) at slow_cold iload=0.01; 2 values from 1.1999 to 1.1999
   row noise_state_pg, met on the schematic: 1 (at least 1) at slow_cold iload=0.0005; 2 values from 1 to 1
   row noise_state_bias_ok, met on the schematic: 1 (at least 1) at slow_cold iload=0.0005; 2 values from 1 to 1
   row noise_negative_share, met on the schematic: 0.700765 ppm (at most 1000) at slow_cold iload=0.0005; 2 values from 0.58651 to 0.70076
   row noise_integration, met on the schematic: 0.0382324 % (at most 2) at slow_cold iload=0.0005; 2 values from 0.036829 to 0.038232
   row res_noise_ratio, met: 1 (at least 0.98, at most 1.02) at slow_cold
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/noise/slow_cold/spec

``signoff sim noise/noise.toml noise res_noise --corner fast_hot --samples 0 -j 1 --out build/noise/fast_hot``

::

   noise fast_hot iload=0.0005: vout_noise=1.1999, op_gate_v=1.752, op_pg_high=1, op_bias_ok=1, noise_rms_uv=53.68, noise_10k_nv=84.814, noise_100k_nv=60.832, noise_1m_nv=34.281, rms_check_uv=53.703, rms_mismatch_pct=0.043004, rms_positive_uv=53.703, negative_share_ppm=0.11039, negative_generators=22, divider_share_10k_pct=29.236
   noise fast_hot iload=0.01: vout_noise=1.1999, op_gate_v=1.9548, op_pg_high=1, op_bias_ok=1, noise_rms_uv=50.627, noise_10k_nv=84.807, noise_100k_nv=60.355, noise_1m_nv=32.028, rms_check_uv=50.648, rms_mismatch_pct=0.040481, rms_positive_uv=50.648, negative_share_ppm=0.11157, negative_generators=22, divider_share_10k_pct=29.236
   res_noise fast_hot: res_ohm=1108.3, temp_c=85, noise_ratio=1
   row noise_state_vout, met on the schematic: 1.19986 V (at least 1.176, at most 1.224) at fast_hot iload=0.01; 2 values from 1.1999 to 1.1999
   row noise_state_pg, met on the schematic: 1 (at least 1) at fast_hot iload=0.0005; 2 values from 1 to 1
   row noise_state_bias_ok, met on the schematic: 1 (at least 1) at fast_hot iload=0.0005; 2 values from 1 to 1
   row noise_negative_share, met on the schematic: 0.11157 ppm (at most 1000) at fast_hot iload=0.01; 2 values from 0.11039 to 0.11157
   row noise_integration, met on the schematic: 0.0430039 % (at most 2) at fast_hot iload=0.0005; 2 values from 0.040481 to 0.043004
   row res_noise_ratio, met: 1 (at least 0.98, at most 1.02) at fast_hot
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/noise/fast_hot/spec
