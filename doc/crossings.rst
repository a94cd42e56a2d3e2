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

   dc ss_hot: vout=1.1997, pg_v=1.45, vout_sel10=1.1997
   row vout_sel10, met on the schematic: 1.19967 V (at least 1.176, at most 1.224) at ss_hot
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/dc.ss_hot/spec

``signoff sim crossings/crossings.toml dc --corner ff_hot_low --samples 0 -j 1 --out build/crossings/dc.ff_hot_low``

::

   dc ff_hot_low: vout=1.1998, pg_v=1.453, vout_sel10=1.1998
   row vout_sel10, met on the schematic: 1.19982 V (at least 1.176, at most 1.224) at ff_hot_low
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/dc.ff_hot_low/spec

``signoff sim crossings/crossings.toml dc --corner ff_cold_high --samples 0 -j 1 --out build/crossings/dc.ff_cold_high``

::

   dc ff_cold_high: vout=1.2, pg_v=1.95, vout_sel10=1.2
   row vout_sel10, met on the schematic: 1.20001 V (at least 1.176, at most 1.224) at ff_cold_high
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/dc.ff_cold_high/spec

``signoff sim crossings/crossings.toml dc --corner ss_low_rc --samples 0 -j 1 --out build/crossings/dc.ss_low_rc``

::

   dc ss_low_rc: vout=1.1999, pg_v=1.4443, vout_sel10=1.1999
   row vout_sel10, met on the schematic: 1.19988 V (at least 1.176, at most 1.224) at ss_low_rc
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/dc.ss_low_rc/spec

``signoff sim crossings/crossings.toml dc --corner ff_high_rc --samples 0 -j 1 --out build/crossings/dc.ff_high_rc``

::

   dc ff_high_rc: vout=1.1999, pg_v=1.95, vout_sel10=1.1999
   row vout_sel10, met on the schematic: 1.19986 V (at least 1.176, at most 1.224) at ff_high_rc
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/dc.ff_high_rc/spec

loop
----

``signoff sim crossings/crossings.toml loop --corner ss_hot --samples 0 -j 1 --out build/crossings/loop.ss_hot``

::

   loop ss_hot iload=0.0005: vout_loop=1.1997, op_gate_v=1.8824, op_pg_high=1, op_bias_ok=1, pm_deg=77.904, ugf_mhz=0.24894, dc_gain_db=62.427
   loop ss_hot iload=0.01: vout_loop=1.1988, op_gate_v=2.0838, op_pg_high=1, op_bias_ok=1, pm_deg=85.546, ugf_mhz=0.24526, dc_gain_db=35.396
   loop ss_hot gm_scale=0.8 iload=0.0005: vout_loop=1.1996, op_gate_v=1.8824, op_pg_high=1, op_bias_ok=1, pm_deg=78.282, ugf_mhz=0.19656, dc_gain_db=60.435
   loop ss_hot gm_scale=0.8 iload=0.01: vout_loop=1.1985, op_gate_v=2.0835, op_pg_high=1, op_bias_ok=1, pm_deg=84.874, ugf_mhz=0.1933, dc_gain_db=33.429
   loop ss_hot gm_scale=1.2 iload=0.0005: vout_loop=1.1997, op_gate_v=1.8825, op_pg_high=1, op_bias_ok=1, pm_deg=77.405, ugf_mhz=0.29788, dc_gain_db=63.918
   loop ss_hot gm_scale=1.2 iload=0.01: vout_loop=1.199, op_gate_v=2.084, op_pg_high=1, op_bias_ok=1, pm_deg=86.119, ugf_mhz=0.29428, dc_gain_db=36.88
   row phase_margin, met on the schematic: 77.904 deg (at least 55) at ss_hot iload=0.0005; 2 values from 77.904 to 85.546
   row phase_margin_gm_sweep, met on the schematic: 77.4054 deg (at least 55) at ss_hot gm_scale=1.2 iload=0.0005; 4 values from 77.405 to 86.119
   row loop_state_vout, met on the schematic: 1.19879 V (at least 1.176, at most 1.224) at ss_hot iload=0.01; 2 values from 1.1988 to 1.1997
   row loop_state_pg, met on the schematic: 1 (at least 1) at ss_hot iload=0.0005; 2 values from 1 to 1
   row loop_state_bias_ok, met on the schematic: 1 (at least 1) at ss_hot iload=0.0005; 2 values from 1 to 1
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/loop.ss_hot/spec

``signoff sim crossings/crossings.toml loop --corner ff_hot_low --samples 0 -j 1 --out build/crossings/loop.ff_hot_low``

::

   loop ff_hot_low iload=0.0005: vout_loop=1.1998, op_gate_v=1.7822, op_pg_high=1, op_bias_ok=1, pm_deg=74.103, ugf_mhz=0.38416, dc_gain_db=63.666
   loop ff_hot_low iload=0.01: vout_loop=1.199, op_gate_v=1.9811, op_pg_high=1, op_bias_ok=1, pm_deg=83.384, ugf_mhz=0.38074, dc_gain_db=35.338
   loop ff_hot_low gm_scale=0.8 iload=0.0005: vout_loop=1.1998, op_gate_v=1.7823, op_pg_high=1, op_bias_ok=1, pm_deg=74.779, ugf_mhz=0.3067, dc_gain_db=61.801
   loop ff_hot_low gm_scale=0.8 iload=0.01: vout_loop=1.1987, op_gate_v=1.9809, op_pg_high=1, op_bias_ok=1, pm_deg=82.747, ugf_mhz=0.30301, dc_gain_db=33.428
   loop ff_hot_low gm_scale=1.2 iload=0.0005: vout_loop=1.1998, op_gate_v=1.7823, op_pg_high=1, op_bias_ok=1, pm_deg=73.372, ugf_mhz=0.45487, dc_gain_db=64.963
   loop ff_hot_low gm_scale=1.2 iload=0.01: vout_loop=1.1991, op_gate_v=1.9813, op_pg_high=1, op_bias_ok=1, pm_deg=83.928, ugf_mhz=0.45265, dc_gain_db=36.767
   row phase_margin, met on the schematic: 74.1026 deg (at least 55) at ff_hot_low iload=0.0005; 2 values from 74.103 to 83.384
   row phase_margin_gm_sweep, met on the schematic: 73.3723 deg (at least 55) at ff_hot_low gm_scale=1.2 iload=0.0005; 4 values from 73.372 to 83.928
   row loop_state_vout, met on the schematic: 1.19896 V (at least 1.176, at most 1.224) at ff_hot_low iload=0.01; 2 values from 1.199 to 1.1998
   row loop_state_pg, met on the schematic: 1 (at least 1) at ff_hot_low iload=0.0005; 2 values from 1 to 1
   row loop_state_bias_ok, met on the schematic: 1 (at least 1) at ff_hot_low iload=0.0005; 2 values from 1 to 1
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/loop.ff_hot_low/spec

``signoff sim crossings/crossings.toml loop --corner ff_cold_high --samples 0 -j 1 --out build/crossings/loop.ff_cold_high``

