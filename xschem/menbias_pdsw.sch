v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=pd}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=en}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=stup_rel}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=buf_en}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=det}
C {opin.sym} -400 -280 0 0 {name=p9 lab=ref_ok}
C {opin.sym} -400 -240 0 0 {name=p10 lab=on}
C {opin.sym} -400 -200 0 0 {name=p11 lab=arm}
C {opin.sym} -400 -160 0 0 {name=p12 lab=buf_on}
C {opin.sym} -400 -120 0 0 {name=p13 lab=buf_on_b}
C {iopin.sym} -400 -80 0 0 {name=p14 lab=pbias}
C {iopin.sym} -400 -40 0 0 {name=p15 lab=ncore}
C {iopin.sym} -400 0 0 0 {name=p16 lab=nbias}
C {iopin.sym} -400 40 0 0 {name=p17 lab=vcas}
C {iopin.sym} -400 80 0 0 {name=p18 lab=vline}
C {opin.sym} -400 120 0 0 {name=p19 lab=on_b}
T {M9, M19, M29 and M39 pull one latch node to vdda while vddd is down, so vdda coming up first finds the macro off
and draws no crowbar current. each output inverter reads the pulled node, because the other one floats in that state.} -40 -200 0 0 0.25 0.25 {}
T {pd to vdda} -40 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1s lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l1d lab=pd_b}
C {lab_pin.sym} 20 0 0 1 {name=l1b lab=VDDD}
T {L 0.35 cuts off leakage
from 3.7 nA to 7 pA at ff 85 C} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l2d lab=pd_b}
C {lab_pin.sym} 380 0 0 0 {name=l2g lab=pd}
C {lab_pin.sym} 420 30 0 1 {name=l2s lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l2b lab=VSS}
T {minimum, 15 pA off at ff 85 C} 380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l3d lab=pd_ls_b}
C {lab_pin.sym} 780 0 0 0 {name=l3g lab=pd}
C {lab_pin.sym} 820 30 0 1 {name=l3s lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l3b lab=VSS}
T {W 1 outdrives the latch pfet
with vddd 1.62 V, vdda 1.98 V} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l4d lab=pd_ls}
C {lab_pin.sym} 1180 0 0 0 {name=l4g lab=pd_b}
C {lab_pin.sym} 1220 30 0 1 {name=l4s lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l4b lab=VSS}
T {W 1 outdrives the latch pfet
with vddd 1.62 V, vdda 1.98 V} 1180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l5s lab=VDDA}
C {lab_pin.sym} 1580 0 0 0 {name=l5g lab=pd_ls}
C {lab_pin.sym} 1620 30 0 1 {name=l5d lab=pd_ls_b}
C {lab_pin.sym} 1620 0 0 1 {name=l5b lab=VDDA}
T {minimum W so the pull-down wins,
L 0.35 for leakage} 1580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l6s lab=VDDA}
C {lab_pin.sym} 1980 0 0 0 {name=l6g lab=pd_ls_b}
C {lab_pin.sym} 2020 30 0 1 {name=l6d lab=pd_ls}
C {lab_pin.sym} 2020 0 0 1 {name=l6b lab=VDDA}
T {minimum W so the pull-down wins,
L 0.35 for leakage} 1980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M7 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l7s lab=VDDA}
C {lab_pin.sym} 2380 0 0 0 {name=l7g lab=pd_ls}
C {lab_pin.sym} 2420 30 0 1 {name=l7d lab=pd_a_b}
C {lab_pin.sym} 2420 0 0 1 {name=l7b lab=VDDA}
T {drives two gates, L 0.35 for leakage} 2380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l8d lab=pd_a_b}
C {lab_pin.sym} 2780 0 0 0 {name=l8g lab=pd_ls}
C {lab_pin.sym} 2820 30 0 1 {name=l8s lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=l8b lab=VSS}
T {minimum, drives two gates} 2780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=M9 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l9s lab=VDDA}
C {lab_pin.sym} 3180 0 0 0 {name=l9g lab=VDDD}
C {lab_pin.sym} 3220 30 0 1 {name=l9d lab=pd_ls}
C {lab_pin.sym} 3220 0 0 1 {name=l9b lab=VDDA}
T {L 2 for 12 pA at ff 85 C
with vddd 0.36 V below vdda} 3180 50 0 0 0.2 0.2 {}
T {en to vdda} -40 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M11 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l11s lab=VDDD}
C {lab_pin.sym} -20 300 0 0 {name=l11g lab=en}
C {lab_pin.sym} 20 330 0 1 {name=l11d lab=en_b}
C {lab_pin.sym} 20 300 0 1 {name=l11b lab=VDDD}
T {L 0.35 cuts off leakage
from 3.7 nA to 7 pA at ff 85 C} -20 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l12d lab=en_b}
C {lab_pin.sym} 380 300 0 0 {name=l12g lab=en}
C {lab_pin.sym} 420 330 0 1 {name=l12s lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l12b lab=VSS}
T {minimum, 15 pA off at ff 85 C} 380 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l13d lab=en_ls_b}
C {lab_pin.sym} 780 300 0 0 {name=l13g lab=en}
C {lab_pin.sym} 820 330 0 1 {name=l13s lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l13b lab=VSS}
T {W 1 outdrives the latch pfet
with vddd 1.62 V, vdda 1.98 V} 780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l14d lab=en_ls}
C {lab_pin.sym} 1180 300 0 0 {name=l14g lab=en_b}
C {lab_pin.sym} 1220 330 0 1 {name=l14s lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l14b lab=VSS}
T {W 1 outdrives the latch pfet
with vddd 1.62 V, vdda 1.98 V} 1180 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M15 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l15s lab=VDDA}
C {lab_pin.sym} 1580 300 0 0 {name=l15g lab=en_ls}
C {lab_pin.sym} 1620 330 0 1 {name=l15d lab=en_ls_b}
C {lab_pin.sym} 1620 300 0 1 {name=l15b lab=VDDA}
T {minimum W so the pull-down wins,
L 0.35 for leakage} 1580 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M16 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l16s lab=VDDA}
C {lab_pin.sym} 1980 300 0 0 {name=l16g lab=en_ls_b}
C {lab_pin.sym} 2020 330 0 1 {name=l16d lab=en_ls}
C {lab_pin.sym} 2020 300 0 1 {name=l16b lab=VDDA}
T {minimum W so the pull-down wins,
L 0.35 for leakage} 1980 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=M17 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l17s lab=VDDA}
C {lab_pin.sym} 2380 300 0 0 {name=l17g lab=en_ls_b}
C {lab_pin.sym} 2420 330 0 1 {name=l17d lab=en_a}
C {lab_pin.sym} 2420 300 0 1 {name=l17b lab=VDDA}
T {drives two gates, L 0.35 for leakage} 2380 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l18d lab=en_a}
C {lab_pin.sym} 2780 300 0 0 {name=l18g lab=en_ls_b}
C {lab_pin.sym} 2820 330 0 1 {name=l18s lab=VSS}
C {lab_pin.sym} 2820 300 0 1 {name=l18b lab=VSS}
T {minimum, drives two gates} 2780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 300 0 0 {name=M19 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l19s lab=VDDA}
C {lab_pin.sym} 3180 300 0 0 {name=l19g lab=VDDD}
C {lab_pin.sym} 3220 330 0 1 {name=l19d lab=en_ls_b}
C {lab_pin.sym} 3220 300 0 1 {name=l19b lab=VDDA}
T {L 2 for 12 pA at ff 85 C
with vddd 0.36 V below vdda} 3180 350 0 0 0.2 0.2 {}
T {stup_rel to vdda} -40 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M21 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l21s lab=VDDD}
C {lab_pin.sym} -20 600 0 0 {name=l21g lab=stup_rel}
C {lab_pin.sym} 20 630 0 1 {name=l21d lab=stup_rel_b}
C {lab_pin.sym} 20 600 0 1 {name=l21b lab=VDDD}
T {L 0.35 cuts off leakage
from 3.7 nA to 7 pA at ff 85 C} -20 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l22d lab=stup_rel_b}
C {lab_pin.sym} 380 600 0 0 {name=l22g lab=stup_rel}
C {lab_pin.sym} 420 630 0 1 {name=l22s lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l22b lab=VSS}
T {minimum, 15 pA off at ff 85 C} 380 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l23d lab=stup_rel_ls_b}
C {lab_pin.sym} 780 600 0 0 {name=l23g lab=stup_rel}
C {lab_pin.sym} 820 630 0 1 {name=l23s lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l23b lab=VSS}
T {W 1 outdrives the latch pfet
with vddd 1.62 V, vdda 1.98 V} 780 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l24d lab=stup_rel_ls}
C {lab_pin.sym} 1180 600 0 0 {name=l24g lab=stup_rel_b}
C {lab_pin.sym} 1220 630 0 1 {name=l24s lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l24b lab=VSS}
T {W 1 outdrives the latch pfet
with vddd 1.62 V, vdda 1.98 V} 1180 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M25 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l25s lab=VDDA}
C {lab_pin.sym} 1580 600 0 0 {name=l25g lab=stup_rel_ls}
C {lab_pin.sym} 1620 630 0 1 {name=l25d lab=stup_rel_ls_b}
C {lab_pin.sym} 1620 600 0 1 {name=l25b lab=VDDA}
T {minimum W so the pull-down wins,
L 0.35 for leakage} 1580 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M26 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l26s lab=VDDA}
C {lab_pin.sym} 1980 600 0 0 {name=l26g lab=stup_rel_ls_b}
C {lab_pin.sym} 2020 630 0 1 {name=l26d lab=stup_rel_ls}
C {lab_pin.sym} 2020 600 0 1 {name=l26b lab=VDDA}
T {minimum W so the pull-down wins,
L 0.35 for leakage} 1980 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=M27 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l27s lab=VDDA}
C {lab_pin.sym} 2380 600 0 0 {name=l27g lab=stup_rel_ls_b}
C {lab_pin.sym} 2420 630 0 1 {name=l27d lab=stup_rel_a}
C {lab_pin.sym} 2420 600 0 1 {name=l27b lab=VDDA}
T {drives two gates, L 0.35 for leakage} 2380 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l28d lab=stup_rel_a}
C {lab_pin.sym} 2780 600 0 0 {name=l28g lab=stup_rel_ls_b}
C {lab_pin.sym} 2820 630 0 1 {name=l28s lab=VSS}
C {lab_pin.sym} 2820 600 0 1 {name=l28b lab=VSS}
T {minimum, drives two gates} 2780 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 600 0 0 {name=M29 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=l29s lab=VDDA}
C {lab_pin.sym} 3180 600 0 0 {name=l29g lab=VDDD}
C {lab_pin.sym} 3220 630 0 1 {name=l29d lab=stup_rel_ls_b}
C {lab_pin.sym} 3220 600 0 1 {name=l29b lab=VDDA}
T {L 2 for 12 pA at ff 85 C
with vddd 0.36 V below vdda} 3180 650 0 0 0.2 0.2 {}
T {buf_en to vdda} -40 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M31 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l31s lab=VDDD}
C {lab_pin.sym} -20 900 0 0 {name=l31g lab=buf_en}
C {lab_pin.sym} 20 930 0 1 {name=l31d lab=buf_en_b}
C {lab_pin.sym} 20 900 0 1 {name=l31b lab=VDDD}
T {L 0.35 cuts off leakage
from 3.7 nA to 7 pA at ff 85 C} -20 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l32d lab=buf_en_b}
C {lab_pin.sym} 380 900 0 0 {name=l32g lab=buf_en}
C {lab_pin.sym} 420 930 0 1 {name=l32s lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l32b lab=VSS}
T {minimum, 15 pA off at ff 85 C} 380 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l33d lab=buf_en_ls_b}
C {lab_pin.sym} 780 900 0 0 {name=l33g lab=buf_en}
C {lab_pin.sym} 820 930 0 1 {name=l33s lab=VSS}
C {lab_pin.sym} 820 900 0 1 {name=l33b lab=VSS}
T {W 1 outdrives the latch pfet
with vddd 1.62 V, vdda 1.98 V} 780 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l34d lab=buf_en_ls}
C {lab_pin.sym} 1180 900 0 0 {name=l34g lab=buf_en_b}
C {lab_pin.sym} 1220 930 0 1 {name=l34s lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l34b lab=VSS}
T {W 1 outdrives the latch pfet
with vddd 1.62 V, vdda 1.98 V} 1180 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=M35 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l35s lab=VDDA}
C {lab_pin.sym} 1580 900 0 0 {name=l35g lab=buf_en_ls}
C {lab_pin.sym} 1620 930 0 1 {name=l35d lab=buf_en_ls_b}
C {lab_pin.sym} 1620 900 0 1 {name=l35b lab=VDDA}
T {minimum W so the pull-down wins,
L 0.35 for leakage} 1580 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=M36 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l36s lab=VDDA}
C {lab_pin.sym} 1980 900 0 0 {name=l36g lab=buf_en_ls_b}
C {lab_pin.sym} 2020 930 0 1 {name=l36d lab=buf_en_ls}
C {lab_pin.sym} 2020 900 0 1 {name=l36b lab=VDDA}
T {minimum W so the pull-down wins,
L 0.35 for leakage} 1980 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=M37 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l37s lab=VDDA}
C {lab_pin.sym} 2380 900 0 0 {name=l37g lab=buf_en_ls}
C {lab_pin.sym} 2420 930 0 1 {name=l37d lab=buf_en_a_b}
C {lab_pin.sym} 2420 900 0 1 {name=l37b lab=VDDA}
T {drives two gates, L 0.35 for leakage} 2380 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l38d lab=buf_en_a_b}
C {lab_pin.sym} 2780 900 0 0 {name=l38g lab=buf_en_ls}
C {lab_pin.sym} 2820 930 0 1 {name=l38s lab=VSS}
C {lab_pin.sym} 2820 900 0 1 {name=l38b lab=VSS}
T {minimum, drives two gates} 2780 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 900 0 0 {name=M39 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 870 0 1 {name=l39s lab=VDDA}
C {lab_pin.sym} 3180 900 0 0 {name=l39g lab=VDDD}
C {lab_pin.sym} 3220 930 0 1 {name=l39d lab=buf_en_ls}
C {lab_pin.sym} 3220 900 0 1 {name=l39b lab=VDDA}
T {L 2 for 12 pA at ff 85 C
with vddd 0.36 V below vdda} 3180 950 0 0 0.2 0.2 {}
T {on, arm and buf_on} -40 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M41 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l41s lab=VDDA}
C {lab_pin.sym} -20 1200 0 0 {name=l41g lab=en_a}
C {lab_pin.sym} 20 1230 0 1 {name=l41d lab=on_b}
C {lab_pin.sym} 20 1200 0 1 {name=l41b lab=VDDA}
T {W 0.84,
on_b drives three clamps and two gates} -20 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M42 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l42s lab=VDDA}
C {lab_pin.sym} 380 1200 0 0 {name=l42g lab=pd_a_b}
C {lab_pin.sym} 420 1230 0 1 {name=l42d lab=on_b}
C {lab_pin.sym} 420 1200 0 1 {name=l42b lab=VDDA}
T {W 0.84,
on_b drives three clamps and two gates} 380 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l43d lab=on_b}
C {lab_pin.sym} 780 1200 0 0 {name=l43g lab=en_a}
C {lab_pin.sym} 820 1230 0 1 {name=l43s lab=on_stack}
C {lab_pin.sym} 820 1200 0 1 {name=l43b lab=VSS}
T {W 0.84, two in series} 780 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l44d lab=on_stack}
C {lab_pin.sym} 1180 1200 0 0 {name=l44g lab=pd_a_b}
C {lab_pin.sym} 1220 1230 0 1 {name=l44s lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l44b lab=VSS}
T {W 0.84, two in series} 1180 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M45 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l45s lab=VDDA}
C {lab_pin.sym} 1580 1200 0 0 {name=l45g lab=on_b}
C {lab_pin.sym} 1620 1230 0 1 {name=l45d lab=on}
C {lab_pin.sym} 1620 1200 0 1 {name=l45b lab=VDDA}
T {W 0.84,
drives the pbias clamp and the detector} 1580 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l46d lab=on}
C {lab_pin.sym} 1980 1200 0 0 {name=l46g lab=on_b}
C {lab_pin.sym} 2020 1230 0 1 {name=l46s lab=VSS}
C {lab_pin.sym} 2020 1200 0 1 {name=l46b lab=VSS}
T {minimum, drives on low in power-down} 1980 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=M47 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l47s lab=VDDA}
C {lab_pin.sym} 2380 1200 0 0 {name=l47g lab=on_b}
C {lab_pin.sym} 2420 1230 0 1 {name=l47d lab=arm_stack}
C {lab_pin.sym} 2420 1200 0 1 {name=l47b lab=VDDA}
T {W 0.84, two in series} 2380 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=M48 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l48s lab=arm_stack}
C {lab_pin.sym} 2780 1200 0 0 {name=l48g lab=stup_rel_a}
C {lab_pin.sym} 2820 1230 0 1 {name=l48d lab=arm}
C {lab_pin.sym} 2820 1200 0 1 {name=l48b lab=VDDA}
T {W 0.84, two in series} 2780 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l49d lab=arm}
C {lab_pin.sym} -20 1500 0 0 {name=l49g lab=on_b}
C {lab_pin.sym} 20 1530 0 1 {name=l49s lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l49b lab=VSS}
T {minimum, parallel pull-down} -20 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l50d lab=arm}
C {lab_pin.sym} 380 1500 0 0 {name=l50g lab=stup_rel_a}
C {lab_pin.sym} 420 1530 0 1 {name=l50s lab=arm_n_stack}
C {lab_pin.sym} 420 1500 0 1 {name=l50b lab=VSS}
T {minimum, in series with M58} 380 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=M51 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l51s lab=VDDA}
C {lab_pin.sym} 780 1500 0 0 {name=l51g lab=on_b}
C {lab_pin.sym} 820 1530 0 1 {name=l51d lab=buf_on_stack}
C {lab_pin.sym} 820 1500 0 1 {name=l51b lab=VDDA}
T {W 0.84, two in series} 780 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=M52 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l52s lab=buf_on_stack}
C {lab_pin.sym} 1180 1500 0 0 {name=l52g lab=buf_en_a_b}
C {lab_pin.sym} 1220 1530 0 1 {name=l52d lab=buf_on}
C {lab_pin.sym} 1220 1500 0 1 {name=l52b lab=VDDA}
T {W 0.84, two in series} 1180 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l53d lab=buf_on}
C {lab_pin.sym} 1580 1500 0 0 {name=l53g lab=on_b}
C {lab_pin.sym} 1620 1530 0 1 {name=l53s lab=VSS}
C {lab_pin.sym} 1620 1500 0 1 {name=l53b lab=VSS}
T {minimum, parallel pull-down} 1580 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l54d lab=buf_on}
C {lab_pin.sym} 1980 1500 0 0 {name=l54g lab=buf_en_a_b}
C {lab_pin.sym} 2020 1530 0 1 {name=l54s lab=VSS}
C {lab_pin.sym} 2020 1500 0 1 {name=l54b lab=VSS}
T {minimum, parallel pull-down} 1980 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=M55 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l55s lab=VDDA}
C {lab_pin.sym} 2380 1500 0 0 {name=l55g lab=buf_on}
C {lab_pin.sym} 2420 1530 0 1 {name=l55d lab=buf_on_b}
C {lab_pin.sym} 2420 1500 0 1 {name=l55b lab=VDDA}
T {W 0.84,
drives the line clamp and the buffer} 2380 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1500 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 1 {name=l56d lab=buf_on_b}
C {lab_pin.sym} 2780 1500 0 0 {name=l56g lab=buf_on}
C {lab_pin.sym} 2820 1530 0 1 {name=l56s lab=VSS}
C {lab_pin.sym} 2820 1500 0 1 {name=l56b lab=VSS}
T {minimum, releases the line clamp} 2780 1550 0 0 0.2 0.2 {}
T {arm also follows det low, so the injector is armed whenever the reference is not good,
whatever state the sequencer's flops took at power-up. the injector itself is gated by the core detector.} 3160 1060 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1200 0 0 {name=M57 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=l57s lab=arm_stack}
C {lab_pin.sym} 3180 1200 0 0 {name=l57g lab=det}
C {lab_pin.sym} 3220 1230 0 1 {name=l57d lab=arm}
C {lab_pin.sym} 3220 1200 0 1 {name=l57b lab=VDDA}
T {W 0.84, two in series} 3180 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1500 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1470 0 1 {name=l58d lab=arm_n_stack}
C {lab_pin.sym} 3180 1500 0 0 {name=l58g lab=det}
C {lab_pin.sym} 3220 1530 0 1 {name=l58s lab=VSS}
C {lab_pin.sym} 3220 1500 0 1 {name=l58b lab=VSS}
T {minimum, in series with M50} 3180 1550 0 0 0.2 0.2 {}
T {det to vddd} -40 1700 0 0 0.3 0.3 {}
T {det_b is made on vddd, so a vdda collapse that takes det low still raises det_b and resets the latch.
a complement made on vdda would fall with det and leave ref_ok high.} -40 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M61 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l61s lab=VDDD}
C {lab_pin.sym} -20 1800 0 0 {name=l61g lab=det}
C {lab_pin.sym} 20 1830 0 1 {name=l61d lab=det_b}
C {lab_pin.sym} 20 1800 0 1 {name=l61b lab=VDDD}
T {L 1 holds it to 60 pA at ff 85 C with det 0.36 V below vddd} -20 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l62d lab=det_b}
C {lab_pin.sym} 380 1800 0 0 {name=l62g lab=det}
C {lab_pin.sym} 420 1830 0 1 {name=l62s lab=VSS}
C {lab_pin.sym} 420 1800 0 1 {name=l62b lab=VSS}
T {minimum, 15 pA off at ff 85 C} 380 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=M63 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l63d lab=ref_ok_ls_b}
C {lab_pin.sym} 780 1800 0 0 {name=l63g lab=det}
C {lab_pin.sym} 820 1830 0 1 {name=l63s lab=VSS}
C {lab_pin.sym} 820 1800 0 1 {name=l63b lab=VSS}
T {W 1 outdrives the latch pfet
with vdda 1.62 V, vddd 1.98 V} 780 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=M64 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l64d lab=ref_ok_ls}
C {lab_pin.sym} 1180 1800 0 0 {name=l64g lab=det_b}
C {lab_pin.sym} 1220 1830 0 1 {name=l64s lab=VSS}
C {lab_pin.sym} 1220 1800 0 1 {name=l64b lab=VSS}
T {W 1 outdrives the latch pfet} 1180 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=M65 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l65s lab=VDDD}
C {lab_pin.sym} 1580 1800 0 0 {name=l65g lab=ref_ok_ls}
C {lab_pin.sym} 1620 1830 0 1 {name=l65d lab=ref_ok_ls_b}
C {lab_pin.sym} 1620 1800 0 1 {name=l65b lab=VDDD}
T {minimum W so the pull-down wins,
L 0.35 for leakage} 1580 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=M66 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l66s lab=VDDD}
C {lab_pin.sym} 1980 1800 0 0 {name=l66g lab=ref_ok_ls_b}
C {lab_pin.sym} 2020 1830 0 1 {name=l66d lab=ref_ok_ls}
C {lab_pin.sym} 2020 1800 0 1 {name=l66b lab=VDDD}
T {minimum W so the pull-down wins,
L 0.35 for leakage} 1980 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1800 0 0 {name=M67 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l67s lab=VDDD}
C {lab_pin.sym} 2380 1800 0 0 {name=l67g lab=ref_ok_ls_b}
C {lab_pin.sym} 2420 1830 0 1 {name=l67d lab=ref_ok}
C {lab_pin.sym} 2420 1800 0 1 {name=l67b lab=VDDD}
T {drives one synchroniser input,
L 0.35 for leakage} 2380 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1800 0 0 {name=M68 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=l68d lab=ref_ok}
C {lab_pin.sym} 2780 1800 0 0 {name=l68g lab=ref_ok_ls_b}
C {lab_pin.sym} 2820 1830 0 1 {name=l68s lab=VSS}
C {lab_pin.sym} 2820 1800 0 1 {name=l68b lab=VSS}
T {minimum,
drives one synchroniser input} 2780 1850 0 0 0.2 0.2 {}
T {clamps} -40 2000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=M71 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l71s lab=VDDA}
C {lab_pin.sym} -20 2100 0 0 {name=l71g lab=on}
C {lab_pin.sym} 20 2130 0 1 {name=l71d lab=pbias}
C {lab_pin.sym} 20 2100 0 1 {name=l71b lab=VDDA}
T {minimum, 0.5 pF to vdda in 60 ns at ss,
2 pA at ff 85 C when released} -20 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=M72 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l72d lab=ncore}
C {lab_pin.sym} 380 2100 0 0 {name=l72g lab=on_b}
C {lab_pin.sym} 420 2130 0 1 {name=l72s lab=VSS}
C {lab_pin.sym} 420 2100 0 1 {name=l72b lab=VSS}
T {minimum, 2 pF to 10 mV in 32 ns at ss,
6 pA at ff 85 C when released} 380 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=M73 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l73d lab=nbias}
C {lab_pin.sym} 780 2100 0 0 {name=l73g lab=on_b}
C {lab_pin.sym} 820 2130 0 1 {name=l73s lab=VSS}
C {lab_pin.sym} 820 2100 0 1 {name=l73b lab=VSS}
T {minimum, 2 pF to 10 mV in 32 ns at ss,
6 pA at ff 85 C when released} 780 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=M74 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l74d lab=vcas}
C {lab_pin.sym} 1180 2100 0 0 {name=l74g lab=on_b}
C {lab_pin.sym} 1220 2130 0 1 {name=l74s lab=VSS}
C {lab_pin.sym} 1220 2100 0 1 {name=l74b lab=VSS}
T {minimum, 2 pF to 10 mV in 32 ns at ss,
6 pA at ff 85 C when released} 1180 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=M75 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l75d lab=vline}
C {lab_pin.sym} 1580 2100 0 0 {name=l75g lab=buf_on_b}
C {lab_pin.sym} 1620 2130 0 1 {name=l75s lab=VSS}
C {lab_pin.sym} 1620 2100 0 1 {name=l75b lab=VSS}
T {minimum, 20 pF from 1.2 V to 10 mV in 0.43 us at ss,
8 pA at ff 85 C when released} 1580 2150 0 0 0.2 0.2 {}
T {wire estimates} -40 2300 0 0 0.3 0.3 {}
C {capa.sym} 0 2400 0 0 {name=CW1 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 2370 0 1 {name=lw1a lab=on_b}
C {lab_pin.sym} 0 2430 0 1 {name=lw1b lab=VSS}
T {on_b to the four clamps and the gates} 40 2360 0 0 0.2 0.2 {}
C {capa.sym} 400 2400 0 0 {name=CW2 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 2370 0 1 {name=lw2a lab=en_a}
C {lab_pin.sym} 400 2430 0 1 {name=lw2b lab=VSS}
T {en_a to the on gate} 440 2360 0 0 0.2 0.2 {}
C {capa.sym} 800 2400 0 0 {name=CW3 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 2370 0 1 {name=lw3a lab=pd_a_b}
C {lab_pin.sym} 800 2430 0 1 {name=lw3b lab=VSS}
T {pd_a_b to the on gate} 840 2360 0 0 0.2 0.2 {}
C {capa.sym} 1200 2400 0 0 {name=CW4 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 2370 0 1 {name=lw4a lab=det_b}
C {lab_pin.sym} 1200 2430 0 1 {name=lw4b lab=VSS}
T {det_b across to the ref_ok shifter} 1240 2360 0 0 0.2 0.2 {}
C {capa.sym} 1600 2400 0 0 {name=CW5 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1600 2370 0 1 {name=lw5a lab=buf_en_a_b}
C {lab_pin.sym} 1600 2430 0 1 {name=lw5b lab=VSS}
T {buf_en_a_b to the buf_on gate} 1640 2360 0 0 0.2 0.2 {}
