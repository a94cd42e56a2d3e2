loop gain of the regulation loop, broken at fb
.include spice/ldo_core.spice
.include spice/flashstart_ldo.spice
.include benches/board.spice
.param iload=0.0005 inj_v=1 inj_i=0 gm_scale=1

* supplies and reference
vvin vin 0 {vdd}
vvaux vaux 0 {vaux}
vref vref_src 0 0.6
rref vref_src vref 100

* logic pins
ven en_src 0 1.8
ren en_src en 1k
vsink sink_src 0 0
rsink sink_src sink_en 1k
vsel0 sel0_src 0 0
rsel0 sel0_src sel0 1k
vsel1 sel1_src 0 0
rsel1 sel1_src sel1 1k

* load
iload vout 0 {iload}
xcl vout 0 board_vout
xat atest 0 board_atest

* Tian probe: series source from the divider tap into the amplifier input,
* shunt current into the divider side
vinj fb_ea fb dc 0 ac {inj_v}
iinj 0 fb dc 0 ac {inj_i}

* amplifier bias line, scaled by gm_scale for the Gm sweep
vib ib_bias ib_ea 0
fib 0 ib_ea vib {gm_scale - 1}

xdut vin vaux 0 vout vref en pg sink_en sel0 sel1 atest fb fb_ea ib_bias ib_ea flashstart_ldo_open

* start PG high
* The power-good comparator selects its own threshold tap, so it is a latch
* within its hysteresis band, which gmin and source stepping pass through.
* At VOUT = 1.2 V the solution is unique and PG is high.
.nodeset v(pg)={vdd}

* state the AC run linearises about
.csparam vin_cs={vdd}
.csparam vaux_cs={vaux}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save fb i(vinj) vout pg xdut.gate xdut.bias_ok

* voltage injection
op
let vout_op = v(vout)
echo "vout_loop = $&vout_op"
let op_gate = v(xdut.gate)
let op_pg = v(pg) gt vin_cs/2
let op_ok = v(xdut.bias_ok) gt vaux_cs/2
echo "op_gate_v = $&op_gate"
echo "op_pg_high = $&op_pg"
echo "op_bias_ok = $&op_ok"
ac dec 40 100 1e9
let i_v = i(vinj)
let v_v = v(fb)

* current injection
alterparam inj_v=0
alterparam inj_i=1
reset
ac dec 40 100 1e9
let i_i = i(vinj)
let v_i = v(fb)

let re_i_v = real(ac1.i_v)
let im_i_v = imag(ac1.i_v)
let re_v_v = real(ac1.v_v)
let im_v_v = imag(ac1.v_v)
let re_i_i = real(i_i)
let im_i_i = imag(i_i)
let re_v_i = real(v_i)
let im_v_i = imag(v_i)
wrdata loop.txt re_i_v im_i_v re_v_v im_v_v re_i_i im_i_i re_v_i im_v_i
.endc
.end
