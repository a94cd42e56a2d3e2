* flashstart_ldo: top level

* Every block, with the feedback joint brought out as FB and FB_EA and the
* amplifier's bias line as IB_BIAS and IB_EA. Only the loop bench
* instantiates this cell directly.
.subckt flashstart_ldo_open VIN VAUX VSS VOUT VREF EN PG SINK_EN SEL0 SEL1 ATEST FB FB_EA IB_BIAS IB_EA

* bias, enable and rail detection
xbias VAUX VIN VSS EN en_hv enb_hv bias_ok run_lv IB_BIAS ib_pg ldo_bias

* regulation loop
xcore VAUX VIN VSS VOUT VREF gate FB FB_EA pg_rise pg_fall IB_EA en_hv enb_hv run_lv ldo_core

* power-good
xpgood VAUX VIN VSS VREF pg_rise pg_fall ib_pg en_hv bias_ok PG ldo_pgood

* test sink and analog mux
xtest VAUX VIN VSS VOUT VREF SINK_EN SEL0 SEL1 gate FB ATEST ldo_test

* wire load estimates between blocks
cw_en en_hv VSS 40f
cw_enb enb_hv VSS 40f
cw_ok bias_ok VSS 30f
cw_run run_lv VSS 40f
cw_ibea IB_EA VSS 30f
cw_ibpg ib_pg VSS 30f
cw_rise pg_rise VSS 20f
cw_fall pg_fall VSS 20f
cw_pg PG VSS 30f
.ends flashstart_ldo_open

.subckt flashstart_ldo VIN VAUX VSS VOUT VREF EN PG SINK_EN SEL0 SEL1 ATEST
xtop VIN VAUX VSS VOUT VREF EN PG SINK_EN SEL0 SEL1 ATEST fb fb ib_ea ib_ea flashstart_ldo_open
.ends flashstart_ldo
