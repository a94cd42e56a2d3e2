Boost currents into the gate in regulation
.include benches/board.spice
.param iload=0.0005

* regulation loop from the amplifier and pass stage schematics
* The drawn core is extracted flat, so its devices lose their names. The rest
* state is DC, which the layout's capacitance does not move, and LVS holds the
* drawn devices to these.
.subckt idle_core VAUX VIN VSS VOUT vref ib_ea en_hv enb_hv run_lv
xea VAUX VSS vref fb gate ib_ea en_hv enb_hv VIN VOUT ldo_ea
xpass VIN VOUT VSS gate fb pg_rise pg_fall run_lv ldo_pass
.ends idle_core

* supplies and reference
vvin vin 0 {vdd}
vvaux vaux 0 {vaux}
vref vref_src 0 0.6
rref vref_src vref 100
ven en_src 0 1.8
ren en_src en 1k

* bias block and loop
xbias vaux vin 0 en en_hv enb_hv bias_ok run_lv ib_ea ib_pg ldo_bias
* power-good bias load, its comparator's mirror diode
xmpg ib_pg ib_pg 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloop vaux vin 0 vout vref ib_ea en_hv enb_hv run_lv idle_core

* load
iload vout 0 {iload}
xcl vout 0 board_vout

.control
set num_threads=1
save vout @m.xloop.xea.xm26.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xloop.xea.xm39.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xloop.xea.xm51.msky130_fd_pr__nfet_g5v0d10v5[id]
op

* currents of the boost output, the pull-down boost and the output discharge
let up_na = @m.xloop.xea.xm26.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e9
let down_na = @m.xloop.xea.xm39.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e9
let discharge_na = @m.xloop.xea.xm51.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e9
let vout_idle = v(vout)
echo "up_na = $&up_na"
echo "down_na = $&down_na"
echo "discharge_na = $&discharge_na"
echo "vout_idle = $&vout_idle"
.endc
.end
