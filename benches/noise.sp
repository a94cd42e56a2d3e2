output noise of the settled loop
.include spice/ldo_core.spice
.include spice/flashstart_ldo.spice
.include benches/board.spice
.param iload=0.01

* supplies and reference, VIN is the input source of the noise run
* The reference's source resistor is made silent so that the figure is the
* macro's own noise with an ideal 0.6 V reference.
vvin vin 0 dc {vdd} ac 1
vvaux vaux 0 {vaux}
vref vref_src 0 0.6
rref vref_src vref 100 noisy=0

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

* KLU gives wrong .noise results, so the sparse solver is forced
.option sparse

* state the noise run linearises about
.csparam vin_cs={vdd}
.csparam vaux_cs={vaux}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vout_op = v(vout)
echo "vout_noise = $&vout_op"
let op_gate = v(xdut.xtop.gate)
let op_pg = v(pg) gt vin_cs/2
let op_ok = v(xdut.xtop.bias_ok) gt vaux_cs/2
echo "op_gate_v = $&op_gate"
echo "op_pg_high = $&op_pg"
echo "op_bias_ok = $&op_ok"

* spectrum with every generator, 20 points a decade from 10 Hz to 1 MHz
noise v(vout) vvin dec 20 10 1e6 1
setplot noise1
wrdata noise.txt onoise_spectrum
wrdata noise_devices.txt all
setplot noise2
let rms_uv = onoise_total * 1e6
echo "noise_rms_uv = $&rms_uv"
.endc
.end