::

   loop ff_cold_high iload=0.0005: vout_loop=1.2, op_gate_v=1.951, op_pg_high=1, op_bias_ok=1, pm_deg=74.406, ugf_mhz=0.45543, dc_gain_db=73.679
   loop ff_cold_high iload=0.01: vout_loop=1.2, op_gate_v=2.0863, op_pg_high=1, op_bias_ok=1, pm_deg=81.286, ugf_mhz=0.46096, dc_gain_db=73.742
   loop ff_cold_high gm_scale=0.8 iload=0.0005: vout_loop=1.2, op_gate_v=1.951, op_pg_high=1, op_bias_ok=1, pm_deg=74.426, ugf_mhz=0.36104, dc_gain_db=71.7
   loop ff_cold_high gm_scale=0.8 iload=0.01: vout_loop=1.2, op_gate_v=2.0863, op_pg_high=1, op_bias_ok=1, pm_deg=79.883, ugf_mhz=0.36448, dc_gain_db=71.766
   loop ff_cold_high gm_scale=1.2 iload=0.0005: vout_loop=1.2, op_gate_v=1.951, op_pg_high=1, op_bias_ok=1, pm_deg=74.162, ugf_mhz=0.54306, dc_gain_db=75.141
   loop ff_cold_high gm_scale=1.2 iload=0.01: vout_loop=1.2, op_gate_v=2.0863, op_pg_high=1, op_bias_ok=1, pm_deg=82.341, ugf_mhz=0.55154, dc_gain_db=75.205
   row phase_margin, met on the schematic: 74.4065 deg (at least 55) at ff_cold_high iload=0.0005; 2 values from 74.406 to 81.286
   row phase_margin_gm_sweep, met on the schematic: 74.1624 deg (at least 55) at ff_cold_high gm_scale=1.2 iload=0.0005; 4 values from 74.162 to 82.341
   row loop_state_vout, met on the schematic: 1.20001 V (at least 1.176, at most 1.224) at ff_cold_high iload=0.0005; 2 values from 1.2 to 1.2
   row loop_state_pg, met on the schematic: 1 (at least 1) at ff_cold_high iload=0.0005; 2 values from 1 to 1
   row loop_state_bias_ok, met on the schematic: 1 (at least 1) at ff_cold_high iload=0.0005; 2 values from 1 to 1
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/loop.ff_cold_high/spec

``signoff sim crossings/crossings.toml loop --corner ss_low_rc --samples 0 -j 1 --out build/crossings/loop.ss_low_rc``

::

   loop ss_low_rc iload=0.0005: vout_loop=1.1999, op_gate_v=2.0769, op_pg_high=1, op_bias_ok=1, pm_deg=76.621, ugf_mhz=0.38403, dc_gain_db=71.093
   loop ss_low_rc iload=0.01: vout_loop=1.1999, op_gate_v=2.2108, op_pg_high=1, op_bias_ok=1, pm_deg=82.198, ugf_mhz=0.3812, dc_gain_db=66.638
   loop ss_low_rc gm_scale=0.8 iload=0.0005: vout_loop=1.1999, op_gate_v=2.0769, op_pg_high=1, op_bias_ok=1, pm_deg=76.812, ugf_mhz=0.30021, dc_gain_db=68.816
   loop ss_low_rc gm_scale=0.8 iload=0.01: vout_loop=1.1998, op_gate_v=2.2108, op_pg_high=1, op_bias_ok=1, pm_deg=81.222, ugf_mhz=0.29738, dc_gain_db=64.367
   loop ss_low_rc gm_scale=1.2 iload=0.0005: vout_loop=1.1999, op_gate_v=2.0769, op_pg_high=1, op_bias_ok=1, pm_deg=76.333, ugf_mhz=0.4619, dc_gain_db=72.786
   loop ss_low_rc gm_scale=1.2 iload=0.01: vout_loop=1.1999, op_gate_v=2.2109, op_pg_high=1, op_bias_ok=1, pm_deg=83.008, ugf_mhz=0.45922, dc_gain_db=68.33
   row phase_margin, met on the schematic: 76.621 deg (at least 55) at ss_low_rc iload=0.0005; 2 values from 76.621 to 82.198
   row phase_margin_gm_sweep, met on the schematic: 76.3326 deg (at least 55) at ss_low_rc gm_scale=1.2 iload=0.0005; 4 values from 76.333 to 83.008
   row loop_state_vout, met on the schematic: 1.19985 V (at least 1.176, at most 1.224) at ss_low_rc iload=0.01; 2 values from 1.1999 to 1.1999
   row loop_state_pg, met on the schematic: 1 (at least 1) at ss_low_rc iload=0.0005; 2 values from 1 to 1
   row loop_state_bias_ok, met on the schematic: 1 (at least 1) at ss_low_rc iload=0.0005; 2 values from 1 to 1
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/loop.ss_low_rc/spec

``signoff sim crossings/crossings.toml loop --corner ff_high_rc --samples 0 -j 1 --out build/crossings/loop.ff_high_rc``

::

   loop ff_high_rc iload=0.0005: vout_loop=1.1999, op_gate_v=1.7515, op_pg_high=1, op_bias_ok=1, pm_deg=75.935, ugf_mhz=0.29548, dc_gain_db=68.968
   loop ff_high_rc iload=0.01: vout_loop=1.1998, op_gate_v=1.9547, op_pg_high=1, op_bias_ok=1, pm_deg=84.054, ugf_mhz=0.3007, dc_gain_db=69.08
   loop ff_high_rc gm_scale=0.8 iload=0.0005: vout_loop=1.1999, op_gate_v=1.7515, op_pg_high=1, op_bias_ok=1, pm_deg=76.307, ugf_mhz=0.23679, dc_gain_db=67.258
   loop ff_high_rc gm_scale=0.8 iload=0.01: vout_loop=1.1998, op_gate_v=1.9547, op_pg_high=1, op_bias_ok=1, pm_deg=82.831, ugf_mhz=0.23998, dc_gain_db=67.36
   loop ff_high_rc gm_scale=1.2 iload=0.0005: vout_loop=1.1999, op_gate_v=1.7515, op_pg_high=1, op_bias_ok=1, pm_deg=75.335, ugf_mhz=0.35085, dc_gain_db=70.185
   loop ff_high_rc gm_scale=1.2 iload=0.01: vout_loop=1.1999, op_gate_v=1.9547, op_pg_high=1, op_bias_ok=1, pm_deg=84.938, ugf_mhz=0.35877, dc_gain_db=70.318
   row phase_margin, met on the schematic: 75.9348 deg (at least 55) at ff_high_rc iload=0.0005; 2 values from 75.935 to 84.054
   row phase_margin_gm_sweep, met on the schematic: 75.3349 deg (at least 55) at ff_high_rc gm_scale=1.2 iload=0.0005; 4 values from 75.335 to 84.938
   row loop_state_vout, met on the schematic: 1.19983 V (at least 1.176, at most 1.224) at ff_high_rc iload=0.01; 2 values from 1.1998 to 1.1999
   row loop_state_pg, met on the schematic: 1 (at least 1) at ff_high_rc iload=0.0005; 2 values from 1 to 1
   row loop_state_bias_ok, met on the schematic: 1 (at least 1) at ff_high_rc iload=0.0005; 2 values from 1 to 1
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/loop.ff_high_rc/spec

psrr
----

``signoff sim crossings/crossings.toml psrr --corner ss_hot --samples 0 -j 1 --out build/crossings/psrr.ss_hot``

::

   psrr ss_hot iload=0.01: vout_psrr=1.1988, op_gate_v=2.0838, op_pg_high=1, op_bias_ok=1, psrr_100k_db=32.609..32.609, psrr_1m_db=16.424..16.424
   psrr ss_hot iload=0.01 temp=85: vout_psrr=1.1988, op_gate_v=2.0838, op_pg_high=1, op_bias_ok=1, psrr_100k_db=32.609..32.609, psrr_1m_db=16.424..16.424
   psrr ss_hot iload=0.01 vaux=3.0 vdd=1.45: vout_psrr=1.1988, op_gate_v=2.0838, op_pg_high=1, op_bias_ok=1, psrr_100k_db=32.609..32.609, psrr_1m_db=16.424..16.424
   row psrr_100k, met on the schematic: 32.6093 dB (at least 26) at ss_hot iload=0.01; 2 values from 32.609 to 32.609
   row psrr_1m, missed on the schematic: 16.42385 dB (at least 20) at ss_hot iload=0.01; 2 values from 16.424 to 16.424, 2 outside
   row psrr_100k_slow_hot, met on the schematic: 32.6093 dB (at least 26) at ss_hot iload=0.01 temp=85; 2 values from 32.609 to 32.609
   row psrr_100k_fast_low_supply, met on the schematic: 32.6093 dB (at least 26) at ss_hot iload=0.01 vaux=3.0 vdd=1.45; 2 values from 32.609 to 32.609
   row psrr_state_vout, met on the schematic: 1.19879 V (at least 1.176, at most 1.224) at ss_hot iload=0.01
   row psrr_state_pg, met on the schematic: 1 (at least 1) at ss_hot iload=0.01
   row psrr_state_bias_ok, met on the schematic: 1 (at least 1) at ss_hot iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/psrr.ss_hot/spec

