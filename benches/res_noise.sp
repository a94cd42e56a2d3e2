thermal noise of one divider unit
.param iunit=1u

* one res_high_po unit of the divider, fed by a current source
idrive 0 top dc {iunit} ac 1
xunit top 0 0 sky130_fd_pr__res_high_po_1p41 L=4.221 mult=1 m=1

* simulated temperature as a node voltage
btemp tsim 0 v=temper

.option sparse

.control
set num_threads=1
op
let res = v(top) / @idrive[dc]
let tkelvin = v(tsim) + 273.15
echo "res_ohm = $&res"
echo "temp_c = $&v(tsim)"
noise v(top) idrive dec 10 1e3 1e5
setplot noise1
let thermal = 4 * 1.380649e-23 * op1.tkelvin * op1.res
let ratio = onoise_spectrum[0]^2 / thermal
echo "noise_ratio = $&ratio"
.endc
.end
