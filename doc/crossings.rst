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

   dc ss_hot: vout=1.1994, pg_v=1.45, vout_sel10=1.1994
   row vout_sel10, met on the schematic: 1.19944 V (at least 1.176, at most 1.224) at ss_hot
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/dc.ss_hot/spec

``signoff sim crossings/crossings.toml dc --corner ff_hot_low --samples 0 -j 1 --out build/crossings/dc.ff_hot_low``

::

   dc ff_hot_low: vout=1.1997, pg_v=1.45, vout_sel10=1.1997
   row vout_sel10, met on the schematic: 1.19972 V (at least 1.176, at most 1.224) at ff_hot_low
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/dc.ff_hot_low/spec

``signoff sim crossings/crossings.toml dc --corner ff_cold_high --samples 0 -j 1 --out build/crossings/dc.ff_cold_high``

::

   dc ff_cold_high: vout=1.2, pg_v=1.9369, vout_sel10=1.2
   row vout_sel10, met on the schematic: 1.2 V (at least 1.176, at most 1.224) at ff_cold_high
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/dc.ff_cold_high/spec

``signoff sim crossings/crossings.toml dc --corner ss_low_rc --samples 0 -j 1 --out build/crossings/dc.ss_low_rc``

::

   dc ss_low_rc: vout=1.1998, pg_v=1.4491, vout_sel10=1.1998
   row vout_sel10, met on the schematic: 1.19982 V (at least 1.176, at most 1.224) at ss_low_rc
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/dc.ss_low_rc/spec

``signoff sim crossings/crossings.toml dc --corner ff_high_rc --samples 0 -j 1 --out build/crossings/dc.ff_high_rc``

::

   dc ff_high_rc: vout=1.1998, pg_v=1.9604, vout_sel10=1.1998
   row vout_sel10, met on the schematic: 1.19978 V (at least 1.176, at most 1.224) at ff_high_rc
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/dc.ff_high_rc/spec

loop
----

``signoff sim crossings/crossings.toml loop --corner ss_hot --samples 0 -j 1 --out build/crossings/loop.ss_hot``

::

   loop ss_hot iload=0.0005: vout_loop=1.1994, op_gate_v=1.8818, op_pg_high=1, op_bias_ok=1, pm_deg=77.206, ugf_mhz=0.24995, dc_gain_db=61.583
   loop ss_hot iload=0.01: vout_loop=1.1986, op_gate_v=2.0835, op_pg_high=1, op_bias_ok=1, pm_deg=84.908, ugf_mhz=0.24627, dc_gain_db=35.448
   loop ss_hot gm_scale=0.8 iload=0.0005: vout_loop=1.1993, op_gate_v=1.8817, op_pg_high=1, op_bias_ok=1, pm_deg=77.734, ugf_mhz=0.1978, dc_gain_db=59.67
   loop ss_hot gm_scale=0.8 iload=0.01: vout_loop=1.1983, op_gate_v=2.0832, op_pg_high=1, op_bias_ok=1, pm_deg=84.359, ugf_mhz=0.19444, dc_gain_db=33.496
   loop ss_hot gm_scale=1.2 iload=0.0005: vout_loop=1.1995, op_gate_v=1.882, op_pg_high=1, op_bias_ok=1, pm_deg=76.591, ugf_mhz=0.29853, dc_gain_db=62.992
   loop ss_hot gm_scale=1.2 iload=0.01: vout_loop=1.1988, op_gate_v=2.0837, op_pg_high=1, op_bias_ok=1, pm_deg=85.376, ugf_mhz=0.29498, dc_gain_db=36.92
   row phase_margin, met on the schematic: 77.2055 deg (at least 55) at ss_hot iload=0.0005; 2 values from 77.206 to 84.908
   row phase_margin_gm_sweep, met on the schematic: 76.5912 deg (at least 55) at ss_hot gm_scale=1.2 iload=0.0005; 4 values from 76.591 to 85.376
   row loop_state_vout, met on the schematic: 1.19857 V (at least 1.176, at most 1.224) at ss_hot iload=0.01; 2 values from 1.1986 to 1.1994
   row loop_state_pg, met on the schematic: 1 (at least 1) at ss_hot iload=0.0005; 2 values from 1 to 1
   row loop_state_bias_ok, met on the schematic: 1 (at least 1) at ss_hot iload=0.0005; 2 values from 1 to 1
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/loop.ss_hot/spec

``signoff sim crossings/crossings.toml loop --corner ff_hot_low --samples 0 -j 1 --out build/crossings/loop.ff_hot_low``

::

   loop ff_hot_low iload=0.0005: vout_loop=1.1997, op_gate_v=1.7817, op_pg_high=1, op_bias_ok=1, pm_deg=73.217, ugf_mhz=0.38368, dc_gain_db=63.201
   loop ff_hot_low iload=0.01: vout_loop=1.1989, op_gate_v=1.981, op_pg_high=1, op_bias_ok=1, pm_deg=82.558, ugf_mhz=0.38025, dc_gain_db=35.356
   loop ff_hot_low gm_scale=0.8 iload=0.0005: vout_loop=1.1997, op_gate_v=1.7817, op_pg_high=1, op_bias_ok=1, pm_deg=74.05, ugf_mhz=0.30672, dc_gain_db=61.419
   loop ff_hot_low gm_scale=0.8 iload=0.01: vout_loop=1.1986, op_gate_v=1.9807, op_pg_high=1, op_bias_ok=1, pm_deg=82.07, ugf_mhz=0.30306, dc_gain_db=33.45
   loop ff_hot_low gm_scale=1.2 iload=0.0005: vout_loop=1.1997, op_gate_v=1.7818, op_pg_high=1, op_bias_ok=1, pm_deg=72.369, ugf_mhz=0.45371, dc_gain_db=64.428
   loop ff_hot_low gm_scale=1.2 iload=0.01: vout_loop=1.199, op_gate_v=1.9811, op_pg_high=1, op_bias_ok=1, pm_deg=82.974, ugf_mhz=0.4514, dc_gain_db=36.781
   row phase_margin, met on the schematic: 73.2173 deg (at least 55) at ff_hot_low iload=0.0005; 2 values from 73.217 to 82.558
   row phase_margin_gm_sweep, met on the schematic: 72.3686 deg (at least 55) at ff_hot_low gm_scale=1.2 iload=0.0005; 4 values from 72.369 to 82.974
   row loop_state_vout, met on the schematic: 1.19886 V (at least 1.176, at most 1.224) at ff_hot_low iload=0.01; 2 values from 1.1989 to 1.1997
   row loop_state_pg, met on the schematic: 1 (at least 1) at ff_hot_low iload=0.0005; 2 values from 1 to 1
   row loop_state_bias_ok, met on the schematic: 1 (at least 1) at ff_hot_low iload=0.0005; 2 values from 1 to 1
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/loop.ff_hot_low/spec

``signoff sim crossings/crossings.toml loop --corner ff_cold_high --samples 0 -j 1 --out build/crossings/loop.ff_cold_high``

::

   loop ff_cold_high iload=0.0005: vout_loop=1.2, op_gate_v=1.9507, op_pg_high=1, op_bias_ok=1, pm_deg=73.499, ugf_mhz=0.45376, dc_gain_db=73.624
   loop ff_cold_high iload=0.01: vout_loop=1.2, op_gate_v=2.0863, op_pg_high=1, op_bias_ok=1, pm_deg=80.398, ugf_mhz=0.45911, dc_gain_db=73.684
   loop ff_cold_high gm_scale=0.8 iload=0.0005: vout_loop=1.2, op_gate_v=1.9507, op_pg_high=1, op_bias_ok=1, pm_deg=73.669, ugf_mhz=0.36038, dc_gain_db=71.654
   loop ff_cold_high gm_scale=0.8 iload=0.01: vout_loop=1.2, op_gate_v=2.0863, op_pg_high=1, op_bias_ok=1, pm_deg=79.159, ugf_mhz=0.36366, dc_gain_db=71.718
   loop ff_cold_high gm_scale=1.2 iload=0.0005: vout_loop=1.2, op_gate_v=1.9507, op_pg_high=1, op_bias_ok=1, pm_deg=73.134, ugf_mhz=0.54013, dc_gain_db=75.078
   loop ff_cold_high gm_scale=1.2 iload=0.01: vout_loop=1.2, op_gate_v=2.0863, op_pg_high=1, op_bias_ok=1, pm_deg=81.324, ugf_mhz=0.54837, dc_gain_db=75.141
   row phase_margin, met on the schematic: 73.4992 deg (at least 55) at ff_cold_high iload=0.0005; 2 values from 73.499 to 80.398
   row phase_margin_gm_sweep, met on the schematic: 73.134 deg (at least 55) at ff_cold_high gm_scale=1.2 iload=0.0005; 4 values from 73.134 to 81.324
   row loop_state_vout, met on the schematic: 1.19999 V (at least 1.176, at most 1.224) at ff_cold_high iload=0.01; 2 values from 1.2 to 1.2
   row loop_state_pg, met on the schematic: 1 (at least 1) at ff_cold_high iload=0.0005; 2 values from 1 to 1
   row loop_state_bias_ok, met on the schematic: 1 (at least 1) at ff_cold_high iload=0.0005; 2 values from 1 to 1
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/loop.ff_cold_high/spec

``signoff sim crossings/crossings.toml loop --corner ss_low_rc --samples 0 -j 1 --out build/crossings/loop.ss_low_rc``

