v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=pbias}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=nbias}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vcas}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=iout0}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=iout1}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=iout2}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=iout3}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=iout4}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=iout5}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=iout6}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=iout7}
T {input and cascode bias} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=m1d}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDDA}
T {pbias unit copy, 10 uA} 60 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=M2 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l5 lab=m2d}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 220 -430 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDDA}
T {half of the pbias unit at L 4, 5 uA cascode bias} 260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=vcas}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=vcas}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=VSS}
T {W/L 0.25 puts vcas near 1.0 V, mirror Vds 0.25 V} 260 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M4 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=vcas}
C {lab_pin.sym} 20 -170 0 1 {name=l15 lab=nin}
C {lab_pin.sym} 20 -200 0 1 {name=l16 lab=VSS}
T {input cascode, as the output cascodes} 60 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M5 L=2.8 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=nin}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=VSS}
T {39 um2 for 0.6% sigma, Vdsat 0.13 V at 14 uA} 60 -40 0 0 0.2 0.2 {}
T {outputs, each device its own instance} 400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M10 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l21 lab=iout0}
C {lab_pin.sym} 380 -200 0 0 {name=l22 lab=vcas}
C {lab_pin.sym} 420 -170 0 1 {name=l23 lab=n0}
C {lab_pin.sym} 420 -200 0 1 {name=l24 lab=VSS}
T {cascode, Vdsat 0.12 V at 14 uA} 460 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M11 L=2.8 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l25 lab=n0}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 420 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l28 lab=VSS}
T {matches M5} 460 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M12 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l29 lab=iout1}
C {lab_pin.sym} 580 -200 0 0 {name=l30 lab=vcas}
C {lab_pin.sym} 620 -170 0 1 {name=l31 lab=n1}
C {lab_pin.sym} 620 -200 0 1 {name=l32 lab=VSS}
T {cascode, Vdsat 0.12 V at 14 uA} 660 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M13 L=2.8 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l33 lab=n1}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 620 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=VSS}
T {matches M5} 660 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M14 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l37 lab=iout2}
C {lab_pin.sym} 780 -200 0 0 {name=l38 lab=vcas}
C {lab_pin.sym} 820 -170 0 1 {name=l39 lab=n2}
C {lab_pin.sym} 820 -200 0 1 {name=l40 lab=VSS}
T {cascode, Vdsat 0.12 V at 14 uA} 860 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M15 L=2.8 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l41 lab=n2}
C {lab_pin.sym} 780 0 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 820 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l44 lab=VSS}
T {matches M5} 860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M16 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l45 lab=iout3}
C {lab_pin.sym} 980 -200 0 0 {name=l46 lab=vcas}
C {lab_pin.sym} 1020 -170 0 1 {name=l47 lab=n3}
C {lab_pin.sym} 1020 -200 0 1 {name=l48 lab=VSS}
T {cascode, Vdsat 0.12 V at 14 uA} 1060 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M17 L=2.8 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l49 lab=n3}
C {lab_pin.sym} 980 0 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 1020 30 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l52 lab=VSS}
T {matches M5} 1060 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M18 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l53 lab=iout4}
C {lab_pin.sym} 1180 -200 0 0 {name=l54 lab=vcas}
C {lab_pin.sym} 1220 -170 0 1 {name=l55 lab=n4}
C {lab_pin.sym} 1220 -200 0 1 {name=l56 lab=VSS}
T {cascode, Vdsat 0.12 V at 14 uA} 1260 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M19 L=2.8 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l57 lab=n4}
C {lab_pin.sym} 1180 0 0 0 {name=l58 lab=nbias}
C {lab_pin.sym} 1220 30 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l60 lab=VSS}
T {matches M5} 1260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M20 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l61 lab=iout5}
C {lab_pin.sym} 1380 -200 0 0 {name=l62 lab=vcas}
C {lab_pin.sym} 1420 -170 0 1 {name=l63 lab=n5}
C {lab_pin.sym} 1420 -200 0 1 {name=l64 lab=VSS}
T {cascode, Vdsat 0.12 V at 14 uA} 1460 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M21 L=2.8 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l65 lab=n5}
C {lab_pin.sym} 1380 0 0 0 {name=l66 lab=nbias}
C {lab_pin.sym} 1420 30 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l68 lab=VSS}
T {matches M5} 1460 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M22 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l69 lab=iout6}
C {lab_pin.sym} 1580 -200 0 0 {name=l70 lab=vcas}
C {lab_pin.sym} 1620 -170 0 1 {name=l71 lab=n6}
C {lab_pin.sym} 1620 -200 0 1 {name=l72 lab=VSS}
T {cascode, Vdsat 0.12 V at 14 uA} 1660 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M23 L=2.8 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l73 lab=n6}
C {lab_pin.sym} 1580 0 0 0 {name=l74 lab=nbias}
C {lab_pin.sym} 1620 30 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l76 lab=VSS}
T {matches M5} 1660 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=M24 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l77 lab=iout7}
C {lab_pin.sym} 1780 -200 0 0 {name=l78 lab=vcas}
C {lab_pin.sym} 1820 -170 0 1 {name=l79 lab=n7}
C {lab_pin.sym} 1820 -200 0 1 {name=l80 lab=VSS}
T {cascode, Vdsat 0.12 V at 14 uA} 1860 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M25 L=2.8 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l81 lab=n7}
C {lab_pin.sym} 1780 0 0 0 {name=l82 lab=nbias}
C {lab_pin.sym} 1820 30 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l84 lab=VSS}
T {matches M5} 1860 -40 0 0 0.2 0.2 {}
C {capa.sym} 2200 -200 0 0 {name=CW1 m=1 value=40f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2200 -230 0 1 {name=l85 lab=nbias}
C {lab_pin.sym} 2200 -170 0 1 {name=l86 lab=VSS}
T {gate line across eight outputs} 2240 -240 0 0 0.2 0.2 {}
C {capa.sym} 2400 -200 0 0 {name=CW2 m=1 value=40f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2400 -230 0 1 {name=l87 lab=vcas}
C {lab_pin.sym} 2400 -170 0 1 {name=l88 lab=VSS}
T {gate line across eight outputs} 2440 -240 0 0 0.2 0.2 {}
T {copy cascodes from the reference's pcas} 2600 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -600 0 0 {name=M6 L=2 W=80 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -570 0 1 {name=l89 lab=nbias}
C {lab_pin.sym} 2580 -600 0 0 {name=l90 lab=pcas}
C {lab_pin.sym} 2620 -630 0 1 {name=l91 lab=m1d}
C {lab_pin.sym} 2620 -600 0 1 {name=l92 lab=VDDA}
T {as XMcas3 of the reference, so that XM1 sees the drain voltage of the core's XM3} 2660 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -400 0 0 {name=M7 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -370 0 1 {name=l93 lab=vcas}
C {lab_pin.sym} 2580 -400 0 0 {name=l94 lab=pcas}
C {lab_pin.sym} 2620 -430 0 1 {name=l95 lab=m2d}
C {lab_pin.sym} 2620 -400 0 1 {name=l96 lab=VDDA}
T {half of XM6; at the hot 1.62 V corners it runs out of headroom under vcas,
which then sits a few mV low and moves the cascodes only} 2660 -440 0 0 0.2 0.2 {}
C {iopin.sym} -400 -10 0 0 {name=p14 lab=pcas}
