Crossings
=========

This file is written by ``make crossings`` (scripts/crossings.py) and is not edited by hand.
Each block's shortest bench ran once at each crossing corner of crossings/crossings.toml,
with nominal devices, by the command shown: ldo_core from its extracted layout and the
other blocks from their schematics, as in signoff/flashstart.toml. The lines are
what ``signoff sim`` printed: the bench's figures, then each row's verdict at that corner.
Where a row missed or the run failed, the exit code of ``signoff sim`` follows, with the
end of its error output.

Corners
-------

``ss_hot``
   slow and hot: ss, 85 C, VIN 1.45 V, VAUX 3.0 V, passives high
``ff_hot_low``
   fast and hot at low supply: ff, 85 C, VIN 1.45 V, VAUX 3.0 V, passives low
``ff_cold_high``
   fast and cold at high supply: ff, -40 C, VIN 1.95 V, VAUX 3.6 V, passives low
``ss_low_rc``
   slow transistors, low passives: ss, -40 C, VIN 1.45 V, VAUX 3.0 V
``ff_high_rc``
   fast transistors, high passives: ff, 85 C, VIN 1.95 V, VAUX 3.6 V

bias
----

``signoff sim crossings/crossings.toml bias --corner ss_hot --samples 0 -j 1 --out build/crossings/bias.ss_hot``

::

   bias ss_hot: ea_final=2.0276e-06, pg_final=1.015e-06, vaux_run=6.0212e-06, vin_run=3.6801e-11, vaux_off=3.029e-10, vin_off=2.906e-11, en_mid=1.0015e-06, band_exit=1.7322e-06, ok_rise=1.6055e-06, ea_at_ok=1.4048e-06, ea_peak=2.0282e-06, t_start_us=0.73065, t_bias_ok_us=0.60396, ib_ea_ua=2.0276, ib_pg_ua=1.015, i_vaux_ua=6.0212, i_vin_ua=3.6801e-05, i_own_vaux_ua=2.9786, ioff_na=0.33196, ib_ea_at_ok_share=0.69282, ib_ea_peak_share=1.0003
   row bias_startup, met on the schematic: 0.730649 us (at most 2) at ss_hot
   Not a sign-off. Schematic of ldo_bias; runs in build/crossings/bias.ss_hot/spec

``signoff sim crossings/crossings.toml bias --corner ff_hot_low --samples 0 -j 1 --out build/crossings/bias.ff_hot_low``

::

   bias ff_hot_low: ea_final=2.7576e-06, pg_final=1.376e-06, vaux_run=8.1414e-06, vin_run=2.2696e-10, vaux_off=1.0151e-09, vin_off=2.1433e-10, en_mid=1.0015e-06, band_exit=1.5478e-06, ok_rise=1.4338e-06, ea_at_ok=1.7389e-06, ea_peak=2.7588e-06, t_start_us=0.54626, t_bias_ok_us=0.43227, ib_ea_ua=2.7576, ib_pg_ua=1.376, i_vaux_ua=8.1414, i_vin_ua=0.00022696, i_own_vaux_ua=4.0078, ioff_na=1.2294, ib_ea_at_ok_share=0.6306, ib_ea_peak_share=1.0004
   row bias_startup, met on the schematic: 0.546264 us (at most 2) at ff_hot_low
   Not a sign-off. Schematic of ldo_bias; runs in build/crossings/bias.ff_hot_low/spec

``signoff sim crossings/crossings.toml bias --corner ff_cold_high --samples 0 -j 1 --out build/crossings/bias.ff_cold_high``

::

   bias ff_cold_high: ea_final=2.1424e-06, pg_final=1.0681e-06, vaux_run=7.1515e-06, vin_run=9.8058e-12, vaux_off=6.1381e-11, vin_off=7.9464e-12, en_mid=1.0015e-06, band_exit=1.4782e-06, ok_rise=1.4511e-06, ea_at_ok=2.0042e-06, ea_peak=2.1458e-06, t_start_us=0.47669, t_bias_ok_us=0.44961, ib_ea_ua=2.1424, ib_pg_ua=1.0681, i_vaux_ua=7.1515, i_vin_ua=9.8058e-06, i_own_vaux_ua=3.941, ioff_na=0.069327, ib_ea_at_ok_share=0.93548, ib_ea_peak_share=1.0016
   row bias_startup, met on the schematic: 0.476689 us (at most 2) at ff_cold_high
   Not a sign-off. Schematic of ldo_bias; runs in build/crossings/bias.ff_cold_high/spec

``signoff sim crossings/crossings.toml bias --corner ss_low_rc --samples 0 -j 1 --out build/crossings/bias.ss_low_rc``

::

   bias ss_low_rc: ea_final=1.8932e-06, pg_final=9.4808e-07, vaux_run=5.8486e-06, vin_run=6.4447e-12, vaux_off=5.0234e-11, vin_off=5.8048e-12, en_mid=1.0015e-06, band_exit=1.6852e-06, ok_rise=1.6544e-06, ea_at_ok=1.759e-06, ea_peak=1.8947e-06, t_start_us=0.68374, t_bias_ok_us=0.65292, ib_ea_ua=1.8932, ib_pg_ua=0.94808, i_vaux_ua=5.8486, i_vin_ua=6.4447e-06, i_own_vaux_ua=3.0073, ioff_na=0.056039, ib_ea_at_ok_share=0.92913, ib_ea_peak_share=1.0008
   row bias_startup, met on the schematic: 0.683738 us (at most 2) at ss_low_rc
   Not a sign-off. Schematic of ldo_bias; runs in build/crossings/bias.ss_low_rc/spec

``signoff sim crossings/crossings.toml bias --corner ff_high_rc --samples 0 -j 1 --out build/crossings/bias.ff_high_rc``

::

   bias ff_high_rc: ea_final=2.3031e-06, pg_final=1.1487e-06, vaux_run=7.1751e-06, vin_run=3.1978e-10, vaux_off=1.1219e-09, vin_off=2.7307e-10, en_mid=1.0015e-06, band_exit=1.5002e-06, ok_rise=1.4291e-06, ea_at_ok=1.9033e-06, ea_peak=2.3032e-06, t_start_us=0.49869, t_bias_ok_us=0.42761, ib_ea_ua=2.303, ib_pg_ua=1.1487, i_vaux_ua=7.1751, i_vin_ua=0.00031978, i_own_vaux_ua=3.7233, ioff_na=1.395, ib_ea_at_ok_share=0.82642, ib_ea_peak_share=1.0001
   row bias_startup, met on the schematic: 0.498692 us (at most 2) at ff_high_rc
   Not a sign-off. Schematic of ldo_bias; runs in build/crossings/bias.ff_high_rc/spec

dc
--

``signoff sim crossings/crossings.toml dc --corner ss_hot --samples 0 -j 1 --out build/crossings/dc.ss_hot``

::

   dc ss_hot: vout=1.1998, pg_v=1.45, vout_sel10=1.1998
   row vout_sel10, met on the schematic: 1.19976 V (at least 1.176, at most 1.224) at ss_hot
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/dc.ss_hot/spec

``signoff sim crossings/crossings.toml dc --corner ff_hot_low --samples 0 -j 1 --out build/crossings/dc.ff_hot_low``

::

   dc ff_hot_low: vout=1.1997, pg_v=1.4384, vout_sel10=1.1997
   row vout_sel10, met on the schematic: 1.19965 V (at least 1.176, at most 1.224) at ff_hot_low
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/dc.ff_hot_low/spec

``signoff sim crossings/crossings.toml dc --corner ff_cold_high --samples 0 -j 1 --out build/crossings/dc.ff_cold_high``

::

   dc ff_cold_high: vout=1.2, pg_v=1.9571, vout_sel10=1.2
   row vout_sel10, met on the schematic: 1.19999 V (at least 1.176, at most 1.224) at ff_cold_high
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/dc.ff_cold_high/spec

``signoff sim crossings/crossings.toml dc --corner ss_low_rc --samples 0 -j 1 --out build/crossings/dc.ss_low_rc``

::

   dc ss_low_rc: vout=1.1999, pg_v=1.4565, vout_sel10=1.1999
   row vout_sel10, met on the schematic: 1.19992 V (at least 1.176, at most 1.224) at ss_low_rc
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/dc.ss_low_rc/spec

``signoff sim crossings/crossings.toml dc --corner ff_high_rc --samples 0 -j 1 --out build/crossings/dc.ff_high_rc``

::

   dc ff_high_rc: vout=1.1997, pg_v=1.9403, vout_sel10=1.1997
   row vout_sel10, met on the schematic: 1.19967 V (at least 1.176, at most 1.224) at ff_high_rc
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/dc.ff_high_rc/spec

loop
----

``signoff sim crossings/crossings.toml loop --corner ss_hot --samples 0 -j 1 --out build/crossings/loop.ss_hot``

::

   loop ss_hot iload=0.0005: vout_loop=1.1998, op_gate_v=1.8822, op_pg_high=1, op_bias_ok=1, pm_deg=77.553, ugf_mhz=0.25095, dc_gain_db=62.858
   loop ss_hot iload=0.01: vout_loop=1.1989, op_gate_v=2.0839, op_pg_high=1, op_bias_ok=1, pm_deg=85.297, ugf_mhz=0.24719, dc_gain_db=35.395
   loop ss_hot gm_scale=0.8 iload=0.0005: vout_loop=1.1997, op_gate_v=1.8821, op_pg_high=1, op_bias_ok=1, pm_deg=78.084, ugf_mhz=0.19818, dc_gain_db=60.882
   loop ss_hot gm_scale=0.8 iload=0.01: vout_loop=1.1986, op_gate_v=2.0836, op_pg_high=1, op_bias_ok=1, pm_deg=84.748, ugf_mhz=0.19476, dc_gain_db=33.418
   loop ss_hot gm_scale=1.2 iload=0.0005: vout_loop=1.1998, op_gate_v=1.8822, op_pg_high=1, op_bias_ok=1, pm_deg=76.92, ugf_mhz=0.3003, dc_gain_db=64.262
   loop ss_hot gm_scale=1.2 iload=0.01: vout_loop=1.199, op_gate_v=2.084, op_pg_high=1, op_bias_ok=1, pm_deg=85.759, ugf_mhz=0.29662, dc_gain_db=36.883
   row phase_margin, met on the schematic: 77.553 deg (at least 55) at ss_hot iload=0.0005; 2 values from 77.553 to 85.297
   row phase_margin_gm_sweep, met on the schematic: 76.9197 deg (at least 55) at ss_hot gm_scale=1.2 iload=0.0005; 4 values from 76.92 to 85.759
   row loop_state_vout, met on the schematic: 1.19889 V (at least 1.176, at most 1.224) at ss_hot iload=0.01; 2 values from 1.1989 to 1.1998
   row loop_state_pg, met on the schematic: 1 (at least 1) at ss_hot iload=0.0005; 2 values from 1 to 1
   row loop_state_bias_ok, met on the schematic: 1 (at least 1) at ss_hot iload=0.0005; 2 values from 1 to 1
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/loop.ss_hot/spec

``signoff sim crossings/crossings.toml loop --corner ff_hot_low --samples 0 -j 1 --out build/crossings/loop.ff_hot_low``