``signoff sim crossings/crossings.toml psrr --corner ff_hot_low --samples 0 -j 1 --out build/crossings/psrr.ff_hot_low``

::

   psrr ff_hot_low iload=0.01: vout_psrr=1.199, op_gate_v=1.9811, op_pg_high=1, op_bias_ok=1, psrr_100k_db=31.69..31.69, psrr_1m_db=15.575..15.575
   psrr ff_hot_low iload=0.01 temp=85: vout_psrr=1.199, op_gate_v=1.9811, op_pg_high=1, op_bias_ok=1, psrr_100k_db=31.69..31.69, psrr_1m_db=15.575..15.575
   psrr ff_hot_low iload=0.01 vaux=3.0 vdd=1.45: vout_psrr=1.199, op_gate_v=1.9811, op_pg_high=1, op_bias_ok=1, psrr_100k_db=31.69..31.69, psrr_1m_db=15.575..15.575
   row psrr_100k, met on the schematic: 31.68969 dB (at least 26) at ff_hot_low iload=0.01; 2 values from 31.69 to 31.69
   row psrr_1m, missed on the schematic: 15.57525 dB (at least 20) at ff_hot_low iload=0.01; 2 values from 15.575 to 15.575, 2 outside
   row psrr_100k_slow_hot, met on the schematic: 31.68969 dB (at least 26) at ff_hot_low iload=0.01 temp=85; 2 values from 31.69 to 31.69
   row psrr_100k_fast_low_supply, met on the schematic: 31.68969 dB (at least 26) at ff_hot_low iload=0.01 vaux=3.0 vdd=1.45; 2 values from 31.69 to 31.69
   row psrr_state_vout, met on the schematic: 1.19896 V (at least 1.176, at most 1.224) at ff_hot_low iload=0.01
   row psrr_state_pg, met on the schematic: 1 (at least 1) at ff_hot_low iload=0.01
   row psrr_state_bias_ok, met on the schematic: 1 (at least 1) at ff_hot_low iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/psrr.ff_hot_low/spec

``signoff sim crossings/crossings.toml psrr --corner ff_cold_high --samples 0 -j 1 --out build/crossings/psrr.ff_cold_high``

::

   psrr ff_cold_high iload=0.01: vout_psrr=1.2, op_gate_v=2.0863, op_pg_high=1, op_bias_ok=1, psrr_100k_db=48.232..48.232, psrr_1m_db=19.979
   psrr ff_cold_high iload=0.01 temp=85: vout_psrr=1.1999, op_gate_v=1.9548, op_pg_high=1, op_bias_ok=1, psrr_100k_db=46.69..46.69, psrr_1m_db=19.593..19.593
   psrr ff_cold_high iload=0.01 vaux=3.0 vdd=1.45: vout_psrr=1.2, op_gate_v=2.1082, op_pg_high=1, op_bias_ok=1, psrr_100k_db=35.942..35.942, psrr_1m_db=16.45..16.45
   row psrr_100k, met on the schematic: 48.2317 dB (at least 26) at ff_cold_high iload=0.01; 2 values from 48.232 to 48.232
   row psrr_1m, missed on the schematic: 19.9794 dB (at least 20) at ff_cold_high iload=0.01
   row psrr_100k_slow_hot, met on the schematic: 46.6898 dB (at least 26) at ff_cold_high iload=0.01 temp=85; 2 values from 46.69 to 46.69
   row psrr_100k_fast_low_supply, met on the schematic: 35.94217 dB (at least 26) at ff_cold_high iload=0.01 vaux=3.0 vdd=1.45; 2 values from 35.942 to 35.942
   row psrr_state_vout, met on the schematic: 1.2 V (at least 1.176, at most 1.224) at ff_cold_high iload=0.01
   row psrr_state_pg, met on the schematic: 1 (at least 1) at ff_cold_high iload=0.01
   row psrr_state_bias_ok, met on the schematic: 1 (at least 1) at ff_cold_high iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/psrr.ff_cold_high/spec

``signoff sim crossings/crossings.toml psrr --corner ss_low_rc --samples 0 -j 1 --out build/crossings/psrr.ss_low_rc``

::

   psrr ss_low_rc iload=0.01: vout_psrr=1.1999, op_gate_v=2.2108, op_pg_high=1, op_bias_ok=1, psrr_100k_db=37.168..37.168, psrr_1m_db=17.147..17.147
   psrr ss_low_rc iload=0.01 temp=85: vout_psrr=1.199, op_gate_v=2.0841, op_pg_high=1, op_bias_ok=1, psrr_100k_db=32.958..32.958, psrr_1m_db=16.013..16.013
   psrr ss_low_rc iload=0.01 vaux=3.0 vdd=1.45: vout_psrr=1.1999, op_gate_v=2.2108, op_pg_high=1, op_bias_ok=1, psrr_100k_db=37.168..37.168, psrr_1m_db=17.147..17.147
   row psrr_100k, met on the schematic: 37.16785 dB (at least 26) at ss_low_rc iload=0.01; 2 values from 37.168 to 37.168
   row psrr_1m, missed on the schematic: 17.1466 dB (at least 20) at ss_low_rc iload=0.01; 2 values from 17.147 to 17.147, 2 outside
   row psrr_100k_slow_hot, met on the schematic: 32.95815 dB (at least 26) at ss_low_rc iload=0.01 temp=85; 2 values from 32.958 to 32.958
   row psrr_100k_fast_low_supply, met on the schematic: 37.16785 dB (at least 26) at ss_low_rc iload=0.01 vaux=3.0 vdd=1.45; 2 values from 37.168 to 37.168
   row psrr_state_vout, met on the schematic: 1.19985 V (at least 1.176, at most 1.224) at ss_low_rc iload=0.01
   row psrr_state_pg, met on the schematic: 1 (at least 1) at ss_low_rc iload=0.01
   row psrr_state_bias_ok, met on the schematic: 1 (at least 1) at ss_low_rc iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/psrr.ss_low_rc/spec

``signoff sim crossings/crossings.toml psrr --corner ff_high_rc --samples 0 -j 1 --out build/crossings/psrr.ff_high_rc``

::

   psrr ff_high_rc iload=0.01: vout_psrr=1.1998, op_gate_v=1.9547, op_pg_high=1, op_bias_ok=1, psrr_100k_db=42.348..42.348, psrr_1m_db=19.885..19.885
   psrr ff_high_rc iload=0.01 temp=85: vout_psrr=1.1998, op_gate_v=1.9547, op_pg_high=1, op_bias_ok=1, psrr_100k_db=42.348..42.348, psrr_1m_db=19.885..19.885
   psrr ff_high_rc iload=0.01 vaux=3.0 vdd=1.45: vout_psrr=1.1987, op_gate_v=1.9808, op_pg_high=1, op_bias_ok=1, psrr_100k_db=31.063..31.063, psrr_1m_db=15.968..15.968
   row psrr_100k, met on the schematic: 42.3476 dB (at least 26) at ff_high_rc iload=0.01; 2 values from 42.348 to 42.348
   row psrr_1m, missed on the schematic: 19.8853 dB (at least 20) at ff_high_rc iload=0.01; 2 values from 19.885 to 19.885, 2 outside
   row psrr_100k_slow_hot, met on the schematic: 42.3476 dB (at least 26) at ff_high_rc iload=0.01 temp=85; 2 values from 42.348 to 42.348
   row psrr_100k_fast_low_supply, met on the schematic: 31.063 dB (at least 26) at ff_high_rc iload=0.01 vaux=3.0 vdd=1.45; 2 values from 31.063 to 31.063
   row psrr_state_vout, met on the schematic: 1.19983 V (at least 1.176, at most 1.224) at ff_high_rc iload=0.01
   row psrr_state_pg, met on the schematic: 1 (at least 1) at ff_high_rc iload=0.01
   row psrr_state_bias_ok, met on the schematic: 1 (at least 1) at ff_high_rc iload=0.01
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/psrr.ff_high_rc/spec

