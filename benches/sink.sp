ldo_test sink bench
* supplies
Vaux vaux 0 {vaux}
Vin vin 0 {vdd}
Vauxdut vaux_dut vaux 0
Vindut vin_dut vin 0

* VOUT held by a stiff source; Vsense reads the sink current
Vout vout_src 0 1.2
Rout vout_src vout_sense 0.2
Vsense vout_sense vout 0

* reference, loop nodes and tester input
Vref vref_src 0 0.6
Rref vref_src vref 100
Vgate gate_src 0 2.0
Rgate gate_src gate 1k
Vfb fb_src 0 0.6
Rfb fb_src fb 1k
Catest atest 0 10p
Ratest atest 0 1G

* logic drivers
Vsink sink_src 0 PWL(0 0 1u 0 1.003u 1.8 4u 1.8 4.003u 0)
Rsink sink_src sink_en 1k
Vsel0 sel0_src 0 0
Rsel0 sel0_src sel0 1k
Vsel1 sel1_src 0 0
Rsel1 sel1_src sel1 1k

Xdut vaux_dut vin_dut 0 vout vref sink_en sel0 sel1 gate fb atest ldo_test

* Integrate with gear: trapezoidal rings on the stiff VOUT source and reads microamps through 0.2 ohm.
.option method=gear

.control
set num_threads=1
save i(Vsense) i(Vauxdut) i(Vindut) i(Vref) v(atest) v(xdut.ramp) v(xdut.vf) v(xdut.vx) v(xdut.sgate) v(xdut.vs)

* step the sink on and off at VOUT 1.2 V
tran 1n 7u
meas tran ion avg i(Vsense) from=3.5u to=4u
meas tran iaux_on avg i(Vauxdut) from=3.5u to=4u
meas tran iref_on avg i(Vref) from=3.5u to=4u
meas tran iaux_off avg i(Vauxdut) from=0.5u to=1u
meas tran iin_off avg i(Vindut) from=0.5u to=1u
meas tran i_after find i(Vsense) at=6u
let i10 = 0.1*ion
let i90 = 0.9*ion
meas tran t10 when i(Vsense)=i10 rise=1
meas tran t90 when i(Vsense)=i90 rise=1
meas tran t90_fall when i(Vsense)=i90 fall=1 from=4u
meas tran t10_fall when i(Vsense)=i10 fall=1 from=4u

* find the largest current before the ramp starts
* Take the start from the follower's input, which leaves its rest level for the ramp's top in a
* few ns; the ramp itself rests above VSS, just below the current's zero.
meas tran ramp_final avg v(xdut.ramp) from=3.5u to=4u
meas tran vf_final avg v(xdut.vf) from=3.5u to=4u
let vf_half = 0.5*vf_final
meas tran t_ramp when v(xdut.vf)=vf_half rise=1 from=1.0015u
meas tran ipre max i(Vsense) from=1.0015u to=$&t_ramp

* check that the ramp current has settled when the ramp starts
meas tran vx_final avg v(xdut.vx) from=3.5u to=4u
meas tran vx_start find v(xdut.vx) at=$&t_ramp
meas tran vx_peak max v(xdut.vx) from=1.0015u to=$&t_ramp
let ramp_current_error_pct = abs(vx_start/vx_final - 1)*100
let ramp_current_overshoot_pct = (vx_peak/vx_final - 1)*100
let isink_ma = ion*1e3
let t_edge_ns = (t90 - t10)*1e9
let t_start_ns = (t10 - 1.0015u)*1e9
let t_fall_ns = (t10_fall - t90_fall)*1e9
let isink_pre_ma = ipre*1e3
let ioff_na = -(iaux_off + iin_off)*1e9
let i_vaux_on_ua = -iaux_on*1e6
let i_sink_off_2us_na = i_after*1e9
echo "isink_ma = $&isink_ma"
echo "t_edge_ns = $&t_edge_ns"
echo "t_start_ns = $&t_start_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "isink_pre_ma = $&isink_pre_ma"
echo "ioff_na = $&ioff_na"
echo "i_vaux_on_ua = $&i_vaux_on_ua"
let i_vref_ua = -iref_on*1e6
echo "i_vref_ua = $&i_vref_ua"
echo "i_sink_off_2us_na = $&i_sink_off_2us_na"
echo "ramp_current_error_pct = $&ramp_current_error_pct"
echo "ramp_current_overshoot_pct = $&ramp_current_overshoot_pct"

* find the steepest rise of the current
* Rerun the rise on a 50 ps step and take each slope over 1 ns, so the integrator's step does not
* show as slope.
let slope_mean = 0.8*ion/(t90 - t10)
tran 0.05n 1.8u
linearize i(Vsense)
let isink = i(Vsense)
let last = length(isink) - 1
let rise = (isink[20,last] - isink[0,last-20])/1n
let slope_max = vecmax(rise)
let slope_ratio = slope_max/tran1.slope_mean
let slope_max_ma_ns = slope_max*1e-6
echo "slope_max_ma_ns = $&slope_max_ma_ns"
echo "slope_ratio = $&slope_ratio"
setplot tran1

* repeat at both ends of VOUT
alter Vout dc = 1.0
tran 1n 4u
meas tran ilow avg i(Vsense) from=3.5u to=4u
let isink_min_ma = ilow*1e3
echo "isink_min_ma = $&isink_min_ma"
alter Vout dc = 1.25
tran 1n 4u
meas tran ihigh avg i(Vsense) from=3.5u to=4u
let isink_max_ma = ihigh*1e3
echo "isink_max_ma = $&isink_max_ma"

* select the gate with ATEST starting at 0 V
* Run 500 us: the 4.4 Mohm gate path and the pin's 10 pF settle with a 44 us time constant.
alter Vout dc = 1.2
alter @Vsink[pwl] = [ 0 0 1 0 ]
alter @Vsel0[pwl] = [ 0 0 1u 0 1.003u 1.8 ]
tran 1u 500u
meas tran atest_gate find v(atest) at=500u
echo "atest_gate_v = $&atest_gate"

* select fb
alter @Vsel0[pwl] = [ 0 0 1 0 ]
alter @Vsel1[pwl] = [ 0 1.8 1 1.8 ]
tran 100n 2u
meas tran atest_fb find v(atest) at=2u
echo "atest_fb_v = $&atest_fb"
.endc
.end