::

   loop ss_low_rc iload=0.0005: vout_loop=1.1998, op_gate_v=2.0766, op_pg_high=1, op_bias_ok=1, pm_deg=75.845, ugf_mhz=0.38404, dc_gain_db=70.63
   loop ss_low_rc iload=0.01: vout_loop=1.1998, op_gate_v=2.2107, op_pg_high=1, op_bias_ok=1, pm_deg=81.48, ugf_mhz=0.38111, dc_gain_db=66.204
   loop ss_low_rc gm_scale=0.8 iload=0.0005: vout_loop=1.1998, op_gate_v=2.0765, op_pg_high=1, op_bias_ok=1, pm_deg=76.19, ugf_mhz=0.3006, dc_gain_db=68.418
   loop ss_low_rc gm_scale=0.8 iload=0.01: vout_loop=1.1997, op_gate_v=2.2107, op_pg_high=1, op_bias_ok=1, pm_deg=80.664, ugf_mhz=0.29784, dc_gain_db=63.955
   loop ss_low_rc gm_scale=1.2 iload=0.0005: vout_loop=1.1998, op_gate_v=2.0766, op_pg_high=1, op_bias_ok=1, pm_deg=75.442, ugf_mhz=0.46113, dc_gain_db=72.286
   loop ss_low_rc gm_scale=1.2 iload=0.01: vout_loop=1.1998, op_gate_v=2.2108, op_pg_high=1, op_bias_ok=1, pm_deg=82.164, ugf_mhz=0.4584, dc_gain_db=67.846
   row phase_margin, met on the schematic: 75.845 deg (at least 55) at ss_low_rc iload=0.0005; 2 values from 75.845 to 81.48
   row phase_margin_gm_sweep, met on the schematic: 75.4425 deg (at least 55) at ss_low_rc gm_scale=1.2 iload=0.0005; 4 values from 75.442 to 82.164
   row loop_state_vout, met on the schematic: 1.19979 V (at least 1.176, at most 1.224) at ss_low_rc iload=0.01; 2 values from 1.1998 to 1.1998
   row loop_state_pg, met on the schematic: 1 (at least 1) at ss_low_rc iload=0.0005; 2 values from 1 to 1
   row loop_state_bias_ok, met on the schematic: 1 (at least 1) at ss_low_rc iload=0.0005; 2 values from 1 to 1
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/loop.ss_low_rc/spec

``signoff sim crossings/crossings.toml loop --corner ff_high_rc --samples 0 -j 1 --out build/crossings/loop.ff_high_rc``

::

   loop ff_high_rc iload=0.0005: vout_loop=1.1998, op_gate_v=1.7511, op_pg_high=1, op_bias_ok=1, pm_deg=75.115, ugf_mhz=0.29485, dc_gain_db=68.498
   loop ff_high_rc iload=0.01: vout_loop=1.1997, op_gate_v=1.9546, op_pg_high=1, op_bias_ok=1, pm_deg=83.253, ugf_mhz=0.30006, dc_gain_db=68.609
   loop ff_high_rc gm_scale=0.8 iload=0.0005: vout_loop=1.1998, op_gate_v=1.7511, op_pg_high=1, op_bias_ok=1, pm_deg=75.62, ugf_mhz=0.23671, dc_gain_db=66.874
   loop ff_high_rc gm_scale=0.8 iload=0.01: vout_loop=1.1997, op_gate_v=1.9546, op_pg_high=1, op_bias_ok=1, pm_deg=82.174, ugf_mhz=0.23988, dc_gain_db=66.974
   loop ff_high_rc gm_scale=1.2 iload=0.0005: vout_loop=1.1998, op_gate_v=1.7511, op_pg_high=1, op_bias_ok=1, pm_deg=74.415, ugf_mhz=0.34957, dc_gain_db=69.605
   loop ff_high_rc gm_scale=1.2 iload=0.01: vout_loop=1.1998, op_gate_v=1.9546, op_pg_high=1, op_bias_ok=1, pm_deg=84.022, ugf_mhz=0.35734, dc_gain_db=69.746
   row phase_margin, met on the schematic: 75.1146 deg (at least 55) at ff_high_rc iload=0.0005; 2 values from 75.115 to 83.253
   row phase_margin_gm_sweep, met on the schematic: 74.4154 deg (at least 55) at ff_high_rc gm_scale=1.2 iload=0.0005; 4 values from 74.415 to 84.022
   row loop_state_vout, met on the schematic: 1.19974 V (at least 1.176, at most 1.224) at ff_high_rc iload=0.01; 2 values from 1.1997 to 1.1998
   row loop_state_pg, met on the schematic: 1 (at least 1) at ff_high_rc iload=0.0005; 2 values from 1 to 1
   row loop_state_bias_ok, met on the schematic: 1 (at least 1) at ff_high_rc iload=0.0005; 2 values from 1 to 1
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/loop.ff_high_rc/spec

psrr
----

``signoff sim crossings/crossings.toml psrr --corner ss_hot --samples 0 -j 1 --out build/crossings/psrr.ss_hot``

::

   psrr ss_hot iload=0.01: vout_psrr=1.1986, op_gate_v=2.0835, op_pg_high=1, op_bias_ok=1, psrr_100k_db=32.799..32.799, psrr_1m_db=16.395..16.395
   psrr ss_hot iload=0.01 temp=85: vout_psrr=1.1986, op_gate_v=2.0835, op_pg_high=1, op_bias_ok=1, psrr_100k_db=32.799..32.799, psrr_1m_db=16.395..16.395
   psrr ss_hot iload=0.01 vaux=3.0 vdd=1.45: vout_psrr=1.1986, op_gate_v=2.0835, op_pg_high=1, op_bias_ok=1, psrr_100k_db=32.799..32.799, psrr_1m_db=16.395..16.395
   row psrr_100k, met on the schematic: 32.7986 dB (at least 26) at ss_hot iload=0.01; 2 values from 32.799 to 32.799
   row psrr_1m, missed on the schematic: 16.39508 dB (at least 20) at ss_hot iload=0.01; 2 values from 16.395 to 16.395, 2 outside
   row psrr_100k_slow_hot, met on the schematic: 32.7986 dB (at least 26) at ss_hot iload=0.01 temp=85; 2 values from 32.799 to 32.799
   row psrr_100k_fast_low_supply, met on the schematic: 32.7986 dB (at least 26) at ss_hot iload=0.01 vaux=3.0 vdd=1.45; 2 values from 32.799 to 32.799
   row psrr_state_vout, met on the schematic: 1.19857 V (at least 1.176, at most 1.224) at ss_hot iload=0.01
   row psrr_state_pg, met on the schematic: 1 (at least 1) at ss_hot iload=0.01
   row psrr_state_bias_ok, met on the schematic: 1 (at least 1) at ss_hot iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/psrr.ss_hot/spec

``signoff sim crossings/crossings.toml psrr --corner ff_hot_low --samples 0 -j 1 --out build/crossings/psrr.ff_hot_low``

::

   psrr ff_hot_low iload=0.01: vout_psrr=1.1989, op_gate_v=1.981, op_pg_high=1, op_bias_ok=1, psrr_100k_db=31.753..31.753, psrr_1m_db=15.494..15.494
   psrr ff_hot_low iload=0.01 temp=85: vout_psrr=1.1989, op_gate_v=1.981, op_pg_high=1, op_bias_ok=1, psrr_100k_db=31.753..31.753, psrr_1m_db=15.494..15.494
   psrr ff_hot_low iload=0.01 vaux=3.0 vdd=1.45: vout_psrr=1.1989, op_gate_v=1.981, op_pg_high=1, op_bias_ok=1, psrr_100k_db=31.753..31.753, psrr_1m_db=15.494..15.494
   row psrr_100k, met on the schematic: 31.75277 dB (at least 26) at ff_hot_low iload=0.01; 2 values from 31.753 to 31.753
   row psrr_1m, missed on the schematic: 15.4943 dB (at least 20) at ff_hot_low iload=0.01; 2 values from 15.494 to 15.494, 2 outside
   row psrr_100k_slow_hot, met on the schematic: 31.75277 dB (at least 26) at ff_hot_low iload=0.01 temp=85; 2 values from 31.753 to 31.753
   row psrr_100k_fast_low_supply, met on the schematic: 31.75277 dB (at least 26) at ff_hot_low iload=0.01 vaux=3.0 vdd=1.45; 2 values from 31.753 to 31.753
   row psrr_state_vout, met on the schematic: 1.19886 V (at least 1.176, at most 1.224) at ff_hot_low iload=0.01
   row psrr_state_pg, met on the schematic: 1 (at least 1) at ff_hot_low iload=0.01
   row psrr_state_bias_ok, met on the schematic: 1 (at least 1) at ff_hot_low iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/psrr.ff_hot_low/spec

``signoff sim crossings/crossings.toml psrr --corner ff_cold_high --samples 0 -j 1 --out build/crossings/psrr.ff_cold_high``

::

   psrr ff_cold_high iload=0.01: vout_psrr=1.2, op_gate_v=2.0863, op_pg_high=1, op_bias_ok=1, psrr_100k_db=48.269..48.269, psrr_1m_db=19.875
   psrr ff_cold_high iload=0.01 temp=85: vout_psrr=1.1998, op_gate_v=1.9546, op_pg_high=1, op_bias_ok=1, psrr_100k_db=46.818..46.818, psrr_1m_db=19.487..19.487
   psrr ff_cold_high iload=0.01 vaux=3.0 vdd=1.45: vout_psrr=1.1999, op_gate_v=2.1082, op_pg_high=1, op_bias_ok=1, psrr_100k_db=35.977..35.977, psrr_1m_db=16.366..16.366
   row psrr_100k, met on the schematic: 48.2687 dB (at least 26) at ff_cold_high iload=0.01; 2 values from 48.269 to 48.269
   row psrr_1m, missed on the schematic: 19.8754 dB (at least 20) at ff_cold_high iload=0.01
   row psrr_100k_slow_hot, met on the schematic: 46.81757 dB (at least 26) at ff_cold_high iload=0.01 temp=85; 2 values from 46.818 to 46.818
   row psrr_100k_fast_low_supply, met on the schematic: 35.97668 dB (at least 26) at ff_cold_high iload=0.01 vaux=3.0 vdd=1.45; 2 values from 35.977 to 35.977
   row psrr_state_vout, met on the schematic: 1.19999 V (at least 1.176, at most 1.224) at ff_cold_high iload=0.01
   row psrr_state_pg, met on the schematic: 1 (at least 1) at ff_cold_high iload=0.01
   row psrr_state_bias_ok, met on the schematic: 1 (at least 1) at ff_cold_high iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/psrr.ff_cold_high/spec