::

   loop ff_hot_low iload=0.0005: vout_loop=1.1996, op_gate_v=1.7816, op_pg_high=1, op_bias_ok=1, pm_deg=73.699, ugf_mhz=0.39001, dc_gain_db=62.792
   loop ff_hot_low iload=0.01: vout_loop=1.1988, op_gate_v=1.9809, op_pg_high=1, op_bias_ok=1, pm_deg=83.172, ugf_mhz=0.38674, dc_gain_db=35.379
   loop ff_hot_low gm_scale=0.8 iload=0.0005: vout_loop=1.1996, op_gate_v=1.7816, op_pg_high=1, op_bias_ok=1, pm_deg=74.578, ugf_mhz=0.3116, dc_gain_db=61.14
   loop ff_hot_low gm_scale=0.8 iload=0.01: vout_loop=1.1986, op_gate_v=1.9807, op_pg_high=1, op_bias_ok=1, pm_deg=82.697, ugf_mhz=0.30789, dc_gain_db=33.479
   loop ff_hot_low gm_scale=1.2 iload=0.0005: vout_loop=1.1997, op_gate_v=1.7816, op_pg_high=1, op_bias_ok=1, pm_deg=72.791, ugf_mhz=0.46169, dc_gain_db=63.879
   loop ff_hot_low gm_scale=1.2 iload=0.01: vout_loop=1.1989, op_gate_v=1.981, op_pg_high=1, op_bias_ok=1, pm_deg=83.567, ugf_mhz=0.45967, dc_gain_db=36.801
   row phase_margin, met on the schematic: 73.6993 deg (at least 55) at ff_hot_low iload=0.0005; 2 values from 73.699 to 83.172
   row phase_margin_gm_sweep, met on the schematic: 72.7907 deg (at least 55) at ff_hot_low gm_scale=1.2 iload=0.0005; 4 values from 72.791 to 83.567
   row loop_state_vout, met on the schematic: 1.19878 V (at least 1.176, at most 1.224) at ff_hot_low iload=0.01; 2 values from 1.1988 to 1.1996
   row loop_state_pg, met on the schematic: 1 (at least 1) at ff_hot_low iload=0.0005; 2 values from 1 to 1
   row loop_state_bias_ok, met on the schematic: 1 (at least 1) at ff_hot_low iload=0.0005; 2 values from 1 to 1
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/loop.ff_hot_low/spec

``signoff sim crossings/crossings.toml loop --corner ff_cold_high --samples 0 -j 1 --out build/crossings/loop.ff_cold_high``

::

   loop ff_cold_high iload=0.0005: vout_loop=1.2, op_gate_v=1.9506, op_pg_high=1, op_bias_ok=1, pm_deg=74.023, ugf_mhz=0.46018, dc_gain_db=73.655
   loop ff_cold_high iload=0.01: vout_loop=1.2, op_gate_v=2.0862, op_pg_high=1, op_bias_ok=1, pm_deg=81.036, ugf_mhz=0.46585, dc_gain_db=73.719
   loop ff_cold_high gm_scale=0.8 iload=0.0005: vout_loop=1.2, op_gate_v=1.9507, op_pg_high=1, op_bias_ok=1, pm_deg=74.25, ugf_mhz=0.36526, dc_gain_db=71.688
   loop ff_cold_high gm_scale=0.8 iload=0.01: vout_loop=1.2, op_gate_v=2.0863, op_pg_high=1, op_bias_ok=1, pm_deg=79.822, ugf_mhz=0.36859, dc_gain_db=71.752
   loop ff_cold_high gm_scale=1.2 iload=0.0005: vout_loop=1.2, op_gate_v=1.9506, op_pg_high=1, op_bias_ok=1, pm_deg=73.609, ugf_mhz=0.54832, dc_gain_db=75.108
   loop ff_cold_high gm_scale=1.2 iload=0.01: vout_loop=1.2, op_gate_v=2.0862, op_pg_high=1, op_bias_ok=1, pm_deg=81.938, ugf_mhz=0.55682, dc_gain_db=75.17
   row phase_margin, met on the schematic: 74.0228 deg (at least 55) at ff_cold_high iload=0.0005; 2 values from 74.023 to 81.036
   row phase_margin_gm_sweep, met on the schematic: 73.6085 deg (at least 55) at ff_cold_high gm_scale=1.2 iload=0.0005; 4 values from 73.609 to 81.938
   row loop_state_vout, met on the schematic: 1.19998 V (at least 1.176, at most 1.224) at ff_cold_high iload=0.01; 2 values from 1.2 to 1.2
   row loop_state_pg, met on the schematic: 1 (at least 1) at ff_cold_high iload=0.0005; 2 values from 1 to 1
   row loop_state_bias_ok, met on the schematic: 1 (at least 1) at ff_cold_high iload=0.0005; 2 values from 1 to 1
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/loop.ff_cold_high/spec

``signoff sim crossings/crossings.toml loop --corner ss_low_rc --samples 0 -j 1 --out build/crossings/loop.ss_low_rc``

::

   loop ss_low_rc iload=0.0005: vout_loop=1.1999, op_gate_v=2.0766, op_pg_high=1, op_bias_ok=1, pm_deg=76.232, ugf_mhz=0.38829, dc_gain_db=71.409
   loop ss_low_rc iload=0.01: vout_loop=1.1999, op_gate_v=2.2109, op_pg_high=1, op_bias_ok=1, pm_deg=81.932, ugf_mhz=0.38514, dc_gain_db=66.919
   loop ss_low_rc gm_scale=0.8 iload=0.0005: vout_loop=1.1999, op_gate_v=2.0766, op_pg_high=1, op_bias_ok=1, pm_deg=76.612, ugf_mhz=0.30351, dc_gain_db=69.134
   loop ss_low_rc gm_scale=0.8 iload=0.01: vout_loop=1.1999, op_gate_v=2.2108, op_pg_high=1, op_bias_ok=1, pm_deg=81.119, ugf_mhz=0.30049, dc_gain_db=64.644
   loop ss_low_rc gm_scale=1.2 iload=0.0005: vout_loop=1.1999, op_gate_v=2.0766, op_pg_high=1, op_bias_ok=1, pm_deg=75.798, ugf_mhz=0.46672, dc_gain_db=73.085
   loop ss_low_rc gm_scale=1.2 iload=0.01: vout_loop=1.1999, op_gate_v=2.2109, op_pg_high=1, op_bias_ok=1, pm_deg=82.609, ugf_mhz=0.46393, dc_gain_db=68.603
   row phase_margin, met on the schematic: 76.2323 deg (at least 55) at ss_low_rc iload=0.0005; 2 values from 76.232 to 81.932
   row phase_margin_gm_sweep, met on the schematic: 75.7978 deg (at least 55) at ss_low_rc gm_scale=1.2 iload=0.0005; 4 values from 75.798 to 82.609
   row loop_state_vout, met on the schematic: 1.19989 V (at least 1.176, at most 1.224) at ss_low_rc iload=0.01; 2 values from 1.1999 to 1.1999
   row loop_state_pg, met on the schematic: 1 (at least 1) at ss_low_rc iload=0.0005; 2 values from 1 to 1
   row loop_state_bias_ok, met on the schematic: 1 (at least 1) at ss_low_rc iload=0.0005; 2 values from 1 to 1
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/loop.ss_low_rc/spec

``signoff sim crossings/crossings.toml loop --corner ff_high_rc --samples 0 -j 1 --out build/crossings/loop.ff_high_rc``

::

   loop ff_high_rc iload=0.0005: vout_loop=1.1997, op_gate_v=1.751, op_pg_high=1, op_bias_ok=1, pm_deg=75.543, ugf_mhz=0.29979, dc_gain_db=67.916
   loop ff_high_rc iload=0.01: vout_loop=1.1996, op_gate_v=1.9545, op_pg_high=1, op_bias_ok=1, pm_deg=83.829, ugf_mhz=0.30533, dc_gain_db=68.026
   loop ff_high_rc gm_scale=0.8 iload=0.0005: vout_loop=1.1997, op_gate_v=1.751, op_pg_high=1, op_bias_ok=1, pm_deg=76.104, ugf_mhz=0.24047, dc_gain_db=66.482
   loop ff_high_rc gm_scale=0.8 iload=0.01: vout_loop=1.1996, op_gate_v=1.9545, op_pg_high=1, op_bias_ok=1, pm_deg=82.776, ugf_mhz=0.24388, dc_gain_db=66.584
   loop ff_high_rc gm_scale=1.2 iload=0.0005: vout_loop=1.1997, op_gate_v=1.751, op_pg_high=1, op_bias_ok=1, pm_deg=74.779, ugf_mhz=0.35566, dc_gain_db=68.812
   loop ff_high_rc gm_scale=1.2 iload=0.01: vout_loop=1.1996, op_gate_v=1.9545, op_pg_high=1, op_bias_ok=1, pm_deg=84.568, ugf_mhz=0.36399, dc_gain_db=68.941
   row phase_margin, met on the schematic: 75.5434 deg (at least 55) at ff_high_rc iload=0.0005; 2 values from 75.543 to 83.829
   row phase_margin_gm_sweep, met on the schematic: 74.7786 deg (at least 55) at ff_high_rc gm_scale=1.2 iload=0.0005; 4 values from 74.779 to 84.568
   row loop_state_vout, met on the schematic: 1.19962 V (at least 1.176, at most 1.224) at ff_high_rc iload=0.01; 2 values from 1.1996 to 1.1997
   row loop_state_pg, met on the schematic: 1 (at least 1) at ff_high_rc iload=0.0005; 2 values from 1 to 1
   row loop_state_bias_ok, met on the schematic: 1 (at least 1) at ff_high_rc iload=0.0005; 2 values from 1 to 1
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/loop.ff_high_rc/spec

psrr
----

``signoff sim crossings/crossings.toml psrr --corner ss_hot --samples 0 -j 1 --out build/crossings/psrr.ss_hot``

::

   psrr ss_hot iload=0.01: vout_psrr=1.1989, op_gate_v=2.0839, op_pg_high=1, op_bias_ok=1, psrr_100k_db=32.548..32.548, psrr_1m_db=16.239..16.239
   psrr ss_hot iload=0.01 temp=85: vout_psrr=1.1989, op_gate_v=2.0839, op_pg_high=1, op_bias_ok=1, psrr_100k_db=32.548..32.548, psrr_1m_db=16.239..16.239
   psrr ss_hot iload=0.01 vaux=3.0 vdd=1.45: vout_psrr=1.1989, op_gate_v=2.0839, op_pg_high=1, op_bias_ok=1, psrr_100k_db=32.548..32.548, psrr_1m_db=16.239..16.239
   row psrr_100k, met on the schematic: 32.54797 dB (at least 26) at ss_hot iload=0.01; 2 values from 32.548 to 32.548
   row psrr_1m, missed on the schematic: 16.23907 dB (at least 20) at ss_hot iload=0.01; 2 values from 16.239 to 16.239, 2 outside
   row psrr_100k_slow_hot, met on the schematic: 32.54797 dB (at least 26) at ss_hot iload=0.01 temp=85; 2 values from 32.548 to 32.548
   row psrr_100k_fast_low_supply, met on the schematic: 32.54797 dB (at least 26) at ss_hot iload=0.01 vaux=3.0 vdd=1.45; 2 values from 32.548 to 32.548
   row psrr_state_vout, met on the schematic: 1.1989 V (at least 1.176, at most 1.224) at ss_hot iload=0.01
   row psrr_state_pg, met on the schematic: 1 (at least 1) at ss_hot iload=0.01
   row psrr_state_bias_ok, met on the schematic: 1 (at least 1) at ss_hot iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/psrr.ss_hot/spec