startup
-------

``signoff sim crossings/crossings.toml startup --corner ss_hot --samples 0 -j 1 --out build/crossings/startup.ss_hot``

::

   startup ss_hot iload=0.01: t_settle_us=4.8423, t_pg_us=4.4694, pg_to_settle_us=0.37287, vout_pg_pct=96.636, overshoot_mv=0.00039357, gate_slew_v_per_us=6.5556, vout_final_v=1.1988
   startup ss_hot iload=0.0005: t_settle_us=4.8106, t_pg_us=4.4141, pg_to_settle_us=0.39651, vout_pg_pct=96.546, overshoot_mv=0.13022, gate_slew_v_per_us=6.3922, vout_final_v=1.1997
   row enable_to_regulation, met on the schematic: 4.84228 us (at most 10) at ss_hot iload=0.01
   row enable_to_regulation_tt, met on the schematic: 4.84228 us (at most 10) at ss_hot iload=0.01
   row enable_to_regulation_4us, missed on the schematic: 4.84228 us (at most 4) at ss_hot iload=0.01
   row startup_overshoot, met on the schematic: 0.000393566 mV (at most 24) at ss_hot iload=0.01
   row power_good_time, met on the schematic: 4.46942 us (at most 10) at ss_hot iload=0.01
   row pg_rise_in_startup, met on the schematic: 96.6361 % (at least 94.5, at most 97.5) at ss_hot iload=0.01; 2 values from 96.546 to 96.636
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/startup.ss_hot/spec

``signoff sim crossings/crossings.toml startup --corner ff_hot_low --samples 0 -j 1 --out build/crossings/startup.ff_hot_low``

::

   startup ff_hot_low iload=0.01: t_settle_us=3.2305, t_pg_us=3.083, pg_to_settle_us=0.14746, vout_pg_pct=97.047, overshoot_mv=0.082794, gate_slew_v_per_us=10.214, vout_final_v=1.199
   startup ff_hot_low iload=0.0005: t_settle_us=3.2475, t_pg_us=3.1425, pg_to_settle_us=0.10499, vout_pg_pct=97.234, overshoot_mv=0.59866, gate_slew_v_per_us=9.9318, vout_final_v=1.1998
   row enable_to_regulation, met on the schematic: 3.23047 us (at most 10) at ff_hot_low iload=0.01
   row enable_to_regulation_tt, met on the schematic: 3.23047 us (at most 10) at ff_hot_low iload=0.01
   row enable_to_regulation_4us, met on the schematic: 3.23047 us (at most 4) at ff_hot_low iload=0.01
   row startup_overshoot, met on the schematic: 0.0827935 mV (at most 24) at ff_hot_low iload=0.01
   row power_good_time, met on the schematic: 3.08301 us (at most 10) at ff_hot_low iload=0.01
   row pg_rise_in_startup, met on the schematic: 97.234 % (at least 94.5, at most 97.5) at ff_hot_low iload=0.0005; 2 values from 97.047 to 97.234
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/startup.ff_hot_low/spec

``signoff sim crossings/crossings.toml startup --corner ff_cold_high --samples 0 -j 1 --out build/crossings/startup.ff_cold_high``

::

   startup ff_cold_high iload=0.01: t_settle_us=3.9362, t_pg_us=3.7521, pg_to_settle_us=0.18408, vout_pg_pct=96.748, overshoot_mv=0.28915, gate_slew_v_per_us=9.5255, vout_final_v=1.2
   startup ff_cold_high iload=0.0005: t_settle_us=3.9058, t_pg_us=3.0877, pg_to_settle_us=0.81807, vout_pg_pct=95.748, overshoot_mv=0.58118, gate_slew_v_per_us=9.3375, vout_final_v=1.2
   row enable_to_regulation, met on the schematic: 3.93616 us (at most 10) at ff_cold_high iload=0.01
   row enable_to_regulation_tt, met on the schematic: 3.93616 us (at most 10) at ff_cold_high iload=0.01
   row enable_to_regulation_4us, met on the schematic: 3.93616 us (at most 4) at ff_cold_high iload=0.01
   row startup_overshoot, met on the schematic: 0.289146 mV (at most 24) at ff_cold_high iload=0.01
   row power_good_time, met on the schematic: 3.75208 us (at most 10) at ff_cold_high iload=0.01
   row pg_rise_in_startup, met on the schematic: 96.7478 % (at least 94.5, at most 97.5) at ff_cold_high iload=0.01; 2 values from 95.748 to 96.748
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/startup.ff_cold_high/spec

``signoff sim crossings/crossings.toml startup --corner ss_low_rc --samples 0 -j 1 --out build/crossings/startup.ss_low_rc``

::

   startup ss_low_rc iload=0.01: t_settle_us=4.6769, t_pg_us=3.2474, pg_to_settle_us=1.4296, vout_pg_pct=96.354, overshoot_mv=0.19997, gate_slew_v_per_us=7.4056, vout_final_v=1.1999
   startup ss_low_rc iload=0.0005: t_settle_us=4.7188, t_pg_us=2.9981, pg_to_settle_us=1.7207, vout_pg_pct=96.707, overshoot_mv=0.25202, gate_slew_v_per_us=7.2932, vout_final_v=1.1999
   row enable_to_regulation, met on the schematic: 4.67692 us (at most 10) at ss_low_rc iload=0.01
   row enable_to_regulation_tt, met on the schematic: 4.67692 us (at most 10) at ss_low_rc iload=0.01
   row enable_to_regulation_4us, missed on the schematic: 4.67692 us (at most 4) at ss_low_rc iload=0.01
   row startup_overshoot, met on the schematic: 0.199965 mV (at most 24) at ss_low_rc iload=0.01
   row power_good_time, met on the schematic: 3.24737 us (at most 10) at ss_low_rc iload=0.01
   row pg_rise_in_startup, met on the schematic: 96.7065 % (at least 94.5, at most 97.5) at ss_low_rc iload=0.0005; 2 values from 96.354 to 96.707
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/startup.ss_low_rc/spec

``signoff sim crossings/crossings.toml startup --corner ff_high_rc --samples 0 -j 1 --out build/crossings/startup.ff_high_rc``

::

   startup ff_high_rc iload=0.01: t_settle_us=4.1014, t_pg_us=3.8657, pg_to_settle_us=0.23572, vout_pg_pct=96.906, overshoot_mv=0.0016399, gate_slew_v_per_us=8.3536, vout_final_v=1.1998
   startup ff_high_rc iload=0.0005: t_settle_us=4.0054, t_pg_us=3.7874, pg_to_settle_us=0.21806, vout_pg_pct=96.901, overshoot_mv=0.11943, gate_slew_v_per_us=8.092, vout_final_v=1.1999
   row enable_to_regulation, met on the schematic: 4.10141 us (at most 10) at ff_high_rc iload=0.01
   row enable_to_regulation_tt, met on the schematic: 4.10141 us (at most 10) at ff_high_rc iload=0.01
   row enable_to_regulation_4us, missed on the schematic: 4.10141 us (at most 4) at ff_high_rc iload=0.01
   row startup_overshoot, met on the schematic: 0.0016399 mV (at most 24) at ff_high_rc iload=0.01
   row power_good_time, met on the schematic: 3.8657 us (at most 10) at ff_high_rc iload=0.01
   row pg_rise_in_startup, met on the schematic: 96.9062 % (at least 94.5, at most 97.5) at ff_high_rc iload=0.01; 2 values from 96.901 to 96.906
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/startup.ff_high_rc/spec

load_step
---------

``signoff sim crossings/crossings.toml load_step --corner ss_hot --samples 0 -j 1 --out build/crossings/load_step.ss_hot``