``signoff sim crossings/crossings.toml psrr --corner ss_low_rc --samples 0 -j 1 --out build/crossings/psrr.ss_low_rc``

::

   psrr ss_low_rc iload=0.01: vout_psrr=1.1998, op_gate_v=2.2107, op_pg_high=1, op_bias_ok=1, psrr_100k_db=37.267..37.267, psrr_1m_db=17.076..17.076
   psrr ss_low_rc iload=0.01 temp=85: vout_psrr=1.1988, op_gate_v=2.0838, op_pg_high=1, op_bias_ok=1, psrr_100k_db=33.126..33.126, psrr_1m_db=15.953..15.954
   psrr ss_low_rc iload=0.01 vaux=3.0 vdd=1.45: vout_psrr=1.1998, op_gate_v=2.2107, op_pg_high=1, op_bias_ok=1, psrr_100k_db=37.267..37.267, psrr_1m_db=17.076..17.076
   row psrr_100k, met on the schematic: 37.26666 dB (at least 26) at ss_low_rc iload=0.01; 2 values from 37.267 to 37.267
   row psrr_1m, missed on the schematic: 17.07578 dB (at least 20) at ss_low_rc iload=0.01; 2 values from 17.076 to 17.076, 2 outside
   row psrr_100k_slow_hot, met on the schematic: 33.12626 dB (at least 26) at ss_low_rc iload=0.01 temp=85; 2 values from 33.126 to 33.126
   row psrr_100k_fast_low_supply, met on the schematic: 37.26666 dB (at least 26) at ss_low_rc iload=0.01 vaux=3.0 vdd=1.45; 2 values from 37.267 to 37.267
   row psrr_state_vout, met on the schematic: 1.19979 V (at least 1.176, at most 1.224) at ss_low_rc iload=0.01
   row psrr_state_pg, met on the schematic: 1 (at least 1) at ss_low_rc iload=0.01
   row psrr_state_bias_ok, met on the schematic: 1 (at least 1) at ss_low_rc iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/psrr.ss_low_rc/spec

``signoff sim crossings/crossings.toml psrr --corner ff_high_rc --samples 0 -j 1 --out build/crossings/psrr.ff_high_rc``

::

   psrr ff_high_rc iload=0.01: vout_psrr=1.1997, op_gate_v=1.9546, op_pg_high=1, op_bias_ok=1, psrr_100k_db=42.29..42.29, psrr_1m_db=19.821..19.822
   psrr ff_high_rc iload=0.01 temp=85: vout_psrr=1.1997, op_gate_v=1.9546, op_pg_high=1, op_bias_ok=1, psrr_100k_db=42.29..42.29, psrr_1m_db=19.821..19.822
   psrr ff_high_rc iload=0.01 vaux=3.0 vdd=1.45: vout_psrr=1.1986, op_gate_v=1.9807, op_pg_high=1, op_bias_ok=1, psrr_100k_db=31.127..31.127, psrr_1m_db=15.922
   row psrr_100k, met on the schematic: 42.2902 dB (at least 26) at ff_high_rc iload=0.01; 2 values from 42.29 to 42.29
   row psrr_1m, missed on the schematic: 19.82147 dB (at least 20) at ff_high_rc iload=0.01; 2 values from 19.821 to 19.822, 2 outside
   row psrr_100k_slow_hot, met on the schematic: 42.2902 dB (at least 26) at ff_high_rc iload=0.01 temp=85; 2 values from 42.29 to 42.29
   row psrr_100k_fast_low_supply, met on the schematic: 31.12669 dB (at least 26) at ff_high_rc iload=0.01 vaux=3.0 vdd=1.45; 2 values from 31.127 to 31.127
   row psrr_state_vout, met on the schematic: 1.19974 V (at least 1.176, at most 1.224) at ff_high_rc iload=0.01
   row psrr_state_pg, met on the schematic: 1 (at least 1) at ff_high_rc iload=0.01
   row psrr_state_bias_ok, met on the schematic: 1 (at least 1) at ff_high_rc iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/psrr.ff_high_rc/spec

startup
-------

``signoff sim crossings/crossings.toml startup --corner ss_hot --samples 0 -j 1 --out build/crossings/startup.ss_hot``

::

   startup ss_hot iload=0.01: t_settle_us=4.8064, t_pg_us=2.5277, pg_to_settle_us=2.2788, overshoot_mv=0.01397, gate_slew_v_per_us=6.6129, vout_final_v=1.1986
   row enable_to_regulation, met on the schematic: 4.80643 us (at most 10) at ss_hot iload=0.01
   row enable_to_regulation_tt, met on the schematic: 4.80643 us (at most 10) at ss_hot iload=0.01
   row enable_to_regulation_4us, missed on the schematic: 4.80643 us (at most 4) at ss_hot iload=0.01
   row startup_overshoot, met on the schematic: 0.0139698 mV (at most 24) at ss_hot iload=0.01
   row power_good_time, met on the schematic: 2.52768 us (at most 10) at ss_hot iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/startup.ss_hot/spec

``signoff sim crossings/crossings.toml startup --corner ff_hot_low --samples 0 -j 1 --out build/crossings/startup.ff_hot_low``

::

   startup ff_hot_low iload=0.01: t_settle_us=3.2266, t_pg_us=1.7176, pg_to_settle_us=1.509, overshoot_mv=0.17888, gate_slew_v_per_us=10.339, vout_final_v=1.1989
   row enable_to_regulation, met on the schematic: 3.22665 us (at most 10) at ff_hot_low iload=0.01
   row enable_to_regulation_tt, met on the schematic: 3.22665 us (at most 10) at ff_hot_low iload=0.01
   row enable_to_regulation_4us, met on the schematic: 3.22665 us (at most 4) at ff_hot_low iload=0.01
   row startup_overshoot, met on the schematic: 0.178875 mV (at most 24) at ff_hot_low iload=0.01
   row power_good_time, met on the schematic: 1.71761 us (at most 10) at ff_hot_low iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/startup.ff_hot_low/spec

``signoff sim crossings/crossings.toml startup --corner ff_cold_high --samples 0 -j 1 --out build/crossings/startup.ff_cold_high``

::

   startup ff_cold_high iload=0.01: t_settle_us=4.0395, t_pg_us=2.0168, pg_to_settle_us=2.0227, overshoot_mv=0.48867, gate_slew_v_per_us=9.6352, vout_final_v=1.2
   row enable_to_regulation, met on the schematic: 4.0395 us (at most 10) at ff_cold_high iload=0.01
   row enable_to_regulation_tt, met on the schematic: 4.0395 us (at most 10) at ff_cold_high iload=0.01
   row enable_to_regulation_4us, missed on the schematic: 4.0395 us (at most 4) at ff_cold_high iload=0.01
   row startup_overshoot, met on the schematic: 0.488671 mV (at most 24) at ff_cold_high iload=0.01
   row power_good_time, met on the schematic: 2.01677 us (at most 10) at ff_cold_high iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/startup.ff_cold_high/spec

``signoff sim crossings/crossings.toml startup --corner ss_low_rc --samples 0 -j 1 --out build/crossings/startup.ss_low_rc``

::

   startup ss_low_rc iload=0.01: t_settle_us=4.6606, t_pg_us=2.7153, pg_to_settle_us=1.9453, overshoot_mv=0.29236, gate_slew_v_per_us=7.4634, vout_final_v=1.1998
   row enable_to_regulation, met on the schematic: 4.66061 us (at most 10) at ss_low_rc iload=0.01
   row enable_to_regulation_tt, met on the schematic: 4.66061 us (at most 10) at ss_low_rc iload=0.01
   row enable_to_regulation_4us, missed on the schematic: 4.66061 us (at most 4) at ss_low_rc iload=0.01
   row startup_overshoot, met on the schematic: 0.292358 mV (at most 24) at ss_low_rc iload=0.01
   row power_good_time, met on the schematic: 2.71527 us (at most 10) at ss_low_rc iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/startup.ss_low_rc/spec

``signoff sim crossings/crossings.toml startup --corner ff_high_rc --samples 0 -j 1 --out build/crossings/startup.ff_high_rc``

::

   startup ff_high_rc iload=0.01: t_settle_us=4.0567, t_pg_us=1.853, pg_to_settle_us=2.2037, overshoot_mv=0.0082861, gate_slew_v_per_us=8.4587, vout_final_v=1.1997
   row enable_to_regulation, met on the schematic: 4.0567 us (at most 10) at ff_high_rc iload=0.01
   row enable_to_regulation_tt, met on the schematic: 4.0567 us (at most 10) at ff_high_rc iload=0.01
   row enable_to_regulation_4us, missed on the schematic: 4.0567 us (at most 4) at ff_high_rc iload=0.01
   row startup_overshoot, met on the schematic: 0.00828606 mV (at most 24) at ff_high_rc iload=0.01
   row power_good_time, met on the schematic: 1.85297 us (at most 10) at ff_high_rc iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/startup.ff_high_rc/spec