``signoff sim crossings/crossings.toml psrr --corner ff_hot_low --samples 0 -j 1 --out build/crossings/psrr.ff_hot_low``

::

   psrr ff_hot_low iload=0.01: vout_psrr=1.1988, op_gate_v=1.9809, op_pg_high=1, op_bias_ok=1, psrr_100k_db=31.756..31.756, psrr_1m_db=15.404..15.404
   psrr ff_hot_low iload=0.01 temp=85: vout_psrr=1.1988, op_gate_v=1.9809, op_pg_high=1, op_bias_ok=1, psrr_100k_db=31.756..31.756, psrr_1m_db=15.404..15.404
   psrr ff_hot_low iload=0.01 vaux=3.0 vdd=1.45: vout_psrr=1.1988, op_gate_v=1.9809, op_pg_high=1, op_bias_ok=1, psrr_100k_db=31.756..31.756, psrr_1m_db=15.404..15.404
   row psrr_100k, met on the schematic: 31.75609 dB (at least 26) at ff_hot_low iload=0.01; 2 values from 31.756 to 31.756
   row psrr_1m, missed on the schematic: 15.4041 dB (at least 20) at ff_hot_low iload=0.01; 2 values from 15.404 to 15.404, 2 outside
   row psrr_100k_slow_hot, met on the schematic: 31.75609 dB (at least 26) at ff_hot_low iload=0.01 temp=85; 2 values from 31.756 to 31.756
   row psrr_100k_fast_low_supply, met on the schematic: 31.75609 dB (at least 26) at ff_hot_low iload=0.01 vaux=3.0 vdd=1.45; 2 values from 31.756 to 31.756
   row psrr_state_vout, met on the schematic: 1.19878 V (at least 1.176, at most 1.224) at ff_hot_low iload=0.01
   row psrr_state_pg, met on the schematic: 1 (at least 1) at ff_hot_low iload=0.01
   row psrr_state_bias_ok, met on the schematic: 1 (at least 1) at ff_hot_low iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/psrr.ff_hot_low/spec

``signoff sim crossings/crossings.toml psrr --corner ff_cold_high --samples 0 -j 1 --out build/crossings/psrr.ff_cold_high``

::

   psrr ff_cold_high iload=0.01: vout_psrr=1.2, op_gate_v=2.0862, op_pg_high=1, op_bias_ok=1, psrr_100k_db=48.248..48.248, psrr_1m_db=19.683..19.683
   psrr ff_cold_high iload=0.01 temp=85: vout_psrr=1.1996, op_gate_v=1.9545, op_pg_high=1, op_bias_ok=1, psrr_100k_db=46.734..46.734, psrr_1m_db=19.335
   psrr ff_cold_high iload=0.01 vaux=3.0 vdd=1.45: vout_psrr=1.1999, op_gate_v=2.1082, op_pg_high=1, op_bias_ok=1, psrr_100k_db=35.958..35.958, psrr_1m_db=16.232..16.232
   row psrr_100k, met on the schematic: 48.2476 dB (at least 26) at ff_cold_high iload=0.01; 2 values from 48.248 to 48.248
   row psrr_1m, missed on the schematic: 19.68335 dB (at least 20) at ff_cold_high iload=0.01; 2 values from 19.683 to 19.683, 2 outside
   row psrr_100k_slow_hot, met on the schematic: 46.7339 dB (at least 26) at ff_cold_high iload=0.01 temp=85; 2 values from 46.734 to 46.734
   row psrr_100k_fast_low_supply, met on the schematic: 35.9577 dB (at least 26) at ff_cold_high iload=0.01 vaux=3.0 vdd=1.45; 2 values from 35.958 to 35.958
   row psrr_state_vout, met on the schematic: 1.19998 V (at least 1.176, at most 1.224) at ff_cold_high iload=0.01
   row psrr_state_pg, met on the schematic: 1 (at least 1) at ff_cold_high iload=0.01
   row psrr_state_bias_ok, met on the schematic: 1 (at least 1) at ff_cold_high iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/psrr.ff_cold_high/spec

``signoff sim crossings/crossings.toml psrr --corner ss_low_rc --samples 0 -j 1 --out build/crossings/psrr.ss_low_rc``

::

   psrr ss_low_rc iload=0.01: vout_psrr=1.1999, op_gate_v=2.2109, op_pg_high=1, op_bias_ok=1, psrr_100k_db=37.131..37.131, psrr_1m_db=16.872..16.872
   psrr ss_low_rc iload=0.01 temp=85: vout_psrr=1.1991, op_gate_v=2.0841, op_pg_high=1, op_bias_ok=1, psrr_100k_db=32.917..32.917, psrr_1m_db=15.781..15.781
   psrr ss_low_rc iload=0.01 vaux=3.0 vdd=1.45: vout_psrr=1.1999, op_gate_v=2.2109, op_pg_high=1, op_bias_ok=1, psrr_100k_db=37.131..37.131, psrr_1m_db=16.872..16.872
   row psrr_100k, met on the schematic: 37.13118 dB (at least 26) at ss_low_rc iload=0.01; 2 values from 37.131 to 37.131
   row psrr_1m, missed on the schematic: 16.8717 dB (at least 20) at ss_low_rc iload=0.01; 2 values from 16.872 to 16.872, 2 outside
   row psrr_100k_slow_hot, met on the schematic: 32.9166 dB (at least 26) at ss_low_rc iload=0.01 temp=85; 2 values from 32.917 to 32.917
   row psrr_100k_fast_low_supply, met on the schematic: 37.13118 dB (at least 26) at ss_low_rc iload=0.01 vaux=3.0 vdd=1.45; 2 values from 37.131 to 37.131
   row psrr_state_vout, met on the schematic: 1.19989 V (at least 1.176, at most 1.224) at ss_low_rc iload=0.01
   row psrr_state_pg, met on the schematic: 1 (at least 1) at ss_low_rc iload=0.01
   row psrr_state_bias_ok, met on the schematic: 1 (at least 1) at ss_low_rc iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/psrr.ss_low_rc/spec

``signoff sim crossings/crossings.toml psrr --corner ff_high_rc --samples 0 -j 1 --out build/crossings/psrr.ff_high_rc``

::

   psrr ff_high_rc iload=0.01: vout_psrr=1.1996, op_gate_v=1.9545, op_pg_high=1, op_bias_ok=1, psrr_100k_db=42.469..42.469, psrr_1m_db=19.666..19.666
   psrr ff_high_rc iload=0.01 temp=85: vout_psrr=1.1996, op_gate_v=1.9545, op_pg_high=1, op_bias_ok=1, psrr_100k_db=42.469..42.469, psrr_1m_db=19.666..19.666
   psrr ff_high_rc iload=0.01 vaux=3.0 vdd=1.45: vout_psrr=1.1986, op_gate_v=1.9806, op_pg_high=1, op_bias_ok=1, psrr_100k_db=31.134..31.134, psrr_1m_db=15.829..15.829
   row psrr_100k, met on the schematic: 42.46949 dB (at least 26) at ff_high_rc iload=0.01; 2 values from 42.469 to 42.469
   row psrr_1m, missed on the schematic: 19.6658 dB (at least 20) at ff_high_rc iload=0.01; 2 values from 19.666 to 19.666, 2 outside
   row psrr_100k_slow_hot, met on the schematic: 42.46949 dB (at least 26) at ff_high_rc iload=0.01 temp=85; 2 values from 42.469 to 42.469
   row psrr_100k_fast_low_supply, met on the schematic: 31.13408 dB (at least 26) at ff_high_rc iload=0.01 vaux=3.0 vdd=1.45; 2 values from 31.134 to 31.134
   row psrr_state_vout, met on the schematic: 1.19963 V (at least 1.176, at most 1.224) at ff_high_rc iload=0.01
   row psrr_state_pg, met on the schematic: 1 (at least 1) at ff_high_rc iload=0.01
   row psrr_state_bias_ok, met on the schematic: 1 (at least 1) at ff_high_rc iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/psrr.ff_high_rc/spec

startup
-------

``signoff sim crossings/crossings.toml startup --corner ss_hot --samples 0 -j 1 --out build/crossings/startup.ss_hot``

::

   startup ss_hot iload=0.01: t_settle_us=3.6936, t_pg_us=3.4007, pg_to_settle_us=0.29286, overshoot_mv=1.6379e-05, gate_slew_v_per_us=4.8586, vout_final_v=1.1989
   row enable_to_regulation, met on the schematic: 3.69358 us (at most 10) at ss_hot iload=0.01
   row enable_to_regulation_tt, met on the schematic: 3.69358 us (at most 10) at ss_hot iload=0.01
   row enable_to_regulation_4us, met on the schematic: 3.69358 us (at most 4) at ss_hot iload=0.01
   row startup_overshoot, met on the schematic: 1.63789e-05 mV (at most 24) at ss_hot iload=0.01
   row power_good_time, met on the schematic: 3.40072 us (at most 10) at ss_hot iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/startup.ss_hot/spec

``signoff sim crossings/crossings.toml startup --corner ff_hot_low --samples 0 -j 1 --out build/crossings/startup.ff_hot_low``

::

   startup ff_hot_low iload=0.01: t_settle_us=2.3476, t_pg_us=2.1143, pg_to_settle_us=0.23329, overshoot_mv=0.010031, gate_slew_v_per_us=7.4538, vout_final_v=1.1988
   row enable_to_regulation, met on the schematic: 2.34757 us (at most 10) at ff_hot_low iload=0.01
   row enable_to_regulation_tt, met on the schematic: 2.34757 us (at most 10) at ff_hot_low iload=0.01
   row enable_to_regulation_4us, met on the schematic: 2.34757 us (at most 4) at ff_hot_low iload=0.01
   row startup_overshoot, met on the schematic: 0.0100309 mV (at most 24) at ff_hot_low iload=0.01
   row power_good_time, met on the schematic: 2.11428 us (at most 10) at ff_hot_low iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/startup.ff_hot_low/spec

``signoff sim crossings/crossings.toml startup --corner ff_cold_high --samples 0 -j 1 --out build/crossings/startup.ff_cold_high``

::

   startup ff_cold_high iload=0.01: t_settle_us=2.6361, t_pg_us=1.8842, pg_to_settle_us=0.75197, overshoot_mv=0.0821, gate_slew_v_per_us=8.1261, vout_final_v=1.2
   row enable_to_regulation, met on the schematic: 2.63613 us (at most 10) at ff_cold_high iload=0.01
   row enable_to_regulation_tt, met on the schematic: 2.63613 us (at most 10) at ff_cold_high iload=0.01
   row enable_to_regulation_4us, met on the schematic: 2.63613 us (at most 4) at ff_cold_high iload=0.01
   row startup_overshoot, met on the schematic: 0.0820997 mV (at most 24) at ff_cold_high iload=0.01
   row power_good_time, met on the schematic: 1.88416 us (at most 10) at ff_cold_high iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/startup.ff_cold_high/spec

``signoff sim crossings/crossings.toml startup --corner ss_low_rc --samples 0 -j 1 --out build/crossings/startup.ss_low_rc``

