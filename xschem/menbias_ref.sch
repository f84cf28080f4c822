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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M3 L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=pbias}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDDA}
T {pbias unit, 10 uA near weak inversion, L 4 for matching} 60 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=M4 L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l5 lab=ncore}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 220 -430 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDDA}
T {matches XM3} 260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M1 L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=ncore}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=ncore}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=VSS}
T {W/L 10 keeps the core near weak inversion, 160 um2 for matching} 260 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M2a L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=ncore}
C {lab_pin.sym} 420 -170 0 1 {name=l15 lab=ns}
C {lab_pin.sym} 420 -200 0 1 {name=l16 lab=VSS}
T {one of eight units of XM1, K = 8} 460 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M2b L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=ncore}
C {lab_pin.sym} 620 -170 0 1 {name=l19 lab=ns}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=VSS}
T {one of eight units of XM1, K = 8} 660 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M2c L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} 780 -200 0 0 {name=l22 lab=ncore}
C {lab_pin.sym} 820 -170 0 1 {name=l23 lab=ns}
C {lab_pin.sym} 820 -200 0 1 {name=l24 lab=VSS}
T {one of eight units of XM1, K = 8} 860 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M2d L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l25 lab=pbias}
C {lab_pin.sym} 980 -200 0 0 {name=l26 lab=ncore}
C {lab_pin.sym} 1020 -170 0 1 {name=l27 lab=ns}
C {lab_pin.sym} 1020 -200 0 1 {name=l28 lab=VSS}
T {one of eight units of XM1, K = 8} 1060 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M2e L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l29 lab=pbias}
C {lab_pin.sym} 1180 -200 0 0 {name=l30 lab=ncore}
C {lab_pin.sym} 1220 -170 0 1 {name=l31 lab=ns}
C {lab_pin.sym} 1220 -200 0 1 {name=l32 lab=VSS}
T {one of eight units of XM1, K = 8} 1260 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M2f L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l33 lab=pbias}
C {lab_pin.sym} 1380 -200 0 0 {name=l34 lab=ncore}
C {lab_pin.sym} 1420 -170 0 1 {name=l35 lab=ns}
C {lab_pin.sym} 1420 -200 0 1 {name=l36 lab=VSS}
T {one of eight units of XM1, K = 8} 1460 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M2g L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l37 lab=pbias}
C {lab_pin.sym} 1580 -200 0 0 {name=l38 lab=ncore}
C {lab_pin.sym} 1620 -170 0 1 {name=l39 lab=ns}
C {lab_pin.sym} 1620 -200 0 1 {name=l40 lab=VSS}
T {one of eight units of XM1, K = 8} 1660 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=M2h L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M5 L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l48 lab=vref}
C {lab_pin.sym} -20 200 0 0 {name=l49 lab=pbias}
C {lab_pin.sym} 20 170 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 20 200 0 1 {name=l51 lab=VDDA}
T {pbias unit into the line resistor} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=R2a L=65.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l52 lab=vref}
C {lab_pin.sym} 0 430 0 1 {name=l53 lab=tap}
C {lab_pin.sym} -20 400 0 0 {name=l54 lab=VSS}
T {R2a and R2b, 101 kohm, vref = 1.0 V at tt} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=R2b L=25.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l55 lab=tap}
C {lab_pin.sym} 0 630 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l57 lab=VSS}
T {tap at 0.28 of vref, whose rise with temperature
offsets the fall of the monitor's threshold} 60 560 0 0 0.2 0.2 {}
T {core detector and injector} 600 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M6 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l201 lab=sense}
C {lab_pin.sym} 580 400 0 0 {name=l202 lab=ncore}
C {lab_pin.sym} 620 430 0 1 {name=l203 lab=dsrc}
C {lab_pin.sym} 620 400 0 1 {name=l204 lab=VSS}
T {quarter of XM1, reads the core's own NMOS side} 660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l205 lab=dsrc}
C {lab_pin.sym} 580 600 0 0 {name=l206 lab=on}
C {lab_pin.sym} 620 630 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l208 lab=VSS}
T {off in power-down} 660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=M8a L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l209 lab=VDDA}
C {lab_pin.sym} 780 200 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 820 230 0 1 {name=l211 lab=up1}
C {lab_pin.sym} 820 200 0 1 {name=l212 lab=VDDA}
T {three in series, 1 uA at tt, always on;
lvt so that they still hold sense high at 0.75 V} 860 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=M8b L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l213 lab=up1}
C {lab_pin.sym} 780 400 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 820 430 0 1 {name=l215 lab=up2}
C {lab_pin.sym} 820 400 0 1 {name=l216 lab=VDDA}
T {series} 860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=M8c L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l217 lab=up2}
C {lab_pin.sym} 780 600 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 820 630 0 1 {name=l219 lab=sense}
C {lab_pin.sym} 820 600 0 1 {name=l220 lab=VDDA}
T {series} 860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M9a L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l221 lab=VDDA}
C {lab_pin.sym} 980 200 0 0 {name=l222 lab=core_ok}
C {lab_pin.sym} 1020 230 0 1 {name=l223 lab=up3}
C {lab_pin.sym} 1020 200 0 1 {name=l224 lab=VDDA}
T {hysteresis, 0.7 uA more pull-up until the core holds,
so the trip is near 0.6 and the release near 0.35 of the core current} 1060 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=M9b L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l225 lab=up3}
C {lab_pin.sym} 980 400 0 0 {name=l226 lab=core_ok}
C {lab_pin.sym} 1020 430 0 1 {name=l227 lab=sense}
C {lab_pin.sym} 1020 400 0 1 {name=l228 lab=VDDA}
T {series} 1060 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M10 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l229 lab=VDDA}
C {lab_pin.sym} 980 600 0 0 {name=l230 lab=sense}
C {lab_pin.sym} 1020 630 0 1 {name=l231 lab=VDDA}
C {lab_pin.sym} 1020 600 0 1 {name=l232 lab=VDDA}
T {130 fF gate capacitor to vdda: on a fast vdda ramp, or its return from 0 V with charge
left on ncore, sense follows vdda while the pull-ups are still off, and reads no core} 1060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l233 lab=VDDA}
C {lab_pin.sym} 980 800 0 0 {name=l234 lab=on}
C {lab_pin.sym} 1020 830 0 1 {name=l235 lab=sense}
C {lab_pin.sym} 1020 800 0 1 {name=l236 lab=VDDA}
T {resets sense at once when on falls, so a short off pulse
is never read as a core that holds} 1060 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M12 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l237 lab=VDDA}
C {lab_pin.sym} 1180 200 0 0 {name=l238 lab=sense}
C {lab_pin.sym} 1220 230 0 1 {name=l239 lab=core_ok}
C {lab_pin.sym} 1220 200 0 1 {name=l240 lab=VDDA}
T {L 0.35 for leakage with sense high in power-down} 1260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l241 lab=core_ok}
C {lab_pin.sym} 1180 400 0 0 {name=l242 lab=sense}
C {lab_pin.sym} 1220 430 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l244 lab=VSS}
T {minimum inverter} 1260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l245 lab=VDDA}
C {lab_pin.sym} 1380 200 0 0 {name=l246 lab=core_ok}
C {lab_pin.sym} 1420 230 0 1 {name=l247 lab=core_okb}
C {lab_pin.sym} 1420 200 0 1 {name=l248 lab=VDDA}
T {minimum inverter} 1460 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l249 lab=core_okb}
C {lab_pin.sym} 1380 400 0 0 {name=l250 lab=core_ok}
C {lab_pin.sym} 1420 430 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 1420 400 0 1 {name=l252 lab=VSS}
T {minimum inverter} 1460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M16 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l253 lab=pbias}
C {lab_pin.sym} 1580 200 0 0 {name=l254 lab=arm}
C {lab_pin.sym} 1620 230 0 1 {name=l255 lab=ninj}
C {lab_pin.sym} 1620 200 0 1 {name=l256 lab=VSS}
T {injector, tens of uA into pbias while armed} 1660 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M17 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l257 lab=ninj}
C {lab_pin.sym} 1580 400 0 0 {name=l258 lab=core_okb}
C {lab_pin.sym} 1620 430 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 1620 400 0 1 {name=l260 lab=VSS}
T {off while the core holds} 1660 360 0 0 0.2 0.2 {}
T {vdda monitor} 600 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=M20 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l261 lab=msrc}
C {lab_pin.sym} 580 1100 0 0 {name=l262 lab=tap}
C {lab_pin.sym} 620 1130 0 1 {name=l263 lab=mon}
C {lab_pin.sym} 620 1100 0 1 {name=l264 lab=VDDA}
T {carries the sink's 1 uA when vdda is 1.24 V above tap at tt; standard Vth moves
30 mV from ss to ff, and 32 um2 keeps the trip's mismatch near that of the tap} 660 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=M21 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l265 lab=msrc}
C {lab_pin.sym} 780 1100 0 0 {name=l266 lab=tap}
C {lab_pin.sym} 820 1130 0 1 {name=l267 lab=mh}
C {lab_pin.sym} 820 1100 0 1 {name=l268 lab=VDDA}
T {hysteresis, added while vdda is good, 30 mV} 860 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l269 lab=mh}
C {lab_pin.sym} 780 1300 0 0 {name=l270 lab=supply_okb}
C {lab_pin.sym} 820 1330 0 1 {name=l271 lab=mon}
C {lab_pin.sym} 820 1300 0 1 {name=l272 lab=VDDA}
T {minimum switch} 860 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=M23 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l273 lab=VDDA}
C {lab_pin.sym} 580 1300 0 0 {name=l274 lab=core_okb}
C {lab_pin.sym} 620 1330 0 1 {name=l275 lab=msrc}
C {lab_pin.sym} 620 1300 0 1 {name=l276 lab=VDDA}
T {open until the core holds, so the monitor draws nothing in power-down. on the source side,
because a drain node left at vdda while open lifted mon on release and made det pulse} 660 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=M24 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l277 lab=mon}
C {lab_pin.sym} 580 1500 0 0 {name=l278 lab=ncore}
C {lab_pin.sym} 620 1530 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 620 1500 0 1 {name=l280 lab=VSS}
T {tenth of XM1, 1 uA sink} 660 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l281 lab=mon}
C {lab_pin.sym} 780 1500 0 0 {name=l282 lab=core_okb}
C {lab_pin.sym} 820 1530 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 820 1500 0 1 {name=l284 lab=VSS}
T {holds vdda bad until the core holds; vref overshoots
after start-up and must not make det fall again} 860 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l285 lab=VDDA}
C {lab_pin.sym} 1180 1100 0 0 {name=l286 lab=mon}
C {lab_pin.sym} 1220 1130 0 1 {name=l287 lab=supply_okb}
C {lab_pin.sym} 1220 1100 0 1 {name=l288 lab=VDDA}
T {minimum inverter} 1260 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l289 lab=supply_okb}
C {lab_pin.sym} 1180 1300 0 0 {name=l290 lab=mon}
C {lab_pin.sym} 1220 1330 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 1220 1300 0 1 {name=l292 lab=VSS}
T {minimum inverter} 1260 1260 0 0 0.2 0.2 {}
T {det: on, core holds and vdda good} 1600 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1100 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l293 lab=VDDA}
C {lab_pin.sym} 1580 1100 0 0 {name=l294 lab=sense}
C {lab_pin.sym} 1620 1130 0 1 {name=l295 lab=dstack1}
C {lab_pin.sym} 1620 1100 0 1 {name=l296 lab=VDDA}
T {three-input nor} 1660 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1300 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l297 lab=dstack1}
C {lab_pin.sym} 1580 1300 0 0 {name=l298 lab=supply_okb}
C {lab_pin.sym} 1620 1330 0 1 {name=l299 lab=dstack2}
C {lab_pin.sym} 1620 1300 0 1 {name=l300 lab=VDDA}
T {series} 1660 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l301 lab=dstack2}
C {lab_pin.sym} 1580 1500 0 0 {name=l302 lab=off}
C {lab_pin.sym} 1620 1530 0 1 {name=l303 lab=det}
C {lab_pin.sym} 1620 1500 0 1 {name=l304 lab=VDDA}
T {series} 1660 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l305 lab=det}
C {lab_pin.sym} 1780 1100 0 0 {name=l306 lab=sense}
C {lab_pin.sym} 1820 1130 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 1820 1100 0 1 {name=l308 lab=VSS}
T {minimum} 1860 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 1 {name=l309 lab=det}
C {lab_pin.sym} 1780 1300 0 0 {name=l310 lab=supply_okb}
C {lab_pin.sym} 1820 1330 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 1820 1300 0 1 {name=l312 lab=VSS}
T {minimum} 1860 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l313 lab=det}
C {lab_pin.sym} 1780 1500 0 0 {name=l314 lab=off}
C {lab_pin.sym} 1820 1530 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 1820 1500 0 1 {name=l316 lab=VSS}
T {drops det at once when on falls} 1860 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1100 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 1 {name=l317 lab=VDDA}
C {lab_pin.sym} 1980 1100 0 0 {name=l318 lab=on}
C {lab_pin.sym} 2020 1130 0 1 {name=l319 lab=off}
C {lab_pin.sym} 2020 1100 0 1 {name=l320 lab=VDDA}
T {minimum inverter} 2060 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=l321 lab=off}
C {lab_pin.sym} 1980 1300 0 0 {name=l322 lab=on}
C {lab_pin.sym} 2020 1330 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 2020 1300 0 1 {name=l324 lab=VSS}
T {minimum inverter} 2060 1260 0 0 0.2 0.2 {}
C {capa.sym} 1800 -200 0 0 {name=CW1 m=1 value=50f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 -230 0 1 {name=l99 lab=pbias}
C {lab_pin.sym} 1800 -170 0 1 {name=l100 lab=VSS}
T {pbias wire to the bank and buffer} 1840 -240 0 0 0.2 0.2 {}
C {capa.sym} 2000 -200 0 0 {name=CW2 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 -230 0 1 {name=l101 lab=vref}
C {lab_pin.sym} 2000 -170 0 1 {name=l102 lab=VSS}
T {vref wire to the buffer} 2040 -240 0 0 0.2 0.2 {}
C {capa.sym} 2200 -200 0 0 {name=CW3 m=1 value=30f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2200 -230 0 1 {name=l325 lab=ncore}
C {lab_pin.sym} 2200 -170 0 1 {name=l326 lab=VSS}
T {ncore wire to the detector and monitor} 2240 -240 0 0 0.2 0.2 {}
C {capa.sym} 2400 -200 0 0 {name=CW4 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2400 -230 0 1 {name=l327 lab=tap}
C {lab_pin.sym} 2400 -170 0 1 {name=l328 lab=VSS}
T {tap wire to the monitor} 2440 -240 0 0 0.2 0.2 {}
T {falling vdda detector} 600 1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1800 0 0 {name=M40 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l400 lab=VDDA}
C {lab_pin.sym} 580 1800 0 0 {name=l401 lab=fall}
C {lab_pin.sym} 620 1830 0 1 {name=l402 lab=fall}
C {lab_pin.sym} 620 1800 0 1 {name=l403 lab=VDDA}
T {diode at 1 uA, so fall sits one Vsg below vdda;
4 um2 keeps the trip's mismatch near 6 mV sigma} 660 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=M41 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l404 lab=fall}
C {lab_pin.sym} 580 2000 0 0 {name=l405 lab=ncore}
C {lab_pin.sym} 620 2030 0 1 {name=l406 lab=VSS}
C {lab_pin.sym} 620 2000 0 1 {name=l407 lab=VSS}
T {tenth of XM1, 1 uA; with XM42 it lets fall slew down
at about 1 V/us, so a faster drop of vdda is seen} 660 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2200 0 0 {name=M42 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l408 lab=VSS}
C {lab_pin.sym} 580 2200 0 0 {name=l409 lab=fall}
C {lab_pin.sym} 620 2230 0 1 {name=l410 lab=VSS}
C {lab_pin.sym} 620 2200 0 1 {name=l411 lab=VSS}
T {0.9 pF gate capacitor to vss, holds fall while vdda drops;
lvt so that it stays inverted with fall near 0.8 V at ss 1.62 V} 660 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=M43 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l412 lab=fall}
C {lab_pin.sym} 580 2400 0 0 {name=l413 lab=arm}
C {lab_pin.sym} 620 2430 0 1 {name=l414 lab=VSS}
C {lab_pin.sym} 620 2400 0 1 {name=l415 lab=VSS}
T {a few uA while armed, holds fall low and the detector quiet
until start-up is released} 660 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1800 0 0 {name=M44 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l416 lab=VDDA}
C {lab_pin.sym} 980 1800 0 0 {name=l417 lab=fall}
C {lab_pin.sym} 1020 1830 0 1 {name=l418 lab=edge_ok}
C {lab_pin.sym} 1020 1800 0 1 {name=l419 lab=VDDA}
T {four times XM40 against twice its current: edge_ok falls once vdda
is 70 to 100 mV below where fall expects it, 6 mV sigma of mismatch} 1060 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2000 0 0 {name=M45 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 1 {name=l420 lab=edge_ok}
C {lab_pin.sym} 980 2000 0 0 {name=l421 lab=ncore}
C {lab_pin.sym} 1020 2030 0 1 {name=l422 lab=VSS}
C {lab_pin.sym} 1020 2000 0 1 {name=l423 lab=VSS}
T {fifth of XM1, 2 uA} 1060 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2200 0 0 {name=M46 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 1 {name=l424 lab=VDDA}
C {lab_pin.sym} 980 2200 0 0 {name=l425 lab=on}
C {lab_pin.sym} 1020 2230 0 1 {name=l426 lab=edge_ok}
C {lab_pin.sym} 1020 2200 0 1 {name=l427 lab=VDDA}
T {holds edge_ok high in power-down, where both sinks are off} 1060 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1800 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l428 lab=VDDA}
C {lab_pin.sym} 1380 1800 0 0 {name=l429 lab=edge_ok}
C {lab_pin.sym} 1420 1830 0 1 {name=l430 lab=edge}
C {lab_pin.sym} 1420 1800 0 1 {name=l431 lab=VDDA}
T {minimum inverter} 1460 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2000 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 1 {name=l432 lab=edge}
C {lab_pin.sym} 1380 2000 0 0 {name=l433 lab=edge_ok}
C {lab_pin.sym} 1420 2030 0 1 {name=l434 lab=VSS}
C {lab_pin.sym} 1420 2000 0 1 {name=l435 lab=VSS}
T {minimum inverter} 1460 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2200 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2170 0 1 {name=l436 lab=mon}
C {lab_pin.sym} 1380 2200 0 0 {name=l437 lab=edge}
C {lab_pin.sym} 1420 2230 0 1 {name=l438 lab=VSS}
C {lab_pin.sym} 1420 2200 0 1 {name=l439 lab=VSS}
T {pulls mon low, so the monitor's own hysteresis
holds det low until vdda is back above its release} 1460 2160 0 0 0.2 0.2 {}