load_step
---------

``signoff sim crossings/crossings.toml load_step --corner ss_hot --samples 0 -j 1 --out build/crossings/load_step.ss_hot``

::

   load_step ss_hot: undershoot_mv=116.64, release_overshoot_mv=89.866, release_rebound_mv=1.268, pg_held=1, vout_before_v=1.1994, vout_loaded_v=1.1981
   load_step ss_hot vaux=3.0 vdd=1.45: undershoot_mv=116.64, release_overshoot_mv=89.866, release_rebound_mv=1.268, pg_held=1, vout_before_v=1.1994, vout_loaded_v=1.1981
   row undershoot, met on the schematic: 116.64 mV (at most 150) at ss_hot
   row pg_through_step, met on the schematic: 1 (at least 1) at ss_hot
   row undershoot_fast_low_supply, met on the schematic: 116.64 mV (at most 150) at ss_hot vaux=3.0 vdd=1.45
   row release_overshoot, met on the schematic: 89.8661 mV (at most 150) at ss_hot
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/load_step.ss_hot/spec

``signoff sim crossings/crossings.toml load_step --corner ff_hot_low --samples 0 -j 1 --out build/crossings/load_step.ff_hot_low``

::

   load_step ff_hot_low: undershoot_mv=132.86, release_overshoot_mv=110.37, release_rebound_mv=2.9343, pg_held=1, vout_before_v=1.1997, vout_loaded_v=1.1979
   load_step ff_hot_low vaux=3.0 vdd=1.45: undershoot_mv=132.86, release_overshoot_mv=110.37, release_rebound_mv=2.9343, pg_held=1, vout_before_v=1.1997, vout_loaded_v=1.1979
   row undershoot, met on the schematic: 132.861 mV (at most 150) at ff_hot_low
   row pg_through_step, met on the schematic: 1 (at least 1) at ff_hot_low
   row undershoot_fast_low_supply, met on the schematic: 132.861 mV (at most 150) at ff_hot_low vaux=3.0 vdd=1.45
   row release_overshoot, met on the schematic: 110.374 mV (at most 150) at ff_hot_low
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/load_step.ff_hot_low/spec

``signoff sim crossings/crossings.toml load_step --corner ff_cold_high --samples 0 -j 1 --out build/crossings/load_step.ff_cold_high``

::

   load_step ff_cold_high: undershoot_mv=95.483, release_overshoot_mv=81.87, release_rebound_mv=3.5399, pg_held=1, vout_before_v=1.2, vout_loaded_v=1.1994
   load_step ff_cold_high vaux=3.0 vdd=1.45: undershoot_mv=94.599, release_overshoot_mv=84.018, release_rebound_mv=2.7332, pg_held=1, vout_before_v=1.2, vout_loaded_v=1.1993
   row undershoot, met on the schematic: 95.4831 mV (at most 150) at ff_cold_high
   row pg_through_step, met on the schematic: 1 (at least 1) at ff_cold_high
   row undershoot_fast_low_supply, met on the schematic: 94.5991 mV (at most 150) at ff_cold_high vaux=3.0 vdd=1.45
   row release_overshoot, met on the schematic: 81.87 mV (at most 150) at ff_cold_high
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/load_step.ff_cold_high/spec

``signoff sim crossings/crossings.toml load_step --corner ss_low_rc --samples 0 -j 1 --out build/crossings/load_step.ss_low_rc``

::

   load_step ss_low_rc: undershoot_mv=88.507, release_overshoot_mv=66.724, release_rebound_mv=1.1428, pg_held=1, vout_before_v=1.1998, vout_loaded_v=1.1992
   load_step ss_low_rc vaux=3.0 vdd=1.45: undershoot_mv=88.507, release_overshoot_mv=66.724, release_rebound_mv=1.1428, pg_held=1, vout_before_v=1.1998, vout_loaded_v=1.1992
   row undershoot, met on the schematic: 88.5066 mV (at most 150) at ss_low_rc
   row pg_through_step, met on the schematic: 1 (at least 1) at ss_low_rc
   row undershoot_fast_low_supply, met on the schematic: 88.5066 mV (at most 150) at ss_low_rc vaux=3.0 vdd=1.45
   row release_overshoot, met on the schematic: 66.7242 mV (at most 150) at ss_low_rc
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/load_step.ss_low_rc/spec

``signoff sim crossings/crossings.toml load_step --corner ff_high_rc --samples 0 -j 1 --out build/crossings/load_step.ff_high_rc``

::

   load_step ff_high_rc: undershoot_mv=129.8, release_overshoot_mv=100.14, release_rebound_mv=2.1427, pg_held=1, vout_before_v=1.1998, vout_loaded_v=1.1993
   load_step ff_high_rc vaux=3.0 vdd=1.45: undershoot_mv=127.22, release_overshoot_mv=102.3, release_rebound_mv=1.2837, pg_held=1, vout_before_v=1.1997, vout_loaded_v=1.1982
   row undershoot, met on the schematic: 129.796 mV (at most 150) at ff_high_rc
   row pg_through_step, met on the schematic: 1 (at least 1) at ff_high_rc
   row undershoot_fast_low_supply, met on the schematic: 127.224 mV (at most 150) at ff_high_rc vaux=3.0 vdd=1.45
   row release_overshoot, met on the schematic: 100.138 mV (at most 150) at ff_high_rc
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/load_step.ff_high_rc/spec

sink
----

``signoff sim crossings/crossings.toml sink --corner ss_hot --samples 0 -j 1 --out build/crossings/sink.ss_hot``

::

   sink ss_hot: ion=0.0095467, iaux_on=-4.1457e-05, iref_on=-2.1479e-06, iaux_off=-6.4012e-10, iin_off=-7.1439e-11, i_after=1.0673e-09, t10=1.3616e-06, t90=1.437e-06, t90_fall=4.0388e-06, t10_fall=4.1281e-06, ramp_final=0.45762, vf_final=0.45555, t_ramp=1.2991e-06, ipre=7.2559e-06, vx_final=0.16939, vx_start=0.16921, vx_peak=0.21605, isink_ma=9.5467, t_edge_ns=75.334, t_start_ns=360.13, t_fall_ns=89.375, isink_pre_ma=0.0072559, ioff_na=0.71156, i_vaux_on_ua=41.457, i_vref_ua=2.1479, i_sink_off_2us_na=1.0673, ramp_current_error_pct=0.1091, ramp_current_overshoot_pct=27.542, slope_max_ma_ns=0.122, slope_ratio=1.2034 and 8 more
   sink ss_hot temp=85: ion=0.0095467, iaux_on=-4.1457e-05, iref_on=-2.1479e-06, iaux_off=-6.4012e-10, iin_off=-7.1439e-11, i_after=1.0673e-09, t10=1.3616e-06, t90=1.437e-06, t90_fall=4.0388e-06, t10_fall=4.1281e-06, ramp_final=0.45762, vf_final=0.45555, t_ramp=1.2991e-06, ipre=7.2559e-06, vx_final=0.16939, vx_start=0.16921, vx_peak=0.21605, isink_ma=9.5467, t_edge_ns=75.334, t_start_ns=360.13, t_fall_ns=89.375, isink_pre_ma=0.0072559, ioff_na=0.71156, i_vaux_on_ua=41.457, i_vref_ua=2.1479, i_sink_off_2us_na=1.0673, ramp_current_error_pct=0.1091, ramp_current_overshoot_pct=27.542, slope_max_ma_ns=0.122, slope_ratio=1.2034 and 8 more
   sink ss_hot temp=-40: ion=0.0099303, iaux_on=-3.934e-05, iref_on=-2.2854e-06, iaux_off=-1.3211e-10, iin_off=-1.4197e-11, i_after=1.2066e-12, t10=1.3321e-06, t90=1.4066e-06, t90_fall=4.0319e-06, t10_fall=4.1192e-06, ramp_final=0.46024, vf_final=0.45776, t_ramp=1.2805e-06, ipre=6.6541e-06, vx_final=0.12878, vx_start=0.12863, vx_peak=0.16373, isink_ma=9.9303, t_edge_ns=74.546, t_start_ns=330.6, t_fall_ns=87.362, isink_pre_ma=0.0066541, ioff_na=0.14631, i_vaux_on_ua=39.34, i_vref_ua=2.2854, i_sink_off_2us_na=0.0012066, ramp_current_error_pct=0.11275, ramp_current_overshoot_pct=27.142, slope_max_ma_ns=0.13068, slope_ratio=1.2263 and 8 more
   row sink_current_min, met on the schematic: 9.53667 mA (at least 9.5) at ss_hot
   row sink_current_max, met on the schematic: 9.54668 mA (at most 13) at ss_hot
   row sink_edge, met on the schematic: 75.334 ns (at least 60, at most 80) at ss_hot
   row sink_slope_ratio, met on the schematic: 1.20341 (at most 1.3) at ss_hot
   row sink_ramp_current_settled, met on the schematic: 0.109096 % (at most 1) at ss_hot
   row sink_precurrent, met on the schematic: 0.00725586 mA (at most 0.02) at ss_hot
   row sink_fall_edge, met on the schematic: 89.375 ns (at least 60, at most 100) at ss_hot
   row sink_current_min_hot, met on the schematic: 9.53667 mA (at least 9.5) at ss_hot temp=85
   row sink_current_max_cold, met on the schematic: 9.93026 mA (at most 13) at ss_hot temp=-40
   row sink_edge_hot, met on the schematic: 75.334 ns (at least 60, at most 80) at ss_hot temp=85
   row sink_edge_cold, met on the schematic: 74.546 ns (at least 60, at most 80) at ss_hot temp=-40
   row sink_slope_ratio_hot, met on the schematic: 1.20341 (at most 1.3) at ss_hot temp=85
   row sink_slope_ratio_cold, met on the schematic: 1.2263 (at most 1.3) at ss_hot temp=-40
   row sink_fall_edge_hot, met on the schematic: 89.375 ns (at least 60, at most 100) at ss_hot temp=85
   row sink_fall_edge_cold, met on the schematic: 87.362 ns (at least 60, at most 100) at ss_hot temp=-40
   row sink_precurrent_cold, met on the schematic: 0.00665411 mA (at most 0.02) at ss_hot temp=-40
   Not a sign-off. Schematic of ldo_test; runs in build/crossings/sink.ss_hot/spec