::

   startup ss_low_rc iload=0.01: t_settle_us=3.2705, t_pg_us=3.1601, pg_to_settle_us=0.11039, overshoot_mv=0.011371, gate_slew_v_per_us=6.3494, vout_final_v=1.1999
   row enable_to_regulation, met on the schematic: 3.27054 us (at most 10) at ss_low_rc iload=0.01
   row enable_to_regulation_tt, met on the schematic: 3.27054 us (at most 10) at ss_low_rc iload=0.01
   row enable_to_regulation_4us, met on the schematic: 3.27054 us (at most 4) at ss_low_rc iload=0.01
   row startup_overshoot, met on the schematic: 0.0113712 mV (at most 24) at ss_low_rc iload=0.01
   row power_good_time, met on the schematic: 3.16015 us (at most 10) at ss_low_rc iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/startup.ss_low_rc/spec

``signoff sim crossings/crossings.toml startup --corner ff_high_rc --samples 0 -j 1 --out build/crossings/startup.ff_high_rc``

::

   startup ff_high_rc iload=0.01: t_settle_us=2.8905, t_pg_us=1.9642, pg_to_settle_us=0.92632, overshoot_mv=0.0018726, gate_slew_v_per_us=5.107, vout_final_v=1.1996
   row enable_to_regulation, met on the schematic: 2.89054 us (at most 10) at ff_high_rc iload=0.01
   row enable_to_regulation_tt, met on the schematic: 2.89054 us (at most 10) at ff_high_rc iload=0.01
   row enable_to_regulation_4us, met on the schematic: 2.89054 us (at most 4) at ff_high_rc iload=0.01
   row startup_overshoot, met on the schematic: 0.00187262 mV (at most 24) at ff_high_rc iload=0.01
   row power_good_time, met on the schematic: 1.96421 us (at most 10) at ff_high_rc iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/startup.ff_high_rc/spec

load_step
---------

``signoff sim crossings/crossings.toml load_step --corner ss_hot --samples 0 -j 1 --out build/crossings/load_step.ss_hot``

::

   load_step ss_hot: undershoot_mv=182.15, release_overshoot_mv=126.52, release_rebound_mv=1.1039, pg_held=1, vout_before_v=1.1998, vout_loaded_v=1.1985
   load_step ss_hot vaux=3.0 vdd=1.45: undershoot_mv=182.15, release_overshoot_mv=126.52, release_rebound_mv=1.1039, pg_held=1, vout_before_v=1.1998, vout_loaded_v=1.1985
   row undershoot, missed on the schematic: 182.149 mV (at most 150) at ss_hot
   row pg_through_step, met on the schematic: 1 (at least 1) at ss_hot
   row undershoot_fast_low_supply, missed on the schematic: 182.149 mV (at most 150) at ss_hot vaux=3.0 vdd=1.45
   row release_overshoot, met on the schematic: 126.52 mV (at most 150) at ss_hot
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/load_step.ss_hot/spec
   exit code 1

``signoff sim crossings/crossings.toml load_step --corner ff_hot_low --samples 0 -j 1 --out build/crossings/load_step.ff_hot_low``

::

   load_step ff_hot_low: undershoot_mv=200.88, release_overshoot_mv=129.88, release_rebound_mv=1.7184, pg_held=1, vout_before_v=1.1997, vout_loaded_v=1.1979
   load_step ff_hot_low vaux=3.0 vdd=1.45: undershoot_mv=200.88, release_overshoot_mv=129.88, release_rebound_mv=1.7184, pg_held=1, vout_before_v=1.1997, vout_loaded_v=1.1979
   row undershoot, missed on the schematic: 200.879 mV (at most 150) at ff_hot_low
   row pg_through_step, met on the schematic: 1 (at least 1) at ff_hot_low
   row undershoot_fast_low_supply, missed on the schematic: 200.879 mV (at most 150) at ff_hot_low vaux=3.0 vdd=1.45
   row release_overshoot, met on the schematic: 129.877 mV (at most 150) at ff_hot_low
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/load_step.ff_hot_low/spec
   exit code 1

``signoff sim crossings/crossings.toml load_step --corner ff_cold_high --samples 0 -j 1 --out build/crossings/load_step.ff_cold_high``

::

   load_step ff_cold_high: undershoot_mv=143.07, release_overshoot_mv=99.539, release_rebound_mv=1.914, pg_held=1, vout_before_v=1.2, vout_loaded_v=1.1995
   load_step ff_cold_high vaux=3.0 vdd=1.45: undershoot_mv=143.82, release_overshoot_mv=104.06, release_rebound_mv=1.261, pg_held=1, vout_before_v=1.2, vout_loaded_v=1.1994
   row undershoot, met on the schematic: 143.074 mV (at most 150) at ff_cold_high
   row pg_through_step, met on the schematic: 1 (at least 1) at ff_cold_high
   row undershoot_fast_low_supply, met on the schematic: 143.821 mV (at most 150) at ff_cold_high vaux=3.0 vdd=1.45
   row release_overshoot, met on the schematic: 99.5389 mV (at most 150) at ff_cold_high
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/load_step.ff_cold_high/spec

``signoff sim crossings/crossings.toml load_step --corner ss_low_rc --samples 0 -j 1 --out build/crossings/load_step.ss_low_rc``

::

   load_step ss_low_rc: undershoot_mv=150.75, release_overshoot_mv=111.06, release_rebound_mv=1.0207, pg_held=1, vout_before_v=1.1999, vout_loaded_v=1.1994
   load_step ss_low_rc vaux=3.0 vdd=1.45: undershoot_mv=150.75, release_overshoot_mv=111.06, release_rebound_mv=1.0207, pg_held=1, vout_before_v=1.1999, vout_loaded_v=1.1994
   row undershoot, missed on the schematic: 150.751 mV (at most 150) at ss_low_rc
   row pg_through_step, met on the schematic: 1 (at least 1) at ss_low_rc
   row undershoot_fast_low_supply, missed on the schematic: 150.751 mV (at most 150) at ss_low_rc vaux=3.0 vdd=1.45
   row release_overshoot, met on the schematic: 111.062 mV (at most 150) at ss_low_rc
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/load_step.ss_low_rc/spec
   exit code 1

``signoff sim crossings/crossings.toml load_step --corner ff_high_rc --samples 0 -j 1 --out build/crossings/load_step.ff_high_rc``

::

   load_step ff_high_rc: undershoot_mv=167.88, release_overshoot_mv=108.89, release_rebound_mv=1.106, pg_held=1, vout_before_v=1.1997, vout_loaded_v=1.1993
   load_step ff_high_rc vaux=3.0 vdd=1.45: undershoot_mv=172.34, release_overshoot_mv=114.2, release_rebound_mv=1.2867, pg_held=1, vout_before_v=1.1996, vout_loaded_v=1.1982
   row undershoot, missed on the schematic: 167.878 mV (at most 150) at ff_high_rc
   row pg_through_step, met on the schematic: 1 (at least 1) at ff_high_rc
   row undershoot_fast_low_supply, missed on the schematic: 172.339 mV (at most 150) at ff_high_rc vaux=3.0 vdd=1.45
   row release_overshoot, met on the schematic: 108.886 mV (at most 150) at ff_high_rc
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/load_step.ff_high_rc/spec
   exit code 1

sink
----

``signoff sim crossings/crossings.toml sink --corner ss_hot --samples 0 -j 1 --out build/crossings/sink.ss_hot``

::

   sink ss_hot: ion=0.0095693, iaux_on=-3.005e-05, iref_on=-1.7113e-06, iaux_off=-6.3676e-10, iin_off=-7.1439e-11, i_after=1.0671e-09, t10=1.1921e-06, t90=1.2835e-06, t90_fall=4.0298e-06, t10_fall=4.1249e-06, ramp_final=0.42898, t_ramp=1.1693e-06, ipre=9.1196e-06, isink_ma=9.5693, t_edge_ns=91.371, t_start_ns=190.59, t_fall_ns=95.07, isink_pre_ma=0.0091196, ioff_na=0.7082, i_vaux_on_ua=30.05, i_vref_ua=1.7113, i_sink_off_2us_na=1.0671, ilow=0.0095615, isink_min_ma=9.5615, ihigh=0.0095705, isink_max_ma=9.5705, atest_gate=1.9896, atest_gate_v=1.9896, atest_fb=0.60127, atest_fb_v=0.60127
   sink ss_hot temp=85: ion=0.0095693, iaux_on=-3.005e-05, iref_on=-1.7113e-06, iaux_off=-6.3676e-10, iin_off=-7.1439e-11, i_after=1.0671e-09, t10=1.1921e-06, t90=1.2835e-06, t90_fall=4.0298e-06, t10_fall=4.1249e-06, ramp_final=0.42898, t_ramp=1.1693e-06, ipre=9.1196e-06, isink_ma=9.5693, t_edge_ns=91.371, t_start_ns=190.59, t_fall_ns=95.07, isink_pre_ma=0.0091196, ioff_na=0.7082, i_vaux_on_ua=30.05, i_vref_ua=1.7113, i_sink_off_2us_na=1.0671, ilow=0.0095615, isink_min_ma=9.5615, ihigh=0.0095705, isink_max_ma=9.5705, atest_gate=1.9896, atest_gate_v=1.9896, atest_fb=0.60127, atest_fb_v=0.60127
   sink ss_hot temp=-40: ion=0.0098926, iaux_on=-2.9226e-05, iref_on=-1.8123e-06, iaux_off=-1.1812e-10, iin_off=-1.4197e-11, i_after=1.1406e-12, t10=1.1761e-06, t90=1.2656e-06, t90_fall=4.0243e-06, t10_fall=4.1129e-06, ramp_final=0.42922, t_ramp=1.1597e-06, ipre=8.4862e-06, isink_ma=9.8926, t_edge_ns=89.484, t_start_ns=174.6, t_fall_ns=88.571, isink_pre_ma=0.0084861, ioff_na=0.13232, i_vaux_on_ua=29.226, i_vref_ua=1.8123, i_sink_off_2us_na=0.0011406, ilow=0.0098893, isink_min_ma=9.8893, ihigh=0.0098932, isink_max_ma=9.8932, atest_gate=1.9903, atest_gate_v=1.9903, atest_fb=0.60177, atest_fb_v=0.60177
   row sink_current_min, met on the schematic: 9.5615 mA (at least 9.5) at ss_hot
   row sink_current_max, met on the schematic: 9.56931 mA (at most 13) at ss_hot
   row sink_edge, met on the schematic: 91.371 ns (at least 60, at most 100) at ss_hot
   row sink_precurrent, met on the schematic: 0.00911964 mA (at most 0.02) at ss_hot
   row sink_fall_edge, met on the schematic: 95.07 ns (at least 60, at most 100) at ss_hot
   row sink_current_min_hot, met on the schematic: 9.5615 mA (at least 9.5) at ss_hot temp=85
   row sink_current_max_cold, met on the schematic: 9.89258 mA (at most 13) at ss_hot temp=-40
   row sink_edge_hot, met on the schematic: 91.371 ns (at least 60, at most 100) at ss_hot temp=85
   row sink_edge_cold, met on the schematic: 89.484 ns (at least 60, at most 100) at ss_hot temp=-40
   row sink_fall_edge_hot, met on the schematic: 95.07 ns (at least 60, at most 100) at ss_hot temp=85
   row sink_fall_edge_cold, met on the schematic: 88.571 ns (at least 60, at most 100) at ss_hot temp=-40
   row sink_precurrent_cold, met on the schematic: 0.00848615 mA (at most 0.02) at ss_hot temp=-40
   Not a sign-off. Schematic of ldo_test; runs in build/crossings/sink.ss_hot/spec

