v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_bias} -1300 -960 0 0 0.6 0.6 {}
T {EN receiver on VIN} -1300 -620 0 0 0.4 0.4 {}
T {level shift to VAUX} -760 -620 0 0 0.4 0.4 {}
T {run_lv on VIN} 440 -620 0 0 0.4 0.4 {}
T {beta multiplier} -1300 180 0 0 0.4 0.4 {}
T {start-up} -460 180 0 0 0.4 0.4 {}
T {bias detector} 240 180 0 0 0.4 0.4 {}
T {outputs} 1340 180 0 0 0.4 0.4 {}
T {wire load estimates} -1300 820 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1280 -880 0 0 {name=p1 lab=VAUX}
C {devices/iopin.sym} -1280 -860 0 0 {name=p2 lab=VIN}
C {devices/iopin.sym} -1280 -840 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -1120 -880 0 0 {name=p4 lab=EN}
C {devices/opin.sym} -980 -880 0 0 {name=p5 lab=en_hv}
C {devices/opin.sym} -980 -860 0 0 {name=p6 lab=enb_hv}
C {devices/opin.sym} -980 -840 0 0 {name=p7 lab=bias_ok}
C {devices/opin.sym} -980 -820 0 0 {name=p8 lab=run_lv}
C {devices/opin.sym} -840 -880 0 0 {name=p9 lab=ib_ea}
C {devices/opin.sym} -840 -860 0 0 {name=p10 lab=ib_pg}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1100 -460 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -490 0 1 {name=l1s lab=VIN}
C {devices/lab_pin.sym} -1120 -460 0 0 {name=l1g lab=EN}
C {devices/lab_pin.sym} -1080 -430 0 1 {name=l1d lab=enb_lv}
C {devices/lab_pin.sym} -1080 -460 0 1 {name=l1b lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1100 -340 0 0 {name=M2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -370 0 1 {name=l2d lab=enb_lv}
C {devices/lab_pin.sym} -1120 -340 0 0 {name=l2g lab=EN}
C {devices/lab_pin.sym} -1080 -310 0 1 {name=l2s lab=VSS}
C {devices/lab_pin.sym} -1080 -340 0 1 {name=l2b lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -900 -460 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -880 -490 0 1 {name=l3s lab=VIN}
C {devices/lab_pin.sym} -920 -460 0 0 {name=l3g lab=enb_lv}
C {devices/lab_pin.sym} -880 -430 0 1 {name=l3d lab=en_lv}
C {devices/lab_pin.sym} -880 -460 0 1 {name=l3b lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -900 -340 0 0 {name=M4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -880 -370 0 1 {name=l4d lab=en_lv}
C {devices/lab_pin.sym} -920 -340 0 0 {name=l4g lab=enb_lv}
C {devices/lab_pin.sym} -880 -310 0 1 {name=l4s lab=VSS}
C {devices/lab_pin.sym} -880 -340 0 1 {name=l4b lab=VSS}
T {thick-oxide inverters: EN at 1.8 V stays
inside the gate rating at any VIN} -1300 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -160 0 0 {name=M5 L=5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 -190 0 1 {name=l5d lab=x}
C {devices/lab_pin.sym} -420 -160 0 0 {name=l5g lab=en_lv}
C {devices/lab_pin.sym} -380 -130 0 1 {name=l5s lab=VSS}
C {devices/lab_pin.sym} -380 -160 0 1 {name=l5b lab=VSS}
T {L 5 against the pull-up stack: pulls x low
only above VIN of about 1.1 V (0.94 to 1.32 V)} -360 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -40 0 0 {name=M6 L=5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 -70 0 1 {name=l6d lab=x}
C {devices/lab_pin.sym} -420 -40 0 0 {name=l6g lab=en_lv}
C {devices/lab_pin.sym} -380 -10 0 1 {name=l6s lab=xf}
C {devices/lab_pin.sym} -380 -40 0 1 {name=l6b lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 80 0 0 {name=M7 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 50 0 1 {name=l7d lab=xf}
C {devices/lab_pin.sym} -420 80 0 0 {name=l7g lab=en_hv}
C {devices/lab_pin.sym} -380 110 0 1 {name=l7s lab=VSS}
C {devices/lab_pin.sym} -380 80 0 1 {name=l7b lab=VSS}
T {second pull-down once en_hv is up:
about 0.15 V of hysteresis in VIN} -360 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -600 -520 0 0 {name=M8 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -580 -550 0 1 {name=l8s lab=VAUX}
C {devices/lab_pin.sym} -620 -520 0 0 {name=l8g lab=VSS}
C {devices/lab_pin.sym} -580 -490 0 1 {name=l8d lab=xp1}
C {devices/lab_pin.sym} -580 -520 0 1 {name=l8b lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -600 -400 0 0 {name=M9 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -580 -430 0 1 {name=l9s lab=xp1}
C {devices/lab_pin.sym} -620 -400 0 0 {name=l9g lab=VSS}
C {devices/lab_pin.sym} -580 -370 0 1 {name=l9d lab=xp2}
C {devices/lab_pin.sym} -580 -400 0 1 {name=l9b lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -600 -280 0 0 {name=M10 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -580 -310 0 1 {name=l10s lab=xp2}
C {devices/lab_pin.sym} -620 -280 0 0 {name=l10g lab=VSS}
C {devices/lab_pin.sym} -580 -250 0 1 {name=l10d lab=xp3}
C {devices/lab_pin.sym} -580 -280 0 1 {name=l10b lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -600 -160 0 0 {name=M11 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -580 -190 0 1 {name=l11s lab=xp3}
C {devices/lab_pin.sym} -620 -160 0 0 {name=l11g lab=VSS}
C {devices/lab_pin.sym} -580 -130 0 1 {name=l11d lab=x}
C {devices/lab_pin.sym} -580 -160 0 1 {name=l11b lab=VAUX}
T {weak pull-up, 4 x L 20: 0.4 uA, drawn only
while enabled; holds x at VAUX with VIN absent} -760 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -160 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -190 0 1 {name=l12a lab=x}
C {devices/lab_pin.sym} -200 -130 0 1 {name=l12b lab=VAUX}
T {8 fF: x follows a VAUX ramp,
so en_hv cannot glitch high} -180 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -460 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l13s lab=VAUX}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l13g lab=x}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l13d lab=en_hv}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l13b lab=VAUX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -340 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l14d lab=en_hv}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l14g lab=x}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l14s lab=VSS}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l14b lab=VSS}
T {minimum PMOS keeps the
capacitance of x small} -60 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -460 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -490 0 1 {name=l15s lab=VAUX}
C {devices/lab_pin.sym} 180 -460 0 0 {name=l15g lab=en_hv}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l15d lab=enb_hv}
C {devices/lab_pin.sym} 220 -460 0 1 {name=l15b lab=VAUX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -340 0 0 {name=M15 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l16d lab=enb_hv}
C {devices/lab_pin.sym} 180 -340 0 0 {name=l16g lab=en_hv}
C {devices/lab_pin.sym} 220 -310 0 1 {name=l16s lab=VSS}
C {devices/lab_pin.sym} 220 -340 0 1 {name=l16b lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -460 0 0 {name=M41 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -490 0 1 {name=l41s lab=VIN}
C {devices/lab_pin.sym} 480 -460 0 0 {name=l41g lab=en_hv}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l41d lab=y}
C {devices/lab_pin.sym} 520 -460 0 1 {name=l41b lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -340 0 0 {name=M43 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l43d lab=y}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l43g lab=en_hv}
C {devices/lab_pin.sym} 620 -310 0 1 {name=l43s lab=VSS}
C {devices/lab_pin.sym} 620 -340 0 1 {name=l43b lab=VSS}
T {inverter on VIN of the VAUX-level en_hv:
y sits at VIN while VAUX is absent, no static current} 440 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -460 0 0 {name=M45 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -490 0 1 {name=l45s lab=VIN}
C {devices/lab_pin.sym} 880 -460 0 0 {name=l45g lab=y}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l45d lab=run_lv}
C {devices/lab_pin.sym} 920 -460 0 1 {name=l45b lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -340 0 0 {name=M46 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l46d lab=run_lv}
C {devices/lab_pin.sym} 880 -340 0 0 {name=l46g lab=y}
C {devices/lab_pin.sym} 920 -310 0 1 {name=l46s lab=VSS}
C {devices/lab_pin.sym} 920 -340 0 1 {name=l46b lab=VSS}
T {NMOS the stronger side, so run_lv
stays low while VIN ramps} 940 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1100 300 0 0 {name=M16 L=4 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -1080 270 0 1 {name=l17s lab=VAUX}
C {devices/lab_pin.sym} -1120 300 0 0 {name=l17g lab=pbias}
C {devices/lab_pin.sym} -1080 330 0 1 {name=l17d lab=pbias}
C {devices/lab_pin.sym} -1080 300 0 1 {name=l17b lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -900 300 0 0 {name=M17 L=4 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -880 270 0 1 {name=l18s lab=VAUX}
C {devices/lab_pin.sym} -920 300 0 0 {name=l18g lab=pbias}
C {devices/lab_pin.sym} -880 330 0 1 {name=l18d lab=nbias}
C {devices/lab_pin.sym} -880 300 0 1 {name=l18b lab=VAUX}
T {mirror finger W 1 L 4 at 0.25 uA,
4 fingers per branch} -1300 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1100 440 0 0 {name=M19 L=1 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -1080 410 0 1 {name=l19d lab=pbias}
C {devices/lab_pin.sym} -1120 440 0 0 {name=l19g lab=nbias}
C {devices/lab_pin.sym} -1080 470 0 1 {name=l19s lab=rs}
C {devices/lab_pin.sym} -1080 440 0 1 {name=l19b lab=VSS}
T {K = 8: I = n UT ln 8 / R} -1300 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -900 440 0 0 {name=M18 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -880 410 0 1 {name=l20d lab=nbias}
C {devices/lab_pin.sym} -920 440 0 0 {name=l20g lab=nbias}
C {devices/lab_pin.sym} -880 470 0 1 {name=l20s lab=VSS}
C {devices/lab_pin.sym} -880 440 0 1 {name=l20b lab=VSS}
T {W/L 10 at 1 uA: weak inversion (gm/Id 18.7 /V,
the plateau of this device), small nbias capacitance} -920 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -1080 580 0 0 {name=R1 W=1 L=258 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1080 550 0 1 {name=l21a lab=rs}
C {devices/lab_pin.sym} -1080 610 0 1 {name=l21b lab=VSS}
C {devices/lab_pin.sym} -1100 580 0 0 {name=l21c lab=VSS}
T {258 squares, 84 kohm: 1 uA per branch at tt} -1060 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -700 300 0 0 {name=M20 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -680 270 0 1 {name=l22s lab=VAUX}
C {devices/lab_pin.sym} -720 300 0 0 {name=l22g lab=en_hv}
C {devices/lab_pin.sym} -680 330 0 1 {name=l22d lab=pbias}
C {devices/lab_pin.sym} -680 300 0 1 {name=l22b lab=VAUX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -700 440 0 0 {name=M21 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -680 410 0 1 {name=l23d lab=nbias}
C {devices/lab_pin.sym} -720 440 0 0 {name=l23g lab=enb_hv}
C {devices/lab_pin.sym} -680 470 0 1 {name=l23s lab=VSS}
C {devices/lab_pin.sym} -680 440 0 1 {name=l23b lab=VSS}
T {power-down: pbias to VAUX
and nbias to VSS} -740 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 300 0 0 {name=M23 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 270 0 1 {name=ls23s lab=VAUX}
C {devices/lab_pin.sym} -220 300 0 0 {name=ls23g lab=enb_hv}
C {devices/lab_pin.sym} -180 330 0 1 {name=ls23d lab=start1}
C {devices/lab_pin.sym} -180 300 0 1 {name=ls23b lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 400 0 0 {name=M24 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 370 0 1 {name=ls24s lab=start1}
C {devices/lab_pin.sym} -220 400 0 0 {name=ls24g lab=enb_hv}
C {devices/lab_pin.sym} -180 430 0 1 {name=ls24d lab=start2}
C {devices/lab_pin.sym} -180 400 0 1 {name=ls24b lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 500 0 0 {name=M25 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 470 0 1 {name=ls25s lab=start2}
C {devices/lab_pin.sym} -220 500 0 0 {name=ls25g lab=enb_hv}
C {devices/lab_pin.sym} -180 530 0 1 {name=ls25d lab=start3}
C {devices/lab_pin.sym} -180 500 0 1 {name=ls25b lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 600 0 0 {name=M26 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 570 0 1 {name=ls26s lab=start3}
C {devices/lab_pin.sym} -220 600 0 0 {name=ls26g lab=enb_hv}
C {devices/lab_pin.sym} -180 630 0 1 {name=ls26d lab=start}
C {devices/lab_pin.sym} -180 600 0 1 {name=ls26b lab=VAUX}
T {weak pull-up, 4 x L 20: 0.4 uA,
drawn only while enabled} -160 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 720 0 0 {name=M47 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=ls47d lab=start}
C {devices/lab_pin.sym} -20 720 0 0 {name=ls47g lab=nbias}
C {devices/lab_pin.sym} 20 750 0 1 {name=ls47s lab=VSS}
C {devices/lab_pin.sym} 20 720 0 1 {name=ls47b lab=VSS}
T {copy of M18: 2.5x the pull-up at 1 uA,
so start falls once the bias passes
about 40% and rises again if it stops} 40 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 720 0 0 {name=M48 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 690 0 1 {name=ls48s lab=VAUX}
C {devices/lab_pin.sym} -220 720 0 0 {name=ls48g lab=en_hv}
C {devices/lab_pin.sym} -180 750 0 1 {name=ls48d lab=start}
C {devices/lab_pin.sym} -180 720 0 1 {name=ls48b lab=VAUX}
T {presets start high while disabled,
so the kick acts at once} -300 780 0 0 0.25 0.25 {}
T {kick off while disabled} -560 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 200 0 0 {name=M51 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 170 0 1 {name=ls51s lab=VAUX}
C {devices/lab_pin.sym} -420 200 0 0 {name=ls51g lab=enb_hv}
C {devices/lab_pin.sym} -380 230 0 1 {name=ls51d lab=kick_source}
C {devices/lab_pin.sym} -380 200 0 1 {name=ls51b lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 300 0 0 {name=M22 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 270 0 1 {name=ls22s lab=kick_source}
C {devices/lab_pin.sym} -420 300 0 0 {name=ls22g lab=kick}
C {devices/lab_pin.sym} -380 330 0 1 {name=ls22d lab=nbias}
C {devices/lab_pin.sym} -380 300 0 1 {name=ls22b lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 540 0 0 {name=M49 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 510 0 1 {name=ls49s lab=VAUX}
C {devices/lab_pin.sym} -420 540 0 0 {name=ls49g lab=start}
C {devices/lab_pin.sym} -380 570 0 1 {name=ls49d lab=kick}
C {devices/lab_pin.sym} -380 540 0 1 {name=ls49b lab=VAUX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 640 0 0 {name=M50 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 610 0 1 {name=ls50d lab=kick}
C {devices/lab_pin.sym} -420 640 0 0 {name=ls50g lab=start}
C {devices/lab_pin.sym} -380 670 0 1 {name=ls50s lab=VSS}
C {devices/lab_pin.sym} -380 640 0 1 {name=ls50b lab=VSS}
T {kick of about 2 uA into nbias while start is high.
It fades as the bias current rises and has no latch,
so the operating point is unique at DC and is reached
without a transient operating point} -460 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 300 0 0 {name=M27 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l29s lab=VAUX}
C {devices/lab_pin.sym} 280 300 0 0 {name=l29g lab=pbias}
C {devices/lab_pin.sym} 320 330 0 1 {name=l29d lab=nd}
C {devices/lab_pin.sym} 320 300 0 1 {name=l29b lab=VAUX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 440 0 0 {name=M28 L=1 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 410 0 1 {name=l30d lab=nd}
C {devices/lab_pin.sym} 280 440 0 0 {name=l30g lab=nd}
C {devices/lab_pin.sym} 320 470 0 1 {name=l30s lab=VSS}
C {devices/lab_pin.sym} 320 440 0 1 {name=l30b lab=VSS}
T {replica diode: a quarter of the branch
current into half the width of M18} 240 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 300 0 0 {name=M29 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l31s lab=VAUX}
C {devices/lab_pin.sym} 480 300 0 0 {name=l31g lab=pbias}
C {devices/lab_pin.sym} 520 330 0 1 {name=l31d lab=d}
C {devices/lab_pin.sym} 520 300 0 1 {name=l31b lab=VAUX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 440 0 0 {name=M32 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 410 0 1 {name=l32d lab=d}
C {devices/lab_pin.sym} 480 440 0 0 {name=l32g lab=en_hv}
C {devices/lab_pin.sym} 520 470 0 1 {name=l32s lab=dn}
C {devices/lab_pin.sym} 520 440 0 1 {name=l32b lab=VSS}
T {cascode keeps the drain of M33 off d} 540 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 560 0 0 {name=M33 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 530 0 1 {name=l33d lab=dn}
C {devices/lab_pin.sym} 480 560 0 0 {name=l33g lab=nd}
C {devices/lab_pin.sym} 520 590 0 1 {name=l33s lab=rd}
C {devices/lab_pin.sym} 520 560 0 1 {name=l33b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 700 0 0 {name=R2 W=1 L=420 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 670 0 1 {name=l34a lab=rd}
C {devices/lab_pin.sym} 520 730 0 1 {name=l34b lab=VSS}
C {devices/lab_pin.sym} 500 700 0 0 {name=l34c lab=VSS}
T {degenerated replica, twice the diode's width over 420 squares:
it sinks more than M29 sources until the output current reaches
0.68 (fast_hot) to 0.85 (slow_cold) of its final value} 540 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 300 0 0 {name=M30 L=12 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l35s lab=VAUX}
C {devices/lab_pin.sym} 680 300 0 0 {name=l35g lab=pbias}
C {devices/lab_pin.sym} 720 330 0 1 {name=l35d lab=dh}
C {devices/lab_pin.sym} 720 300 0 1 {name=l35b lab=VAUX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 420 0 0 {name=M31 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 390 0 1 {name=l36s lab=dh}
C {devices/lab_pin.sym} 680 420 0 0 {name=l36g lab=db}
C {devices/lab_pin.sym} 720 450 0 1 {name=l36d lab=d}
C {devices/lab_pin.sym} 720 420 0 1 {name=l36b lab=VAUX}
T {about 15% more pull-up once d is high:
bias_ok falls only below about 0.45} 740 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 600 0 0 {name=M34 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l37d lab=d}
C {devices/lab_pin.sym} 280 600 0 0 {name=l37g lab=enb_hv}
C {devices/lab_pin.sym} 320 630 0 1 {name=l37s lab=VSS}
C {devices/lab_pin.sym} 320 600 0 1 {name=l37b lab=VSS}
T {clears d while disabled} 240 650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 300 0 0 {name=M35 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l38s lab=VAUX}
C {devices/lab_pin.sym} 880 300 0 0 {name=l38g lab=d}
C {devices/lab_pin.sym} 920 330 0 1 {name=l38d lab=db}
C {devices/lab_pin.sym} 920 300 0 1 {name=l38b lab=VAUX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 480 0 0 {name=M36 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 450 0 1 {name=l39d lab=db}
C {devices/lab_pin.sym} 880 480 0 0 {name=l39g lab=d}
C {devices/lab_pin.sym} 920 510 0 1 {name=l39s lab=VSS}
C {devices/lab_pin.sym} 920 480 0 1 {name=l39b lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 300 0 0 {name=M37 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l40s lab=VAUX}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l40g lab=db}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l40d lab=bias_ok}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l40b lab=VAUX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 480 0 0 {name=M38 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l41dd lab=bias_ok}
C {devices/lab_pin.sym} 1080 480 0 0 {name=l41gg lab=db}
C {devices/lab_pin.sym} 1120 510 0 1 {name=l41ss lab=VSS}
C {devices/lab_pin.sym} 1120 480 0 1 {name=l41bb lab=VSS}
T {minimum input on d; the second
stage drives bias_ok off the block} 860 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 300 0 0 {name=M39 L=4 W=8 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l42ss lab=VAUX}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l42gg lab=pbias}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l42dd lab=ib_ea}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l42bb lab=VAUX}
T {8 fingers: 2 uA} 1440 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 440 0 0 {name=M40 L=4 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 410 0 1 {name=l43ss lab=VAUX}
C {devices/lab_pin.sym} 1380 440 0 0 {name=l43gg lab=pbias}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l43dd lab=ib_pg}
C {devices/lab_pin.sym} 1420 440 0 1 {name=l43bb lab=VAUX}
T {4 fingers: 1 uA} 1440 460 0 0 0.25 0.25 {}
C {devices/capa.sym} -1100 900 0 0 {name=C2 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} -1100 870 0 1 {name=l50a lab=pbias}
C {devices/lab_pin.sym} -1100 930 0 1 {name=l50b lab=VSS}
C {devices/capa.sym} -950 900 0 0 {name=C3 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} -950 870 0 1 {name=l51a lab=nbias}
C {devices/lab_pin.sym} -950 930 0 1 {name=l51b lab=VSS}
C {devices/capa.sym} -800 900 0 0 {name=C4 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} -800 870 0 1 {name=l52a lab=x}
C {devices/lab_pin.sym} -800 930 0 1 {name=l52b lab=VSS}
C {devices/capa.sym} -650 900 0 0 {name=C5 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} -650 870 0 1 {name=l53a lab=y}
C {devices/lab_pin.sym} -650 930 0 1 {name=l53b lab=VSS}
C {devices/capa.sym} -500 900 0 0 {name=C6 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} -500 870 0 1 {name=l54a lab=d}
C {devices/lab_pin.sym} -500 930 0 1 {name=l54b lab=VSS}
C {devices/capa.sym} -350 900 0 0 {name=C7 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} -350 870 0 1 {name=l55a lab=en_hv}
C {devices/lab_pin.sym} -350 930 0 1 {name=l55b lab=VSS}
C {devices/capa.sym} -200 900 0 0 {name=C8 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} -200 870 0 1 {name=l56a lab=ib_ea}
C {devices/lab_pin.sym} -200 930 0 1 {name=l56b lab=VSS}
C {devices/capa.sym} -50 900 0 0 {name=C9 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} -50 870 0 1 {name=l57a lab=ib_pg}
C {devices/lab_pin.sym} -50 930 0 1 {name=l57b lab=VSS}