``signoff sim crossings/crossings.toml sink --corner ff_hot_low --samples 0 -j 1 --out build/crossings/sink.ff_hot_low``

::

   sink ff_hot_low: ion=0.012342, iaux_on=-5.3152e-05, iref_on=-2.8151e-06, iaux_off=-3.0789e-09, iin_off=-3.7547e-10, i_after=4.9662e-09, t10=1.2129e-06, t90=1.2836e-06, t90_fall=4.0319e-06, t10_fall=4.1062e-06, ramp_final=0.45679, vf_final=0.4549, t_ramp=1.1789e-06, ipre=1.0301e-05, vx_final=0.17152, vx_start=0.17129, vx_peak=0.21516, isink_ma=12.342, t_edge_ns=70.729, t_start_ns=211.39, t_fall_ns=74.249, isink_pre_ma=0.010301, ioff_na=3.4543, i_vaux_on_ua=53.152, i_vref_ua=2.8151, i_sink_off_2us_na=4.9662, ramp_current_error_pct=0.13422, ramp_current_overshoot_pct=25.445, slope_max_ma_ns=0.16519, slope_ratio=1.1833 and 8 more
   sink ff_hot_low temp=85: ion=0.012342, iaux_on=-5.3152e-05, iref_on=-2.8151e-06, iaux_off=-3.0789e-09, iin_off=-3.7547e-10, i_after=4.9662e-09, t10=1.2129e-06, t90=1.2836e-06, t90_fall=4.0319e-06, t10_fall=4.1062e-06, ramp_final=0.45679, vf_final=0.4549, t_ramp=1.1789e-06, ipre=1.0301e-05, vx_final=0.17152, vx_start=0.17129, vx_peak=0.21516, isink_ma=12.342, t_edge_ns=70.729, t_start_ns=211.39, t_fall_ns=74.249, isink_pre_ma=0.010301, ioff_na=3.4543, i_vaux_on_ua=53.152, i_vref_ua=2.8151, i_sink_off_2us_na=4.9662, ramp_current_error_pct=0.13422, ramp_current_overshoot_pct=25.445, slope_max_ma_ns=0.16519, slope_ratio=1.1833 and 8 more
   sink ff_hot_low temp=-40: ion=0.012839, iaux_on=-5.1144e-05, iref_on=-2.9949e-06, iaux_off=-1.3448e-10, iin_off=-1.4693e-11, i_after=1.6975e-12, t10=1.1905e-06, t90=1.2574e-06, t90_fall=4.0258e-06, t10_fall=4.0982e-06, ramp_final=0.45952, vf_final=0.45716, t_ramp=1.167e-06, ipre=9.2443e-06, vx_final=0.13045, vx_start=0.13031, vx_peak=0.16204, isink_ma=12.839, t_edge_ns=66.907, t_start_ns=188.96, t_fall_ns=72.35, isink_pre_ma=0.0092443, ioff_na=0.14917, i_vaux_on_ua=51.144, i_vref_ua=2.9949, i_sink_off_2us_na=0.0016975, ramp_current_error_pct=0.11192, ramp_current_overshoot_pct=24.211, slope_max_ma_ns=0.17943, slope_ratio=1.1688 and 8 more
   row sink_current_min, met on the schematic: 12.3242 mA (at least 9.5) at ff_hot_low
   row sink_current_max, met on the schematic: 12.3425 mA (at most 13) at ff_hot_low
   row sink_edge, met on the schematic: 70.729 ns (at least 60, at most 80) at ff_hot_low
   row sink_slope_ratio, met on the schematic: 1.18327 (at most 1.3) at ff_hot_low
   row sink_ramp_current_settled, met on the schematic: 0.134215 % (at most 1) at ff_hot_low
   row sink_precurrent, met on the schematic: 0.010301 mA (at most 0.02) at ff_hot_low
   row sink_fall_edge, met on the schematic: 74.249 ns (at least 60, at most 100) at ff_hot_low
   row sink_current_min_hot, met on the schematic: 12.3242 mA (at least 9.5) at ff_hot_low temp=85
   row sink_current_max_cold, met on the schematic: 12.8393 mA (at most 13) at ff_hot_low temp=-40
   row sink_edge_hot, met on the schematic: 70.729 ns (at least 60, at most 80) at ff_hot_low temp=85
   row sink_edge_cold, met on the schematic: 66.907 ns (at least 60, at most 80) at ff_hot_low temp=-40
   row sink_slope_ratio_hot, met on the schematic: 1.18327 (at most 1.3) at ff_hot_low temp=85
   row sink_slope_ratio_cold, met on the schematic: 1.16881 (at most 1.3) at ff_hot_low temp=-40
   row sink_fall_edge_hot, met on the schematic: 74.249 ns (at least 60, at most 100) at ff_hot_low temp=85
   row sink_fall_edge_cold, met on the schematic: 72.35 ns (at least 60, at most 100) at ff_hot_low temp=-40
   row sink_precurrent_cold, met on the schematic: 0.00924432 mA (at most 0.02) at ff_hot_low temp=-40
   Not a sign-off. Schematic of ldo_test; runs in build/crossings/sink.ff_hot_low/spec

``signoff sim crossings/crossings.toml sink --corner ff_cold_high --samples 0 -j 1 --out build/crossings/sink.ff_cold_high``

::

   sink ff_cold_high: ion=0.012912, iaux_on=-6.4905e-05, iref_on=-2.9949e-06, iaux_off=-1.6485e-10, iin_off=-2.0336e-11, i_after=1.7013e-12, t10=1.1833e-06, t90=1.2483e-06, t90_fall=4.0212e-06, t10_fall=4.0901e-06, ramp_final=0.46031, vf_final=0.45806, t_ramp=1.1587e-06, ipre=1.1992e-05, vx_final=0.13315, vx_start=0.13301, vx_peak=0.1618, isink_ma=12.912, t_edge_ns=65.016, t_start_ns=181.81, t_fall_ns=68.889, isink_pre_ma=0.011992, ioff_na=0.18518, i_vaux_on_ua=64.905, i_vref_ua=2.9949, i_sink_off_2us_na=0.0017013, ramp_current_error_pct=0.10732, ramp_current_overshoot_pct=21.521, slope_max_ma_ns=0.18308, slope_ratio=1.1523 and 8 more
   sink ff_cold_high temp=85: ion=0.012463, iaux_on=-6.5635e-05, iref_on=-2.8136e-06, iaux_off=-3.6546e-09, iin_off=-4.7533e-10, i_after=4.9663e-09, t10=1.2042e-06, t90=1.2705e-06, t90_fall=4.0268e-06, t10_fall=4.0963e-06, ramp_final=0.45804, vf_final=0.45626, t_ramp=1.1729e-06, ipre=1.2889e-05, vx_final=0.17328, vx_start=0.17317, vx_peak=0.2175, isink_ma=12.463, t_edge_ns=66.357, t_start_ns=202.67, t_fall_ns=69.5, isink_pre_ma=0.012889, ioff_na=4.1299, i_vaux_on_ua=65.635, i_vref_ua=2.8136, i_sink_off_2us_na=4.9663, ramp_current_error_pct=0.065096, ramp_current_overshoot_pct=25.515, slope_max_ma_ns=0.17629, slope_ratio=1.1733 and 8 more
   sink ff_cold_high temp=-40: ion=0.012912, iaux_on=-6.4905e-05, iref_on=-2.9949e-06, iaux_off=-1.6485e-10, iin_off=-2.0336e-11, i_after=1.7013e-12, t10=1.1833e-06, t90=1.2483e-06, t90_fall=4.0212e-06, t10_fall=4.0901e-06, ramp_final=0.46031, vf_final=0.45806, t_ramp=1.1587e-06, ipre=1.1992e-05, vx_final=0.13315, vx_start=0.13301, vx_peak=0.1618, isink_ma=12.912, t_edge_ns=65.016, t_start_ns=181.81, t_fall_ns=68.889, isink_pre_ma=0.011992, ioff_na=0.18518, i_vaux_on_ua=64.905, i_vref_ua=2.9949, i_sink_off_2us_na=0.0017013, ramp_current_error_pct=0.10732, ramp_current_overshoot_pct=21.521, slope_max_ma_ns=0.18308, slope_ratio=1.1523 and 8 more
   row sink_current_min, met on the schematic: 12.9067 mA (at least 9.5) at ff_cold_high
   row sink_current_max, met on the schematic: 12.9123 mA (at most 13) at ff_cold_high
   row sink_edge, met on the schematic: 65.016 ns (at least 60, at most 80) at ff_cold_high
   row sink_slope_ratio, met on the schematic: 1.15232 (at most 1.3) at ff_cold_high
   row sink_ramp_current_settled, met on the schematic: 0.107323 % (at most 1) at ff_cold_high
   row sink_precurrent, met on the schematic: 0.0119919 mA (at most 0.02) at ff_cold_high
   row sink_fall_edge, met on the schematic: 68.889 ns (at least 60, at most 100) at ff_cold_high
   row sink_current_min_hot, met on the schematic: 12.4488 mA (at least 9.5) at ff_cold_high temp=85
   row sink_current_max_cold, met on the schematic: 12.9123 mA (at most 13) at ff_cold_high temp=-40
   row sink_edge_hot, met on the schematic: 66.357 ns (at least 60, at most 80) at ff_cold_high temp=85
   row sink_edge_cold, met on the schematic: 65.016 ns (at least 60, at most 80) at ff_cold_high temp=-40
   row sink_slope_ratio_hot, met on the schematic: 1.1733 (at most 1.3) at ff_cold_high temp=85
   row sink_slope_ratio_cold, met on the schematic: 1.15232 (at most 1.3) at ff_cold_high temp=-40
   row sink_fall_edge_hot, met on the schematic: 69.5 ns (at least 60, at most 100) at ff_cold_high temp=85
   row sink_fall_edge_cold, met on the schematic: 68.889 ns (at least 60, at most 100) at ff_cold_high temp=-40
   row sink_precurrent_cold, met on the schematic: 0.0119919 mA (at most 0.02) at ff_cold_high temp=-40
   Not a sign-off. Schematic of ldo_test; runs in build/crossings/sink.ff_cold_high/spec