``signoff sim crossings/crossings.toml sink --corner ff_hot_low --samples 0 -j 1 --out build/crossings/sink.ff_hot_low``

::

   sink ff_hot_low: ion=0.012436, iaux_on=-3.9842e-05, iref_on=-2.2433e-06, iaux_off=-3.3676e-09, iin_off=-3.7547e-10, i_after=4.9659e-09, t10=1.1188e-06, t90=1.1837e-06, t90_fall=4.0231e-06, t10_fall=4.0909e-06, ramp_final=0.42881, t_ramp=1.101e-06, ipre=1.2603e-05, isink_ma=12.436, t_edge_ns=64.87, t_start_ns=117.31, t_fall_ns=67.784, isink_pre_ma=0.012603, ioff_na=3.7431, i_vaux_on_ua=39.842, i_vref_ua=2.2433, i_sink_off_2us_na=4.9659, ilow=0.012421, isink_min_ma=12.421, ihigh=0.012438, isink_max_ma=12.438, atest_gate=1.9917, atest_gate_v=1.9917, atest_fb=0.60114, atest_fb_v=0.60113
   sink ff_hot_low temp=85: ion=0.012436, iaux_on=-3.9842e-05, iref_on=-2.2433e-06, iaux_off=-3.3676e-09, iin_off=-3.7547e-10, i_after=4.9659e-09, t10=1.1188e-06, t90=1.1837e-06, t90_fall=4.0231e-06, t10_fall=4.0909e-06, ramp_final=0.42881, t_ramp=1.101e-06, ipre=1.2603e-05, isink_ma=12.436, t_edge_ns=64.87, t_start_ns=117.31, t_fall_ns=67.784, isink_pre_ma=0.012603, ioff_na=3.7431, i_vaux_on_ua=39.842, i_vref_ua=2.2433, i_sink_off_2us_na=4.9659, ilow=0.012421, isink_min_ma=12.421, ihigh=0.012438, isink_max_ma=12.438, atest_gate=1.9917, atest_gate_v=1.9917, atest_fb=0.60114, atest_fb_v=0.60113
   sink ff_hot_low temp=-40: ion=0.012859, iaux_on=-3.9304e-05, iref_on=-2.3744e-06, iaux_off=-1.1983e-10, iin_off=-1.4693e-11, i_after=1.6361e-12, t10=1.1075e-06, t90=1.1711e-06, t90_fall=4.0186e-06, t10_fall=4.0814e-06, ramp_final=0.42908, t_ramp=1.0948e-06, ipre=1.1283e-05, isink_ma=12.859, t_edge_ns=63.597, t_start_ns=106.01, t_fall_ns=62.829, isink_pre_ma=0.011283, ioff_na=0.13452, i_vaux_on_ua=39.304, i_vref_ua=2.3744, i_sink_off_2us_na=0.0016361, ilow=0.012853, isink_min_ma=12.853, ihigh=0.01286, isink_max_ma=12.86, atest_gate=1.9923, atest_gate_v=1.9923, atest_fb=0.60166, atest_fb_v=0.60166
   row sink_current_min, met on the schematic: 12.4214 mA (at least 9.5) at ff_hot_low
   row sink_current_max, met on the schematic: 12.4359 mA (at most 13) at ff_hot_low
   row sink_edge, met on the schematic: 64.87 ns (at least 60, at most 100) at ff_hot_low
   row sink_precurrent, met on the schematic: 0.0126031 mA (at most 0.02) at ff_hot_low
   row sink_fall_edge, met on the schematic: 67.784 ns (at least 60, at most 100) at ff_hot_low
   row sink_current_min_hot, met on the schematic: 12.4214 mA (at least 9.5) at ff_hot_low temp=85
   row sink_current_max_cold, met on the schematic: 12.8587 mA (at most 13) at ff_hot_low temp=-40
   row sink_edge_hot, met on the schematic: 64.87 ns (at least 60, at most 100) at ff_hot_low temp=85
   row sink_edge_cold, met on the schematic: 63.597 ns (at least 60, at most 100) at ff_hot_low temp=-40
   row sink_fall_edge_hot, met on the schematic: 67.784 ns (at least 60, at most 100) at ff_hot_low temp=85
   row sink_fall_edge_cold, met on the schematic: 62.829 ns (at least 60, at most 100) at ff_hot_low temp=-40
   row sink_precurrent_cold, met on the schematic: 0.011283 mA (at most 0.02) at ff_hot_low temp=-40
   Not a sign-off. Schematic of ldo_test; runs in build/crossings/sink.ff_hot_low/spec

``signoff sim crossings/crossings.toml sink --corner ff_cold_high --samples 0 -j 1 --out build/crossings/sink.ff_cold_high``

::

   sink ff_cold_high: ion=0.012896, iaux_on=-5.3469e-05, iref_on=-2.3703e-06, iaux_off=-1.46e-10, iin_off=-2.0336e-11, i_after=1.6449e-12, t10=1.0994e-06, t90=1.1641e-06, t90_fall=4.015e-06, t10_fall=4.0781e-06, ramp_final=0.42918, t_ramp=1.0884e-06, ipre=1.5188e-05, isink_ma=12.896, t_edge_ns=64.671, t_start_ns=97.944, t_fall_ns=63.026, isink_pre_ma=0.015189, ioff_na=0.16634, i_vaux_on_ua=53.469, i_vref_ua=2.3703, i_sink_off_2us_na=0.0016449, ilow=0.012892, isink_min_ma=12.892, ihigh=0.012897, isink_max_ma=12.897, atest_gate=1.9923, atest_gate_v=1.9923, atest_fb=0.60194, atest_fb_v=0.60194
   sink ff_cold_high temp=85: ion=0.012502, iaux_on=-5.2813e-05, iref_on=-2.236e-06, iaux_off=-4.0214e-09, iin_off=-4.7533e-10, i_after=4.966e-09, t10=1.1109e-06, t90=1.1773e-06, t90_fall=4.019e-06, t10_fall=4.0869e-06, ramp_final=0.42898, t_ramp=1.0955e-06, ipre=1.4892e-05, isink_ma=12.502, t_edge_ns=66.39, t_start_ns=109.37, t_fall_ns=67.847, isink_pre_ma=0.014892, ioff_na=4.4967, i_vaux_on_ua=52.813, i_vref_ua=2.236, i_sink_off_2us_na=4.966, ilow=0.012491, isink_min_ma=12.491, ihigh=0.012504, isink_max_ma=12.504, atest_gate=1.9918, atest_gate_v=1.9918, atest_fb=0.60145, atest_fb_v=0.60145
   sink ff_cold_high temp=-40: ion=0.012896, iaux_on=-5.3469e-05, iref_on=-2.3703e-06, iaux_off=-1.46e-10, iin_off=-2.0336e-11, i_after=1.6449e-12, t10=1.0994e-06, t90=1.1641e-06, t90_fall=4.015e-06, t10_fall=4.0781e-06, ramp_final=0.42918, t_ramp=1.0884e-06, ipre=1.5188e-05, isink_ma=12.896, t_edge_ns=64.671, t_start_ns=97.944, t_fall_ns=63.026, isink_pre_ma=0.015189, ioff_na=0.16634, i_vaux_on_ua=53.469, i_vref_ua=2.3703, i_sink_off_2us_na=0.0016449, ilow=0.012892, isink_min_ma=12.892, ihigh=0.012897, isink_max_ma=12.897, atest_gate=1.9923, atest_gate_v=1.9923, atest_fb=0.60194, atest_fb_v=0.60194
   row sink_current_min, met on the schematic: 12.892 mA (at least 9.5) at ff_cold_high
   row sink_current_max, met on the schematic: 12.8963 mA (at most 13) at ff_cold_high
   row sink_edge, met on the schematic: 64.671 ns (at least 60, at most 100) at ff_cold_high
   row sink_precurrent, met on the schematic: 0.0151885 mA (at most 0.02) at ff_cold_high
   row sink_fall_edge, met on the schematic: 63.026 ns (at least 60, at most 100) at ff_cold_high
   row sink_current_min_hot, met on the schematic: 12.4912 mA (at least 9.5) at ff_cold_high temp=85
   row sink_current_max_cold, met on the schematic: 12.8963 mA (at most 13) at ff_cold_high temp=-40
   row sink_edge_hot, met on the schematic: 66.39 ns (at least 60, at most 100) at ff_cold_high temp=85
   row sink_edge_cold, met on the schematic: 64.671 ns (at least 60, at most 100) at ff_cold_high temp=-40
   row sink_fall_edge_hot, met on the schematic: 67.847 ns (at least 60, at most 100) at ff_cold_high temp=85
   row sink_fall_edge_cold, met on the schematic: 63.026 ns (at least 60, at most 100) at ff_cold_high temp=-40
   row sink_precurrent_cold, met on the schematic: 0.0151885 mA (at most 0.02) at ff_cold_high temp=-40
   Not a sign-off. Schematic of ldo_test; runs in build/crossings/sink.ff_cold_high/spec

``signoff sim crossings/crossings.toml sink --corner ss_low_rc --samples 0 -j 1 --out build/crossings/sink.ss_low_rc``

