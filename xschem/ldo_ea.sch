v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_ea} -560 -640 0 0 0.6 0.6 {}
C {devices/iopin.sym} -540 -720 0 0 {name=p1 lab=VAUX}
C {devices/iopin.sym} -400 -720 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -260 -720 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -120 -720 0 0 {name=p4 lab=fb}
C {devices/opin.sym} 20 -720 0 0 {name=p5 lab=gate}
C {devices/ipin.sym} 160 -720 0 0 {name=p6 lab=ib_ea}
C {devices/ipin.sym} 300 -720 0 0 {name=p7 lab=en_hv}
C {devices/ipin.sym} 440 -720 0 0 {name=p8 lab=enb_hv}
C {devices/iopin.sym} 580 -720 0 0 {name=p9 lab=VIN}
C {devices/iopin.sym} 720 -720 0 0 {name=p10 lab=VOUT}
T {bias} -560 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 -440 0 0 {name=M1 L=4 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -480 -470 0 1 {name=l1 lab=ib_ea}
C {devices/lab_pin.sym} -520 -440 0 0 {name=l2 lab=ib_ea}
C {devices/lab_pin.sym} -480 -410 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -480 -440 0 1 {name=l4 lab=VSS}
T {receives ib_ea, 2 uA; finger W 2 L 4 at 1 uA
is the unit of every NMOS mirror} -400 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 -300 0 0 {name=M2 L=4 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -480 -330 0 1 {name=l5 lab=pbias}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l6 lab=ib_ea}
C {devices/lab_pin.sym} -480 -270 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -480 -300 0 1 {name=l8 lab=VSS}
T {2 uA into the PMOS reference} -400 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 -160 0 0 {name=M3 L=4 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -480 -190 0 1 {name=l9 lab=VAUX}
C {devices/lab_pin.sym} -520 -160 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} -480 -130 0 1 {name=l11 lab=pbias}
C {devices/lab_pin.sym} -480 -160 0 1 {name=l12 lab=VAUX}
T {PMOS reference, 2 uA; finger W 2 L 4 at 1 uA
is the unit of every PMOS mirror} -400 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 -20 0 0 {name=M4 L=4 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -480 -50 0 1 {name=l13 lab=VAUX}
C {devices/lab_pin.sym} -520 -20 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} -480 10 0 1 {name=l15 lab=ncas}
C {devices/lab_pin.sym} -480 -20 0 1 {name=l16 lab=VAUX}
T {2 uA into the NMOS cascode bias} -400 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 120 0 0 {name=M5 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -480 90 0 1 {name=l17 lab=ncas}
C {devices/lab_pin.sym} -520 120 0 0 {name=l18 lab=ncas}
C {devices/lab_pin.sym} -480 150 0 1 {name=l19 lab=ncas_drop}
C {devices/lab_pin.sym} -480 120 0 1 {name=l20 lab=VSS}
T {density of M13: the fold nodes sit at the R1 to R6 drop} -400 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -500 260 0 0 {name=R1 L=51.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -500 230 0 1 {name=l9000 lab=ncas_drop}
C {devices/lab_pin.sym} -500 290 0 1 {name=l9001 lab=ncas_r1}
C {devices/lab_pin.sym} -520 260 0 0 {name=l9002 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -380 260 0 0 {name=R2 L=51.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -380 230 0 1 {name=l9003 lab=ncas_r1}
C {devices/lab_pin.sym} -380 290 0 1 {name=l9004 lab=ncas_r2}
C {devices/lab_pin.sym} -400 260 0 0 {name=l9005 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -260 260 0 0 {name=R3 L=51.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -260 230 0 1 {name=l9006 lab=ncas_r2}
C {devices/lab_pin.sym} -260 290 0 1 {name=l9007 lab=ncas_r3}
C {devices/lab_pin.sym} -280 260 0 0 {name=l9008 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -140 260 0 0 {name=R4 L=51.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 230 0 1 {name=l9009 lab=ncas_r3}
C {devices/lab_pin.sym} -140 290 0 1 {name=l9010 lab=ncas_r4}
C {devices/lab_pin.sym} -160 260 0 0 {name=l9011 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -20 260 0 0 {name=R5 L=51.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 230 0 1 {name=l9012 lab=ncas_r4}
C {devices/lab_pin.sym} -20 290 0 1 {name=l9013 lab=ncas_r5}
C {devices/lab_pin.sym} -40 260 0 0 {name=l9014 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 260 0 0 {name=R6 L=51.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 230 0 1 {name=l9015 lab=ncas_r5}
C {devices/lab_pin.sym} 100 290 0 1 {name=l9016 lab=VSS}
C {devices/lab_pin.sym} 80 260 0 0 {name=l9017 lab=VSS}
T {150k in six 25k units of W 0.69 L 51.9: 0.3 V at 2 uA, sink headroom; tracks UT} -460 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 400 0 0 {name=M6 L=4 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -480 370 0 1 {name=l24 lab=pcas}
C {devices/lab_pin.sym} -520 400 0 0 {name=l25 lab=ib_ea}
C {devices/lab_pin.sym} -480 430 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -480 400 0 1 {name=l27 lab=VSS}
T {2 uA out of the PMOS cascode bias} -400 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 540 0 0 {name=M7 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -480 510 0 1 {name=l28 lab=pcas_drop}
C {devices/lab_pin.sym} -520 540 0 0 {name=l29 lab=pcas}
C {devices/lab_pin.sym} -480 570 0 1 {name=l30 lab=pcas}
C {devices/lab_pin.sym} -480 540 0 1 {name=l31 lab=VAUX}
T {density of M15: load mirror VSD is the R7 to R12 drop} -400 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -500 680 0 0 {name=R7 L=51.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -500 650 0 1 {name=l9100 lab=VAUX}
C {devices/lab_pin.sym} -500 710 0 1 {name=l9101 lab=pcas_r1}
C {devices/lab_pin.sym} -520 680 0 0 {name=l9102 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -380 680 0 0 {name=R8 L=51.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -380 650 0 1 {name=l9103 lab=pcas_r1}
C {devices/lab_pin.sym} -380 710 0 1 {name=l9104 lab=pcas_r2}
C {devices/lab_pin.sym} -400 680 0 0 {name=l9105 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -260 680 0 0 {name=R9 L=51.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -260 650 0 1 {name=l9106 lab=pcas_r2}
C {devices/lab_pin.sym} -260 710 0 1 {name=l9107 lab=pcas_r3}
C {devices/lab_pin.sym} -280 680 0 0 {name=l9108 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -140 680 0 0 {name=R10 L=51.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 650 0 1 {name=l9109 lab=pcas_r3}
C {devices/lab_pin.sym} -140 710 0 1 {name=l9110 lab=pcas_r4}
C {devices/lab_pin.sym} -160 680 0 0 {name=l9111 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -20 680 0 0 {name=R11 L=51.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 650 0 1 {name=l9112 lab=pcas_r4}
C {devices/lab_pin.sym} -20 710 0 1 {name=l9113 lab=pcas_r5}
C {devices/lab_pin.sym} -40 680 0 0 {name=l9114 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 680 0 0 {name=R12 L=51.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 650 0 1 {name=l9115 lab=pcas_r5}
C {devices/lab_pin.sym} 100 710 0 1 {name=l9116 lab=pcas_drop}
C {devices/lab_pin.sym} 80 680 0 0 {name=l9117 lab=VSS}
T {150k in six 25k units: 0.3 V at 2 uA, mirror headroom} -460 660 0 0 0.25 0.25 {}
T {input pair} 160 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -440 0 0 {name=M8 L=4 W=32 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 240 -470 0 1 {name=l35 lab=VAUX}
C {devices/lab_pin.sym} 200 -440 0 0 {name=l36 lab=pbias}
C {devices/lab_pin.sym} 240 -410 0 1 {name=l37 lab=tail}
C {devices/lab_pin.sym} 240 -440 0 1 {name=l38 lab=VAUX}
T {tail 16 uA: 8 uA a side} 320 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -300 0 0 {name=M9 L=1 W=90 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 240 -330 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l40 lab=vref}
C {devices/lab_pin.sym} 240 -270 0 1 {name=l41 lab=fold_ref}
C {devices/lab_pin.sym} 240 -300 0 1 {name=l42 lab=tail}
T {90 um2 for 3 sigma offset; L 1 puts the pair nearer
weak inversion than L 1.5: more Gm at 8 uA for PSRR} 320 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -160 0 0 {name=M10 L=1 W=90 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 240 -190 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 200 -160 0 0 {name=l44 lab=fb}
C {devices/lab_pin.sym} 240 -130 0 1 {name=l45 lab=fold_fb}
C {devices/lab_pin.sym} 240 -160 0 1 {name=l46 lab=tail}
T {matched to M9; fb side drives the output} 320 -180 0 0 0.25 0.25 {}
T {folded cascode} 880 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 -440 0 0 {name=M11 L=4 W=20 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 960 -470 0 1 {name=l47 lab=fold_ref}
C {devices/lab_pin.sym} 920 -440 0 0 {name=l48 lab=ib_ea}
C {devices/lab_pin.sym} 960 -410 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 960 -440 0 1 {name=l50 lab=VSS}
T {sink 10 uA: 8 uA pair plus 2 uA branch} 1040 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 -300 0 0 {name=M12 L=4 W=20 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 960 -330 0 1 {name=l51 lab=fold_fb}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l52 lab=ib_ea}
C {devices/lab_pin.sym} 960 -270 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 960 -300 0 1 {name=l54 lab=VSS}
T {matched to M11} 1040 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 -160 0 0 {name=M13 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 960 -190 0 1 {name=l55 lab=mirror}
C {devices/lab_pin.sym} 920 -160 0 0 {name=l56 lab=ncas}
C {devices/lab_pin.sym} 960 -130 0 1 {name=l57 lab=fold_ref}
C {devices/lab_pin.sym} 960 -160 0 1 {name=l58 lab=VSS}
T {cascode at 2 uA, small for a high fold pole} 1040 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 -20 0 0 {name=M14 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 960 -50 0 1 {name=l59 lab=gate}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l60 lab=ncas}
C {devices/lab_pin.sym} 960 10 0 1 {name=l61 lab=fold_fb}
C {devices/lab_pin.sym} 960 -20 0 1 {name=l62 lab=VSS}
T {matched to M13; output low end near 0.5 V} 1040 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 120 0 0 {name=M15 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 960 90 0 1 {name=l63 lab=load_ref}
C {devices/lab_pin.sym} 920 120 0 0 {name=l64 lab=pcas}
C {devices/lab_pin.sym} 960 150 0 1 {name=l65 lab=mirror}
C {devices/lab_pin.sym} 960 120 0 1 {name=l66 lab=VAUX}
T {cascode at 2 uA, wide for a small VSD} 1040 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 260 0 0 {name=M16 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 960 230 0 1 {name=l67 lab=load_fb}
C {devices/lab_pin.sym} 920 260 0 0 {name=l68 lab=pcas}
C {devices/lab_pin.sym} 960 290 0 1 {name=l69 lab=gate}
C {devices/lab_pin.sym} 960 260 0 1 {name=l70 lab=VAUX}
T {matched to M15; output high end near VAUX - 0.45 V} 1040 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 400 0 0 {name=M17 L=4 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 960 370 0 1 {name=l71 lab=VAUX}
C {devices/lab_pin.sym} 920 400 0 0 {name=l72 lab=mirror}
C {devices/lab_pin.sym} 960 430 0 1 {name=l73 lab=load_ref}
C {devices/lab_pin.sym} 960 400 0 1 {name=l74 lab=VAUX}
T {wide-swing mirror, 2 uA; L 4 for match} 1040 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 540 0 0 {name=M18 L=4 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 960 510 0 1 {name=l75 lab=VAUX}
C {devices/lab_pin.sym} 920 540 0 0 {name=l76 lab=mirror}
C {devices/lab_pin.sym} 960 570 0 1 {name=l77 lab=load_fb}
C {devices/lab_pin.sym} 960 540 0 1 {name=l78 lab=VAUX}
T {matched to M17} 1040 520 0 0 0.25 0.25 {}
T {dead-zone boost} 1600 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 -440 0 0 {name=M19 L=4 W=24 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -470 0 1 {name=l79 lab=VAUX}
C {devices/lab_pin.sym} 1640 -440 0 0 {name=l80 lab=pbias}
C {devices/lab_pin.sym} 1680 -410 0 1 {name=l81 lab=tail_boost}
C {devices/lab_pin.sym} 1680 -440 0 1 {name=l82 lab=VAUX}
T {boost tail 12 uA: sets the detector gm; the VAUX row leaves no more} 1760 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 -300 0 0 {name=M20 L=1 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -330 0 1 {name=l83 lab=tail_boost}
C {devices/lab_pin.sym} 1640 -300 0 0 {name=l84 lab=vref}
C {devices/lab_pin.sym} 1680 -270 0 1 {name=l85 lab=pair_ref}
C {devices/lab_pin.sym} 1680 -300 0 1 {name=l86 lab=tail_boost}
T {weak inversion; W 80 L 1 for gm at 6 uA a side} 1760 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 -160 0 0 {name=M21 L=1 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -190 0 1 {name=l87 lab=tail_boost}
C {devices/lab_pin.sym} 1640 -160 0 0 {name=l88 lab=fb}
C {devices/lab_pin.sym} 1680 -130 0 1 {name=l89 lab=pair_fb}
C {devices/lab_pin.sym} 1680 -160 0 1 {name=l90 lab=tail_boost}
T {matched to M20} 1760 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 120 0 0 {name=M23 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 90 0 1 {name=l95 lab=boost}
C {devices/lab_pin.sym} 1640 120 0 0 {name=l96 lab=boost}
C {devices/lab_pin.sym} 1680 150 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 1680 120 0 1 {name=l98 lab=VSS}
T {small diode: light node, fast turn-on and off} 1760 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 260 0 0 {name=M24 L=0.5 W=16 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 230 0 1 {name=l99 lab=boost_p}
C {devices/lab_pin.sym} 1640 260 0 0 {name=l100 lab=boost}
C {devices/lab_pin.sym} 1680 290 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1680 260 0 1 {name=l102 lab=VSS}
T {gain 16: slews boost_p within a few ns} 1760 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 400 0 0 {name=M25 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 370 0 1 {name=l103 lab=VAUX}
C {devices/lab_pin.sym} 1640 400 0 0 {name=l104 lab=boost_p}
C {devices/lab_pin.sym} 1680 430 0 1 {name=l105 lab=boost_p}
C {devices/lab_pin.sym} 1680 400 0 1 {name=l106 lab=VAUX}
T {small diode at up to 30 uA: fast turn-off} 1760 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 540 0 0 {name=M35 L=16 W=24 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 510 0 1 {name=l107 lab=VAUX}
C {devices/lab_pin.sym} 1640 540 0 0 {name=l108 lab=pbias}
C {devices/lab_pin.sym} 1680 570 0 1 {name=l109 lab=boost_p}
C {devices/lab_pin.sym} 1680 540 0 1 {name=l110 lab=VAUX}
T {pull-up 3 uA: M24 must pass it before M26 conducts;
holds the rest current of M24 under mismatch} 1760 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 680 0 0 {name=M26 L=0.5 W=40 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 650 0 1 {name=l111 lab=boost_source}
C {devices/lab_pin.sym} 1640 680 0 0 {name=l112 lab=boost_p}
C {devices/lab_pin.sym} 1680 710 0 1 {name=l113 lab=gate}
C {devices/lab_pin.sym} 1680 680 0 1 {name=l114 lab=VAUX}
T {gain 20: 160 in all, so the boost is full
once fb is about 40 mV low} 1760 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 820 0 0 {name=M36 L=0.5 W=40 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 790 0 1 {name=l115 lab=VAUX}
C {devices/lab_pin.sym} 1640 820 0 0 {name=l116 lab=pbias}
C {devices/lab_pin.sym} 1680 850 0 1 {name=l117 lab=boost_source}
C {devices/lab_pin.sym} 1680 820 0 1 {name=l118 lab=VAUX}
T {limit about 300 uA from the bias, for the undershoot row;
off with the amplifier whenever the gate hold acts} 1760 800 0 0 0.25 0.25 {}
T {power-down} 2320 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 -440 0 0 {name=M27 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -470 0 1 {name=l119 lab=ib_ea}
C {devices/lab_pin.sym} 2360 -440 0 0 {name=l120 lab=enb_hv}
C {devices/lab_pin.sym} 2400 -410 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 2400 -440 0 1 {name=l122 lab=VSS}
T {switch, NMOS mirrors off} 2480 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 -300 0 0 {name=M28 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -330 0 1 {name=l123 lab=ncas}
C {devices/lab_pin.sym} 2360 -300 0 0 {name=l124 lab=enb_hv}
C {devices/lab_pin.sym} 2400 -270 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 2400 -300 0 1 {name=l126 lab=VSS}
T {switch, NMOS cascodes off} 2480 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 -160 0 0 {name=M29 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -190 0 1 {name=l127 lab=boost}
C {devices/lab_pin.sym} 2360 -160 0 0 {name=l128 lab=enb_hv}
C {devices/lab_pin.sym} 2400 -130 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 2400 -160 0 1 {name=l130 lab=VSS}
T {switch, boost off} 2480 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2380 -20 0 0 {name=M30 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -50 0 1 {name=l131 lab=VAUX}
C {devices/lab_pin.sym} 2360 -20 0 0 {name=l132 lab=en_hv}
C {devices/lab_pin.sym} 2400 10 0 1 {name=l133 lab=pbias}
C {devices/lab_pin.sym} 2400 -20 0 1 {name=l134 lab=VAUX}
T {switch, tails off} 2480 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2380 120 0 0 {name=M31 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2400 90 0 1 {name=l135 lab=VAUX}
C {devices/lab_pin.sym} 2360 120 0 0 {name=l136 lab=en_hv}
C {devices/lab_pin.sym} 2400 150 0 1 {name=l137 lab=pcas}
C {devices/lab_pin.sym} 2400 120 0 1 {name=l138 lab=VAUX}
T {switch, PMOS cascodes off} 2480 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2380 260 0 0 {name=M32 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2400 230 0 1 {name=l139 lab=VAUX}
C {devices/lab_pin.sym} 2360 260 0 0 {name=l140 lab=en_hv}
C {devices/lab_pin.sym} 2400 290 0 1 {name=l141 lab=mirror}
C {devices/lab_pin.sym} 2400 260 0 1 {name=l142 lab=VAUX}
T {switch, load mirror off} 2480 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2380 400 0 0 {name=M33 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2400 370 0 1 {name=l143 lab=VAUX}
C {devices/lab_pin.sym} 2360 400 0 0 {name=l144 lab=en_hv}
C {devices/lab_pin.sym} 2400 430 0 1 {name=l145 lab=boost_p}
C {devices/lab_pin.sym} 2400 400 0 1 {name=l146 lab=VAUX}
T {switch, boost output off} 2480 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 1100 0 0 {name=M38 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1070 0 1 {name=l1005 lab=boost_dn}
C {devices/lab_pin.sym} 1640 1100 0 0 {name=l1006 lab=boost_dn}
C {devices/lab_pin.sym} 1680 1130 0 1 {name=l1007 lab=VSS}
C {devices/lab_pin.sym} 1680 1100 0 1 {name=l1008 lab=VSS}
T {small diode: light node} 1760 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 1240 0 0 {name=M39 L=0.5 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1210 0 1 {name=l1009 lab=gate}
C {devices/lab_pin.sym} 1640 1240 0 0 {name=l1010 lab=boost_dn}
C {devices/lab_pin.sym} 1680 1270 0 1 {name=l1011 lab=VSS}
C {devices/lab_pin.sym} 1680 1240 0 1 {name=l1012 lab=VSS}
T {gain 24: pulls Cp down once fb is well above vref,
so VOUT leaves dropout without a large overshoot} 1760 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 540 0 0 {name=M40 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2400 510 0 1 {name=l1013 lab=boost_dn}
C {devices/lab_pin.sym} 2360 540 0 0 {name=l1014 lab=enb_hv}
C {devices/lab_pin.sym} 2400 570 0 1 {name=l1015 lab=VSS}
C {devices/lab_pin.sym} 2400 540 0 1 {name=l1016 lab=VSS}
T {switch, pull-down boost off} 2480 520 0 0 0.25 0.25 {}
T {supply rejection} 2900 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -420 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -450 0 1 {name=l3001 lab=mirror}
C {devices/lab_pin.sym} 2900 -390 0 1 {name=l3002 lab=VIN}
T {3.6 pF in two units from VIN into the mirror diode, about the pass array's Cgd: the mirror takes the injected current back out of the gate; bottom plate on VIN} 2940 -440 0 0 0.25 0.25 {}
T {boost node clamps} 2900 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -120 0 0 {name=M41 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -150 0 1 {name=l3003 lab=VAUX}
C {devices/lab_pin.sym} 2920 -90 0 1 {name=l3004 lab=clamp_ref}
C {devices/lab_pin.sym} 2880 -120 0 0 {name=l3005 lab=pbias}
C {devices/lab_pin.sym} 2920 -120 0 1 {name=l3006 lab=VAUX}
T {L 20: 0.1 uA into the clamp reference} 2940 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 20 0 0 {name=M42 L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -10 0 1 {name=l3007 lab=clamp_ref}
C {devices/lab_pin.sym} 2880 20 0 0 {name=l3008 lab=clamp_ref}
C {devices/lab_pin.sym} 2920 50 0 1 {name=l3009 lab=clamp_mid}
C {devices/lab_pin.sym} 2920 20 0 1 {name=l3010 lab=VSS}
T {four times the density of M44 at 0.1 uA: the boost node rests about 50 mV further under M23, clear of mismatch} 2940 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 160 0 0 {name=M43 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2920 130 0 1 {name=l3011 lab=clamp_mid}
C {devices/lab_pin.sym} 2880 160 0 0 {name=l3012 lab=clamp_mid}
C {devices/lab_pin.sym} 2920 190 0 1 {name=l3013 lab=VSS}
C {devices/lab_pin.sym} 2920 160 0 1 {name=l3014 lab=VSS}
T {replica of M23 and M38, so the rest level tracks their threshold} 2940 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 300 0 0 {name=M44 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2920 270 0 1 {name=l3015 lab=VIN}
C {devices/lab_pin.sym} 2880 300 0 0 {name=l3016 lab=clamp_ref}
C {devices/lab_pin.sym} 2920 330 0 1 {name=l3017 lab=boost}
C {devices/lab_pin.sym} 2920 300 0 1 {name=l3018 lab=VSS}
T {clamp supplies the rest deficit from VIN: boost rests near M23, off the VAUX budget} 2940 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 440 0 0 {name=M45 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2920 410 0 1 {name=l3019 lab=VIN}
C {devices/lab_pin.sym} 2880 440 0 0 {name=l3020 lab=clamp_ref}
C {devices/lab_pin.sym} 2920 470 0 1 {name=l3021 lab=boost_dn}
C {devices/lab_pin.sym} 2920 440 0 1 {name=l3022 lab=VSS}
T {L 2: rests boost_dn lower, since the pull-down gain of 24 must not leak into the gate} 2940 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 580 0 0 {name=M46 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2920 550 0 1 {name=l3023 lab=clamp_ref}
C {devices/lab_pin.sym} 2880 580 0 0 {name=l3024 lab=enb_hv}
C {devices/lab_pin.sym} 2920 610 0 1 {name=l3025 lab=VSS}
C {devices/lab_pin.sym} 2920 580 0 1 {name=l3026 lab=VSS}
T {switch, clamps off} 2940 560 0 0 0.25 0.25 {}
T {output discharge} 3500 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 -420 0 0 {name=M47 L=0.5 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -450 0 1 {name=l3027 lab=dis_p}
C {devices/lab_pin.sym} 3480 -420 0 0 {name=l3028 lab=boost_dn}
C {devices/lab_pin.sym} 3520 -390 0 1 {name=l3029 lab=VSS}
C {devices/lab_pin.sym} 3520 -420 0 1 {name=l3030 lab=VSS}
T {gain 24 from M38} 3540 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -280 0 0 {name=M54 L=16 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -310 0 1 {name=l3031 lab=VAUX}
C {devices/lab_pin.sym} 3520 -250 0 1 {name=l3032 lab=dis_p}
C {devices/lab_pin.sym} 3480 -280 0 0 {name=l3033 lab=pbias}
C {devices/lab_pin.sym} 3520 -280 0 1 {name=l3034 lab=VAUX}
T {pull-up 0.5 uA: M47 must pass it before M48 conducts} 3540 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -140 0 0 {name=M48 L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -170 0 1 {name=l3035 lab=VAUX}
C {devices/lab_pin.sym} 3520 -110 0 1 {name=l3036 lab=dis_p}
C {devices/lab_pin.sym} 3480 -140 0 0 {name=l3037 lab=dis_p}
C {devices/lab_pin.sym} 3520 -140 0 1 {name=l3038 lab=VAUX}
T {mirror diode} 3540 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 0 0 0 {name=M49 L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l3039 lab=VAUX}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l3040 lab=dis_n}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l3041 lab=dis_p}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l3042 lab=VAUX}
T {matched to M48} 3540 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 140 0 0 {name=M50 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3520 110 0 1 {name=l3043 lab=dis_n}
C {devices/lab_pin.sym} 3480 140 0 0 {name=l3044 lab=dis_n}
C {devices/lab_pin.sym} 3520 170 0 1 {name=l3045 lab=VSS}
C {devices/lab_pin.sym} 3520 140 0 1 {name=l3046 lab=VSS}
T {diode, 1/50 of M51} 3540 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 280 0 0 {name=M51 L=0.5 W=200 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3520 250 0 1 {name=l3047 lab=VOUT}
C {devices/lab_pin.sym} 3480 280 0 0 {name=l3048 lab=dis_n}
C {devices/lab_pin.sym} 3520 310 0 1 {name=l3049 lab=VSS}
C {devices/lab_pin.sym} 3520 280 0 1 {name=l3050 lab=VSS}
T {discharges VOUT by up to a few mA while fb is well above vref: the follower only sources} 3540 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 420 0 0 {name=M52 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3520 390 0 1 {name=l3051 lab=VAUX}
C {devices/lab_pin.sym} 3520 450 0 1 {name=l3052 lab=dis_p}
C {devices/lab_pin.sym} 3480 420 0 0 {name=l3053 lab=en_hv}
C {devices/lab_pin.sym} 3520 420 0 1 {name=l3054 lab=VAUX}
T {switch, discharge off} 3540 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 560 0 0 {name=M53 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3520 530 0 1 {name=l3055 lab=dis_n}
C {devices/lab_pin.sym} 3480 560 0 0 {name=l3056 lab=enb_hv}
C {devices/lab_pin.sym} 3520 590 0 1 {name=l3057 lab=VSS}
C {devices/lab_pin.sym} 3520 560 0 1 {name=l3058 lab=VSS}
T {switch, discharge off} 3540 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 -440 0 0 {name=M55 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -470 0 1 {name=l9118 lab=pair_fb}
C {devices/lab_pin.sym} 4180 -440 0 0 {name=l9119 lab=pair_fb}
C {devices/lab_pin.sym} 4220 -410 0 1 {name=l9120 lab=VSS}
C {devices/lab_pin.sym} 4220 -440 0 1 {name=l9121 lab=VSS}
T {diode: the pair drain stays low impedance, so its capacitance costs no delay} 4300 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 -300 0 0 {name=M56 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -330 0 1 {name=l9122 lab=pair_ref_s}
C {devices/lab_pin.sym} 4180 -300 0 0 {name=l9123 lab=pair_ref}
C {devices/lab_pin.sym} 4220 -270 0 1 {name=l9124 lab=VSS}
C {devices/lab_pin.sym} 4220 -300 0 1 {name=l9125 lab=VSS}
T {matched to M55; drain held by M65 at the level of M57 drain, so the gain of 6 holds at slow_cold} 4300 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 -160 0 0 {name=M57 L=1 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -190 0 1 {name=l9126 lab=boost_n}
C {devices/lab_pin.sym} 4180 -160 0 0 {name=l9127 lab=pair_ref}
C {devices/lab_pin.sym} 4220 -130 0 1 {name=l9128 lab=VSS}
C {devices/lab_pin.sym} 4220 -160 0 1 {name=l9129 lab=VSS}
T {gain 6 from the vref side: boost rises 6 times faster as fb falls} 4300 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 -20 0 0 {name=M58 L=0.5 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -50 0 1 {name=l9130 lab=boost}
C {devices/lab_pin.sym} 4180 -20 0 0 {name=l9131 lab=ncas}
C {devices/lab_pin.sym} 4220 10 0 1 {name=l9132 lab=boost_n}
C {devices/lab_pin.sym} 4220 -20 0 1 {name=l9133 lab=VSS}
T {cascode: keeps the mirror drain off the boost node} 4300 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 120 0 0 {name=M59 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4220 90 0 1 {name=l9134 lab=boost_dn}
C {devices/lab_pin.sym} 4180 120 0 0 {name=l9135 lab=pair_fb}
C {devices/lab_pin.sym} 4220 150 0 1 {name=l9136 lab=VSS}
C {devices/lab_pin.sym} 4220 120 0 1 {name=l9137 lab=VSS}
T {gain 2 from the fb side for the pull-down} 4300 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 -440 0 0 {name=M60 L=16 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -470 0 1 {name=l9138 lab=pvin}
C {devices/lab_pin.sym} 4780 -440 0 0 {name=l9139 lab=ib_ea}
C {devices/lab_pin.sym} 4820 -410 0 1 {name=l9140 lab=VSS}
C {devices/lab_pin.sym} 4820 -440 0 1 {name=l9141 lab=VSS}
T {ib_ea into the VIN reference; L 16 against M1 for match} 4900 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -300 0 0 {name=M61 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 -330 0 1 {name=l9142 lab=VIN}
C {devices/lab_pin.sym} 4820 -270 0 1 {name=l9143 lab=pvin}
C {devices/lab_pin.sym} 4780 -300 0 0 {name=l9144 lab=pvin}
C {devices/lab_pin.sym} 4820 -300 0 1 {name=l9145 lab=VIN}
T {VIN reference, 1.8 V low-threshold device: M60 keeps its headroom at VIN 1.45 V, -40 C} 4900 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -160 0 0 {name=M62 L=4 W=51.6 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 -190 0 1 {name=l9146 lab=VIN}
C {devices/lab_pin.sym} 4820 -130 0 1 {name=l9147 lab=boost}
C {devices/lab_pin.sym} 4780 -160 0 0 {name=l9148 lab=pvin}
C {devices/lab_pin.sym} 4820 -160 0 1 {name=l9149 lab=VIN}
T {threshold 0.72 of the mirrored rest current: fb 20 mV low at -40 C to 38 mV at 85 C turns the boost on; from VIN, off the VAUX budget; L 4 for match} 4900 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -20 0 0 {name=M63 L=4 W=15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 -50 0 1 {name=l9150 lab=VIN}
C {devices/lab_pin.sym} 4820 10 0 1 {name=l9151 lab=boost_dn}
C {devices/lab_pin.sym} 4780 -20 0 0 {name=l9152 lab=pvin}
C {devices/lab_pin.sym} 4820 -20 0 1 {name=l9153 lab=VIN}
T {pull-down threshold, 0.62 of the mirrored rest current: at 0.73 the main pair's offset left the pull-down on in regulation in 1 of 100 samples at slow_cold} 4900 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 120 0 0 {name=M64 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4820 90 0 1 {name=l9154 lab=VIN}
C {devices/lab_pin.sym} 4820 150 0 1 {name=l9155 lab=pvin}
C {devices/lab_pin.sym} 4780 120 0 0 {name=l9156 lab=en_hv}
C {devices/lab_pin.sym} 4820 120 0 1 {name=l9157 lab=VIN}
T {switch, thresholds off} 4900 100 0 0 0.25 0.25 {}
T {boost gain and thresholds} 4160 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 280 0 0 {name=M65 L=0.5 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4220 250 0 1 {name=l9158 lab=pair_ref}
C {devices/lab_pin.sym} 4180 280 0 0 {name=l9159 lab=ncas}
C {devices/lab_pin.sym} 4220 310 0 1 {name=l9160 lab=pair_ref_s}
C {devices/lab_pin.sym} 4220 280 0 1 {name=l9161 lab=VSS}
T {cascode of the input diode, matched to M58} 4300 260 0 0 0.25 0.25 {}
