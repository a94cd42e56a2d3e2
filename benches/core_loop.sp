loop gain of the regulation core, broken at fb
.include benches/board.spice
.param iload=0.0005 inj_v=1 inj_i=0

* supplies, reference and bias from the bench
vvin vin 0 {vdd}
vvaux vaux 0 {vaux}
vref vref_src 0 0.6
rref vref_src vref 100
iib vaux ib_ea 2u

* enables as ldo_bias drives them while running
ven en_hv 0 {vaux}
venb enb_hv 0 0
vrun run_lv 0 {vdd}

* load
iload vout 0 {iload}
xcl vout 0 board_vout

* Tian probe: series source from the divider tap into the amplifier input,
* shunt current into the divider side
vinj fb_ea fb dc 0 ac {inj_v}
iinj 0 fb dc 0 ac {inj_i}

xdut vaux vin 0 vout vref gate fb fb_ea pg_rise pg_fall ib_ea en_hv enb_hv run_lv ldo_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save fb i(vinj) vout

* voltage injection
op
let vout_op = v(vout)
echo "vout_core = $&vout_op"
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
