v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -880 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -860 0 0 {name=p3 lab=vint}
C {ipin.sym} -600 -840 0 0 {name=p4 lab=vlo}
C {ipin.sym} -600 -820 0 0 {name=p5 lab=vhi}
C {ipin.sym} -600 -800 0 0 {name=p6 lab=ib_cmp}
C {opin.sym} -600 -780 0 0 {name=p7 lab=vint_hi}
C {opin.sym} -600 -760 0 0 {name=p8 lab=vint_lo}

T {bias} -400 -980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -900 0 0 {name=M1 L=2 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -930 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} -420 -900 0 0 {name=p10 lab=ib_cmp}
C {lab_pin.sym} -380 -870 0 1 {name=p11 lab=ib_cmp}
C {lab_pin.sym} -380 -900 0 1 {name=p12 lab=vdd}
T {takes the 10 uA from bias} -360 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -900 0 0 {name=M2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -930 0 1 {name=p13 lab=vdd}
C {lab_pin.sym} -220 -900 0 0 {name=p14 lab=ib_cmp}
C {lab_pin.sym} -180 -870 0 1 {name=p15 lab=nbias}
C {lab_pin.sym} -180 -900 0 1 {name=p16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -760 0 0 {name=M3 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -790 0 1 {name=p17 lab=nbias}
C {lab_pin.sym} -220 -760 0 0 {name=p18 lab=nbias}
C {lab_pin.sym} -180 -730 0 1 {name=p19 lab=vss}
C {lab_pin.sym} -180 -760 0 1 {name=p20 lab=vss}
T {l=2 mirrors} -160 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -760 0 0 {name=M4 L=2 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -790 0 1 {name=p21 lab=tail_hi}
C {lab_pin.sym} -20 -760 0 0 {name=p22 lab=nbias}
C {lab_pin.sym} 20 -730 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 20 -760 0 1 {name=p24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=M5 L=2 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=p25 lab=vdd}
C {lab_pin.sym} -20 -900 0 0 {name=p26 lab=ib_cmp}
C {lab_pin.sym} 20 -870 0 1 {name=p27 lab=tail_lo}
C {lab_pin.sym} 20 -900 0 1 {name=p28 lab=vdd}
T {10 uA tails} 40 -860 0 0 0.2 0.2 {}

T {high comparator} 400 -980 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -620 0 0 {name=M6 L=1 W=8 nf=1 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -650 0 1 {name=p29 lab=xa}
C {lab_pin.sym} 380 -620 0 0 {name=p30 lab=vint}
C {lab_pin.sym} 420 -590 0 1 {name=p31 lab=tail_hi}
C {lab_pin.sym} 420 -620 0 1 {name=p32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -620 0 0 {name=M7 L=1 W=8 nf=1 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -650 0 1 {name=p33 lab=xb}
C {lab_pin.sym} 580 -620 0 0 {name=p34 lab=vhi}
C {lab_pin.sym} 620 -590 0 1 {name=p35 lab=tail_hi}
C {lab_pin.sym} 620 -620 0 1 {name=p36 lab=vss}
T {large pair for offset} 420 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -900 0 0 {name=M8 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -930 0 1 {name=p37 lab=vdd}
C {lab_pin.sym} 380 -900 0 0 {name=p38 lab=xa}
C {lab_pin.sym} 420 -870 0 1 {name=p39 lab=xa}
C {lab_pin.sym} 420 -900 0 1 {name=p40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -760 0 0 {name=M9 L=4 W=2.46 nf=1 mult=1 ad=0.7134 as=0.7134 pd=5.5 ps=5.5 nrd=0.1179 nrs=0.1179 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -790 0 1 {name=p41 lab=vdd}
C {lab_pin.sym} 380 -760 0 0 {name=p42 lab=xb}
C {lab_pin.sym} 420 -730 0 1 {name=p43 lab=xa}
C {lab_pin.sym} 420 -760 0 1 {name=p44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -760 0 0 {name=M10 L=4 W=2.46 nf=1 mult=1 ad=0.7134 as=0.7134 pd=5.5 ps=5.5 nrd=0.1179 nrs=0.1179 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -790 0 1 {name=p45 lab=vdd}
C {lab_pin.sym} 580 -760 0 0 {name=p46 lab=xa}
C {lab_pin.sym} 620 -730 0 1 {name=p47 lab=xb}
C {lab_pin.sym} 620 -760 0 1 {name=p48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -900 0 0 {name=M11 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -930 0 1 {name=p49 lab=vdd}
C {lab_pin.sym} 580 -900 0 0 {name=p50 lab=xb}
C {lab_pin.sym} 620 -870 0 1 {name=p51 lab=xb}
C {lab_pin.sym} 620 -900 0 1 {name=p52 lab=vdd}
T {cross pair 1.23x the diodes sets the hysteresis} 640 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -900 0 0 {name=M12 L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -930 0 1 {name=p53 lab=vdd}
C {lab_pin.sym} 780 -900 0 0 {name=p54 lab=xa}
C {lab_pin.sym} 820 -870 0 1 {name=p55 lab=out_hi}
C {lab_pin.sym} 820 -900 0 1 {name=p56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -900 0 0 {name=M13 L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -930 0 1 {name=p57 lab=vdd}
C {lab_pin.sym} 980 -900 0 0 {name=p58 lab=xb}
C {lab_pin.sym} 1020 -870 0 1 {name=p59 lab=mir_hi}
C {lab_pin.sym} 1020 -900 0 1 {name=p60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -760 0 0 {name=M14 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -790 0 1 {name=p61 lab=out_hi}
C {lab_pin.sym} 780 -760 0 0 {name=p62 lab=mir_hi}
C {lab_pin.sym} 820 -730 0 1 {name=p63 lab=vss}
C {lab_pin.sym} 820 -760 0 1 {name=p64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -760 0 0 {name=M15 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -790 0 1 {name=p65 lab=mir_hi}
C {lab_pin.sym} 980 -760 0 0 {name=p66 lab=mir_hi}
C {lab_pin.sym} 1020 -730 0 1 {name=p67 lab=vss}
C {lab_pin.sym} 1020 -760 0 1 {name=p68 lab=vss}
T {second stage, short copies of the loads} 840 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 1 {name=p69 lab=vdd}
C {lab_pin.sym} 1180 -900 0 0 {name=p70 lab=out_hi}
C {lab_pin.sym} 1220 -870 0 1 {name=p71 lab=out_hi_b}
C {lab_pin.sym} 1220 -900 0 1 {name=p72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -760 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -790 0 1 {name=p73 lab=out_hi_b}
C {lab_pin.sym} 1180 -760 0 0 {name=p74 lab=out_hi}
C {lab_pin.sym} 1220 -730 0 1 {name=p75 lab=vss}
C {lab_pin.sym} 1220 -760 0 1 {name=p76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -900 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -930 0 1 {name=p77 lab=vdd}
C {lab_pin.sym} 1380 -900 0 0 {name=p78 lab=out_hi_b}
C {lab_pin.sym} 1420 -870 0 1 {name=p79 lab=vint_hi}
C {lab_pin.sym} 1420 -900 0 1 {name=p80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -760 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -790 0 1 {name=p81 lab=vint_hi}
C {lab_pin.sym} 1380 -760 0 0 {name=p82 lab=out_hi_b}
C {lab_pin.sym} 1420 -730 0 1 {name=p83 lab=vss}
C {lab_pin.sym} 1420 -760 0 1 {name=p84 lab=vss}
T {small output inverters} 1240 -700 0 0 0.2 0.2 {}

T {low comparator} 400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M20 L=1 W=8 nf=1 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=p85 lab=tail_lo}
C {lab_pin.sym} 380 -400 0 0 {name=p86 lab=vint}
C {lab_pin.sym} 420 -370 0 1 {name=p87 lab=ya}
C {lab_pin.sym} 420 -400 0 1 {name=p88 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=M21 L=1 W=8 nf=1 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=p89 lab=tail_lo}
C {lab_pin.sym} 580 -400 0 0 {name=p90 lab=vlo}
C {lab_pin.sym} 620 -370 0 1 {name=p91 lab=yb}
C {lab_pin.sym} 620 -400 0 1 {name=p92 lab=vdd}
T {low-vt pair, vlo sits near 0.6 v} 420 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 0 {name=M22 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=p93 lab=ya}
C {lab_pin.sym} 380 -120 0 0 {name=p94 lab=ya}
C {lab_pin.sym} 420 -90 0 1 {name=p95 lab=vss}
C {lab_pin.sym} 420 -120 0 1 {name=p96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -260 0 0 {name=M23 L=2 W=2.3 nf=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0.1261 nrs=0.1261 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -290 0 1 {name=p97 lab=ya}
C {lab_pin.sym} 380 -260 0 0 {name=p98 lab=yb}
C {lab_pin.sym} 420 -230 0 1 {name=p99 lab=vss}
C {lab_pin.sym} 420 -260 0 1 {name=p100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -260 0 0 {name=M24 L=2 W=2.3 nf=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0.1261 nrs=0.1261 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -290 0 1 {name=p101 lab=yb}
C {lab_pin.sym} 580 -260 0 0 {name=p102 lab=ya}
C {lab_pin.sym} 620 -230 0 1 {name=p103 lab=vss}
C {lab_pin.sym} 620 -260 0 1 {name=p104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -120 0 0 {name=M25 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=p105 lab=yb}
C {lab_pin.sym} 580 -120 0 0 {name=p106 lab=yb}
C {lab_pin.sym} 620 -90 0 1 {name=p107 lab=vss}
C {lab_pin.sym} 620 -120 0 1 {name=p108 lab=vss}
T {cross pair 1.19x the diodes} 640 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -120 0 0 {name=M26 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=p109 lab=out_lo}
C {lab_pin.sym} 780 -120 0 0 {name=p110 lab=yb}
C {lab_pin.sym} 820 -90 0 1 {name=p111 lab=vss}
C {lab_pin.sym} 820 -120 0 1 {name=p112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -120 0 0 {name=M27 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 1 {name=p113 lab=mir_lo}
C {lab_pin.sym} 980 -120 0 0 {name=p114 lab=ya}
C {lab_pin.sym} 1020 -90 0 1 {name=p115 lab=vss}
C {lab_pin.sym} 1020 -120 0 1 {name=p116 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=M28 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=p117 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=p118 lab=mir_lo}
C {lab_pin.sym} 820 -370 0 1 {name=p119 lab=out_lo}
C {lab_pin.sym} 820 -400 0 1 {name=p120 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -400 0 0 {name=M29 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=p121 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=p122 lab=mir_lo}
C {lab_pin.sym} 1020 -370 0 1 {name=p123 lab=mir_lo}
C {lab_pin.sym} 1020 -400 0 1 {name=p124 lab=vdd}
T {second stage, low-vt for headroom} 840 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=p125 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=p126 lab=out_lo}
C {lab_pin.sym} 1220 -370 0 1 {name=p127 lab=out_lo_b}
C {lab_pin.sym} 1220 -400 0 1 {name=p128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -260 0 0 {name=M31 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -290 0 1 {name=p129 lab=out_lo_b}
C {lab_pin.sym} 1180 -260 0 0 {name=p130 lab=out_lo}
C {lab_pin.sym} 1220 -230 0 1 {name=p131 lab=vss}
C {lab_pin.sym} 1220 -260 0 1 {name=p132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=p133 lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=p134 lab=out_lo_b}
C {lab_pin.sym} 1420 -370 0 1 {name=p135 lab=vint_lo}
C {lab_pin.sym} 1420 -400 0 1 {name=p136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -260 0 0 {name=M33 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -290 0 1 {name=p137 lab=vint_lo}
C {lab_pin.sym} 1380 -260 0 0 {name=p138 lab=out_lo_b}
C {lab_pin.sym} 1420 -230 0 1 {name=p139 lab=vss}
C {lab_pin.sym} 1420 -260 0 1 {name=p140 lab=vss}

T {wire loads} 400 40 0 0 0.3 0.3 {}
C {capa.sym} 400 130 0 0 {name=cw1 m=1 value=3f footprint=1206 device="wire cap"}
C {lab_pin.sym} 400 100 0 0 {name=p141 lab=vint}
C {lab_pin.sym} 400 160 0 0 {name=p142 lab=vss}
C {capa.sym} 500 130 0 0 {name=cw2 m=1 value=2f footprint=1206 device="wire cap"}
C {lab_pin.sym} 500 100 0 0 {name=p143 lab=nbias}
C {lab_pin.sym} 500 160 0 0 {name=p144 lab=vss}
C {capa.sym} 600 130 0 0 {name=cw3 m=1 value=2f footprint=1206 device="wire cap"}
C {lab_pin.sym} 600 100 0 0 {name=p145 lab=ib_cmp}
C {lab_pin.sym} 600 160 0 0 {name=p146 lab=vss}
C {capa.sym} 700 130 0 0 {name=cw4 m=1 value=2f footprint=1206 device="wire cap"}
C {lab_pin.sym} 700 100 0 0 {name=p147 lab=vint_hi}
C {lab_pin.sym} 700 160 0 0 {name=p148 lab=vss}
C {capa.sym} 800 130 0 0 {name=cw5 m=1 value=2f footprint=1206 device="wire cap"}
C {lab_pin.sym} 800 100 0 0 {name=p149 lab=vint_lo}
C {lab_pin.sym} 800 160 0 0 {name=p150 lab=vss}