``signoff sim crossings/crossings.toml sink --corner ss_low_rc --samples 0 -j 1 --out build/crossings/sink.ss_low_rc``

::

   sink ss_low_rc: ion=0.01285, iaux_on=-5.0011e-05, iref_on=-3.0495e-06, iaux_off=-1.3211e-10, iin_off=-1.4197e-11, i_after=1.2148e-12, t10=1.1974e-06, t90=1.262e-06, t90_fall=4.0295e-06, t10_fall=4.1004e-06, ramp_final=0.45858, vf_final=0.45604, t_ramp=1.1725e-06, ipre=8.067e-06, vx_final=0.13131, vx_start=0.13093, vx_peak=0.16664, isink_ma=12.85, t_edge_ns=64.567, t_start_ns=195.94, t_fall_ns=70.836, isink_pre_ma=0.008067, ioff_na=0.14631, i_vaux_on_ua=50.011, i_vref_ua=3.0495, i_sink_off_2us_na=0.0012148, ramp_current_error_pct=0.28765, ramp_current_overshoot_pct=26.91, slope_max_ma_ns=0.18225, slope_ratio=1.1446 and 8 more
   sink ss_low_rc temp=85: ion=0.012329, iaux_on=-5.2314e-05, iref_on=-2.8628e-06, iaux_off=-6.4012e-10, iin_off=-7.1439e-11, i_after=1.0673e-09, t10=1.2174e-06, t90=1.288e-06, t90_fall=4.0362e-06, t10_fall=4.1104e-06, ramp_final=0.45529, vf_final=0.45311, t_ramp=1.1836e-06, ipre=9.0907e-06, vx_final=0.17199, vx_start=0.17269, vx_peak=0.2192, isink_ma=12.329, t_edge_ns=70.614, t_start_ns=215.93, t_fall_ns=74.261, isink_pre_ma=0.0090907, ioff_na=0.71156, i_vaux_on_ua=52.314, i_vref_ua=2.8628, i_sink_off_2us_na=1.0673, ramp_current_error_pct=0.40816, ramp_current_overshoot_pct=27.448, slope_max_ma_ns=0.16624, slope_ratio=1.1901 and 8 more
   sink ss_low_rc temp=-40: ion=0.01285, iaux_on=-5.0011e-05, iref_on=-3.0495e-06, iaux_off=-1.3211e-10, iin_off=-1.4197e-11, i_after=1.2148e-12, t10=1.1974e-06, t90=1.262e-06, t90_fall=4.0295e-06, t10_fall=4.1004e-06, ramp_final=0.45858, vf_final=0.45604, t_ramp=1.1725e-06, ipre=8.067e-06, vx_final=0.13131, vx_start=0.13093, vx_peak=0.16664, isink_ma=12.85, t_edge_ns=64.567, t_start_ns=195.94, t_fall_ns=70.836, isink_pre_ma=0.008067, ioff_na=0.14631, i_vaux_on_ua=50.011, i_vref_ua=3.0495, i_sink_off_2us_na=0.0012148, ramp_current_error_pct=0.28765, ramp_current_overshoot_pct=26.91, slope_max_ma_ns=0.18225, slope_ratio=1.1446 and 8 more
   row sink_current_min, met on the schematic: 12.8422 mA (at least 9.5) at ss_low_rc
   row sink_current_max, met on the schematic: 12.8502 mA (at most 13) at ss_low_rc
   row sink_edge, met on the schematic: 64.567 ns (at least 60, at most 80) at ss_low_rc
   row sink_slope_ratio, met on the schematic: 1.14465 (at most 1.3) at ss_low_rc
   row sink_ramp_current_settled, met on the schematic: 0.287651 % (at most 1) at ss_low_rc
   row sink_precurrent, met on the schematic: 0.00806701 mA (at most 0.02) at ss_low_rc
   row sink_fall_edge, met on the schematic: 70.836 ns (at least 60, at most 100) at ss_low_rc
   row sink_current_min_hot, met on the schematic: 12.3072 mA (at least 9.5) at ss_low_rc temp=85
   row sink_current_max_cold, met on the schematic: 12.8502 mA (at most 13) at ss_low_rc temp=-40
   row sink_edge_hot, met on the schematic: 70.614 ns (at least 60, at most 80) at ss_low_rc temp=85
   row sink_edge_cold, met on the schematic: 64.567 ns (at least 60, at most 80) at ss_low_rc temp=-40
   row sink_slope_ratio_hot, met on the schematic: 1.19014 (at most 1.3) at ss_low_rc temp=85
   row sink_slope_ratio_cold, met on the schematic: 1.14465 (at most 1.3) at ss_low_rc temp=-40
   row sink_fall_edge_hot, met on the schematic: 74.261 ns (at least 60, at most 100) at ss_low_rc temp=85
   row sink_fall_edge_cold, met on the schematic: 70.836 ns (at least 60, at most 100) at ss_low_rc temp=-40
   row sink_precurrent_cold, met on the schematic: 0.00806701 mA (at most 0.02) at ss_low_rc temp=-40
   Not a sign-off. Schematic of ldo_test; runs in build/crossings/sink.ss_low_rc/spec

``signoff sim crossings/crossings.toml sink --corner ff_high_rc --samples 0 -j 1 --out build/crossings/sink.ff_high_rc``

::

   sink ff_high_rc: ion=0.0096211, iaux_on=-5.1584e-05, iref_on=-2.1088e-06, iaux_off=-3.6546e-09, iin_off=-4.7533e-10, i_after=4.9662e-09, t10=1.3379e-06, t90=1.4122e-06, t90_fall=4.029e-06, t10_fall=4.1145e-06, ramp_final=0.45959, vf_final=0.45792, t_ramp=1.2808e-06, ipre=1.019e-05, vx_final=0.16984, vx_start=0.1697, vx_peak=0.21373, isink_ma=9.6211, t_edge_ns=74.38, t_start_ns=336.37, t_fall_ns=85.417, isink_pre_ma=0.01019, ioff_na=4.1299, i_vaux_on_ua=51.584, i_vref_ua=2.1088, i_sink_off_2us_na=4.9662, ramp_current_error_pct=0.081369, ramp_current_overshoot_pct=25.839, slope_max_ma_ns=0.13172, slope_ratio=1.2729 and 8 more
   sink ff_high_rc temp=85: ion=0.0096211, iaux_on=-5.1584e-05, iref_on=-2.1088e-06, iaux_off=-3.6546e-09, iin_off=-4.7533e-10, i_after=4.9662e-09, t10=1.3379e-06, t90=1.4122e-06, t90_fall=4.029e-06, t10_fall=4.1145e-06, ramp_final=0.45959, vf_final=0.45792, t_ramp=1.2808e-06, ipre=1.019e-05, vx_final=0.16984, vx_start=0.1697, vx_peak=0.21373, isink_ma=9.6211, t_edge_ns=74.38, t_start_ns=336.37, t_fall_ns=85.417, isink_pre_ma=0.01019, ioff_na=4.1299, i_vaux_on_ua=51.584, i_vref_ua=2.1088, i_sink_off_2us_na=4.9662, ramp_current_error_pct=0.081369, ramp_current_overshoot_pct=25.839, slope_max_ma_ns=0.13172, slope_ratio=1.2729 and 8 more
   sink ff_high_rc temp=-40: ion=0.0099624, iaux_on=-5.0668e-05, iref_on=-2.2425e-06, iaux_off=-1.6485e-10, iin_off=-2.0336e-11, i_after=1.6929e-12, t10=1.3079e-06, t90=1.3845e-06, t90_fall=4.0232e-06, t10_fall=4.1094e-06, ramp_final=0.46146, vf_final=0.45927, t_ramp=1.2603e-06, ipre=9.6269e-06, vx_final=0.12991, vx_start=0.12981, vx_peak=0.15849, isink_ma=9.9624, t_edge_ns=76.546, t_start_ns=306.45, t_fall_ns=86.245, isink_pre_ma=0.0096269, ioff_na=0.18518, i_vaux_on_ua=50.668, i_vref_ua=2.2425, i_sink_off_2us_na=0.0016929, ramp_current_error_pct=0.078746, ramp_current_overshoot_pct=22.003, slope_max_ma_ns=0.14173, slope_ratio=1.3612 and 8 more
   row sink_current_min, met on the schematic: 9.61405 mA (at least 9.5) at ff_high_rc
   row sink_current_max, met on the schematic: 9.62108 mA (at most 13) at ff_high_rc
   row sink_edge, met on the schematic: 74.38 ns (at least 60, at most 80) at ff_high_rc
   row sink_slope_ratio, met on the schematic: 1.27286 (at most 1.3) at ff_high_rc
   row sink_ramp_current_settled, met on the schematic: 0.0813695 % (at most 1) at ff_high_rc
   row sink_precurrent, met on the schematic: 0.0101904 mA (at most 0.02) at ff_high_rc
   row sink_fall_edge, met on the schematic: 85.417 ns (at least 60, at most 100) at ff_high_rc
   row sink_current_min_hot, met on the schematic: 9.61405 mA (at least 9.5) at ff_high_rc temp=85
   row sink_current_max_cold, met on the schematic: 9.96243 mA (at most 13) at ff_high_rc temp=-40
   row sink_edge_hot, met on the schematic: 74.38 ns (at least 60, at most 80) at ff_high_rc temp=85
   row sink_edge_cold, met on the schematic: 76.546 ns (at least 60, at most 80) at ff_high_rc temp=-40
   row sink_slope_ratio_hot, met on the schematic: 1.27286 (at most 1.3) at ff_high_rc temp=85
   row sink_slope_ratio_cold, missed on the schematic: 1.36124 (at most 1.3) at ff_high_rc temp=-40
   row sink_fall_edge_hot, met on the schematic: 85.417 ns (at least 60, at most 100) at ff_high_rc temp=85
   row sink_fall_edge_cold, met on the schematic: 86.245 ns (at least 60, at most 100) at ff_high_rc temp=-40
   row sink_precurrent_cold, met on the schematic: 0.0096269 mA (at most 0.02) at ff_high_rc temp=-40
   Not a sign-off. Schematic of ldo_test; runs in build/crossings/sink.ff_high_rc/spec
   exit code 1

