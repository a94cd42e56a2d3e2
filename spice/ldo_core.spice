* ldo_core: regulation loop

* The loop closes outside this cell (fb to fb_ea) so that the loop bench can
* break it at the cell's boundary. flashstart_ldo joins the two pins.
.subckt ldo_core VAUX VIN VSS VOUT vref gate fb fb_ea pg_rise pg_fall ib_ea en_hv enb_hv run_lv

* error amplifier
xea VAUX VSS vref fb_ea gate ib_ea en_hv enb_hv VIN VOUT ldo_ea

* pass stage, divider and Cp
xpass VIN VOUT VSS gate fb pg_rise pg_fall run_lv ldo_pass

* wire load estimates, amplifier to pass array
cw_gate gate VSS 60f
cw_fb fb_ea VSS 30f
cw_vref vref VSS 20f
.ends ldo_core
