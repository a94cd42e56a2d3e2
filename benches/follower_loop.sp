loop gain of the fb follower on the test mux
.include spice/ldo_core.spice
.include spice/flashstart_ldo.spice
.include benches/board.spice
.param iload=0.0005

* supplies and reference
vvin vin 0 {vdd}
vvaux vaux 0 {vaux}
vref vref_src 0 0.6
rref vref_src vref 100

* sink off, SEL = 10 puts the follower on ATEST
ven en_src 0 1.8
ren en_src en 1k
vsink sink_src 0 0
rsink sink_src sink_en 1k
vsel0 sel0_src 0 0
rsel0 sel0_src sel0 1k
vsel1 sel1_src 0 1.8
rsel1 sel1_src sel1 1k

* loads, the tester on ATEST
iload vout 0 {iload}
xcl vout 0 board_vout
xat atest 0 board_atest
cpg pg 0 1p

* Drive fb with a current into the divider tap. The follower's output bout
* returns straight to its own input, so bout over fb gives the loop gain.
iinj 0 xdut.fb dc 0 ac 1

xdut vin vaux 0 vout vref en pg sink_en sel0 sel1 atest flashstart_ldo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.fb xdut.xtop.xtest.bout atest

op
let atest_op = v(atest)
echo "atest_op_v = $&atest_op"

ac dec 40 100 1e9
let re_in = real(v(xdut.fb))
let im_in = imag(v(xdut.fb))
let re_out = real(v(xdut.xtop.xtest.bout))
let im_out = imag(v(xdut.xtop.xtest.bout))
wrdata follower.txt re_in im_in re_out im_out
.endc
.end