iq
--

``signoff sim crossings/crossings.toml iq --corner ss_hot --samples 0 -j 1 --out build/crossings/iq.ss_hot``

::

   iq ss_hot iload=0.0005: i_vin=-0.00055883, i_vaux=-4.8704e-05, i_load=0.00049977, vout_iq=1.1994..1.1994, ignd_ua=107.77, ivaux_ua=48.704, ivin_ua=59.061
   row ground_current, met on the schematic: 107.765 uA (at most 120) at ss_hot iload=0.0005
   row vaux_current, met on the schematic: 48.7044 uA (at most 80) at ss_hot iload=0.0005
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/iq.ss_hot/spec

``signoff sim crossings/crossings.toml iq --corner ff_hot_low --samples 0 -j 1 --out build/crossings/iq.ff_hot_low``

::

   iq ff_hot_low iload=0.0005: i_vin=-0.00057502, i_vaux=-6.686e-05, i_load=0.00049988, vout_iq=1.1997..1.1997, ignd_ua=141.99, ivaux_ua=66.859, ivin_ua=75.132
   row ground_current, missed on the schematic: 141.992 uA (at most 120) at ff_hot_low iload=0.0005
   row vaux_current, met on the schematic: 66.8595 uA (at most 80) at ff_hot_low iload=0.0005
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/iq.ff_hot_low/spec
   exit code 1

``signoff sim crossings/crossings.toml iq --corner ff_cold_high --samples 0 -j 1 --out build/crossings/iq.ff_cold_high``

::

   iq ff_cold_high iload=0.0005: i_vin=-0.00056493, i_vaux=-5.2597e-05, i_load=0.0005, vout_iq=1.2..1.2, ignd_ua=117.53, ivaux_ua=52.597, ivin_ua=64.933
   row ground_current, met on the schematic: 117.53 uA (at most 120) at ff_cold_high iload=0.0005
   row vaux_current, met on the schematic: 52.5968 uA (at most 80) at ff_cold_high iload=0.0005
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/iq.ff_cold_high/spec

``signoff sim crossings/crossings.toml iq --corner ss_low_rc --samples 0 -j 1 --out build/crossings/iq.ss_low_rc``

::

   iq ss_low_rc iload=0.0005: i_vin=-0.00055934, i_vaux=-4.4925e-05, i_load=0.00049992, vout_iq=1.1998..1.1998, ignd_ua=104.34, ivaux_ua=44.925, ivin_ua=59.414
   row ground_current, met on the schematic: 104.34 uA (at most 120) at ss_low_rc iload=0.0005
   row vaux_current, met on the schematic: 44.9255 uA (at most 80) at ss_low_rc iload=0.0005
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/iq.ss_low_rc/spec

``signoff sim crossings/crossings.toml iq --corner ff_high_rc --samples 0 -j 1 --out build/crossings/iq.ff_high_rc``

::

   iq ff_high_rc iload=0.0005: i_vin=-0.00056325, i_vaux=-5.7105e-05, i_load=0.00049991, vout_iq=1.1998..1.1998, ignd_ua=120.44, ivaux_ua=57.105, ivin_ua=63.34
   row ground_current, missed on the schematic: 120.445 uA (at most 120) at ff_high_rc iload=0.0005
   row vaux_current, met on the schematic: 57.105 uA (at most 80) at ff_high_rc iload=0.0005
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/iq.ff_high_rc/spec
   exit code 1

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

   sequencing ss_hot en_level=0 ramp_us=1 vaux_first=0: vout_peak_v=0.0049499..0.0049499, vout_end_v=8.4687e-05, i_aux_alone=6.046e-08, i_vin_alone=-9.7846e-08, i_one_rail_ua=0.097846
   sequencing ss_hot en_level=0 ramp_us=1 vaux_first=1: vout_peak_v=0.0048366..0.0048366, vout_end_v=8.4797e-05, i_aux_alone=-7.4543e-08, i_vin_alone=2.8413e-09, i_one_rail_ua=0.074543
   sequencing ss_hot en_level=0 ramp_us=100 vaux_first=0: vout_peak_v=0.00018336..0.00018336, vout_end_v=8.4955e-05, i_aux_alone=2.926e-08, i_vin_alone=-6.6369e-08, i_one_rail_ua=0.066369
   sequencing ss_hot en_level=0 ramp_us=100 vaux_first=1: vout_peak_v=0.00019692..0.00019692, vout_end_v=8.524e-05, i_aux_alone=-2.6311e-08, i_vin_alone=1.3923e-09, i_one_rail_ua=0.026311
   sequencing ss_hot en_level=1 ramp_us=1 vaux_first=0: vout_peak_v=1.1996..1.1997, vout_end_v=1.1994, i_aux_alone=6.046e-08, i_vin_alone=-9.7846e-08, i_one_rail_ua=0.097846
   sequencing ss_hot en_level=1 ramp_us=1 vaux_first=1: vout_peak_v=1.1996..1.1996, vout_end_v=1.1994, i_aux_alone=-7.4493e-08, i_vin_alone=2.8402e-09, i_one_rail_ua=0.074493
   sequencing ss_hot en_level=1 ramp_us=100 vaux_first=0: vout_peak_v=1.2015..1.2015, vout_end_v=1.1994, i_aux_alone=2.926e-08, i_vin_alone=-6.6369e-08, i_one_rail_ua=0.066369
   sequencing ss_hot en_level=1 ramp_us=100 vaux_first=1: vout_peak_v=1.2053..1.2053, vout_end_v=1.1994, i_aux_alone=-2.6311e-08, i_vin_alone=1.3925e-09, i_one_rail_ua=0.026311
   row sequencing_off, met on the schematic: 0.00494988 V (at most 0.1) at ss_hot en_level=0 ramp_us=1 vaux_first=0; 8 values from 0.00018336 to 0.0049499
   row sequencing_on, met on the schematic: 1.20529 V (at most 1.26) at ss_hot en_level=1 ramp_us=100 vaux_first=1; 8 values from 1.1996 to 1.2053
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/sequencing.ss_hot/spec

``signoff sim crossings/crossings.toml sequencing --corner ff_hot_low --samples 0 -j 1 --out build/crossings/sequencing.ff_hot_low``

::

   sequencing ff_hot_low en_level=0 ramp_us=1 vaux_first=0: vout_peak_v=0.0053086..0.0053086, vout_end_v=0.0003969, i_aux_alone=5.633e-08, i_vin_alone=-2.4398e-07, i_one_rail_ua=0.24398
   sequencing ff_hot_low en_level=0 ramp_us=1 vaux_first=1: vout_peak_v=0.0051833..0.0051833, vout_end_v=0.000397, i_aux_alone=-1.2871e-07, i_vin_alone=5.9524e-09, i_one_rail_ua=0.12871
   sequencing ff_hot_low en_level=0 ramp_us=100 vaux_first=0: vout_peak_v=0.00047544..0.00047544, vout_end_v=0.00039719, i_aux_alone=2.4165e-08, i_vin_alone=-2.1195e-07, i_one_rail_ua=0.21194
   sequencing ff_hot_low en_level=0 ramp_us=100 vaux_first=1: vout_peak_v=0.00049666..0.00049666, vout_end_v=0.00039742, i_aux_alone=-5.0131e-08, i_vin_alone=2.0826e-09, i_one_rail_ua=0.050131
   sequencing ff_hot_low en_level=1 ramp_us=1 vaux_first=0: vout_peak_v=1.2009..1.2009, vout_end_v=1.1997, i_aux_alone=5.633e-08, i_vin_alone=-2.4398e-07, i_one_rail_ua=0.24398
   sequencing ff_hot_low en_level=1 ramp_us=1 vaux_first=1: vout_peak_v=1.2002..1.2002, vout_end_v=1.1997, i_aux_alone=-1.287e-07, i_vin_alone=5.9557e-09, i_one_rail_ua=0.12871
   sequencing ff_hot_low en_level=1 ramp_us=100 vaux_first=0: vout_peak_v=1.201..1.201, vout_end_v=1.1997, i_aux_alone=2.4164e-08, i_vin_alone=-2.1194e-07, i_one_rail_ua=0.21194
   sequencing ff_hot_low en_level=1 ramp_us=100 vaux_first=1: vout_peak_v=1.2021..1.2021, vout_end_v=1.1997, i_aux_alone=-5.0131e-08, i_vin_alone=2.0826e-09, i_one_rail_ua=0.050131
   row sequencing_off, met on the schematic: 0.00530865 V (at most 0.1) at ff_hot_low en_level=0 ramp_us=1 vaux_first=0; 8 values from 0.00047544 to 0.0053086
   row sequencing_on, met on the schematic: 1.202141 V (at most 1.26) at ff_hot_low en_level=1 ramp_us=100 vaux_first=1; 8 values from 1.2002 to 1.2021
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/sequencing.ff_hot_low/spec

