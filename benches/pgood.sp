ldo_pgood bench
.param ramp_us=20

* supplies
* ldo_bias has its own rails, so i(Vauxdut) and i(Vindut) are the comparator's current alone.
Vaux vaux 0 {vaux}
Vin vin 0 {vdd}
Vauxdut vaux_dut vaux 0
Vindut vin_dut vin 0

* divider on VOUT, pass device held off
* Drive the pin hard: ldo_pass's D1 (area 12000) leaves VOUT ill-conditioned, and behind 10 ohm it jumps at PG edges.
.param t_top={ramp_us*1e-6 + 2e-6} t_end={ramp_us*2e-6 + 2e-6}
Vout vout 0 PWL(0 0.9 2u 0.9 {t_top} 1.25 {t_end} 0.9)
Xpass vin vout 0 gate fb pg_rise pg_fall 0 ldo_pass
Rgate gate 0 10k

* reference
Vref vref_src 0 0.6
Rref vref_src vref 100

* bias and enables from ldo_bias, EN with a 3 ns edge at 1 us through 1 kohm
Ven en_drive 0 PWL(0 0 1u 0 1.003u 1.8)
Ren en_drive en 1k
Xbias vaux vin 0 en en_hv enb_hv bias_ok run_lv ib_ea ib_pg_src ldo_bias
Vibpg ib_pg_src ib_pg 0

* next stages of ldo_bias: amplifier bias diode and the gate-hold inverter
Xload_ea ib_ea ib_ea 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xhold_p hold run_lv vin vin sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xhold_n hold run_lv 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

Xdut vaux_dut vin_dut 0 vref pg_rise pg_fall ib_pg en_hv bias_ok pg ldo_pgood

* wire loads of the top level
Cw_en en_hv 0 40f
Cw_enb enb_hv 0 40f
Cw_ok bias_ok 0 30f
Cw_ib ib_pg 0 30f
Cw_rise pg_rise 0 20f
Cw_fall pg_fall 0 20f
Cpg pg 0 1p

.csparam vin_cs = {vdd}
.csparam sweep_end = {t_end}
.csparam vaux_cs = {vaux}

.control
set num_threads=1
save v(vout) v(pg) i(Vauxdut) i(Vindut) i(Vibpg) v(xdut.tap) v(xdut.o3) v(xdut.hold)
let vhalf = vin_cs/2

let startup_max = 0
let startup_o3 = vaux_cs
let hold_max = 0
let ramp_max = 0

* sweep VOUT up and down, each way in ramp_us
tran 10n $&sweep_end
meas tran v_rise find v(vout) when v(pg)=vhalf rise=1
meas tran v_fall find v(vout) when v(pg)=vhalf fall=1
let high = v(pg) gt vhalf
let count = length(high)
let edges = mean(abs(high[1,count-1] - high[0,count-2]))*(count-1)
let pg_rise_pct = v_rise/1.2*100
let pg_fall_pct = v_fall/1.2*100
echo "pg_rise_pct = $&pg_rise_pct"
echo "pg_fall_pct = $&pg_fall_pct"
echo "pg_edges = $&edges"

* step VOUT 1.10 to 1.20 V
alter @Vout[pwl] = [ 0 0.9 2u 0.9 3u 1.1 5u 1.1 5.01u 1.2 10u 1.2 10.01u 0.99 15u 0.99 ]
tran 1n 15u
meas tran t_up when v(pg)=vhalf rise=1
meas tran t_down when v(pg)=vhalf fall=1
meas tran iaux_low avg i(Vauxdut) from=4u to=5u
meas tran iin_low avg i(Vindut) from=4u to=5u
meas tran iaux_high avg i(Vauxdut) from=9u to=10u
meas tran iin_high avg i(Vindut) from=9u to=10u
meas tran ib_pg avg i(Vibpg) from=4u to=5u
let t_pg_delay_us = (t_up - 5.005u)*1e6
let t_pg_fall_delay_us = (t_down - 10.005u)*1e6
let i_low = -(iaux_low + iin_low)*1e6
let i_high = -(iaux_high + iin_high)*1e6
let i_pgood_ua = max(i_low, i_high)
let ib_pg_ua = ib_pg*1e6
echo "t_pg_delay_us = $&t_pg_delay_us"
echo "t_pg_fall_delay_us = $&t_pg_fall_delay_us"
echo "i_pgood_low_ua = $&i_low"
echo "i_pgood_high_ua = $&i_high"
echo "i_pgood_ua = $&i_pgood_ua"
echo "ib_pg_ua = $&ib_pg_ua"

