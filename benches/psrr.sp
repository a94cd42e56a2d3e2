rejection of VIN ripple
.include spice/ldo_core.spice
.include spice/flashstart_ldo.spice
.include benches/board.spice
.param iload=0.01

* supplies and reference, ripple on VIN
vvin vin 0 dc {vdd} ac 1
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

xdut vin vaux 0 vout vref en pg sink_en sel0 sel1 atest flashstart_ldo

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
save vout pg xdut.xtop.gate xdut.xtop.bias_ok
op
let vout_op = v(vout)
echo "vout_psrr = $&vout_op"
let op_gate = v(xdut.xtop.gate)
let op_pg = v(pg) gt vin_cs/2
let op_ok = v(xdut.xtop.bias_ok) gt vaux_cs/2
echo "op_gate_v = $&op_gate"
echo "op_pg_high = $&op_pg"
echo "op_bias_ok = $&op_ok"
ac dec 20 1e3 1e8
let rej = -db(v(vout))
meas ac psrr_100k_db find rej at=100e3
meas ac psrr_1m_db find rej at=1e6
echo "psrr_100k_db = $&psrr_100k_db"
echo "psrr_1m_db = $&psrr_1m_db"

* curve for the datasheet
wrdata psrr.txt rej
.endc
.end