::

   load_step ss_hot: undershoot_mv=114.2, release_overshoot_mv=114.15, release_rebound_mv=1.1121, pg_held=1, vout_before_v=1.1997, vout_loaded_v=1.1984
   load_step ss_hot vaux=3.0 vdd=1.45: undershoot_mv=114.2, release_overshoot_mv=114.15, release_rebound_mv=1.1121, pg_held=1, vout_before_v=1.1997, vout_loaded_v=1.1984
   row undershoot, met on the schematic: 114.204 mV (at most 150) at ss_hot
   row pg_through_step, met on the schematic: 1 (at least 1) at ss_hot
   row undershoot_fast_low_supply, met on the schematic: 114.204 mV (at most 150) at ss_hot vaux=3.0 vdd=1.45
   row release_overshoot, met on the schematic: 114.147 mV (at most 150) at ss_hot
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/load_step.ss_hot/spec

``signoff sim crossings/crossings.toml load_step --corner ff_hot_low --samples 0 -j 1 --out build/crossings/load_step.ff_hot_low``

::

   load_step ff_hot_low: undershoot_mv=131.05, release_overshoot_mv=132.32, release_rebound_mv=3.6821, pg_held=1, vout_before_v=1.1998, vout_loaded_v=1.198
   load_step ff_hot_low vaux=3.0 vdd=1.45: undershoot_mv=131.05, release_overshoot_mv=132.32, release_rebound_mv=3.6821, pg_held=1, vout_before_v=1.1998, vout_loaded_v=1.198
   row undershoot, met on the schematic: 131.046 mV (at most 150) at ff_hot_low
   row pg_through_step, met on the schematic: 1 (at least 1) at ff_hot_low
   row undershoot_fast_low_supply, met on the schematic: 131.046 mV (at most 150) at ff_hot_low vaux=3.0 vdd=1.45
   row release_overshoot, met on the schematic: 132.316 mV (at most 150) at ff_hot_low
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/load_step.ff_hot_low/spec

``signoff sim crossings/crossings.toml load_step --corner ff_cold_high --samples 0 -j 1 --out build/crossings/load_step.ff_cold_high``

::

   load_step ff_cold_high: undershoot_mv=91.937, release_overshoot_mv=102.06, release_rebound_mv=4.2581, pg_held=1, vout_before_v=1.2, vout_loaded_v=1.1994
   load_step ff_cold_high vaux=3.0 vdd=1.45: undershoot_mv=91.723, release_overshoot_mv=102.08, release_rebound_mv=3.4603, pg_held=1, vout_before_v=1.2, vout_loaded_v=1.1993
   row undershoot, met on the schematic: 91.9367 mV (at most 150) at ff_cold_high
   row pg_through_step, met on the schematic: 1 (at least 1) at ff_cold_high
   row undershoot_fast_low_supply, met on the schematic: 91.723 mV (at most 150) at ff_cold_high vaux=3.0 vdd=1.45
   row release_overshoot, met on the schematic: 102.063 mV (at most 150) at ff_cold_high
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/load_step.ff_cold_high/spec

``signoff sim crossings/crossings.toml load_step --corner ss_low_rc --samples 0 -j 1 --out build/crossings/load_step.ss_low_rc``

::

   load_step ss_low_rc: undershoot_mv=87.159, release_overshoot_mv=85.748, release_rebound_mv=1.8853, pg_held=1, vout_before_v=1.1999, vout_loaded_v=1.1992
   load_step ss_low_rc vaux=3.0 vdd=1.45: undershoot_mv=87.159, release_overshoot_mv=85.748, release_rebound_mv=1.8853, pg_held=1, vout_before_v=1.1999, vout_loaded_v=1.1992
   row undershoot, met on the schematic: 87.1585 mV (at most 150) at ss_low_rc
   row pg_through_step, met on the schematic: 1 (at least 1) at ss_low_rc
   row undershoot_fast_low_supply, met on the schematic: 87.1585 mV (at most 150) at ss_low_rc vaux=3.0 vdd=1.45
   row release_overshoot, met on the schematic: 85.7482 mV (at most 150) at ss_low_rc
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/load_step.ss_low_rc/spec

``signoff sim crossings/crossings.toml load_step --corner ff_high_rc --samples 0 -j 1 --out build/crossings/load_step.ff_high_rc``

::

   load_step ff_high_rc: undershoot_mv=126.33, release_overshoot_mv=123.13, release_rebound_mv=2.1849, pg_held=1, vout_before_v=1.1999, vout_loaded_v=1.1994
   load_step ff_high_rc vaux=3.0 vdd=1.45: undershoot_mv=125.69, release_overshoot_mv=123.39, release_rebound_mv=1.216, pg_held=1, vout_before_v=1.1998, vout_loaded_v=1.1983
   row undershoot, met on the schematic: 126.325 mV (at most 150) at ff_high_rc
   row pg_through_step, met on the schematic: 1 (at least 1) at ff_high_rc
   row undershoot_fast_low_supply, met on the schematic: 125.687 mV (at most 150) at ff_high_rc vaux=3.0 vdd=1.45
   row release_overshoot, met on the schematic: 123.133 mV (at most 150) at ff_high_rc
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

   iq ss_hot iload=0.0005: i_vin=-0.0005615, i_vaux=-4.8671e-05, i_load=0.00049986, vout_iq=1.1997..1.1997, ignd_ua=110.31, ivaux_ua=48.671, ivin_ua=61.636
   row ground_current, met on the schematic: 110.307 uA (at most 120) at ss_hot iload=0.0005
   row vaux_current, met on the schematic: 48.671 uA (at most 80) at ss_hot iload=0.0005
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/iq.ss_hot/spec

``signoff sim crossings/crossings.toml iq --corner ff_hot_low --samples 0 -j 1 --out build/crossings/iq.ff_hot_low``

::

   iq ff_hot_low iload=0.0005: i_vin=-0.00057787, i_vaux=-6.6841e-05, i_load=0.00049992, vout_iq=1.1998..1.1998, ignd_ua=144.79, ivaux_ua=66.841, ivin_ua=77.947
   row ground_current, missed on the schematic: 144.788 uA (at most 120) at ff_hot_low iload=0.0005
   row vaux_current, met on the schematic: 66.8415 uA (at most 80) at ff_hot_low iload=0.0005
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/iq.ff_hot_low/spec
   exit code 1

``signoff sim crossings/crossings.toml iq --corner ff_cold_high --samples 0 -j 1 --out build/crossings/iq.ff_cold_high``

::

   iq ff_cold_high iload=0.0005: i_vin=-0.00056857, i_vaux=-5.2594e-05, i_load=0.0005, vout_iq=1.2..1.2, ignd_ua=121.16, ivaux_ua=52.594, ivin_ua=68.564
   row ground_current, missed on the schematic: 121.158 uA (at most 120) at ff_cold_high iload=0.0005
   row vaux_current, met on the schematic: 52.5945 uA (at most 80) at ff_cold_high iload=0.0005
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/iq.ff_cold_high/spec
   exit code 1

``signoff sim crossings/crossings.toml iq --corner ss_low_rc --samples 0 -j 1 --out build/crossings/iq.ss_low_rc``

::

   iq ss_low_rc iload=0.0005: i_vin=-0.00056313, i_vaux=-4.4913e-05, i_load=0.00049995, vout_iq=1.1999..1.1999, ignd_ua=108.09, ivaux_ua=44.913, ivin_ua=63.18
   row ground_current, met on the schematic: 108.093 uA (at most 120) at ss_low_rc iload=0.0005
   row vaux_current, met on the schematic: 44.9134 uA (at most 80) at ss_low_rc iload=0.0005
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/iq.ss_low_rc/spec

``signoff sim crossings/crossings.toml iq --corner ff_high_rc --samples 0 -j 1 --out build/crossings/iq.ff_high_rc``

::

   iq ff_high_rc iload=0.0005: i_vin=-0.00056537, i_vaux=-5.7087e-05, i_load=0.00049994, vout_iq=1.1999..1.1999, ignd_ua=122.52, ivaux_ua=57.087, ivin_ua=65.431
   row ground_current, missed on the schematic: 122.518 uA (at most 120) at ff_high_rc iload=0.0005
   row vaux_current, met on the schematic: 57.0874 uA (at most 80) at ff_high_rc iload=0.0005
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/iq.ff_high_rc/spec
   exit code 1

pgood
-----

``signoff sim crossings/crossings.toml pgood --corner ss_hot --samples 0 -j 1 --out build/crossings/pgood.ss_hot``

