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
tt         0.5 mA  1.1999    83.2    60.1     25.4   48        28.7
tt         10 mA   1.1998    83.2    59.5     24.9   46.2      28.7
slow_cold  0.5 mA  1.1999    78.7    55.4     18.8   40.7      27.4
slow_cold  10 mA   1.1998    78.6    54.7     18.3   39.3      27.4
fast_hot   0.5 mA  1.1998    84.7    60.9     34.9   54.3      29.3
fast_hot   10 mA   1.1998    84.7    60.4     32.7   51.1      29.3
=========  ======  ========  ======  =======  =====  ========  ===========

Contributors
------------

The largest contributors to the output noise power at 10 kHz, tt and 10 mA. Each extracted
device of ldo_core is named by the schematic instances of the same model and size, and
their shares are summed. Devices of the other blocks are summed by block.

=====================================  ============================  ================  ==============  =========
instances                              role                          model             size            share (%)
=====================================  ============================  ================  ==============  =========
xea.xm11, xea.xm12                     folding current sources       nfet_g5v0d10v5    w=20 l=4 nf=10  48.8
xpass.xr1 to xpass.xr96, 96 instances  divider                       res_high_po_1p41  l=4.22          28.7
xea.xm9, xea.xm10                      input pair                    pfet_g5v0d10v5    w=90 l=1 nf=8   20.3
xea.xm17, xea.xm18                     load mirror                   pfet_g5v0d10v5    w=8 l=4 nf=4    1.27
xea.xm5 to xea.xm56, 5 instances       NMOS cascodes and their bias  nfet_g5v0d10v5    w=4 l=1         0.776
xea.xm23 to xpass.xm3, 10 instances                                  nfet_g5v0d10v5    w=1 l=0.5       0.0482
xea.xm1, xea.xm2, xea.xm6              bias mirror                   nfet_g5v0d10v5    w=4 l=4 nf=2    0.0478
xea.xm59                                                             nfet_g5v0d10v5    w=8 l=1 nf=2    0.0236
=====================================  ============================  ================  ==============  =========

The same power summed by block:

===============  =========
block            share (%)
===============  =========
ldo_core         100
ldo_bias         0.0111
ldo_pgood        3.29e-05
ldo_test         5.78e-06
bench resistors  3.48e-13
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
tt         0.5 mA  22                   0.217                48.1
tt         10 mA   22                   0.202                46.2
slow_cold  0.5 mA  23                   0.862                40.7
slow_cold  10 mA   23                   0.807                39.3
fast_hot   0.5 mA  22                   0.108                54.3
fast_hot   10 mA   22                   0.108                51.1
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

   noise tt iload=0.0005: vout_noise=1.1999, op_gate_v=1.9074, op_pg_high=1, op_bias_ok=1, noise_rms_uv=48.031, noise_10k_nv=83.198, noise_100k_nv=60.063, noise_1m_nv=25.355, rms_check_uv=48.051, rms_mismatch_pct=0.041788, rms_positive_uv=48.051, negative_share_ppm=0.21687, negative_generators=22, divider_share_10k_pct=28.71
   noise tt iload=0.01: vout_noise=1.1998, op_gate_v=2.0784, op_pg_high=1, op_bias_ok=1, noise_rms_uv=46.165, noise_10k_nv=83.191, noise_100k_nv=59.475, noise_1m_nv=24.857, rms_check_uv=46.184, rms_mismatch_pct=0.040168, rms_positive_uv=46.184, negative_share_ppm=0.20157, negative_generators=22, divider_share_10k_pct=28.709
   res_noise tt: res_ohm=1250, temp_c=27, noise_ratio=1
   row noise_state_vout, met on the schematic: 1.19982 V (at least 1.176, at most 1.224) at tt iload=0.01; 2 values from 1.1998 to 1.1999
   row noise_state_pg, met on the schematic: 1 (at least 1) at tt iload=0.0005; 2 values from 1 to 1
   row noise_state_bias_ok, met on the schematic: 1 (at least 1) at tt iload=0.0005; 2 values from 1 to 1
   row noise_negative_share, met on the schematic: 0.216866 ppm (at most 1000) at tt iload=0.0005; 2 values from 0.20157 to 0.21687
   row noise_integration, met on the schematic: 0.0417884 % (at most 2) at tt iload=0.0005; 2 values from 0.040168 to 0.041788
   row res_noise_ratio, met: 1 (at least 0.98, at most 1.02) at tt
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/noise/tt/spec

