resistor divider with a known output noise
.subckt half top bottom
r0 top bottom 3k
.ends half
.subckt pair top mid
r1 top mid 1k
xlow mid 0 half
.ends pair

vin in 0 dc 1 ac 1
xtop in out pair

.option sparse

.control
set wr_singlescale
set wr_vecnames
noise v(out) vin dec 10 10 1e6 1
setplot noise1
wrdata noise_devices.txt all
setplot noise2
let rms_uv = onoise_total * 1e6
echo "noise_rms_uv = $&rms_uv"
.endc
.end