::

   pgood ss_hot: v_rise=1.1539, v_fall=1.008, pg_rise_pct=96.154, pg_fall_pct=83.997, pg_edges=2, t_up=5.1586e-06, t_down=1.0205e-05, iaux_low=-4.4297e-06, iin_low=-2.156e-11, iaux_high=-3.9724e-06, iin_high=-2.5655e-11, ib_pg=1.0171e-06, t_pg_delay_us=0.15358, t_pg_fall_delay_us=0.19998, i_pgood_low_ua=4.4297, i_pgood_high_ua=3.9724, i_pgood_ua=4.4297, ib_pg_ua=1.0171, t_up10=5.2146e-06, t_down10=1.0213e-05, t_pg_delay_10mv_us=0.20958, t_pg_fall_delay_10mv_us=0.20843, pg_start=2.889e-08..2.8934e-08, o3_start=2.9574..2.9748, hold_area=3.6733e-06..3.6734e-06, pg_startup_glitch_v=2.8934e-08, o3_startup_min_v=2.9574, t_hold_us=1.2245, pg_ramp95=6.4689e-09, pg_ramp875=6.5403e-09 and 8 more
   row pg_rise_trip, met on the schematic: 96.1542 % (at least 94.5, at most 97.5) at ss_hot
   row pg_fall_trip, met on the schematic: 83.9971 % (at least 82, at most 86) at ss_hot
   row pg_delay, met on the schematic: 0.153577 us (at most 0.5) at ss_hot
   row pg_startup_glitch, met on the schematic: 2.89337e-08 V (at most 0.1) at ss_hot
   row pg_ramp_held_low, met on the schematic: 6.54029e-09 V (at most 0.1) at ss_hot
   Not a sign-off. Schematic of ldo_pass, ldo_bias, ldo_pgood; runs in build/crossings/pgood.ss_hot/spec

``signoff sim crossings/crossings.toml pgood --corner ff_hot_low --samples 0 -j 1 --out build/crossings/pgood.ff_hot_low``

::

   pgood ff_hot_low: v_rise=1.1525, v_fall=1.0099, pg_rise_pct=96.045, pg_fall_pct=84.162, pg_edges=2, t_up=5.1136e-06, t_down=1.0152e-05, iaux_low=-6.8144e-06, iin_low=-1.2243e-10, iaux_high=-6.1072e-06, iin_high=-1.3406e-10, ib_pg=1.389e-06, t_pg_delay_us=0.10861, t_pg_fall_delay_us=0.14651, i_pgood_low_ua=6.8146, i_pgood_high_ua=6.1073, i_pgood_ua=6.8146, ib_pg_ua=1.389, t_up10=5.1536e-06, t_down10=1.0157e-05, t_pg_delay_10mv_us=0.14861, t_pg_fall_delay_10mv_us=0.15152, pg_start=3.2629e-08..3.3e-08, o3_start=2.9348..2.9647, hold_area=2.5386e-06..2.5389e-06, pg_startup_glitch_v=3.3e-08, o3_startup_min_v=2.9348, t_hold_us=0.8463, pg_ramp95=9.5973e-09, pg_ramp875=9.662e-09 and 8 more
   row pg_rise_trip, met on the schematic: 96.045 % (at least 94.5, at most 97.5) at ff_hot_low
   row pg_fall_trip, met on the schematic: 84.1617 % (at least 82, at most 86) at ff_hot_low
   row pg_delay, met on the schematic: 0.108608 us (at most 0.5) at ff_hot_low
   row pg_startup_glitch, met on the schematic: 3.30004e-08 V (at most 0.1) at ff_hot_low
   row pg_ramp_held_low, met on the schematic: 9.66195e-09 V (at most 0.1) at ff_hot_low
   Not a sign-off. Schematic of ldo_pass, ldo_bias, ldo_pgood; runs in build/crossings/pgood.ff_hot_low/spec

``signoff sim crossings/crossings.toml pgood --corner ff_cold_high --samples 0 -j 1 --out build/crossings/pgood.ff_cold_high``

::

   pgood ff_cold_high: v_rise=1.1527, v_fall=1.0083, pg_rise_pct=96.062, pg_fall_pct=84.023, pg_edges=2, t_up=5.1184e-06, t_down=1.014e-05, iaux_low=-5.2716e-06, iin_low=-3.9489e-12, iaux_high=-4.7398e-06, iin_high=-3.8201e-12, ib_pg=1.0784e-06, t_pg_delay_us=0.11341, t_pg_fall_delay_us=0.13481, i_pgood_low_ua=5.2716, i_pgood_high_ua=4.7398, i_pgood_ua=5.2716, ib_pg_ua=1.0784, t_up10=5.1604e-06, t_down10=1.0148e-05, t_pg_delay_10mv_us=0.15541, t_pg_fall_delay_10mv_us=0.14281, pg_start=1.9384e-08..1.948e-08, o3_start=3.569..3.5774, hold_area=3.4613e-06..3.4613e-06, pg_startup_glitch_v=1.948e-08, o3_startup_min_v=3.569, t_hold_us=0.96147, pg_ramp95=2.6811e-09, pg_ramp875=2.7206e-09 and 8 more
   row pg_rise_trip, met on the schematic: 96.0618 % (at least 94.5, at most 97.5) at ff_cold_high
   row pg_fall_trip, met on the schematic: 84.023 % (at least 82, at most 86) at ff_cold_high
   row pg_delay, met on the schematic: 0.113406 us (at most 0.5) at ff_cold_high
   row pg_startup_glitch, met on the schematic: 1.94797e-08 V (at most 0.1) at ff_cold_high
   row pg_ramp_held_low, met on the schematic: 2.72059e-09 V (at most 0.1) at ff_cold_high
   Not a sign-off. Schematic of ldo_pass, ldo_bias, ldo_pgood; runs in build/crossings/pgood.ff_cold_high/spec

``signoff sim crossings/crossings.toml pgood --corner ss_low_rc --samples 0 -j 1 --out build/crossings/pgood.ss_low_rc``

::

   pgood ss_low_rc: v_rise=1.1542, v_fall=1.0075, pg_rise_pct=96.182, pg_fall_pct=83.954, pg_edges=2, t_up=5.1564e-06, t_down=1.0169e-05, iaux_low=-3.8947e-06, iin_low=-2.9024e-12, iaux_high=-3.4967e-06, iin_high=-4.1086e-12, ib_pg=9.4978e-07, t_pg_delay_us=0.15139, t_pg_fall_delay_us=0.16405, i_pgood_low_ua=3.8947, i_pgood_high_ua=3.4967, i_pgood_ua=3.8947, ib_pg_ua=0.94978, t_up10=5.2094e-06, t_down10=1.0179e-05, t_pg_delay_10mv_us=0.20439, t_pg_fall_delay_10mv_us=0.17406, pg_start=1.7039e-08..5.9654e-08, o3_start=2.9792..2.9866, hold_area=3.8824e-06..3.9054e-06, pg_startup_glitch_v=5.9654e-08, o3_startup_min_v=2.9792, t_hold_us=1.3018, pg_ramp95=6.418e-09, pg_ramp875=6.418e-09 and 8 more
   row pg_rise_trip, met on the schematic: 96.1816 % (at least 94.5, at most 97.5) at ss_low_rc
   row pg_fall_trip, met on the schematic: 83.9543 % (at least 82, at most 86) at ss_low_rc
   row pg_delay, met on the schematic: 0.151388 us (at most 0.5) at ss_low_rc
   row pg_startup_glitch, met on the schematic: 5.96538e-08 V (at most 0.1) at ss_low_rc
   row pg_ramp_held_low, met on the schematic: 6.41798e-09 V (at most 0.1) at ss_low_rc
   Not a sign-off. Schematic of ldo_pass, ldo_bias, ldo_pgood; runs in build/crossings/pgood.ss_low_rc/spec

``signoff sim crossings/crossings.toml pgood --corner ff_high_rc --samples 0 -j 1 --out build/crossings/pgood.ff_high_rc``

