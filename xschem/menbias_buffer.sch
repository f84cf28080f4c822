v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=pbias}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=on_b}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=en}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=en_b}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=vinp}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=vinn}
C {opin.sym} -400 -160 0 0 {name=p9 lab=vout}
T {bias copies} 0 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Msw_tail L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=on_b}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=sw_tail}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDDA}
T {standard-Vth switch, on with on_b so that the bias settles while the line is still clamped} 60 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=Mcopy_tail L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=sw_tail}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=nbias_tail}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VDDA}
T {0.4 of the reference unit, 4 uA} 60 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mdiode_tail L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=nbias_tail}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=nbias_tail}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {half of Mtail} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mclamp_tail L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=nbias_tail}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=on_b}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=VSS}
T {minimum, holds the tail off in power-down} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=Msw_sink L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 280 -400 0 0 {name=l18 lab=on_b}
C {lab_pin.sym} 320 -370 0 1 {name=l19 lab=sw_sink}
C {lab_pin.sym} 320 -400 0 1 {name=l20 lab=VDDA}
T {as Msw_tail} 360 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=Mcopy_sink L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l21 lab=sw_sink}
C {lab_pin.sym} 280 -200 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 320 -170 0 1 {name=l23 lab=nbias_sink}
C {lab_pin.sym} 320 -200 0 1 {name=l24 lab=VDDA}
T {as Mcopy_tail, 4 uA} 360 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mdiode_sink L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l25 lab=nbias_sink}
C {lab_pin.sym} 280 0 0 0 {name=l26 lab=nbias_sink}
C {lab_pin.sym} 320 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l28 lab=VSS}
T {one finger of Msink} 360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=Mclamp_sink L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l29 lab=nbias_sink}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=on_b}
C {lab_pin.sym} 320 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l32 lab=VSS}
T {minimum, holds the sink off in power-down} 360 160 0 0 0.2 0.2 {}
T {first stage} 900 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -400 0 0 {name=Mload_n L=3 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 880 -400 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 920 -370 0 1 {name=l35 lab=mirror}
C {lab_pin.sym} 920 -400 0 1 {name=l36 lab=VDDA}
T {mirror diode, 72 um2 for matching, wide enough that mirror sits near first} 960 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=Mload_p L=3 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 1180 -400 0 0 {name=l38 lab=mirror}
C {lab_pin.sym} 1220 -370 0 1 {name=l39 lab=first}
C {lab_pin.sym} 1220 -400 0 1 {name=l40 lab=VDDA}
T {matches Mload_n} 1260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -200 0 0 {name=Mup_n L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l41 lab=mirror}
C {lab_pin.sym} 880 -200 0 0 {name=l42 lab=vinn}
C {lab_pin.sym} 920 -170 0 1 {name=l43 lab=mid_n}
C {lab_pin.sym} 920 -200 0 1 {name=l44 lab=VSS}
T {matches Mup_p} 960 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=Mup_p L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l45 lab=first}
C {lab_pin.sym} 1180 -200 0 0 {name=l46 lab=vinp}
C {lab_pin.sym} 1220 -170 0 1 {name=l47 lab=mid_p}
C {lab_pin.sym} 1220 -200 0 1 {name=l48 lab=VSS}
T {weak inversion on 12 uA, gm near 3.5 times Gm1} 1260 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mlow_n L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l49 lab=mid_n}
C {lab_pin.sym} 880 0 0 0 {name=l50 lab=vinn}
C {lab_pin.sym} 920 30 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 920 0 0 1 {name=l52 lab=VSS}
T {matches Mlow_p} 960 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mlow_p L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l53 lab=mid_p}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=vinp}
C {lab_pin.sym} 1220 30 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=l56 lab=VSS}
T {small, since its Cgs on the tail node costs gain margin near 20 MHz; vgs 0.65 V at ss_cold leaves the tail 0.1 V at vinp = 0.75 V} 1260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=Mtail L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 880 200 0 0 {name=l58 lab=nbias_tail}
C {lab_pin.sym} 920 230 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l60 lab=VSS}
T {one tail for the pair, so its mismatch is common mode; 8 uA, vdsat 95 mV at tt} 960 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=Mclamp_first L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l68 lab=VDDA}
C {lab_pin.sym} 1480 -400 0 0 {name=l69 lab=en}
C {lab_pin.sym} 1520 -370 0 1 {name=l70 lab=first}
C {lab_pin.sym} 1520 -400 0 1 {name=l71 lab=VDDA}
T {minimum, turns Mout off in power-down} 1560 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=Mclamp_mirror L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l72 lab=VDDA}
C {lab_pin.sym} 1780 -400 0 0 {name=l73 lab=en}
C {lab_pin.sym} 1820 -370 0 1 {name=l74 lab=mirror}
C {lab_pin.sym} 1820 -400 0 1 {name=l75 lab=VDDA}
T {minimum, keeps the mirror from floating in power-down} 1860 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -200 0 0 {name=Mpull_p L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l98 lab=VDDA}
C {lab_pin.sym} 1780 -200 0 0 {name=l99 lab=pbias}
C {lab_pin.sym} 1820 -170 0 1 {name=l100 lab=first}
C {lab_pin.sym} 1820 -200 0 1 {name=l101 lab=VDDA}
T {0.25 of the unit, 2.5 uA; while Mup_p starves in a slew it lifts first, so the slew stays near (Itail - Ipull)/Cc and mid_p is not bootstrapped} 1860 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=Mpull_n L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l102 lab=VDDA}
C {lab_pin.sym} 1780 0 0 0 {name=l103 lab=pbias}
C {lab_pin.sym} 1820 30 0 1 {name=l104 lab=mirror}
C {lab_pin.sym} 1820 0 0 1 {name=l105 lab=VDDA}
T {matches Mpull_p} 1860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mmid_p L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l106 lab=mid_p}
C {lab_pin.sym} 1180 200 0 0 {name=l107 lab=nbias_tail}
C {lab_pin.sym} 1220 230 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l109 lab=VSS}
T {twice Mdiode_tail, 8 uA; Mup_p then carries 12 uA, so Gm1/gm_up stays near 0.3 and the loop through Cc keeps 8 dB of gain margin} 1260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=Mmid_n L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l110 lab=mid_n}
C {lab_pin.sym} 1480 200 0 0 {name=l111 lab=nbias_tail}
C {lab_pin.sym} 1520 230 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l113 lab=VSS}
T {matches Mmid_p} 1560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -200 0 0 {name=Rsnub L=0.51 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -230 0 1 {name=l114 lab=vout}
C {lab_pin.sym} 2100 -170 0 1 {name=l115 lab=snub}
C {lab_pin.sym} 2080 -200 0 0 {name=l116 lab=VSS}
T {1.5 kohm, damps the loop through Cc near 100 MHz when the line is absent} 2140 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=Csnub1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=Csnub2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 0 0 0 {name=Csnub3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=Csnub4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l117 lab=snub}
C {lab_pin.sym} 2200 -30 0 1 {name=l117_1 lab=snub}
C {lab_pin.sym} 2300 -30 0 1 {name=l117_2 lab=snub}
C {lab_pin.sym} 2400 -30 0 1 {name=l117_3 lab=snub}
C {lab_pin.sym} 2100 30 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 2200 30 0 1 {name=l118_1 lab=VSS}
C {lab_pin.sym} 2300 30 0 1 {name=l118_2 lab=VSS}
C {lab_pin.sym} 2400 30 0 1 {name=l118_3 lab=VSS}
T {3.2 pF in four 20 x 20 units, bottom plates on VSS} 2100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -200 0 0 {name=Cc1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -200 0 0 {name=Cc2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -200 0 0 {name=Cc3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -200 0 0 {name=Cc4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 1 {name=l76 lab=mid_p}
C {lab_pin.sym} 1600 -230 0 1 {name=l76_1 lab=mid_p}
C {lab_pin.sym} 1700 -230 0 1 {name=l76_2 lab=mid_p}
C {lab_pin.sym} 1800 -230 0 1 {name=l76_3 lab=mid_p}
C {lab_pin.sym} 1500 -170 0 1 {name=l77 lab=vout}
C {lab_pin.sym} 1600 -170 0 1 {name=l77_1 lab=vout}
C {lab_pin.sym} 1700 -170 0 1 {name=l77_2 lab=vout}
C {lab_pin.sym} 1800 -170 0 1 {name=l77_3 lab=vout}
T {3.2 pF in four 20 x 20 units, crossover 4.3 MHz with Gm1 at tt; bottom plates on the driven output} 1500 -300 0 0 0.2 0.2 {}
T {output stage} 600 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=Msw_out L=0.25 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l78 lab=VDDA}
C {lab_pin.sym} 580 -400 0 0 {name=l79 lab=en_b}
C {lab_pin.sym} 620 -370 0 1 {name=l80 lab=out_src}
C {lab_pin.sym} 620 -400 0 1 {name=l81 lab=VDDA}
T {9 mV drop at 64 uA, L = 0.25 keeps its off leakage near 10 pA at ff_hot} 660 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=Mout L=0.6 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l82 lab=out_src}
C {lab_pin.sym} 580 -200 0 0 {name=l83 lab=first}
C {lab_pin.sym} 620 -170 0 1 {name=l84 lab=vout}
C {lab_pin.sym} 620 -200 0 1 {name=l85 lab=VDDA}
T {L = 0.6 balances the output stage gain against C1 and the step overshoot} 660 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Msink L=2 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l86 lab=vout}
C {lab_pin.sym} 580 0 0 0 {name=l87 lab=nbias_sink}
C {lab_pin.sym} 620 30 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l89 lab=VSS}
T {16 times Mdiode_sink, 64 uA, sets the falling slew on the line; L = 2 for gain} 660 -40 0 0 0.2 0.2 {}