``signoff sim crossings/crossings.toml sequencing --corner ff_cold_high --samples 0 -j 1 --out build/crossings/sequencing.ff_cold_high``

::

   sequencing ff_cold_high en_level=0 ramp_us=1 vaux_first=0: vout_peak_v=0.0066598..0.0066598, vout_end_v=1.3842e-08, i_aux_alone=6.5081e-08, i_vin_alone=-6.3274e-08, i_one_rail_ua=0.063274
   sequencing ff_cold_high en_level=0 ramp_us=1 vaux_first=1: vout_peak_v=0.0064844..0.0064844, vout_end_v=2.8228e-08, i_aux_alone=-2.3309e-07, i_vin_alone=2.4434e-09, i_one_rail_ua=0.23309
   sequencing ff_cold_high en_level=0 ramp_us=100 vaux_first=0: vout_peak_v=0.00013969..0.00013969, vout_end_v=2.4269e-08, i_aux_alone=2.4569e-08, i_vin_alone=-2.3837e-08, i_one_rail_ua=0.023837
   sequencing ff_cold_high en_level=0 ramp_us=100 vaux_first=1: vout_peak_v=0.00013969..0.00013969, vout_end_v=6.7566e-08, i_aux_alone=-9.7752e-08, i_vin_alone=9.0841e-10, i_one_rail_ua=0.097752
   sequencing ff_cold_high en_level=1 ramp_us=1 vaux_first=0: vout_peak_v=1.2008..1.2008, vout_end_v=1.2, i_aux_alone=6.5079e-08, i_vin_alone=-6.3272e-08, i_one_rail_ua=0.063272
   sequencing ff_cold_high en_level=1 ramp_us=1 vaux_first=1: vout_peak_v=1.2008..1.2008, vout_end_v=1.2, i_aux_alone=-2.331e-07, i_vin_alone=2.4438e-09, i_one_rail_ua=0.2331
   sequencing ff_cold_high en_level=1 ramp_us=100 vaux_first=0: vout_peak_v=1.2015..1.2015, vout_end_v=1.2, i_aux_alone=2.4569e-08, i_vin_alone=-2.3837e-08, i_one_rail_ua=0.023837
   sequencing ff_cold_high en_level=1 ramp_us=100 vaux_first=1: vout_peak_v=1.2019, vout_end_v=1.2, i_aux_alone=-9.7752e-08, i_vin_alone=9.0842e-10, i_one_rail_ua=0.097752
   row sequencing_off, met on the schematic: 0.006659792 V (at most 0.1) at ff_cold_high en_level=0 ramp_us=1 vaux_first=0; 8 values from 0.00013969 to 0.0066598
   row sequencing_on, met on the schematic: 1.2019 V (at most 1.26) at ff_cold_high en_level=1 ramp_us=100 vaux_first=1; 7 values from 1.2008 to 1.2019
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/sequencing.ff_cold_high/spec

``signoff sim crossings/crossings.toml sequencing --corner ss_low_rc --samples 0 -j 1 --out build/crossings/sequencing.ss_low_rc``

::

   sequencing ss_low_rc en_level=0 ramp_us=1 vaux_first=0: vout_peak_v=0.0055371..0.0055371, vout_end_v=-2.7213e-08, i_aux_alone=5.9822e-08, i_vin_alone=-5.7824e-08, i_one_rail_ua=0.057825
   sequencing ss_low_rc en_level=0 ramp_us=1 vaux_first=1: vout_peak_v=0.0053716, vout_end_v=-1.3909e-08, i_aux_alone=-4.286e-08, i_vin_alone=1.7313e-09, i_one_rail_ua=0.04286
   sequencing ss_low_rc en_level=0 ramp_us=100 vaux_first=0: vout_peak_v=0.00015128..0.00015128, vout_end_v=-1.4302e-08, i_aux_alone=2.3694e-08, i_vin_alone=-2.2661e-08, i_one_rail_ua=0.022661
   sequencing ss_low_rc en_level=0 ramp_us=100 vaux_first=1: vout_peak_v=0.00015128..0.00015128, vout_end_v=1.7024e-08, i_aux_alone=-2.2185e-08, i_vin_alone=7.289e-10, i_one_rail_ua=0.022185
   sequencing ss_low_rc en_level=1 ramp_us=1 vaux_first=0: vout_peak_v=1.2004..1.2004, vout_end_v=1.1998, i_aux_alone=5.9824e-08, i_vin_alone=-5.7827e-08, i_one_rail_ua=0.057827
   sequencing ss_low_rc en_level=1 ramp_us=1 vaux_first=1: vout_peak_v=1.2001..1.2001, vout_end_v=1.1998, i_aux_alone=-4.2682e-08, i_vin_alone=1.7205e-09, i_one_rail_ua=0.042682
   sequencing ss_low_rc en_level=1 ramp_us=100 vaux_first=0: vout_peak_v=1.2011..1.2011, vout_end_v=1.1998, i_aux_alone=2.3694e-08, i_vin_alone=-2.2661e-08, i_one_rail_ua=0.022661
   sequencing ss_low_rc en_level=1 ramp_us=100 vaux_first=1: vout_peak_v=1.2016..1.2016, vout_end_v=1.1998, i_aux_alone=-2.2185e-08, i_vin_alone=7.2891e-10, i_one_rail_ua=0.022185
   row sequencing_off, met on the schematic: 0.005537121 V (at most 0.1) at ss_low_rc en_level=0 ramp_us=1 vaux_first=0; 7 values from 0.00015128 to 0.0055371
   row sequencing_on, met on the schematic: 1.201634 V (at most 1.26) at ss_low_rc en_level=1 ramp_us=100 vaux_first=1; 8 values from 1.2001 to 1.2016
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/sequencing.ss_low_rc/spec

``signoff sim crossings/crossings.toml sequencing --corner ff_high_rc --samples 0 -j 1 --out build/crossings/sequencing.ff_high_rc``

::

   sequencing ff_high_rc en_level=0 ramp_us=1 vaux_first=0: vout_peak_v=0.0061306..0.0061306, vout_end_v=0.00050244, i_aux_alone=6.9494e-08, i_vin_alone=-3.0351e-07, i_one_rail_ua=0.30351
   sequencing ff_high_rc en_level=0 ramp_us=1 vaux_first=1: vout_peak_v=0.006027..0.006027, vout_end_v=0.00050253, i_aux_alone=-1.502e-07, i_vin_alone=6.6596e-09, i_one_rail_ua=0.1502
   sequencing ff_high_rc en_level=0 ramp_us=100 vaux_first=0: vout_peak_v=0.00060499, vout_end_v=0.00050273, i_aux_alone=3.5363e-08, i_vin_alone=-2.6929e-07, i_one_rail_ua=0.2693
   sequencing ff_high_rc en_level=0 ramp_us=100 vaux_first=1: vout_peak_v=0.00060496..0.00060496, vout_end_v=0.00050298, i_aux_alone=-6.1677e-08, i_vin_alone=2.3059e-09, i_one_rail_ua=0.061677
   sequencing ff_high_rc en_level=1 ramp_us=1 vaux_first=0: vout_peak_v=1.1999..1.1999, vout_end_v=1.1998, i_aux_alone=6.942e-08, i_vin_alone=-3.0347e-07, i_one_rail_ua=0.30347
   sequencing ff_high_rc en_level=1 ramp_us=1 vaux_first=1: vout_peak_v=1.1999..1.1999, vout_end_v=1.1998, i_aux_alone=-1.502e-07, i_vin_alone=6.664e-09, i_one_rail_ua=0.1502
   sequencing ff_high_rc en_level=1 ramp_us=100 vaux_first=0: vout_peak_v=1.2022, vout_end_v=1.1998, i_aux_alone=3.5363e-08, i_vin_alone=-2.6932e-07, i_one_rail_ua=0.26932
   sequencing ff_high_rc en_level=1 ramp_us=100 vaux_first=1: vout_peak_v=1.2058..1.2058, vout_end_v=1.1998, i_aux_alone=-6.1677e-08, i_vin_alone=2.3059e-09, i_one_rail_ua=0.061677
   row sequencing_off, met on the schematic: 0.006130644 V (at most 0.1) at ff_high_rc en_level=0 ramp_us=1 vaux_first=0; 7 values from 0.00060496 to 0.0061306
   row sequencing_on, met on the schematic: 1.205794 V (at most 1.26) at ff_high_rc en_level=1 ramp_us=100 vaux_first=1; 7 values from 1.1999 to 1.2058
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/sequencing.ff_high_rc/spec