::

   pgood ff_high_rc: v_rise=1.1528, v_fall=1.0091, pg_rise_pct=96.068, pg_fall_pct=84.093, pg_edges=2, t_up=5.1307e-06, t_down=1.0175e-05, iaux_low=-5.8563e-06, iin_low=-1.5468e-10, iaux_high=-5.2652e-06, iin_high=-1.6881e-10, ib_pg=1.1641e-06, t_pg_delay_us=0.12571, t_pg_fall_delay_us=0.16972, i_pgood_low_ua=5.8565, i_pgood_high_ua=5.2654, i_pgood_ua=5.8565, ib_pg_ua=1.1641, t_up10=5.1757e-06, t_down10=1.0181e-05, t_pg_delay_10mv_us=0.17071, t_pg_fall_delay_10mv_us=0.17584, pg_start=3.4447e-08..3.4663e-08, o3_start=3.5458..3.5634, hold_area=3.3205e-06..3.3205e-06, pg_startup_glitch_v=3.4663e-08, o3_startup_min_v=3.5458, t_hold_us=0.92237, pg_ramp95=9.2265e-09, pg_ramp875=9.2265e-09 and 8 more
   row pg_rise_trip, met on the schematic: 96.0677 % (at least 94.5, at most 97.5) at ff_high_rc
   row pg_fall_trip, met on the schematic: 84.0934 % (at least 82, at most 86) at ff_high_rc
   row pg_delay, met on the schematic: 0.125707 us (at most 0.5) at ff_high_rc
   row pg_startup_glitch, met on the schematic: 3.46633e-08 V (at most 0.1) at ff_high_rc
   row pg_ramp_held_low, met on the schematic: 9.22648e-09 V (at most 0.1) at ff_high_rc
   Not a sign-off. Schematic of ldo_pass, ldo_bias, ldo_pgood; runs in build/crossings/pgood.ff_high_rc/spec

sequencing
----------

``signoff sim crossings/crossings.toml sequencing --corner ss_hot --samples 0 -j 1 --out build/crossings/sequencing.ss_hot``

::

   sequencing ss_hot en_level=0 ramp_us=1 vaux_first=0: vout_peak_v=0.0049385..0.0049385, vout_end_v=8.4242e-05, i_aux_alone=6.0442e-08, i_vin_alone=-9.7781e-08, i_one_rail_ua=0.097781
   sequencing ss_hot en_level=0 ramp_us=1 vaux_first=1: vout_peak_v=0.0048248..0.0048248, vout_end_v=8.4351e-05, i_aux_alone=-7.4597e-08, i_vin_alone=2.9894e-09, i_one_rail_ua=0.074597
   sequencing ss_hot en_level=0 ramp_us=100 vaux_first=0: vout_peak_v=0.00018242..0.00018242, vout_end_v=8.4509e-05, i_aux_alone=2.9259e-08, i_vin_alone=-6.6361e-08, i_one_rail_ua=0.066361
   sequencing ss_hot en_level=0 ramp_us=100 vaux_first=1: vout_peak_v=0.00019586..0.00019586, vout_end_v=8.4793e-05, i_aux_alone=-2.6333e-08, i_vin_alone=1.4344e-09, i_one_rail_ua=0.026333
   sequencing ss_hot en_level=1 ramp_us=1 vaux_first=0: vout_peak_v=1.1997..1.1998, vout_end_v=1.1997, i_aux_alone=6.0442e-08, i_vin_alone=-9.7781e-08, i_one_rail_ua=0.097781
   sequencing ss_hot en_level=1 ramp_us=1 vaux_first=1: vout_peak_v=1.1998..1.1998, vout_end_v=1.1997, i_aux_alone=-7.4597e-08, i_vin_alone=2.9903e-09, i_one_rail_ua=0.074597
   sequencing ss_hot en_level=1 ramp_us=100 vaux_first=0: vout_peak_v=1.2019, vout_end_v=1.1997, i_aux_alone=2.9259e-08, i_vin_alone=-6.6361e-08, i_one_rail_ua=0.066362
   sequencing ss_hot en_level=1 ramp_us=100 vaux_first=1: vout_peak_v=1.2054..1.2054, vout_end_v=1.1997, i_aux_alone=-2.6333e-08, i_vin_alone=1.4346e-09, i_one_rail_ua=0.026333
   row sequencing_off, met on the schematic: 0.004938504 V (at most 0.1) at ss_hot en_level=0 ramp_us=1 vaux_first=0; 8 values from 0.00018242 to 0.0049385
   row sequencing_on, met on the schematic: 1.205434 V (at most 1.26) at ss_hot en_level=1 ramp_us=100 vaux_first=1; 7 values from 1.1997 to 1.2054
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/sequencing.ss_hot/spec

``signoff sim crossings/crossings.toml sequencing --corner ff_hot_low --samples 0 -j 1 --out build/crossings/sequencing.ff_hot_low``

::

   sequencing ff_hot_low en_level=0 ramp_us=1 vaux_first=0: vout_peak_v=0.0052913..0.0052913, vout_end_v=0.00039425, i_aux_alone=5.6618e-08, i_vin_alone=-2.4402e-07, i_one_rail_ua=0.24402
   sequencing ff_hot_low en_level=0 ramp_us=1 vaux_first=1: vout_peak_v=0.0051662..0.0051662, vout_end_v=0.00039434, i_aux_alone=-1.2892e-07, i_vin_alone=6.1314e-09, i_one_rail_ua=0.12892
   sequencing ff_hot_low en_level=0 ramp_us=100 vaux_first=0: vout_peak_v=0.00047225..0.00047225, vout_end_v=0.00039453, i_aux_alone=2.4166e-08, i_vin_alone=-2.117e-07, i_one_rail_ua=0.2117
   sequencing ff_hot_low en_level=0 ramp_us=100 vaux_first=1: vout_peak_v=0.00049332..0.00049332, vout_end_v=0.00039476, i_aux_alone=-5.0145e-08, i_vin_alone=2.1084e-09, i_one_rail_ua=0.050145
   sequencing ff_hot_low en_level=1 ramp_us=1 vaux_first=0: vout_peak_v=1.2006..1.2006, vout_end_v=1.1998, i_aux_alone=5.6617e-08, i_vin_alone=-2.4401e-07, i_one_rail_ua=0.24401
   sequencing ff_hot_low en_level=1 ramp_us=1 vaux_first=1: vout_peak_v=1.2002..1.2002, vout_end_v=1.1998, i_aux_alone=-1.2891e-07, i_vin_alone=6.1341e-09, i_one_rail_ua=0.12891
   sequencing ff_hot_low en_level=1 ramp_us=100 vaux_first=0: vout_peak_v=1.2012..1.2012, vout_end_v=1.1998, i_aux_alone=2.4165e-08, i_vin_alone=-2.1169e-07, i_one_rail_ua=0.21169
   sequencing ff_hot_low en_level=1 ramp_us=100 vaux_first=1: vout_peak_v=1.2022, vout_end_v=1.1998, i_aux_alone=-5.0145e-08, i_vin_alone=2.1085e-09, i_one_rail_ua=0.050145
   row sequencing_off, met on the schematic: 0.005291301 V (at most 0.1) at ff_hot_low en_level=0 ramp_us=1 vaux_first=0; 8 values from 0.00047225 to 0.0052913
   row sequencing_on, met on the schematic: 1.20217 V (at most 1.26) at ff_hot_low en_level=1 ramp_us=100 vaux_first=1; 7 values from 1.2002 to 1.2022
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/sequencing.ff_hot_low/spec

``signoff sim crossings/crossings.toml sequencing --corner ff_cold_high --samples 0 -j 1 --out build/crossings/sequencing.ff_cold_high``

