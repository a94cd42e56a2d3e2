load step from the on-chip sink
.include spice/ldo_core.spice
.include spice/flashstart_ldo.spice
.include benches/board.spice
.param iload=0.0005

* supplies and reference
vvin vin 0 {vdd}
vvaux vaux 0 {vaux}
vref vref_src 0 0.6
rref vref_src vref 100

* sink on at 2 us and off at 6 us from a 1.8 V driver
ven en_src 0 1.8
ren en_src en 1k
vsink sink_src 0 pwl(0 0 2u 0 2.003u 1.8 6u 1.8 6.003u 0)
rsink sink_src sink_en 1k
vsel0 sel0_src 0 0
rsel0 sel0_src sel0 1k
vsel1 sel1_src 0 0
rsel1 sel1_src sel1 1k

* base load
iload vout 0 {iload}
xcl vout 0 board_vout
xat atest 0 board_atest
cpg pg 0 1p

xdut vin vaux 0 vout vref en pg sink_en sel0 sel1 atest flashstart_ldo

* start PG high
* The power-good comparator selects its own threshold tap, so it is a latch
* within its hysteresis band, which gmin and source stepping pass through.
* At VOUT = 1.2 V the solution is unique and PG is high.
.nodeset v(pg)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout pg sink_en
tran 2n 10u
let vvout = v(vout)
let vpg = v(pg)
let vsink = v(sink_en)
wrdata load_step.txt vvout vpg vsink
.endc
.end
