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
C {iopin.sym} -400 -160 0 0 {name=p9 lab=pcas}
T {beta multiplier core with cascoded mirrors} 0 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -800 0 0 {name=M3 L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -770 0 1 {name=l1 lab=p3}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -830 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=VDDA}
T {pbias unit, 10 uA near weak inversion, L 4 for matching} 60 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=Mcas3 L=3 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} -20 -600 0 0 {name=l6 lab=pcas}
C {lab_pin.sym} 20 -630 0 1 {name=l7 lab=p3}
C {lab_pin.sym} 20 -600 0 1 {name=l8 lab=VDDA}
T {W/L 40 keeps Vdsat near 0.1 V; L 3 so that its DIBL barely moves p3 and p4 apart} 60 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -800 0 0 {name=M4 L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -770 0 1 {name=l9 lab=p4}
C {lab_pin.sym} 380 -800 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 420 -830 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 420 -800 0 1 {name=l12 lab=VDDA}
T {matches XM3} 460 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=Mcas4 L=3 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -570 0 1 {name=l13 lab=ncore}
C {lab_pin.sym} 380 -600 0 0 {name=l14 lab=pcas}
C {lab_pin.sym} 420 -630 0 1 {name=l15 lab=p4}
C {lab_pin.sym} 420 -600 0 1 {name=l16 lab=VDDA}
T {matches XMcas3} 460 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=Mcas1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l17 lab=ncore}
C {lab_pin.sym} 380 -400 0 0 {name=l18 lab=ncas}
C {lab_pin.sym} 420 -370 0 1 {name=l19 lab=nd1}
C {lab_pin.sym} 420 -400 0 1 {name=l20 lab=VSS}
T {matches XMcas2, so that XM1 and the XM2 units see the same drain voltage} 460 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M1 L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l21 lab=nd1}
C {lab_pin.sym} 380 -200 0 0 {name=l22 lab=ncore}
C {lab_pin.sym} 420 -170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -200 0 1 {name=l24 lab=VSS}
T {W/L 10 keeps the core near weak inversion, 160 um2 for matching} 460 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=Mcas2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l25 lab=pbias}
C {lab_pin.sym} -20 -400 0 0 {name=l26 lab=ncas}
C {lab_pin.sym} 20 -370 0 1 {name=l27 lab=nd2}
C {lab_pin.sym} 20 -400 0 1 {name=l28 lab=VSS}
T {one narrow cascode for all eight units, so that their drains and 0.3 pF leave pbias} 60 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M2a L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l29 lab=nd2}
C {lab_pin.sym} 780 -200 0 0 {name=l30 lab=ncore}
C {lab_pin.sym} 820 -170 0 1 {name=l31 lab=ns}
C {lab_pin.sym} 820 -200 0 1 {name=l32 lab=VSS}
T {one of eight units of XM1, K = 8} 860 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M2b L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l33 lab=nd2}
C {lab_pin.sym} 980 -200 0 0 {name=l34 lab=ncore}
C {lab_pin.sym} 1020 -170 0 1 {name=l35 lab=ns}
C {lab_pin.sym} 1020 -200 0 1 {name=l36 lab=VSS}
T {one of eight units of XM1, K = 8} 1060 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M2c L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l37 lab=nd2}
C {lab_pin.sym} 1180 -200 0 0 {name=l38 lab=ncore}
C {lab_pin.sym} 1220 -170 0 1 {name=l39 lab=ns}
C {lab_pin.sym} 1220 -200 0 1 {name=l40 lab=VSS}
T {one of eight units of XM1, K = 8} 1260 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M2d L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l41 lab=nd2}
C {lab_pin.sym} 1380 -200 0 0 {name=l42 lab=ncore}
C {lab_pin.sym} 1420 -170 0 1 {name=l43 lab=ns}
C {lab_pin.sym} 1420 -200 0 1 {name=l44 lab=VSS}
T {one of eight units of XM1, K = 8} 1460 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M2e L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l45 lab=nd2}
C {lab_pin.sym} 1580 -200 0 0 {name=l46 lab=ncore}
C {lab_pin.sym} 1620 -170 0 1 {name=l47 lab=ns}
C {lab_pin.sym} 1620 -200 0 1 {name=l48 lab=VSS}
T {one of eight units of XM1, K = 8} 1660 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=M2f L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l49 lab=nd2}
C {lab_pin.sym} 1780 -200 0 0 {name=l50 lab=ncore}
C {lab_pin.sym} 1820 -170 0 1 {name=l51 lab=ns}
C {lab_pin.sym} 1820 -200 0 1 {name=l52 lab=VSS}
T {one of eight units of XM1, K = 8} 1860 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=M2g L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l53 lab=nd2}
C {lab_pin.sym} 1980 -200 0 0 {name=l54 lab=ncore}
C {lab_pin.sym} 2020 -170 0 1 {name=l55 lab=ns}
C {lab_pin.sym} 2020 -200 0 1 {name=l56 lab=VSS}
T {one of eight units of XM1, K = 8} 2060 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=M2h L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 1 {name=l57 lab=nd2}
C {lab_pin.sym} 2180 -200 0 0 {name=l58 lab=ncore}
C {lab_pin.sym} 2220 -170 0 1 {name=l59 lab=ns}
C {lab_pin.sym} 2220 -200 0 1 {name=l60 lab=VSS}
T {one of eight units of XM1, K = 8} 2260 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=R1 L=6.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l61 lab=ns}
C {lab_pin.sym} 800 30 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l63 lab=VSS}
T {8.1 kohm sets 10 uA at tt} 860 -40 0 0 0.2 0.2 {}
T {cascode biases} 0 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=Mpc L=4 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l64 lab=pcas}
C {lab_pin.sym} -20 200 0 0 {name=l65 lab=pcas}
C {lab_pin.sym} 20 170 0 1 {name=l66 lab=VDDA}
C {lab_pin.sym} 20 200 0 1 {name=l67 lab=VDDA}
T {four times the density of XM3, so that XM3 and XM4 sit 0.13 to 0.16 V over their Vdsat} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mpcn L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l68 lab=pcas}
C {lab_pin.sym} -20 400 0 0 {name=l69 lab=ncore}
C {lab_pin.sym} 20 430 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l71 lab=VSS}
T {quarter of XM1, 2.5 uA, so that pcas and its 5 pF of cascode gates settle within 0.3 us} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=Mnp L=4 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l72 lab=ncas}
C {lab_pin.sym} 380 200 0 0 {name=l73 lab=pbias}
C {lab_pin.sym} 420 170 0 1 {name=l74 lab=VDDA}
C {lab_pin.sym} 420 200 0 1 {name=l75 lab=VDDA}
T {eighth of XM3, 1.25 uA} 460 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=Mnc L=8.6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l76 lab=ncas}
C {lab_pin.sym} 380 400 0 0 {name=l77 lab=ncas}
C {lab_pin.sym} 420 430 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l79 lab=VSS}
T {W/L 0.05 puts the cascode drains near 0.3 V} 460 360 0 0 0.2 0.2 {}
T {line branch} 1200 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Mln1 L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l80 lab=nl}
C {lab_pin.sym} 1180 600 0 0 {name=l81 lab=ncore}
C {lab_pin.sym} 1220 630 0 1 {name=l82 lab=nls}
C {lab_pin.sym} 1220 600 0 1 {name=l83 lab=VSS}
T {one of four XM2 units on twice XR1: a replica of the XM2 side, 5 uA;
the degeneration divides their mismatch by 3, and vref follows the XM3 branch} 1260 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=Mln2 L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l84 lab=nl}
C {lab_pin.sym} 1380 600 0 0 {name=l85 lab=ncore}
C {lab_pin.sym} 1420 630 0 1 {name=l86 lab=nls}
C {lab_pin.sym} 1420 600 0 1 {name=l87 lab=VSS}
T {one of four} 1460 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=Mln3 L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l88 lab=nl}
C {lab_pin.sym} 1580 600 0 0 {name=l89 lab=ncore}
C {lab_pin.sym} 1620 630 0 1 {name=l90 lab=nls}
C {lab_pin.sym} 1620 600 0 1 {name=l91 lab=VSS}
T {one of four} 1660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=Mln4 L=4 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l92 lab=nl}
C {lab_pin.sym} 1780 600 0 0 {name=l93 lab=ncore}
C {lab_pin.sym} 1820 630 0 1 {name=l94 lab=nls}
C {lab_pin.sym} 1820 600 0 1 {name=l95 lab=VSS}
T {one of four} 1860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 800 0 0 {name=Rla L=6.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 770 0 1 {name=l96 lab=nls}
C {lab_pin.sym} 1200 830 0 1 {name=l97 lab=rl}
C {lab_pin.sym} 1180 800 0 0 {name=l98 lab=VSS}
T {Rla and Rlb match XR1} 1260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 800 0 0 {name=Rlb L=6.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 770 0 1 {name=l99 lab=rl}
C {lab_pin.sym} 1400 830 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 1380 800 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mlnc L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l102 lab=pline}
C {lab_pin.sym} 1180 200 0 0 {name=l103 lab=ncas}
C {lab_pin.sym} 1220 230 0 1 {name=l104 lab=nl}
C {lab_pin.sym} 1220 200 0 1 {name=l105 lab=VSS}
T {density of XMcas1, L 2 against the swing of pline} 1260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=Mlp L=2 W=100 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l106 lab=plp}
C {lab_pin.sym} 1580 200 0 0 {name=l107 lab=pline}
C {lab_pin.sym} 1620 170 0 1 {name=l108 lab=VDDA}
C {lab_pin.sym} 1620 200 0 1 {name=l109 lab=VDDA}
T {half of XMlo} 1660 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=Mlpc L=3 W=90 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l110 lab=pline}
C {lab_pin.sym} 1580 400 0 0 {name=l111 lab=plcas}
C {lab_pin.sym} 1620 370 0 1 {name=l112 lab=plp}
C {lab_pin.sym} 1620 400 0 1 {name=l113 lab=VDDA}
T {half of XMloc, so that XMlp sees the drain voltage of XMlo} 1660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 200 0 0 {name=Mlo L=2 W=200 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l114 lab=pl1}
C {lab_pin.sym} 1980 200 0 0 {name=l115 lab=pline}
C {lab_pin.sym} 2020 170 0 1 {name=l116 lab=VDDA}
C {lab_pin.sym} 2020 200 0 1 {name=l117 lab=VDDA}
T {W/L 100 near weak inversion, Vdsat 0.1 V at 85 C; 400 um2 for matching} 2060 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 400 0 0 {name=Mloc L=3 W=180 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 430 0 1 {name=l118 lab=vref}
C {lab_pin.sym} 1980 400 0 0 {name=l119 lab=plcas}
C {lab_pin.sym} 2020 370 0 1 {name=l120 lab=pl1}
C {lab_pin.sym} 2020 400 0 1 {name=l121 lab=VDDA}
T {W/L 60, Vdsat 0.11 to 0.13 V at 85 C; L 3 for its DIBL} 2060 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 200 0 0 {name=Rt L=62 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 170 0 1 {name=l122 lab=VDDA}
C {lab_pin.sym} 2400 230 0 1 {name=l123 lab=yl}
C {lab_pin.sym} 2380 200 0 0 {name=l124 lab=VSS}
T {2.5 uA in Rt is a PTAT 0.15 V at tt; with the replica below it sets XMlo
0.08 to 0.11 V over its Vdsat at every corner} 2460 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 400 0 0 {name=Mlr L=3 W=45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 430 0 1 {name=l125 lab=plcas}
C {lab_pin.sym} 2380 400 0 0 {name=l126 lab=plcas}
C {lab_pin.sym} 2420 370 0 1 {name=l127 lab=yl}
C {lab_pin.sym} 2420 400 0 1 {name=l128 lab=VDDA}
T {replica of XMloc at its density, source near pl1} 2460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=Mlrn L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l129 lab=plcas}
C {lab_pin.sym} 2380 600 0 0 {name=l130 lab=ncore}
C {lab_pin.sym} 2420 630 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 2420 600 0 1 {name=l132 lab=VSS}
T {quarter of XM1, 2.5 uA} 2460 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 700 0 0 {name=R2a L=57.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 670 0 1 {name=l133 lab=vref}
C {lab_pin.sym} 2000 730 0 1 {name=l134 lab=tap}
C {lab_pin.sym} 1980 700 0 0 {name=l135 lab=VSS}
T {R2a and R2b, vref = 1.0 V at tt} 2060 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 900 0 0 {name=R2b L=36.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 870 0 1 {name=l136 lab=tap}
C {lab_pin.sym} 2000 930 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 1980 900 0 0 {name=l138 lab=VSS}
T {tap at 0.385 of vref, whose rise with temperature offsets the fall of the monitor threshold} 2060 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=Mrp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 430 0 1 {name=l139 lab=plcas}
C {lab_pin.sym} 2780 400 0 0 {name=l140 lab=on}
C {lab_pin.sym} 2820 370 0 1 {name=l141 lab=VDDA}
C {lab_pin.sym} 2820 400 0 1 {name=l142 lab=VDDA}
T {holds plcas at vdda in power-down, so that XMloc blocks the leakage of the
wide lvt XMlo (60 nA at ff_hot); XM20 pulls plcas down at start-up} 2860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 800 0 0 {name=Cvref model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 1 {name=l143 lab=vref}
C {lab_pin.sym} 1600 830 0 1 {name=l144 lab=VSS}
T {1 pF: a fast vdda step couples some 0.1 pF of XMloc into vref} 1660 760 0 0 0.2 0.2 {}
T {core detector and injector} 0 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M6 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l145 lab=sense}
C {lab_pin.sym} -20 1100 0 0 {name=l146 lab=ncore}
C {lab_pin.sym} 20 1130 0 1 {name=l147 lab=dsrc}
C {lab_pin.sym} 20 1100 0 1 {name=l148 lab=VSS}
T {quarter of XM1, reads the core's own NMOS side} 60 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l149 lab=dsrc}
C {lab_pin.sym} -20 1300 0 0 {name=l150 lab=on}
C {lab_pin.sym} 20 1330 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l152 lab=VSS}
T {off in power-down} 60 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1100 0 0 {name=M8a L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1130 0 1 {name=l153 lab=up1}
C {lab_pin.sym} 380 1100 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 420 1070 0 1 {name=l155 lab=VDDA}
C {lab_pin.sym} 420 1100 0 1 {name=l156 lab=VDDA}
T {three in series, 1 uA at tt, always on;
lvt so that they still hold sense high at 0.75 V} 460 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1300 0 0 {name=M8b L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1330 0 1 {name=l157 lab=up2}
C {lab_pin.sym} 380 1300 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 420 1270 0 1 {name=l159 lab=up1}
C {lab_pin.sym} 420 1300 0 1 {name=l160 lab=VDDA}
T {series} 460 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=M8c L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l161 lab=sense}
C {lab_pin.sym} 380 1500 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 420 1470 0 1 {name=l163 lab=up2}
C {lab_pin.sym} 420 1500 0 1 {name=l164 lab=VDDA}
T {series} 460 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=M9a L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1130 0 1 {name=l165 lab=up3}
C {lab_pin.sym} 780 1100 0 0 {name=l166 lab=core_ok}
C {lab_pin.sym} 820 1070 0 1 {name=l167 lab=VDDA}
C {lab_pin.sym} 820 1100 0 1 {name=l168 lab=VDDA}
T {hysteresis, 0.7 uA more pull-up until the core holds,
so the trip is near 0.6 and the release near 0.35 of the core current} 860 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=M9b L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1330 0 1 {name=l169 lab=sense}
C {lab_pin.sym} 780 1300 0 0 {name=l170 lab=core_ok}
C {lab_pin.sym} 820 1270 0 1 {name=l171 lab=up3}
C {lab_pin.sym} 820 1300 0 1 {name=l172 lab=VDDA}
T {series} 860 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=M10 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l173 lab=VDDA}
C {lab_pin.sym} 780 1500 0 0 {name=l174 lab=sense}
C {lab_pin.sym} 820 1470 0 1 {name=l175 lab=VDDA}
C {lab_pin.sym} 820 1500 0 1 {name=l176 lab=VDDA}
T {130 fF gate capacitor to vdda: on a fast vdda ramp, or its return from 0 V with charge
left on ncore, sense follows vdda while the pull-ups are still off, and reads no core} 860 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1700 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1730 0 1 {name=l177 lab=sense}
C {lab_pin.sym} 780 1700 0 0 {name=l178 lab=on}
C {lab_pin.sym} 820 1670 0 1 {name=l179 lab=VDDA}
C {lab_pin.sym} 820 1700 0 1 {name=l180 lab=VDDA}
T {resets sense at once when on falls, so a short off pulse
is never read as a core that holds} 860 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=M12 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1130 0 1 {name=l181 lab=core_ok}
C {lab_pin.sym} 1180 1100 0 0 {name=l182 lab=sense}
C {lab_pin.sym} 1220 1070 0 1 {name=l183 lab=VDDA}
C {lab_pin.sym} 1220 1100 0 1 {name=l184 lab=VDDA}
T {L 0.35 for leakage with sense high in power-down} 1260 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l185 lab=core_ok}
C {lab_pin.sym} 1180 1300 0 0 {name=l186 lab=sense}
C {lab_pin.sym} 1220 1330 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1220 1300 0 1 {name=l188 lab=VSS}
T {minimum inverter} 1260 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1130 0 1 {name=l189 lab=core_okb}
C {lab_pin.sym} 1380 1100 0 0 {name=l190 lab=core_ok}
C {lab_pin.sym} 1420 1070 0 1 {name=l191 lab=VDDA}
C {lab_pin.sym} 1420 1100 0 1 {name=l192 lab=VDDA}
T {minimum inverter} 1460 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l193 lab=core_okb}
C {lab_pin.sym} 1380 1300 0 0 {name=l194 lab=core_ok}
C {lab_pin.sym} 1420 1330 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1420 1300 0 1 {name=l196 lab=VSS}
T {minimum inverter} 1460 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=M16 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l197 lab=pbias}
C {lab_pin.sym} 1780 1100 0 0 {name=l198 lab=arm}
C {lab_pin.sym} 1820 1130 0 1 {name=l199 lab=ninj}
C {lab_pin.sym} 1820 1100 0 1 {name=l200 lab=VSS}
T {injector, tens of uA into pbias while armed} 1860 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=M17 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 1 {name=l201 lab=ninj}
C {lab_pin.sym} 1780 1300 0 0 {name=l202 lab=core_okb}
C {lab_pin.sym} 1820 1330 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1820 1300 0 1 {name=l204 lab=VSS}
T {off while the core holds} 1860 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1100 0 0 {name=M18 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 1 {name=l205 lab=pcas}
C {lab_pin.sym} 2180 1100 0 0 {name=l206 lab=arm}
C {lab_pin.sym} 2220 1130 0 1 {name=l207 lab=ninj2}
C {lab_pin.sym} 2220 1100 0 1 {name=l208 lab=VSS}
T {pulls pcas down with pbias: with both cascodes off the core has a
second zero-current state that pbias alone does not leave} 2260 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1300 0 0 {name=M19 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1270 0 1 {name=l209 lab=ninj2}
C {lab_pin.sym} 2180 1300 0 0 {name=l210 lab=core_okb}
C {lab_pin.sym} 2220 1330 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 2220 1300 0 1 {name=l212 lab=VSS}
T {off while the core holds; a stack of its own, since a shared
node would tie pcas to pbias while armed} 2260 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1100 0 0 {name=M20 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1070 0 1 {name=l213 lab=plcas}
C {lab_pin.sym} 2580 1100 0 0 {name=l214 lab=arm}
C {lab_pin.sym} 2620 1130 0 1 {name=l215 lab=ninj3}
C {lab_pin.sym} 2620 1100 0 1 {name=l216 lab=VSS}
T {pulls plcas down too: after a vdda ramp with en high it sits near vdda,
and its 2.5 uA would take a microsecond to bring the line cascodes on} 2660 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1300 0 0 {name=M21 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1270 0 1 {name=l217 lab=ninj3}
C {lab_pin.sym} 2580 1300 0 0 {name=l218 lab=core_okb}
C {lab_pin.sym} 2620 1330 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 2620 1300 0 1 {name=l220 lab=VSS}
T {off while the core holds} 2660 1260 0 0 0.2 0.2 {}
T {vdda monitor} 0 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M50 L=4 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l221 lab=r}
C {lab_pin.sym} -20 2000 0 0 {name=l222 lab=r}
C {lab_pin.sym} 20 1970 0 1 {name=l223 lab=VDDA}
C {lab_pin.sym} 20 2000 0 1 {name=l224 lab=VDDA}
T {r = vdda less one Vsg at 4 uA; near weak inversion, so its fall with temperature
matches the rise of tap and the resistor corner moves it little} 60 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M51 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l225 lab=r}
C {lab_pin.sym} -20 2200 0 0 {name=l226 lab=ncore}
C {lab_pin.sym} 20 2230 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l228 lab=VSS}
T {0.4 of XM1, 4 uA} 60 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l229 lab=r}
C {lab_pin.sym} 380 2200 0 0 {name=l230 lab=supply_okb}
C {lab_pin.sym} 420 2230 0 1 {name=l231 lab=rh}
C {lab_pin.sym} 420 2200 0 1 {name=l232 lab=VSS}
T {hysteresis: 0.75 uA more into XM50 while vdda is bad, 10 to 17 mV} 460 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=M53 L=4 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l233 lab=rh}
C {lab_pin.sym} 380 2400 0 0 {name=l234 lab=ncore}
C {lab_pin.sym} 420 2430 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 420 2400 0 1 {name=l236 lab=VSS}
T {0.075 of XM1} 460 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2000 0 0 {name=M54 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2030 0 1 {name=l237 lab=cs}
C {lab_pin.sym} 780 2000 0 0 {name=l238 lab=pbias}
C {lab_pin.sym} 820 1970 0 1 {name=l239 lab=VDDA}
C {lab_pin.sym} 820 2000 0 1 {name=l240 lab=VDDA}
T {tail, 0.4 of XM3, 4 uA} 860 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2200 0 0 {name=M55 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2230 0 1 {name=l241 lab=oa}
C {lab_pin.sym} 780 2200 0 0 {name=l242 lab=tap}
C {lab_pin.sym} 820 2170 0 1 {name=l243 lab=cs}
C {lab_pin.sym} 820 2200 0 1 {name=l244 lab=VDDA}
T {pair compares r with tap; lvt for headroom at 1.45 V, small so
that its gate capacitance barely kicks tap} 860 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2200 0 0 {name=M56 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2230 0 1 {name=l245 lab=mon}
C {lab_pin.sym} 1180 2200 0 0 {name=l246 lab=r}
C {lab_pin.sym} 1220 2170 0 1 {name=l247 lab=cs}
C {lab_pin.sym} 1220 2200 0 1 {name=l248 lab=VDDA}
T {matches XM55} 1260 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2400 0 0 {name=M57 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l249 lab=oa}
C {lab_pin.sym} 780 2400 0 0 {name=l250 lab=oa}
C {lab_pin.sym} 820 2430 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 820 2400 0 1 {name=l252 lab=VSS}
T {lvt mirror, well below the pair drains at every corner} 860 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2400 0 0 {name=M58 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l253 lab=mon}
C {lab_pin.sym} 1180 2400 0 0 {name=l254 lab=oa}
C {lab_pin.sym} 1220 2430 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 1220 2400 0 1 {name=l256 lab=VSS}
T {matches XM57} 1260 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2400 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 1 {name=l257 lab=supply_ok}
C {lab_pin.sym} 2380 2400 0 0 {name=l258 lab=core_okb}
C {lab_pin.sym} 2420 2430 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 2420 2400 0 1 {name=l260 lab=VSS}
T {holds vdda bad until the core holds; vref overshoots after
start-up and must not make det fall again. On supply_ok, not mon, where a pull-up
found a path back through the pair in power-down} 2460 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2000 0 0 {name=M60 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2030 0 1 {name=l261 lab=supply_ok}
C {lab_pin.sym} 1980 2000 0 0 {name=l262 lab=pbias}
C {lab_pin.sym} 2020 1970 0 1 {name=l263 lab=VDDA}
C {lab_pin.sym} 2020 2000 0 1 {name=l264 lab=VDDA}
T {second stage load, 0.5 uA} 2060 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2200 0 0 {name=M61 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2170 0 1 {name=l265 lab=supply_ok}
C {lab_pin.sym} 1980 2200 0 0 {name=l266 lab=mon}
C {lab_pin.sym} 2020 2230 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 2020 2200 0 1 {name=l268 lab=VSS}
T {small, so that mon carries some 15 fF and answers within 20 ns at 20 mV} 2060 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2000 0 0 {name=M62 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2030 0 1 {name=l269 lab=supply_okb}
C {lab_pin.sym} 2380 2000 0 0 {name=l270 lab=supply_ok}
C {lab_pin.sym} 2420 1970 0 1 {name=l271 lab=VDDA}
C {lab_pin.sym} 2420 2000 0 1 {name=l272 lab=VDDA}
T {minimum inverter} 2460 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2200 0 0 {name=M63 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2170 0 1 {name=l273 lab=supply_okb}
C {lab_pin.sym} 2380 2200 0 0 {name=l274 lab=supply_ok}
C {lab_pin.sym} 2420 2230 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 2420 2200 0 1 {name=l276 lab=VSS}
T {minimum inverter} 2460 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2000 0 0 {name=Ctap1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 1970 0 1 {name=l277 lab=tap}
C {lab_pin.sym} 2800 2030 0 1 {name=l278 lab=VSS}
T {2 pF with Ctap2: holds tap against the kicks of vref and of the pair
on a fast vdda step, 120 ns against R2a} 2860 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 2000 0 0 {name=Ctap2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 1970 0 1 {name=l279 lab=tap}
C {lab_pin.sym} 2900 2030 0 1 {name=l280 lab=VSS}
T {det: on, core holds and vdda good} 0 2600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2730 0 1 {name=l281 lab=dstack1}
C {lab_pin.sym} -20 2700 0 0 {name=l282 lab=sense}
C {lab_pin.sym} 20 2670 0 1 {name=l283 lab=VDDA}
C {lab_pin.sym} 20 2700 0 1 {name=l284 lab=VDDA}
T {three-input nor} 60 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2900 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2930 0 1 {name=l285 lab=dstack2}
C {lab_pin.sym} -20 2900 0 0 {name=l286 lab=supply_okb}
C {lab_pin.sym} 20 2870 0 1 {name=l287 lab=dstack1}
C {lab_pin.sym} 20 2900 0 1 {name=l288 lab=VDDA}
T {series} 60 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3100 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3130 0 1 {name=l289 lab=det}
C {lab_pin.sym} -20 3100 0 0 {name=l290 lab=off}
C {lab_pin.sym} 20 3070 0 1 {name=l291 lab=dstack2}
C {lab_pin.sym} 20 3100 0 1 {name=l292 lab=VDDA}
T {series} 60 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2700 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2670 0 1 {name=l293 lab=det}
C {lab_pin.sym} 380 2700 0 0 {name=l294 lab=sense}
C {lab_pin.sym} 420 2730 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 420 2700 0 1 {name=l296 lab=VSS}
T {minimum} 460 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2900 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2870 0 1 {name=l297 lab=det}
C {lab_pin.sym} 380 2900 0 0 {name=l298 lab=supply_okb}
C {lab_pin.sym} 420 2930 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 420 2900 0 1 {name=l300 lab=VSS}
T {minimum} 460 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3100 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3070 0 1 {name=l301 lab=det}
C {lab_pin.sym} 380 3100 0 0 {name=l302 lab=off}
C {lab_pin.sym} 420 3130 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 420 3100 0 1 {name=l304 lab=VSS}
T {drops det at once when on falls} 460 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2700 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2730 0 1 {name=l305 lab=off}
C {lab_pin.sym} 780 2700 0 0 {name=l306 lab=on}
C {lab_pin.sym} 820 2670 0 1 {name=l307 lab=VDDA}
C {lab_pin.sym} 820 2700 0 1 {name=l308 lab=VDDA}
T {minimum inverter} 860 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2900 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2870 0 1 {name=l309 lab=off}
C {lab_pin.sym} 780 2900 0 0 {name=l310 lab=on}
C {lab_pin.sym} 820 2930 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 820 2900 0 1 {name=l312 lab=VSS}
T {minimum inverter} 860 2860 0 0 0.2 0.2 {}
C {capa.sym} 2800 -200 0 0 {name=CW1a m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2800 -230 0 1 {name=l313 lab=pbias}
C {lab_pin.sym} 2800 -170 0 1 {name=l314 lab=VSS}
T {pbias wire to the bank and buffer, run over a vdda strap,
so most of its capacitance is to vdda: on a supply ramp
capacitance to VSS draws its current from XM3 alone} 2840 -240 0 0 0.2 0.2 {}
C {capa.sym} 3000 -200 0 0 {name=CW1b m=1 value=40f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3000 -230 0 1 {name=l315 lab=pbias}
C {lab_pin.sym} 3000 -170 0 1 {name=l316 lab=VDDA}
C {capa.sym} 3200 -200 0 0 {name=CW2 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3200 -230 0 1 {name=l317 lab=vref}
C {lab_pin.sym} 3200 -170 0 1 {name=l318 lab=VSS}
T {vref wire to the buffer} 3240 -240 0 0 0.2 0.2 {}
C {capa.sym} 3400 -200 0 0 {name=CW3 m=1 value=30f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3400 -230 0 1 {name=l319 lab=ncore}
C {lab_pin.sym} 3400 -170 0 1 {name=l320 lab=VSS}
T {ncore wire to the detector and monitor} 3440 -240 0 0 0.2 0.2 {}
C {capa.sym} 3600 -200 0 0 {name=CW4 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 -230 0 1 {name=l321 lab=tap}
C {lab_pin.sym} 3600 -170 0 1 {name=l322 lab=VSS}
T {tap wire to the monitor} 3640 -240 0 0 0.2 0.2 {}