``signoff sim noise/noise.toml noise res_noise --corner slow_cold --samples 0 -j 1 --out build/noise/slow_cold``

::

   noise slow_cold iload=0.0005: vout_noise=1.1999, op_gate_v=2.0764, op_pg_high=1, op_bias_ok=1, noise_rms_uv=40.67, noise_10k_nv=78.666, noise_100k_nv=55.371, noise_1m_nv=18.8, rms_check_uv=40.686, rms_mismatch_pct=0.0388, rms_positive_uv=40.686, negative_share_ppm=0.86203, negative_generators=23, divider_share_10k_pct=27.449
   noise slow_cold iload=0.01: vout_noise=1.1998, op_gate_v=2.2107, op_pg_high=1, op_bias_ok=1, noise_rms_uv=39.32, noise_10k_nv=78.634, noise_100k_nv=54.701, noise_1m_nv=18.268, rms_check_uv=39.334, rms_mismatch_pct=0.037435, rms_positive_uv=39.334, negative_share_ppm=0.80697, negative_generators=23, divider_share_10k_pct=27.447
   res_noise slow_cold: res_ohm=1376.2, temp_c=-40, noise_ratio=1
   row noise_state_vout, met on the schematic: 1.19981 V (at least 1.176, at most 1.224) at slow_cold iload=0.01; 2 values from 1.1998 to 1.1999
   row noise_state_pg, met on the schematic: 1 (at least 1) at slow_cold iload=0.0005; 2 values from 1 to 1
   row noise_state_bias_ok, met on the schematic: 1 (at least 1) at slow_cold iload=0.0005; 2 values from 1 to 1
   row noise_negative_share, met on the schematic: 0.862031 ppm (at most 1000) at slow_cold iload=0.0005; 2 values from 0.80697 to 0.86203
   row noise_integration, met on the schematic: 0.0387995 % (at most 2) at slow_cold iload=0.0005; 2 values from 0.037435 to 0.0388
   row res_noise_ratio, met: 1 (at least 0.98, at most 1.02) at slow_cold
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/noise/slow_cold/spec

``signoff sim noise/noise.toml noise res_noise --corner fast_hot --samples 0 -j 1 --out build/noise/fast_hot``

::

   noise fast_hot iload=0.0005: vout_noise=1.1998, op_gate_v=1.7515, op_pg_high=1, op_bias_ok=1, noise_rms_uv=54.276, noise_10k_nv=84.718, noise_100k_nv=60.864, noise_1m_nv=34.899, rms_check_uv=54.3, rms_mismatch_pct=0.044048, rms_positive_uv=54.3, negative_share_ppm=0.10789, negative_generators=22, divider_share_10k_pct=29.3
   noise fast_hot iload=0.01: vout_noise=1.1998, op_gate_v=1.9546, op_pg_high=1, op_bias_ok=1, noise_rms_uv=51.092, noise_10k_nv=84.713, noise_100k_nv=60.383, noise_1m_nv=32.66, rms_check_uv=51.113, rms_mismatch_pct=0.041307, rms_positive_uv=51.113, negative_share_ppm=0.10806, negative_generators=22, divider_share_10k_pct=29.299
   res_noise fast_hot: res_ohm=1108.3, temp_c=85, noise_ratio=1
   row noise_state_vout, met on the schematic: 1.19976 V (at least 1.176, at most 1.224) at fast_hot iload=0.01; 2 values from 1.1998 to 1.1998
   row noise_state_pg, met on the schematic: 1 (at least 1) at fast_hot iload=0.0005; 2 values from 1 to 1
   row noise_state_bias_ok, met on the schematic: 1 (at least 1) at fast_hot iload=0.0005; 2 values from 1 to 1
   row noise_negative_share, met on the schematic: 0.108064 ppm (at most 1000) at fast_hot iload=0.01; 2 values from 0.10789 to 0.10806
   row noise_integration, met on the schematic: 0.0440482 % (at most 2) at fast_hot iload=0.0005; 2 values from 0.041307 to 0.044048
   row res_noise_ratio, met: 1 (at least 0.98, at most 1.02) at fast_hot
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/noise/fast_hot/spec
