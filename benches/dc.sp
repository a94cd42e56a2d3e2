output voltage at the operating point
.include spice/ldo_core.spice
.include spice/flashstart_ldo.spice
.include benches/board.spice
.param iload=0.0005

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

xdut vin vaux 0 vout vref en pg sink_en sel0 sel1 atest flashstart_ldo

* start PG high
* The power-good comparator selects its own threshold tap, so it is a latch
* within its hysteresis band, which gmin and source stepping pass through.
* At VOUT = 1.2 V the solution is unique and PG is high.
.nodeset v(pg)={vdd}

.control
set num_threads=1
save vout pg
op
let vout = v(vout)
let vpg = v(pg)
echo "vout = $&vout"
echo "pg_v = $&vpg"

* fb on the mux, SEL = 10
alter vsel1 dc=1.8
op
let vout_sel10 = v(vout)
echo "vout_sel10 = $&vout_sel10"
.endc
.end