::

   sink ss_low_rc: ion=0.012845, iaux_on=-3.7416e-05, iref_on=-2.4283e-06, iaux_off=-1.1812e-10, iin_off=-1.4197e-11, i_after=1.1515e-12, t10=1.1127e-06, t90=1.1744e-06, t90_fall=4.0224e-06, t10_fall=4.084e-06, ramp_final=0.42898, t_ramp=1.0993e-06, ipre=9.5571e-06, isink_ma=12.845, t_edge_ns=61.687, t_start_ns=111.22, t_fall_ns=61.598, isink_pre_ma=0.0095571, ioff_na=0.13232, i_vaux_on_ua=37.416, i_vref_ua=2.4283, i_sink_off_2us_na=0.0011515, ilow=0.012838, isink_min_ma=12.838, ihigh=0.012846, isink_max_ma=12.846, atest_gate=1.9928, atest_gate_v=1.9928, atest_fb=0.60201, atest_fb_v=0.60201
   sink ss_low_rc temp=85: ion=0.012414, iaux_on=-3.8194e-05, iref_on=-2.2941e-06, iaux_off=-6.3676e-10, iin_off=-7.1439e-11, i_after=1.0671e-09, t10=1.1231e-06, t90=1.1862e-06, t90_fall=4.0275e-06, t10_fall=4.0941e-06, ramp_final=0.42866, t_ramp=1.1047e-06, ipre=1.1362e-05, isink_ma=12.414, t_edge_ns=63.158, t_start_ns=121.58, t_fall_ns=66.618, isink_pre_ma=0.011362, ioff_na=0.7082, i_vaux_on_ua=38.194, i_vref_ua=2.2941, i_sink_off_2us_na=1.0671, ilow=0.012397, isink_min_ma=12.397, ihigh=0.012417, isink_max_ma=12.417, atest_gate=1.9923, atest_gate_v=1.9923, atest_fb=0.60155, atest_fb_v=0.60155
   sink ss_low_rc temp=-40: ion=0.012845, iaux_on=-3.7416e-05, iref_on=-2.4283e-06, iaux_off=-1.1812e-10, iin_off=-1.4197e-11, i_after=1.1515e-12, t10=1.1127e-06, t90=1.1744e-06, t90_fall=4.0224e-06, t10_fall=4.084e-06, ramp_final=0.42898, t_ramp=1.0993e-06, ipre=9.5571e-06, isink_ma=12.845, t_edge_ns=61.687, t_start_ns=111.22, t_fall_ns=61.598, isink_pre_ma=0.0095571, ioff_na=0.13232, i_vaux_on_ua=37.416, i_vref_ua=2.4283, i_sink_off_2us_na=0.0011515, ilow=0.012838, isink_min_ma=12.838, ihigh=0.012846, isink_max_ma=12.846, atest_gate=1.9928, atest_gate_v=1.9928, atest_fb=0.60201, atest_fb_v=0.60201
   row sink_current_min, met on the schematic: 12.8384 mA (at least 9.5) at ss_low_rc
   row sink_current_max, met on the schematic: 12.8446 mA (at most 13) at ss_low_rc
   row sink_edge, met on the schematic: 61.687 ns (at least 60, at most 100) at ss_low_rc
   row sink_precurrent, met on the schematic: 0.0095571 mA (at most 0.02) at ss_low_rc
   row sink_fall_edge, met on the schematic: 61.598 ns (at least 60, at most 100) at ss_low_rc
   row sink_current_min_hot, met on the schematic: 12.3967 mA (at least 9.5) at ss_low_rc temp=85
   row sink_current_max_cold, met on the schematic: 12.8446 mA (at most 13) at ss_low_rc temp=-40
   row sink_edge_hot, met on the schematic: 63.158 ns (at least 60, at most 100) at ss_low_rc temp=85
   row sink_edge_cold, met on the schematic: 61.687 ns (at least 60, at most 100) at ss_low_rc temp=-40
   row sink_fall_edge_hot, met on the schematic: 66.618 ns (at least 60, at most 100) at ss_low_rc temp=85
   row sink_fall_edge_cold, met on the schematic: 61.598 ns (at least 60, at most 100) at ss_low_rc temp=-40
   row sink_precurrent_cold, met on the schematic: 0.0095571 mA (at most 0.02) at ss_low_rc temp=-40
   Not a sign-off. Schematic of ldo_test; runs in build/crossings/sink.ss_low_rc/spec

``signoff sim crossings/crossings.toml sink --corner ff_high_rc --samples 0 -j 1 --out build/crossings/sink.ff_high_rc``

::

   sink ff_high_rc: ion=0.0096267, iaux_on=-4.1254e-05, iref_on=-1.6683e-06, iaux_off=-4.0214e-09, iin_off=-4.7533e-10, i_after=4.9659e-09, t10=1.1766e-06, t90=1.2724e-06, t90_fall=4.0211e-06, t10_fall=4.1184e-06, ramp_final=0.42923, t_ramp=1.1575e-06, ipre=1.2272e-05, isink_ma=9.6267, t_edge_ns=95.847, t_start_ns=175.06, t_fall_ns=97.36, isink_pre_ma=0.012272, ioff_na=4.4967, i_vaux_on_ua=41.254, i_vref_ua=1.6683, i_sink_off_2us_na=4.9659, ilow=0.0096213, isink_min_ma=9.6213, ihigh=0.0096276, isink_max_ma=9.6276, atest_gate=1.9888, atest_gate_v=1.9888, atest_fb=0.60114, atest_fb_v=0.60114
   sink ff_high_rc temp=85: ion=0.0096267, iaux_on=-4.1254e-05, iref_on=-1.6683e-06, iaux_off=-4.0214e-09, iin_off=-4.7533e-10, i_after=4.9659e-09, t10=1.1766e-06, t90=1.2724e-06, t90_fall=4.0211e-06, t10_fall=4.1184e-06, ramp_final=0.42923, t_ramp=1.1575e-06, ipre=1.2272e-05, isink_ma=9.6267, t_edge_ns=95.847, t_start_ns=175.06, t_fall_ns=97.36, isink_pre_ma=0.012272, ioff_na=4.4967, i_vaux_on_ua=41.254, i_vref_ua=1.6683, i_sink_off_2us_na=4.9659, ilow=0.0096213, isink_min_ma=9.6213, ihigh=0.0096276, isink_max_ma=9.6276, atest_gate=1.9888, atest_gate_v=1.9888, atest_fb=0.60114, atest_fb_v=0.60114
   sink ff_high_rc temp=-40: ion=0.0099289, iaux_on=-4.1528e-05, iref_on=-1.7688e-06, iaux_off=-1.46e-10, iin_off=-2.0336e-11, i_after=1.6349e-12, t10=1.1596e-06, t90=1.253e-06, t90_fall=4.0166e-06, t10_fall=4.1075e-06, ramp_final=0.42938, t_ramp=1.1459e-06, ipre=1.2479e-05, isink_ma=9.9289, t_edge_ns=93.382, t_start_ns=158.09, t_fall_ns=90.931, isink_pre_ma=0.012479, ioff_na=0.16634, i_vaux_on_ua=41.528, i_vref_ua=1.7688, i_sink_off_2us_na=0.0016349, ilow=0.0099264, isink_min_ma=9.9264, ihigh=0.0099294, isink_max_ma=9.9294, atest_gate=1.9896, atest_gate_v=1.9896, atest_fb=0.60168, atest_fb_v=0.60169
   row sink_current_min, met on the schematic: 9.62129 mA (at least 9.5) at ff_high_rc
   row sink_current_max, met on the schematic: 9.62672 mA (at most 13) at ff_high_rc
   row sink_edge, met on the schematic: 95.847 ns (at least 60, at most 100) at ff_high_rc
   row sink_precurrent, met on the schematic: 0.0122723 mA (at most 0.02) at ff_high_rc
   row sink_fall_edge, met on the schematic: 97.36 ns (at least 60, at most 100) at ff_high_rc
   row sink_current_min_hot, met on the schematic: 9.62129 mA (at least 9.5) at ff_high_rc temp=85
   row sink_current_max_cold, met on the schematic: 9.92891 mA (at most 13) at ff_high_rc temp=-40
   row sink_edge_hot, met on the schematic: 95.847 ns (at least 60, at most 100) at ff_high_rc temp=85
   row sink_edge_cold, met on the schematic: 93.382 ns (at least 60, at most 100) at ff_high_rc temp=-40
   row sink_fall_edge_hot, met on the schematic: 97.36 ns (at least 60, at most 100) at ff_high_rc temp=85
   row sink_fall_edge_cold, met on the schematic: 90.931 ns (at least 60, at most 100) at ff_high_rc temp=-40
   row sink_precurrent_cold, met on the schematic: 0.0124793 mA (at most 0.02) at ff_high_rc temp=-40
   Not a sign-off. Schematic of ldo_test; runs in build/crossings/sink.ff_high_rc/spec

iq
--

``signoff sim crossings/crossings.toml iq --corner ss_hot --samples 0 -j 1 --out build/crossings/iq.ss_hot``

::

   iq ss_hot iload=0.0005: i_vin=-0.00050861, i_vaux=-4.7133e-05, i_load=0.0004999, vout_iq=1.1998..1.1998, ignd_ua=55.84, ivaux_ua=47.133, ivin_ua=8.7074
   row ground_current, met on the schematic: 55.8402 uA (at most 120) at ss_hot iload=0.0005
   row vaux_current, met on the schematic: 47.1328 uA (at most 80) at ss_hot iload=0.0005
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/iq.ss_hot/spec

``signoff sim crossings/crossings.toml iq --corner ff_hot_low --samples 0 -j 1 --out build/crossings/iq.ff_hot_low``

::

   iq ff_hot_low iload=0.0005: i_vin=-0.00051123, i_vaux=-6.3873e-05, i_load=0.00049985, vout_iq=1.1996..1.1996, ignd_ua=75.251, ivaux_ua=63.873, ivin_ua=11.378
   row ground_current, met on the schematic: 75.251 uA (at most 120) at ff_hot_low iload=0.0005
   row vaux_current, met on the schematic: 63.8731 uA (at most 80) at ff_hot_low iload=0.0005
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/iq.ff_hot_low/spec

``signoff sim crossings/crossings.toml iq --corner ff_cold_high --samples 0 -j 1 --out build/crossings/iq.ff_cold_high``

::

   iq ff_cold_high iload=0.0005: i_vin=-0.00051186, i_vaux=-5.0884e-05, i_load=0.0005, vout_iq=1.2..1.2, ignd_ua=62.754, ivaux_ua=50.884, ivin_ua=11.87
   row ground_current, met on the schematic: 62.7536 uA (at most 120) at ff_cold_high iload=0.0005
   row vaux_current, met on the schematic: 50.884 uA (at most 80) at ff_cold_high iload=0.0005
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/iq.ff_cold_high/spec

``signoff sim crossings/crossings.toml iq --corner ss_low_rc --samples 0 -j 1 --out build/crossings/iq.ss_low_rc``

::

   iq ss_low_rc iload=0.0005: i_vin=-0.00051202, i_vaux=-4.3993e-05, i_load=0.00049997, vout_iq=1.1999..1.1999, ignd_ua=56.044, ivaux_ua=43.993, ivin_ua=12.051
   row ground_current, met on the schematic: 56.0445 uA (at most 120) at ss_low_rc iload=0.0005
   row vaux_current, met on the schematic: 43.9935 uA (at most 80) at ss_low_rc iload=0.0005
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/iq.ss_low_rc/spec

``signoff sim crossings/crossings.toml iq --corner ff_high_rc --samples 0 -j 1 --out build/crossings/iq.ff_high_rc``

::

   iq ff_high_rc iload=0.0005: i_vin=-0.00050846, i_vaux=-5.4484e-05, i_load=0.00049986, vout_iq=1.1997..1.1997, ignd_ua=63.084, ivaux_ua=54.484, ivin_ua=8.6005
   row ground_current, met on the schematic: 63.0843 uA (at most 120) at ff_high_rc iload=0.0005
   row vaux_current, met on the schematic: 54.4838 uA (at most 80) at ff_high_rc iload=0.0005
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/iq.ff_high_rc/spec

pgood
-----

``signoff sim crossings/crossings.toml pgood --corner ss_hot --samples 0 -j 1 --out build/crossings/pgood.ss_hot``