::

   sequencing ff_cold_high en_level=0 ramp_us=1 vaux_first=0: vout_peak_v=0.0066365..0.0066365, vout_end_v=1.3587e-08, i_aux_alone=6.5072e-08, i_vin_alone=-6.3253e-08, i_one_rail_ua=0.063253
   sequencing ff_cold_high en_level=0 ramp_us=1 vaux_first=1: vout_peak_v=0.0064619..0.0064619, vout_end_v=2.7823e-08, i_aux_alone=-2.3444e-07, i_vin_alone=2.4695e-09, i_one_rail_ua=0.23444
   sequencing ff_cold_high en_level=0 ramp_us=100 vaux_first=0: vout_peak_v=0.00014077..0.00014077, vout_end_v=2.3847e-08, i_aux_alone=2.4566e-08, i_vin_alone=-2.3834e-08, i_one_rail_ua=0.023834
   sequencing ff_cold_high en_level=0 ramp_us=100 vaux_first=1: vout_peak_v=0.00014077..0.00014077, vout_end_v=6.7102e-08, i_aux_alone=-9.7759e-08, i_vin_alone=9.2058e-10, i_one_rail_ua=0.097759
   sequencing ff_cold_high en_level=1 ramp_us=1 vaux_first=0: vout_peak_v=1.2006..1.2006, vout_end_v=1.2, i_aux_alone=6.5069e-08, i_vin_alone=-6.3251e-08, i_one_rail_ua=0.063251
   sequencing ff_cold_high en_level=1 ramp_us=1 vaux_first=1: vout_peak_v=1.2007..1.2007, vout_end_v=1.2, i_aux_alone=-2.3413e-07, i_vin_alone=2.4658e-09, i_one_rail_ua=0.23413
   sequencing ff_cold_high en_level=1 ramp_us=100 vaux_first=0: vout_peak_v=1.2017..1.2017, vout_end_v=1.2, i_aux_alone=2.4566e-08, i_vin_alone=-2.3833e-08, i_one_rail_ua=0.023833
   sequencing ff_cold_high en_level=1 ramp_us=100 vaux_first=1: vout_peak_v=1.2019..1.2019, vout_end_v=1.2, i_aux_alone=-9.7759e-08, i_vin_alone=9.2059e-10, i_one_rail_ua=0.097759
   row sequencing_off, met on the schematic: 0.006636483 V (at most 0.1) at ff_cold_high en_level=0 ramp_us=1 vaux_first=0; 8 values from 0.00014077 to 0.0066365
   row sequencing_on, met on the schematic: 1.20187 V (at most 1.26) at ff_cold_high en_level=1 ramp_us=100 vaux_first=1; 8 values from 1.2006 to 1.2019
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/sequencing.ff_cold_high/spec

``signoff sim crossings/crossings.toml sequencing --corner ss_low_rc --samples 0 -j 1 --out build/crossings/sequencing.ss_low_rc``

::

   sequencing ss_low_rc en_level=0 ramp_us=1 vaux_first=0: vout_peak_v=0.0055198..0.0055198, vout_end_v=-2.7237e-08, i_aux_alone=5.9829e-08, i_vin_alone=-5.782e-08, i_one_rail_ua=0.05782
   sequencing ss_low_rc en_level=0 ramp_us=1 vaux_first=1: vout_peak_v=0.0053459..0.0053459, vout_end_v=-1.3966e-08, i_aux_alone=-4.2735e-08, i_vin_alone=1.7169e-09, i_one_rail_ua=0.042735
   sequencing ss_low_rc en_level=0 ramp_us=100 vaux_first=0: vout_peak_v=0.00015237..0.00015237, vout_end_v=-1.4391e-08, i_aux_alone=2.3692e-08, i_vin_alone=-2.2659e-08, i_one_rail_ua=0.022659
   sequencing ss_low_rc en_level=0 ramp_us=100 vaux_first=1: vout_peak_v=0.00015237..0.00015237, vout_end_v=1.6916e-08, i_aux_alone=-2.2185e-08, i_vin_alone=7.2891e-10, i_one_rail_ua=0.022185
   sequencing ss_low_rc en_level=1 ramp_us=1 vaux_first=0: vout_peak_v=1.2003..1.2003, vout_end_v=1.1999, i_aux_alone=5.9832e-08, i_vin_alone=-5.7822e-08, i_one_rail_ua=0.057822
   sequencing ss_low_rc en_level=1 ramp_us=1 vaux_first=1: vout_peak_v=1.2003..1.2003, vout_end_v=1.1999, i_aux_alone=-4.2778e-08, i_vin_alone=1.7223e-09, i_one_rail_ua=0.042778
   sequencing ss_low_rc en_level=1 ramp_us=100 vaux_first=0: vout_peak_v=1.2013..1.2013, vout_end_v=1.1999, i_aux_alone=2.3691e-08, i_vin_alone=-2.2658e-08, i_one_rail_ua=0.022658
   sequencing ss_low_rc en_level=1 ramp_us=100 vaux_first=1: vout_peak_v=1.2015..1.2016, vout_end_v=1.1999, i_aux_alone=-2.2185e-08, i_vin_alone=7.2891e-10, i_one_rail_ua=0.022185
   row sequencing_off, met on the schematic: 0.005519802 V (at most 0.1) at ss_low_rc en_level=0 ramp_us=1 vaux_first=0; 8 values from 0.00015237 to 0.0055198
   row sequencing_on, met on the schematic: 1.201553 V (at most 1.26) at ss_low_rc en_level=1 ramp_us=100 vaux_first=1; 8 values from 1.2003 to 1.2016
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/sequencing.ss_low_rc/spec

``signoff sim crossings/crossings.toml sequencing --corner ff_high_rc --samples 0 -j 1 --out build/crossings/sequencing.ff_high_rc``

::

   sequencing ff_high_rc en_level=0 ramp_us=1 vaux_first=0: vout_peak_v=0.0061176..0.0061176, vout_end_v=0.0004999, i_aux_alone=6.9924e-08, i_vin_alone=-3.0368e-07, i_one_rail_ua=0.30368
   sequencing ff_high_rc en_level=0 ramp_us=1 vaux_first=1: vout_peak_v=0.0060141..0.0060141, vout_end_v=0.00049999, i_aux_alone=-1.5025e-07, i_vin_alone=6.7624e-09, i_one_rail_ua=0.15025
   sequencing ff_high_rc en_level=0 ramp_us=100 vaux_first=0: vout_peak_v=0.00060192..0.00060192, vout_end_v=0.00050019, i_aux_alone=3.5365e-08, i_vin_alone=-2.6904e-07, i_one_rail_ua=0.26904
   sequencing ff_high_rc en_level=0 ramp_us=100 vaux_first=1: vout_peak_v=0.00060189..0.00060189, vout_end_v=0.00050044, i_aux_alone=-6.1693e-08, i_vin_alone=2.335e-09, i_one_rail_ua=0.061693
   sequencing ff_high_rc en_level=1 ramp_us=1 vaux_first=0: vout_peak_v=1.2..1.2, vout_end_v=1.1999, i_aux_alone=6.9923e-08, i_vin_alone=-3.0371e-07, i_one_rail_ua=0.30371
   sequencing ff_high_rc en_level=1 ramp_us=1 vaux_first=1: vout_peak_v=1.2..1.2, vout_end_v=1.1999, i_aux_alone=-1.5025e-07, i_vin_alone=6.7668e-09, i_one_rail_ua=0.15025
   sequencing ff_high_rc en_level=1 ramp_us=100 vaux_first=0: vout_peak_v=1.2025..1.2025, vout_end_v=1.1999, i_aux_alone=3.5365e-08, i_vin_alone=-2.6907e-07, i_one_rail_ua=0.26907
   sequencing ff_high_rc en_level=1 ramp_us=100 vaux_first=1: vout_peak_v=1.2058..1.2058, vout_end_v=1.1999, i_aux_alone=-6.1693e-08, i_vin_alone=2.3351e-09, i_one_rail_ua=0.061693
   row sequencing_off, met on the schematic: 0.00611759 V (at most 0.1) at ff_high_rc en_level=0 ramp_us=1 vaux_first=0; 8 values from 0.00060189 to 0.0061176
   row sequencing_on, met on the schematic: 1.20578 V (at most 1.26) at ff_high_rc en_level=1 ramp_us=100 vaux_first=1; 8 values from 1.2 to 1.2058
   Not a sign-off. Schematic of ldo_bias, ldo_pgood, ldo_test; runs in build/crossings/sequencing.ff_high_rc/spec
