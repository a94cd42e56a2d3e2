loop disturbance while the test mux select changes
.include spice/ldo_core.spice
.include spice/flashstart_ldo.spice
.include benches/board.spice
.param iload=0.0005 pre=0

* supplies and reference
vvin vin 0 {vdd}
vvaux vaux 0 {vaux}
vref vref_src 0 0.6
rref vref_src vref 100

* select sequence 00, 01, 00, 10, 01, 10
ven en_src 0 1.8
ren en_src en 1k
vsink sink_src 0 0
rsink sink_src sink_en 1k
vsel0 sel0_src 0 pwl(0 0 2u 0 2.003u 1.8 6u 1.8 6.003u 0 14u 0 14.003u 1.8 18u 1.8 18.003u 0)
rsel0 sel0_src sel0 1k
vsel1 sel1_src 0 pwl(0 0 10u 0 10.003u 1.8 14u 1.8 14.003u 0 18u 0 18.003u 1.8)
rsel1 sel1_src sel1 1k

iload vout 0 {iload}
xcl vout 0 board_vout
xat atest 0 board_atest
cpg pg 0 1p

* tester pin precharged before the first select
.ic v(atest)={pre*vaux}

xdut vin vaux 0 vout vref en pg sink_en sel0 sel1 atest flashstart_ldo

* start PG high
* The power-good comparator selects its own threshold tap, so it is a latch
* within its hysteresis band, which gmin and source stepping pass through.
* At VOUT = 1.2 V the solution is unique and PG is high.
.nodeset v(pg)={vdd}

.control
set num_threads=1
save vout vin pg atest
tran 5n 22u
meas tran vout_start avg v(vout) from=1.5u to=2u
meas tran vout_high max v(vout) from=2u to=22u
meas tran vout_low min v(vout) from=2u to=22u
let pg_share = v(pg) / v(vin)
meas tran pg_low min pg_share from=2u to=22u
let rise = vout_high - vout_start
let dip = vout_start - vout_low
let dev = (rise gt dip) * rise + (rise le dip) * dip
let dev_mv = dev * 1e3
let held = pg_low gt 0.5
echo "vout_dev_mv = $&dev_mv"
echo "pg_held = $&held"
echo "vout_start_v = $&vout_start"
.endc
.end