::

   pgood ss_hot: v_rise=1.1568, v_fall=1.0087, pg_rise_pct=96.402, pg_fall_pct=84.055, pg_edges=2, t_up=5.1066e-06, t_down=1.009e-05, iaux_low=-4.4295e-06, iin_low=-2.156e-11, iaux_high=-3.9723e-06, iin_high=-2.5664e-11, ib_pg=1.0171e-06, t_pg_delay_us=0.10159, t_pg_fall_delay_us=0.08535, i_pgood_low_ua=4.4296, i_pgood_high_ua=3.9724, i_pgood_ua=4.4296, ib_pg_ua=1.0171, t_up10=5.1206e-06, t_down10=1.0092e-05, t_pg_delay_10mv_us=0.11558, t_pg_fall_delay_10mv_us=0.08733, pg_start=2.8848e-08..2.8882e-08, o3_start=2.9606..2.9748, hold_area=3.6734e-06..3.6734e-06, pg_startup_glitch_v=2.8882e-08, o3_startup_min_v=2.9606, t_hold_us=1.2245, iaux_off=-1.5871e-10, iin_off=-2.156e-11 and 5 more
   row pg_rise_trip, met on the schematic: 96.4021 % (at least 94.5, at most 97.5) at ss_hot
   row pg_fall_trip, met on the schematic: 84.0554 % (at least 82, at most 86) at ss_hot
   row pg_delay, met on the schematic: 0.101587 us (at most 0.5) at ss_hot
   row pg_startup_glitch, met on the schematic: 2.88822e-08 V (at most 0.1) at ss_hot
   Not a sign-off. Schematic of ldo_pass, ldo_bias, ldo_pgood; runs in build/crossings/pgood.ss_hot/spec

``signoff sim crossings/crossings.toml pgood --corner ff_hot_low --samples 0 -j 1 --out build/crossings/pgood.ff_hot_low``

::

   pgood ff_hot_low: v_rise=1.1566, v_fall=1.0099, pg_rise_pct=96.38, pg_fall_pct=84.162, pg_edges=2, t_up=5.0766e-06, t_down=1.007e-05, iaux_low=-6.8143e-06, iin_low=-1.2243e-10, iaux_high=-6.1069e-06, iin_high=-1.3406e-10, ib_pg=1.389e-06, t_pg_delay_us=0.071607, t_pg_fall_delay_us=0.06496, i_pgood_low_ua=6.8144, i_pgood_high_ua=6.107, i_pgood_ua=6.8144, ib_pg_ua=1.389, t_up10=5.0875e-06, t_down10=1.0072e-05, t_pg_delay_10mv_us=0.082536, t_pg_fall_delay_10mv_us=0.06656, pg_start=3.2813e-08..3.3036e-08, o3_start=2.9368..2.9664, hold_area=2.4732e-06..2.5387e-06, pg_startup_glitch_v=3.3036e-08, o3_startup_min_v=2.9368, t_hold_us=0.84622, iaux_off=-5.9869e-10, iin_off=-1.2243e-10 and 5 more
   row pg_rise_trip, met on the schematic: 96.3804 % (at least 94.5, at most 97.5) at ff_hot_low
   row pg_fall_trip, met on the schematic: 84.1617 % (at least 82, at most 86) at ff_hot_low
   row pg_delay, met on the schematic: 0.071607 us (at most 0.5) at ff_hot_low
   row pg_startup_glitch, met on the schematic: 3.30363e-08 V (at most 0.1) at ff_hot_low
   Not a sign-off. Schematic of ldo_pass, ldo_bias, ldo_pgood; runs in build/crossings/pgood.ff_hot_low/spec

``signoff sim crossings/crossings.toml pgood --corner ff_cold_high --samples 0 -j 1 --out build/crossings/pgood.ff_cold_high``

::

   pgood ff_cold_high: v_rise=1.1568, v_fall=1.0081, pg_rise_pct=96.397, pg_fall_pct=84.008, pg_edges=2, t_up=5.0834e-06, t_down=1.0059e-05, iaux_low=-5.2716e-06, iin_low=-3.9488e-12, iaux_high=-4.7397e-06, iin_high=-3.8137e-12, ib_pg=1.0784e-06, t_pg_delay_us=0.078406, t_pg_fall_delay_us=0.05431, i_pgood_low_ua=5.2716, i_pgood_high_ua=4.7397, i_pgood_ua=5.2716, ib_pg_ua=1.0784, t_up10=5.0934e-06, t_down10=1.0061e-05, t_pg_delay_10mv_us=0.088407, t_pg_fall_delay_10mv_us=0.05581, pg_start=1.9318e-08..1.9427e-08, o3_start=3.5697..3.5774, hold_area=3.4613e-06..3.4613e-06, pg_startup_glitch_v=1.9427e-08, o3_startup_min_v=3.5697, t_hold_us=0.96147, iaux_off=-9.1701e-11, iin_off=-3.9488e-12 and 5 more
   row pg_rise_trip, met on the schematic: 96.3972 % (at least 94.5, at most 97.5) at ff_cold_high
   row pg_fall_trip, met on the schematic: 84.0084 % (at least 82, at most 86) at ff_cold_high
   row pg_delay, met on the schematic: 0.078406 us (at most 0.5) at ff_cold_high
   row pg_startup_glitch, met on the schematic: 1.94268e-08 V (at most 0.1) at ff_cold_high
   Not a sign-off. Schematic of ldo_pass, ldo_bias, ldo_pgood; runs in build/crossings/pgood.ff_cold_high/spec

``signoff sim crossings/crossings.toml pgood --corner ss_low_rc --samples 0 -j 1 --out build/crossings/pgood.ss_low_rc``

::

   pgood ss_low_rc: v_rise=1.1582, v_fall=1.0073, pg_rise_pct=96.513, pg_fall_pct=83.94, pg_edges=2, t_up=5.1164e-06, t_down=1.0079e-05, iaux_low=-3.8941e-06, iin_low=-2.9024e-12, iaux_high=-3.4966e-06, iin_high=-4.1044e-12, ib_pg=9.4978e-07, t_pg_delay_us=0.11139, t_pg_fall_delay_us=0.07392, i_pgood_low_ua=3.8941, i_pgood_high_ua=3.4966, i_pgood_ua=3.8941, ib_pg_ua=0.94978, t_up10=5.1314e-06, t_down10=1.0081e-05, t_pg_delay_10mv_us=0.12639, t_pg_fall_delay_10mv_us=0.07605, pg_start=1.6996e-08..9.6894e-08, o3_start=2.9797..2.9867, hold_area=3.8824e-06..3.9029e-06, pg_startup_glitch_v=9.6894e-08, o3_startup_min_v=2.9797, t_hold_us=1.301, iaux_off=-7.2488e-11, iin_off=-2.9024e-12 and 5 more
   row pg_rise_trip, met on the schematic: 96.5132 % (at least 94.5, at most 97.5) at ss_low_rc
   row pg_fall_trip, met on the schematic: 83.9398 % (at least 82, at most 86) at ss_low_rc
   row pg_delay, met on the schematic: 0.11139 us (at most 0.5) at ss_low_rc
   row pg_startup_glitch, met on the schematic: 9.68937e-08 V (at most 0.1) at ss_low_rc
   Not a sign-off. Schematic of ldo_pass, ldo_bias, ldo_pgood; runs in build/crossings/pgood.ss_low_rc/spec

``signoff sim crossings/crossings.toml pgood --corner ff_high_rc --samples 0 -j 1 --out build/crossings/pgood.ff_high_rc``

::

   pgood ff_high_rc: v_rise=1.1558, v_fall=1.0098, pg_rise_pct=96.316, pg_fall_pct=84.152, pg_edges=2, t_up=5.0837e-06, t_down=1.007e-05, iaux_low=-5.8564e-06, iin_low=-1.5468e-10, iaux_high=-5.2651e-06, iin_high=-1.6882e-10, ib_pg=1.1641e-06, t_pg_delay_us=0.078707, t_pg_fall_delay_us=0.0647, i_pgood_low_ua=5.8566, i_pgood_high_ua=5.2653, i_pgood_ua=5.8566, ib_pg_ua=1.1641, t_up10=5.0937e-06, t_down10=1.0071e-05, t_pg_delay_10mv_us=0.088707, t_pg_fall_delay_10mv_us=0.06571, pg_start=3.4383e-08..3.4632e-08, o3_start=3.5473..3.5634, hold_area=3.3205e-06..3.3205e-06, pg_startup_glitch_v=3.4632e-08, o3_startup_min_v=3.5473, t_hold_us=0.92237, iaux_off=-7.0675e-10, iin_off=-1.5468e-10 and 5 more
   row pg_rise_trip, met on the schematic: 96.3156 % (at least 94.5, at most 97.5) at ff_high_rc
   row pg_fall_trip, met on the schematic: 84.1518 % (at least 82, at most 86) at ff_high_rc
   row pg_delay, met on the schematic: 0.078707 us (at most 0.5) at ff_high_rc
   row pg_startup_glitch, met on the schematic: 3.46324e-08 V (at most 0.1) at ff_high_rc
   Not a sign-off. Schematic of ldo_pass, ldo_bias, ldo_pgood; runs in build/crossings/pgood.ff_high_rc/spec

sequencing
----------

``signoff sim crossings/crossings.toml sequencing --corner ss_hot --samples 0 -j 1 --out build/crossings/sequencing.ss_hot``

::

   sequencing ss_hot en_level=0 ramp_us=1 vaux_first=0: vout_peak_v=0.0049249..0.0049249, vout_end_v=8.4986e-05, i_aux_alone=6.3024e-08, i_vin_alone=-1.0005e-07, i_one_rail_ua=0.10005
   sequencing ss_hot en_level=0 ramp_us=1 vaux_first=1: vout_peak_v=0.0048388..0.0048388, vout_end_v=8.5079e-05, i_aux_alone=-7.0061e-08, i_vin_alone=2.2779e-09, i_one_rail_ua=0.070061
   sequencing ss_hot en_level=0 ramp_us=100 vaux_first=0: vout_peak_v=0.00018239..0.00018239, vout_end_v=8.5111e-05, i_aux_alone=2.9429e-08, i_vin_alone=-6.6353e-08, i_one_rail_ua=0.066353
   sequencing ss_hot en_level=0 ramp_us=100 vaux_first=1: vout_peak_v=0.00019329..0.00019329, vout_end_v=8.5297e-05, i_aux_alone=-2.4826e-08, i_vin_alone=1.0052e-09, i_one_rail_ua=0.024826
   sequencing ss_hot en_level=1 ramp_us=1 vaux_first=0: vout_peak_v=1.1998..1.1998, vout_end_v=1.1998, i_aux_alone=6.3024e-08, i_vin_alone=-1.0005e-07, i_one_rail_ua=0.10005
   sequencing ss_hot en_level=1 ramp_us=1 vaux_first=1: vout_peak_v=1.1998..1.1998, vout_end_v=1.1998, i_aux_alone=-7.0067e-08, i_vin_alone=2.2792e-09, i_one_rail_ua=0.070067
   sequencing ss_hot en_level=1 ramp_us=100 vaux_first=0: vout_peak_v=1.2018..1.2018, vout_end_v=1.1998, i_aux_alone=2.943e-08, i_vin_alone=-6.6353e-08, i_one_rail_ua=0.066353
   sequencing ss_hot en_level=1 ramp_us=100 vaux_first=1: vout_peak_v=1.2055..1.2055, vout_end_v=1.1998, i_aux_alone=-2.4826e-08, i_vin_alone=1.0054e-09, i_one_rail_ua=0.024826
   row sequencing_off, met on the schematic: 0.004924922 V (at most 0.1) at ss_hot en_level=0 ramp_us=1 vaux_first=0; 8 values from 0.00018239 to 0.0049249
   row sequencing_on, met on the schematic: 1.20552 V (at most 1.26) at ss_hot en_level=1 ramp_us=100 vaux_first=1; 8 values from 1.1998 to 1.2055
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/sequencing.ss_hot/spec

