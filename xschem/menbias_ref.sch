v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=on}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=arm}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=pbias}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=ncore}
C {opin.sym} -400 -220 0 0 {name=p7 lab=vref}
C {opin.sym} -400 -190 0 0 {name=p8 lab=det}
T {beta multiplier core} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M3 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=pbias}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDDA}
T {unit copy, 10 uA near weak inversion} 60 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=M4 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l5 lab=ncore}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 220 -430 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDDA}
T {matches XM3} 260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M1 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=ncore}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=ncore}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=VSS}
T {W/L 10 keeps the core near weak inversion} 260 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M2a L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=ncore}
C {lab_pin.sym} 420 -170 0 1 {name=l15 lab=ns}
C {lab_pin.sym} 420 -200 0 1 {name=l16 lab=VSS}
T {one of eight units of XM1, K = 8} 460 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M2b L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=ncore}
C {lab_pin.sym} 620 -170 0 1 {name=l19 lab=ns}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=VSS}
T {one of eight units of XM1, K = 8} 660 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M2c L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} 780 -200 0 0 {name=l22 lab=ncore}
C {lab_pin.sym} 820 -170 0 1 {name=l23 lab=ns}
C {lab_pin.sym} 820 -200 0 1 {name=l24 lab=VSS}
T {one of eight units of XM1, K = 8} 860 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M2d L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l25 lab=pbias}
C {lab_pin.sym} 980 -200 0 0 {name=l26 lab=ncore}
C {lab_pin.sym} 1020 -170 0 1 {name=l27 lab=ns}
C {lab_pin.sym} 1020 -200 0 1 {name=l28 lab=VSS}
T {one of eight units of XM1, K = 8} 1060 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M2e L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l29 lab=pbias}
C {lab_pin.sym} 1180 -200 0 0 {name=l30 lab=ncore}
C {lab_pin.sym} 1220 -170 0 1 {name=l31 lab=ns}
C {lab_pin.sym} 1220 -200 0 1 {name=l32 lab=VSS}
T {one of eight units of XM1, K = 8} 1260 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M2f L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l33 lab=pbias}
C {lab_pin.sym} 1380 -200 0 0 {name=l34 lab=ncore}
C {lab_pin.sym} 1420 -170 0 1 {name=l35 lab=ns}
C {lab_pin.sym} 1420 -200 0 1 {name=l36 lab=VSS}
T {one of eight units of XM1, K = 8} 1460 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M2g L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l37 lab=pbias}
C {lab_pin.sym} 1580 -200 0 0 {name=l38 lab=ncore}
C {lab_pin.sym} 1620 -170 0 1 {name=l39 lab=ns}
C {lab_pin.sym} 1620 -200 0 1 {name=l40 lab=VSS}
T {one of eight units of XM1, K = 8} 1660 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=M2h L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l41 lab=pbias}
C {lab_pin.sym} 1780 -200 0 0 {name=l42 lab=ncore}
C {lab_pin.sym} 1820 -170 0 1 {name=l43 lab=ns}
C {lab_pin.sym} 1820 -200 0 1 {name=l44 lab=VSS}
T {one of eight units of XM1, K = 8} 1860 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=R1 L=6.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l45 lab=ns}
C {lab_pin.sym} 400 30 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l47 lab=VSS}
T {8.1 kohm sets 10 uA at tt} 460 -40 0 0 0.2 0.2 {}
T {line branch} 0 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M5 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l48 lab=vref}
C {lab_pin.sym} -20 200 0 0 {name=l49 lab=pbias}
C {lab_pin.sym} 20 170 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 20 200 0 1 {name=l51 lab=VDDA}
T {unit copy into the line resistor} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=R2 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l52 lab=vref}
C {lab_pin.sym} 0 430 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l54 lab=VSS}
T {100 kohm, vref = 1.0 V at 10 uA} 60 360 0 0 0.2 0.2 {}
T {detector and injector} 600 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=M6 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l55 lab=detn}
C {lab_pin.sym} 580 200 0 0 {name=l56 lab=pbias}
C {lab_pin.sym} 620 170 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 620 200 0 1 {name=l58 lab=VDDA}
T {unit copy, 10 uA against the 3 uA pull-down} 660 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M7a L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l201 lab=detn}
C {lab_pin.sym} 580 400 0 0 {name=l202 lab=on}
C {lab_pin.sym} 620 430 0 1 {name=l203 lab=pd1}
C {lab_pin.sym} 620 400 0 1 {name=l204 lab=VSS}
T {four in series, about 3 uA pull-down} 660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M7b L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l205 lab=pd1}
C {lab_pin.sym} 580 600 0 0 {name=l206 lab=on}
C {lab_pin.sym} 620 630 0 1 {name=l207 lab=pd2}
C {lab_pin.sym} 620 600 0 1 {name=l208 lab=VSS}
T {series, L over 8 um has no clean bin at ss} 660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M7c L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l209 lab=pd2}
C {lab_pin.sym} 580 800 0 0 {name=l210 lab=on}
C {lab_pin.sym} 620 830 0 1 {name=l211 lab=pd3}
C {lab_pin.sym} 620 800 0 1 {name=l212 lab=VSS}
T {series} 660 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M7d L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l213 lab=pd3}
C {lab_pin.sym} 580 1000 0 0 {name=l214 lab=on}
C {lab_pin.sym} 620 1030 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l216 lab=VSS}
T {series} 660 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l63 lab=detn}
C {lab_pin.sym} 780 400 0 0 {name=l64 lab=off}
C {lab_pin.sym} 820 430 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l66 lab=VSS}
T {holds detn low in power-down} 860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l67 lab=off}
C {lab_pin.sym} 980 200 0 0 {name=l68 lab=on}
C {lab_pin.sym} 1020 170 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 1020 200 0 1 {name=l70 lab=VDDA}
T {minimum inverter} 1060 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l71 lab=off}
C {lab_pin.sym} 980 400 0 0 {name=l72 lab=on}
C {lab_pin.sym} 1020 430 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l74 lab=VSS}
T {minimum inverter} 1060 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l75 lab=detb}
C {lab_pin.sym} 1180 200 0 0 {name=l76 lab=detn}
C {lab_pin.sym} 1220 170 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 1220 200 0 1 {name=l78 lab=VDDA}
T {minimum inverter} 1260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l79 lab=detb}
C {lab_pin.sym} 1180 400 0 0 {name=l80 lab=detn}
C {lab_pin.sym} 1220 430 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l82 lab=VSS}
T {minimum inverter} 1260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l83 lab=det}
C {lab_pin.sym} 1380 200 0 0 {name=l84 lab=detb}
C {lab_pin.sym} 1420 170 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 1420 200 0 1 {name=l86 lab=VDDA}
T {minimum inverter} 1460 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l87 lab=det}
C {lab_pin.sym} 1380 400 0 0 {name=l88 lab=detb}
C {lab_pin.sym} 1420 430 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1420 400 0 1 {name=l90 lab=VSS}
T {minimum inverter} 1460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l91 lab=pbias}
C {lab_pin.sym} 1580 200 0 0 {name=l92 lab=arm}
C {lab_pin.sym} 1620 230 0 1 {name=l93 lab=ninj}
C {lab_pin.sym} 1620 200 0 1 {name=l94 lab=VSS}
T {injector, tens of uA into pbias while armed} 1660 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M16 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l95 lab=ninj}
C {lab_pin.sym} 1580 400 0 0 {name=l96 lab=detb}
C {lab_pin.sym} 1620 430 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1620 400 0 1 {name=l98 lab=VSS}
T {off once the detector trips} 1660 360 0 0 0.2 0.2 {}
C {capa.sym} 1800 -200 0 0 {name=CW1 m=1 value=50f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 -230 0 1 {name=l99 lab=pbias}
C {lab_pin.sym} 1800 -170 0 1 {name=l100 lab=VSS}
T {pbias wire to the bank and buffer} 1840 -240 0 0 0.2 0.2 {}
C {capa.sym} 2000 -200 0 0 {name=CW2 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 -230 0 1 {name=l101 lab=vref}
C {lab_pin.sym} 2000 -170 0 1 {name=l102 lab=VSS}
T {vref wire to the buffer} 2040 -240 0 0 0.2 0.2 {}