* step the tap 10 mV past vref
alter @Vout[pwl] = [ 0 0.9 2u 0.9 3u 1.1 5u 1.1 5.01u 1.1658 10u 1.1658 10.01u 0.9949 15u 0.9949 ]
tran 1n 15u
meas tran t_up10 when v(pg)=vhalf rise=1
meas tran t_down10 when v(pg)=vhalf fall=1
let t_pg_delay_10mv_us = (t_up10 - 5.005u)*1e6
let t_pg_fall_delay_10mv_us = (t_down10 - 10.005u)*1e6
echo "t_pg_delay_10mv_us = $&t_pg_delay_10mv_us"
echo "t_pg_fall_delay_10mv_us = $&t_pg_fall_delay_10mv_us"

* raise EN with VOUT held below the rising trip
* PG must stay low through the bias start and the comparator's own start-up, which
* the self-test sequencer would otherwise count as an early EN-to-PG time.
foreach level 0 0.6 1.0 1.14
  alter @Vout[pwl] = [ 0 $level 10u $level ]
  tran 10n 10u
  meas tran pg_start max v(pg) from=1u to=10u
  meas tran o3_start min v(xdut.o3) from=1u to=10u
  meas tran hold_area integ v(xdut.hold) from=1u to=10u
  let const.startup_max = max(const.startup_max, pg_start)
  let const.startup_o3 = min(const.startup_o3, o3_start)
  let const.hold_max = max(const.hold_max, hold_area/vaux_cs)
end
let t_hold_us = const.hold_max*1e6
echo "pg_startup_glitch_v = $&const.startup_max"
echo "o3_startup_min_v = $&const.startup_o3"
echo "t_hold_us = $&t_hold_us"

* ramp VOUT once the comparator is up, as in a start-up, and hold it below the rising trip
* A tap that leads VOUT on the ramp trips PG here, and the hysteresis then keeps it high.
alter @Vout[pwl] = [ 0 0 6u 0 7u 1.14 16u 1.14 ]
tran 10n 16u
meas tran pg_ramp95 max v(pg) from=6u to=16u
let const.ramp_max = pg_ramp95
alter @Vout[pwl] = [ 0 0 6u 0 6.2u 1.05 16u 1.05 ]
tran 10n 16u
meas tran pg_ramp875 max v(pg) from=6u to=16u
if pg_ramp875 > const.ramp_max
  let const.ramp_max = pg_ramp875
end
echo "pg_ramp_peak_v = $&const.ramp_max"

* hold EN low with VOUT in range
alter @Vout[pwl] = [ 0 1.2 10u 1.2 ]
alter @Ven[pwl] = [ 0 0 10u 0 ]
tran 10n 10u
meas tran iaux_off avg i(Vauxdut) from=8u to=10u
meas tran iin_off avg i(Vindut) from=8u to=10u
meas tran pg_off max v(pg) from=1u to=10u
let ioff_na = -(iaux_off + iin_off)*1e9
echo "ioff_na = $&ioff_na"
echo "pg_off_v = $&pg_off"

* remove VAUX with EN high
alter @Ven[pwl] = [ 0 0 1u 0 1.003u 1.8 ]
alter Vaux dc = 0
tran 10n 5u
meas tran pg_noaux max v(pg) from=1u to=5u
echo "pg_no_vaux_v = $&pg_noaux"
.endc
.end