``signoff sim crossings/crossings.toml sequencing --corner ff_hot_low --samples 0 -j 1 --out build/crossings/sequencing.ff_hot_low``

::

   sequencing ff_hot_low en_level=0 ramp_us=1 vaux_first=0: vout_peak_v=0.0052819..0.0052819, vout_end_v=0.00039709, i_aux_alone=5.5597e-08, i_vin_alone=-2.3107e-07, i_one_rail_ua=0.23107
   sequencing ff_hot_low en_level=0 ramp_us=1 vaux_first=1: vout_peak_v=0.005196, vout_end_v=0.0003972, i_aux_alone=-1.2248e-07, i_vin_alone=3.1854e-09, i_one_rail_ua=0.12248
   sequencing ff_hot_low en_level=0 ramp_us=100 vaux_first=0: vout_peak_v=0.00047528..0.00047528, vout_end_v=0.00039733, i_aux_alone=2.4043e-08, i_vin_alone=-1.9926e-07, i_one_rail_ua=0.19926
   sequencing ff_hot_low en_level=0 ramp_us=100 vaux_first=1: vout_peak_v=0.0004807..0.0004807, vout_end_v=0.0003975, i_aux_alone=-4.794e-08, i_vin_alone=1.2544e-09, i_one_rail_ua=0.04794
   sequencing ff_hot_low en_level=1 ramp_us=1 vaux_first=0: vout_peak_v=1.1999..1.1999, vout_end_v=1.1996, i_aux_alone=5.559e-08, i_vin_alone=-2.3106e-07, i_one_rail_ua=0.23106
   sequencing ff_hot_low en_level=1 ramp_us=1 vaux_first=1: vout_peak_v=1.1998..1.1998, vout_end_v=1.1996, i_aux_alone=-1.2248e-07, i_vin_alone=3.1888e-09, i_one_rail_ua=0.12248
   sequencing ff_hot_low en_level=1 ramp_us=100 vaux_first=0: vout_peak_v=1.2009..1.2009, vout_end_v=1.1996, i_aux_alone=2.4042e-08, i_vin_alone=-1.9925e-07, i_one_rail_ua=0.19925
   sequencing ff_hot_low en_level=1 ramp_us=100 vaux_first=1: vout_peak_v=1.202..1.202, vout_end_v=1.1996, i_aux_alone=-4.794e-08, i_vin_alone=1.2545e-09, i_one_rail_ua=0.04794
   row sequencing_off, met on the schematic: 0.005281924 V (at most 0.1) at ff_hot_low en_level=0 ramp_us=1 vaux_first=0; 7 values from 0.00047528 to 0.0052819
   row sequencing_on, met on the schematic: 1.201981 V (at most 1.26) at ff_hot_low en_level=1 ramp_us=100 vaux_first=1; 8 values from 1.1998 to 1.202
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/sequencing.ff_hot_low/spec

``signoff sim crossings/crossings.toml sequencing --corner ff_cold_high --samples 0 -j 1 --out build/crossings/sequencing.ff_cold_high``

::

   sequencing ff_cold_high en_level=0 ramp_us=1 vaux_first=0: vout_peak_v=0.0066258..0.0066258, vout_end_v=-3.4155e-08, i_aux_alone=5.1966e-08, i_vin_alone=-5.1335e-08, i_one_rail_ua=0.051335
   sequencing ff_cold_high en_level=0 ramp_us=1 vaux_first=1: vout_peak_v=0.0065049..0.0065049, vout_end_v=-1.2541e-08, i_aux_alone=-2.3157e-07, i_vin_alone=2.4286e-09, i_one_rail_ua=0.23157
   sequencing ff_cold_high en_level=0 ramp_us=100 vaux_first=0: vout_peak_v=0.00013859..0.00013859, vout_end_v=-1.6762e-08, i_aux_alone=2.329e-08, i_vin_alone=-2.2834e-08, i_one_rail_ua=0.022834
   sequencing ff_cold_high en_level=0 ramp_us=100 vaux_first=1: vout_peak_v=0.00015258..0.00015258, vout_end_v=6.0095e-08, i_aux_alone=-9.6995e-08, i_vin_alone=8.8146e-10, i_one_rail_ua=0.096995
   sequencing ff_cold_high en_level=1 ramp_us=1 vaux_first=0: vout_peak_v=1.2003..1.2003, vout_end_v=1.2, i_aux_alone=5.1964e-08, i_vin_alone=-5.1334e-08, i_one_rail_ua=0.051334
   sequencing ff_cold_high en_level=1 ramp_us=1 vaux_first=1: vout_peak_v=1.2001..1.2001, vout_end_v=1.2, i_aux_alone=-2.3175e-07, i_vin_alone=2.4319e-09, i_one_rail_ua=0.23175
   sequencing ff_cold_high en_level=1 ramp_us=100 vaux_first=0: vout_peak_v=1.2014..1.2014, vout_end_v=1.2, i_aux_alone=2.329e-08, i_vin_alone=-2.2834e-08, i_one_rail_ua=0.022834
   sequencing ff_cold_high en_level=1 ramp_us=100 vaux_first=1: vout_peak_v=1.202..1.202, vout_end_v=1.2, i_aux_alone=-9.6995e-08, i_vin_alone=8.8147e-10, i_one_rail_ua=0.096995
   row sequencing_off, met on the schematic: 0.006625834 V (at most 0.1) at ff_cold_high en_level=0 ramp_us=1 vaux_first=0; 8 values from 0.00013859 to 0.0066258
   row sequencing_on, met on the schematic: 1.202025 V (at most 1.26) at ff_cold_high en_level=1 ramp_us=100 vaux_first=1; 8 values from 1.2001 to 1.202
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/sequencing.ff_cold_high/spec

``signoff sim crossings/crossings.toml sequencing --corner ss_low_rc --samples 0 -j 1 --out build/crossings/sequencing.ss_low_rc``

::

   sequencing ss_low_rc en_level=0 ramp_us=1 vaux_first=0: vout_peak_v=0.0054583..0.0054583, vout_end_v=-2.7583e-08, i_aux_alone=6.4229e-08, i_vin_alone=-6.2796e-08, i_one_rail_ua=0.062796
   sequencing ss_low_rc en_level=0 ramp_us=1 vaux_first=1: vout_peak_v=0.0053683..0.0053683, vout_end_v=-1.4265e-08, i_aux_alone=-4.0128e-08, i_vin_alone=1.7262e-09, i_one_rail_ua=0.040128
   sequencing ss_low_rc en_level=0 ramp_us=100 vaux_first=0: vout_peak_v=0.00014134..0.00014134, vout_end_v=-1.4619e-08, i_aux_alone=2.1807e-08, i_vin_alone=-2.1135e-08, i_one_rail_ua=0.021135
   sequencing ss_low_rc en_level=0 ramp_us=100 vaux_first=1: vout_peak_v=0.00014617..0.00014617, vout_end_v=1.6678e-08, i_aux_alone=-2.1288e-08, i_vin_alone=7.2931e-10, i_one_rail_ua=0.021288
   sequencing ss_low_rc en_level=1 ramp_us=1 vaux_first=0: vout_peak_v=1.2001..1.2001, vout_end_v=1.1999, i_aux_alone=6.4229e-08, i_vin_alone=-6.2796e-08, i_one_rail_ua=0.062796
   sequencing ss_low_rc en_level=1 ramp_us=1 vaux_first=1: vout_peak_v=1.2..1.2, vout_end_v=1.1999, i_aux_alone=-4.0082e-08, i_vin_alone=1.7238e-09, i_one_rail_ua=0.040082
   sequencing ss_low_rc en_level=1 ramp_us=100 vaux_first=0: vout_peak_v=1.2011..1.2011, vout_end_v=1.1999, i_aux_alone=2.1807e-08, i_vin_alone=-2.1135e-08, i_one_rail_ua=0.021135
   sequencing ss_low_rc en_level=1 ramp_us=100 vaux_first=1: vout_peak_v=1.2023..1.2023, vout_end_v=1.1999, i_aux_alone=-2.1288e-08, i_vin_alone=7.2932e-10, i_one_rail_ua=0.021288
   row sequencing_off, met on the schematic: 0.005458324 V (at most 0.1) at ss_low_rc en_level=0 ramp_us=1 vaux_first=0; 8 values from 0.00014134 to 0.0054583
   row sequencing_on, met on the schematic: 1.20227 V (at most 1.26) at ss_low_rc en_level=1 ramp_us=100 vaux_first=1; 8 values from 1.2 to 1.2023
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/sequencing.ss_low_rc/spec

``signoff sim crossings/crossings.toml sequencing --corner ff_high_rc --samples 0 -j 1 --out build/crossings/sequencing.ff_high_rc``

::

   sequencing ff_high_rc en_level=0 ramp_us=1 vaux_first=0: vout_peak_v=0.0060995..0.0060995, vout_end_v=0.00050264, i_aux_alone=7.0508e-08, i_vin_alone=-2.9131e-07, i_one_rail_ua=0.29131
   sequencing ff_high_rc en_level=0 ramp_us=1 vaux_first=1: vout_peak_v=0.0060214..0.0060214, vout_end_v=0.00050275, i_aux_alone=-1.4291e-07, i_vin_alone=3.1323e-09, i_one_rail_ua=0.14291
   sequencing ff_high_rc en_level=0 ramp_us=100 vaux_first=0: vout_peak_v=0.0006048..0.0006048, vout_end_v=0.00050289, i_aux_alone=3.523e-08, i_vin_alone=-2.5594e-07, i_one_rail_ua=0.25594
   sequencing ff_high_rc en_level=0 ramp_us=100 vaux_first=1: vout_peak_v=0.00060479..0.00060479, vout_end_v=0.00050307, i_aux_alone=-5.9173e-08, i_vin_alone=1.3064e-09, i_one_rail_ua=0.059173
   sequencing ff_high_rc en_level=1 ramp_us=1 vaux_first=0: vout_peak_v=1.1997..1.1997, vout_end_v=1.1997, i_aux_alone=7.0426e-08, i_vin_alone=-2.9127e-07, i_one_rail_ua=0.29126
   sequencing ff_high_rc en_level=1 ramp_us=1 vaux_first=1: vout_peak_v=1.2003..1.2003, vout_end_v=1.1997, i_aux_alone=-1.4291e-07, i_vin_alone=3.1367e-09, i_one_rail_ua=0.14291
   sequencing ff_high_rc en_level=1 ramp_us=100 vaux_first=0: vout_peak_v=1.2021..1.2021, vout_end_v=1.1997, i_aux_alone=3.523e-08, i_vin_alone=-2.5597e-07, i_one_rail_ua=0.25597
   sequencing ff_high_rc en_level=1 ramp_us=100 vaux_first=1: vout_peak_v=1.2057..1.2058, vout_end_v=1.1997, i_aux_alone=-5.9173e-08, i_vin_alone=1.3064e-09, i_one_rail_ua=0.059173
   row sequencing_off, met on the schematic: 0.006099541 V (at most 0.1) at ff_high_rc en_level=0 ramp_us=1 vaux_first=0; 8 values from 0.00060479 to 0.0060995
   row sequencing_on, met on the schematic: 1.20575 V (at most 1.26) at ff_high_rc en_level=1 ramp_us=100 vaux_first=1; 8 values from 1.1997 to 1.2058
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/sequencing.ff_high_rc/spec
