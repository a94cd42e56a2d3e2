loop gain of the test sink's amplifier
.include spice/ldo_core.spice
.include spice/flashstart_ldo.spice
.include benches/board.spice
.param iload=0.0005

* supplies and reference
vvin vin 0 {vdd}
vvaux vaux 0 {vaux}
vref vref_src 0 0.6
rref vref_src vref 100

* sink on, mux open
ven en_src 0 1.8
ren en_src en 1k
vsink sink_src 0 1.8
rsink sink_src sink_en 1k
vsel0 sel0_src 0 0
rsel0 sel0_src sel0 1k
vsel1 sel1_src 0 0
rsel1 sel1_src sel1 1k

* base load, VOUT held by the regulator
iload vout 0 {iload}
xcl vout 0 board_vout
xat atest 0 board_atest
cpg pg 0 1p

* Drive the amplifier's ramp input with a current into its own node. The
* amplifier follows the ramp with unity feedback from sense, the shifted copy
* of vs, so the ratio of the two nodes gives the loop gain.
iinj 0 xdut.xtop.xtest.ramp dc 0 ac 1

xdut vin vaux 0 vout vref en pg sink_en sel0 sel1 atest flashstart_ldo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.xtop.xtest.ramp xdut.xtop.xtest.vs xdut.xtop.xtest.sense vout

op
let vs_op = v(xdut.xtop.xtest.vs)
let ramp_op = v(xdut.xtop.xtest.ramp)
echo "vs_op_v = $&vs_op"
echo "ramp_op_v = $&ramp_op"

ac dec 40 1k 1e9
let re_in = real(v(xdut.xtop.xtest.ramp))
let im_in = imag(v(xdut.xtop.xtest.ramp))
let re_out = real(v(xdut.xtop.xtest.sense))
let im_out = imag(v(xdut.xtop.xtest.sense))
wrdata follower.txt re_in im_in re_out im_out
.endc
.end
