v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -880 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -860 0 0 {name=p3 lab=bias_en}
C {opin.sym} -600 -840 0 0 {name=p4 lab=vlo}
C {opin.sym} -600 -820 0 0 {name=p5 lab=vmid}
C {opin.sym} -600 -800 0 0 {name=p6 lab=vhi}
C {opin.sym} -600 -780 0 0 {name=p7 lab=vcm}
C {opin.sym} -600 -760 0 0 {name=p8 lab=vcmp}
C {opin.sym} -600 -740 0 0 {name=p9 lab=vcmn}
C {opin.sym} -600 -720 0 0 {name=p10 lab=ib_cpi}
C {opin.sym} -600 -700 0 0 {name=p11 lab=ib_cpp}
C {opin.sym} -600 -680 0 0 {name=p12 lab=ib_vco}
C {opin.sym} -600 -660 0 0 {name=p13 lab=ib_cmp}
C {opin.sym} -600 -640 0 0 {name=p14 lab=ib_buf}
C {opin.sym} -600 -620 0 0 {name=p15r lab=ready}

T {enable} -400 -980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -900 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -930 0 1 {name=p15 lab=vdd}
C {lab_pin.sym} -420 -900 0 0 {name=p16 lab=bias_en}
C {lab_pin.sym} -380 -870 0 1 {name=p17 lab=enb}
C {lab_pin.sym} -380 -900 0 1 {name=p18 lab=vdd}
T {small inverter} -360 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -780 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -810 0 1 {name=p19 lab=enb}
C {lab_pin.sym} -420 -780 0 0 {name=p20 lab=bias_en}
C {lab_pin.sym} -380 -750 0 1 {name=p21 lab=vss}
C {lab_pin.sym} -380 -780 0 1 {name=p22 lab=vss}

T {self-biased reference} 0 -980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=M3 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=p23 lab=vdd}
C {lab_pin.sym} -20 -900 0 0 {name=p24 lab=pbias}
C {lab_pin.sym} 20 -870 0 1 {name=p25 lab=nbias}
C {lab_pin.sym} 20 -900 0 1 {name=p26 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -900 0 0 {name=M4 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -930 0 1 {name=p27 lab=vdd}
C {lab_pin.sym} 180 -900 0 0 {name=p28 lab=pbias}
C {lab_pin.sym} 220 -870 0 1 {name=p29 lab=pbias}
C {lab_pin.sym} 220 -900 0 1 {name=p30 lab=vdd}
T {l=2 for matching} 240 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -760 0 0 {name=M5 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -790 0 1 {name=p31 lab=nbias}
C {lab_pin.sym} -20 -760 0 0 {name=p32 lab=nbias}
C {lab_pin.sym} 20 -730 0 1 {name=p33 lab=vss}
C {lab_pin.sym} 20 -760 0 1 {name=p34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -760 0 0 {name=M6 L=2 W=2 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -790 0 1 {name=p35 lab=pbias}
C {lab_pin.sym} 180 -760 0 0 {name=p36 lab=nbias}
C {lab_pin.sym} 220 -730 0 1 {name=p37 lab=nsrc}
C {lab_pin.sym} 220 -760 0 1 {name=p38 lab=vss}
T {4x unit, sets the current with r1} 240 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 -620 0 0 {name=R1 W=1 L=57 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 -650 0 0 {name=p39 lab=nsrc}
C {lab_pin.sym} 220 -590 0 0 {name=p40 lab=vss}
C {lab_pin.sym} 200 -620 0 0 {name=p41 lab=vss}
T {about 5 uA at tt} 240 -600 0 0 0.2 0.2 {}

T {start-up} 400 -980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=M7 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -930 0 1 {name=p42 lab=vdd}
C {lab_pin.sym} 380 -900 0 0 {name=p43 lab=enb}
C {lab_pin.sym} 420 -870 0 1 {name=p44 lab=sense}
C {lab_pin.sym} 420 -900 0 1 {name=p45 lab=vdd}
T {weak pull-up, well under m8} 440 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -760 0 0 {name=M8 L=2 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -790 0 1 {name=p46 lab=sense}
C {lab_pin.sym} 380 -760 0 0 {name=p47 lab=nbias}
C {lab_pin.sym} 420 -730 0 1 {name=p48 lab=vss}
C {lab_pin.sym} 420 -760 0 1 {name=p49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -760 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -790 0 1 {name=p50 lab=sense}
C {lab_pin.sym} 580 -760 0 0 {name=p51 lab=enb}
C {lab_pin.sym} 620 -730 0 1 {name=p52 lab=vss}
C {lab_pin.sym} 620 -760 0 1 {name=p53 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -760 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -790 0 1 {name=p54 lab=pbias}
C {lab_pin.sym} 780 -760 0 0 {name=p55 lab=sense}
C {lab_pin.sym} 820 -730 0 1 {name=p56 lab=vss}
C {lab_pin.sym} 820 -760 0 1 {name=p57 lab=vss}
T {pulls pbias until m8 conducts} 840 -720 0 0 0.2 0.2 {}

T {disable clamps} 1000 -980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -900 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -930 0 1 {name=p58 lab=vdd}
C {lab_pin.sym} 980 -900 0 0 {name=p59 lab=bias_en}
C {lab_pin.sym} 1020 -870 0 1 {name=p60 lab=pbias}
C {lab_pin.sym} 1020 -900 0 1 {name=p61 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 1 {name=p62 lab=vdd}
C {lab_pin.sym} 1180 -900 0 0 {name=p63 lab=bias_en}
C {lab_pin.sym} 1220 -870 0 1 {name=p64 lab=pgate}
C {lab_pin.sym} 1220 -900 0 1 {name=p65 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -760 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -790 0 1 {name=p66 lab=nbias}
C {lab_pin.sym} 980 -760 0 0 {name=p67 lab=enb}
C {lab_pin.sym} 1020 -730 0 1 {name=p68 lab=vss}
C {lab_pin.sym} 1020 -760 0 1 {name=p69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -760 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -790 0 1 {name=p70 lab=nout}
C {lab_pin.sym} 1180 -760 0 0 {name=p71 lab=enb}
C {lab_pin.sym} 1220 -730 0 1 {name=p72 lab=vss}
C {lab_pin.sym} 1220 -760 0 1 {name=p73 lab=vss}
T {minimum switches} 1040 -720 0 0 0.2 0.2 {}

T {amplifier} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M15 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=p74 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=p75 lab=amp}
C {lab_pin.sym} 20 -370 0 1 {name=p76 lab=amp}
C {lab_pin.sym} 20 -400 0 1 {name=p77 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M16 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=p78 lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=p79 lab=amp}
C {lab_pin.sym} 220 -370 0 1 {name=p80 lab=pgate}
C {lab_pin.sym} 220 -400 0 1 {name=p81 lab=vdd}
T {l=1 loads, 2.5 uA a side} 240 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=M17 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=p82 lab=amp}
C {lab_pin.sym} -20 -260 0 0 {name=p83 lab=vset}
C {lab_pin.sym} 20 -230 0 1 {name=p84 lab=tail}
C {lab_pin.sym} 20 -260 0 1 {name=p85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=M18 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -290 0 1 {name=p86 lab=pgate}
C {lab_pin.sym} 180 -260 0 0 {name=p87 lab=vmid}
C {lab_pin.sym} 220 -230 0 1 {name=p88 lab=tail}
C {lab_pin.sym} 220 -260 0 1 {name=p89 lab=vss}
T {pair near weak inversion, vmid input} 240 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -140 0 0 {name=M19 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -170 0 1 {name=p90 lab=tail}
C {lab_pin.sym} 80 -140 0 0 {name=p91 lab=nbias}
C {lab_pin.sym} 120 -110 0 1 {name=p92 lab=vss}
C {lab_pin.sym} 120 -140 0 1 {name=p93 lab=vss}
T {copy of m5, 5 uA tail} 140 -120 0 0 0.2 0.2 {}

T {current setting} 400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M20 L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=p94 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=p95 lab=pgate}
C {lab_pin.sym} 420 -370 0 1 {name=p96 lab=vset}
C {lab_pin.sym} 420 -400 0 1 {name=p97 lab=vdd}
T {wide for headroom at ss, l=2 to match m21} 440 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -260 0 0 {name=R2[4:0] W=1 L=53.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -290 0 0 {name=p98 lab=vset,rset[3:0]}
C {lab_pin.sym} 420 -230 0 0 {name=p99 lab=rset[3:0],vss}
C {lab_pin.sym} 400 -260 0 0 {name=p100 lab=vss}
T {vmid across 90k gives 10 uA} 440 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -330 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -360 0 0 {name=p101 lab=pgate}
C {lab_pin.sym} 600 -300 0 0 {name=p102 lab=vset}
T {miller compensation} 620 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M21 L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=p103 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=p104 lab=pgate}
C {lab_pin.sym} 820 -370 0 1 {name=p105 lab=ngate}
C {lab_pin.sym} 820 -400 0 1 {name=p106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -260 0 0 {name=M22 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -290 0 1 {name=p107 lab=ngate}
C {lab_pin.sym} 780 -260 0 0 {name=p108 lab=ngate}
C {lab_pin.sym} 820 -230 0 1 {name=p109 lab=vss}
C {lab_pin.sym} 820 -260 0 1 {name=p110 lab=vss}

T {current outputs} 1000 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -260 0 0 {name=M23 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -290 0 1 {name=p111 lab=ib_cpi}
C {lab_pin.sym} 980 -260 0 0 {name=p112 lab=nout}
C {lab_pin.sym} 1020 -230 0 1 {name=p113 lab=vss}
C {lab_pin.sym} 1020 -260 0 1 {name=p114 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -260 0 0 {name=M24 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -290 0 1 {name=p115 lab=ib_cpp}
C {lab_pin.sym} 1180 -260 0 0 {name=p116 lab=nout}
C {lab_pin.sym} 1220 -230 0 1 {name=p117 lab=vss}
C {lab_pin.sym} 1220 -260 0 1 {name=p118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -260 0 0 {name=M25 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -290 0 1 {name=p119 lab=ib_vco}
C {lab_pin.sym} 1380 -260 0 0 {name=p120 lab=nout}
C {lab_pin.sym} 1420 -230 0 1 {name=p121 lab=vss}
C {lab_pin.sym} 1420 -260 0 1 {name=p122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -260 0 0 {name=M26 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -290 0 1 {name=p123 lab=ib_cmp}
C {lab_pin.sym} 1580 -260 0 0 {name=p124 lab=nout}
C {lab_pin.sym} 1620 -230 0 1 {name=p125 lab=vss}
C {lab_pin.sym} 1620 -260 0 1 {name=p126 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -260 0 0 {name=M27 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -290 0 1 {name=p127 lab=ib_buf}
C {lab_pin.sym} 1780 -260 0 0 {name=p128 lab=nout}
C {lab_pin.sym} 1820 -230 0 1 {name=p129 lab=vss}
C {lab_pin.sym} 1820 -260 0 1 {name=p130 lab=vss}
T {long l for output resistance, vdsat near 0.2 v} 1000 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -100 0 0 {name=R10[2:0] W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -130 0 0 {name=p163 lab=ngate,filt[1:0]}
C {lab_pin.sym} 1000 -70 0 0 {name=p164 lab=filt[1:0],nout}
C {lab_pin.sym} 980 -100 0 0 {name=p165 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -100 0 0 {name=C2 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=p166 lab=nout}
C {lab_pin.sym} 1200 -70 0 0 {name=p167 lab=vss}
T {30k and 2p, 2.5 mhz low-pass on the mirror gates} 1240 -90 0 0 0.2 0.2 {}
T {keeps the noise of m20 to m22 and the amplifier off the outputs above the loop bandwidth} 1240 -70 0 0 0.2 0.2 {}

T {ladder} 0 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R3[20:0] W=1 L=2 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 0 370 0 0 {name=p131 lab=vlo,lad1[19:0]}
C {lab_pin.sym} 0 430 0 0 {name=p132 lab=lad1[19:0],vss}
C {lab_pin.sym} -20 400 0 0 {name=p133 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R4[3:0] W=1 L=2 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 0 270 0 0 {name=p134 lab=vcmn,lad2[2:0]}
C {lab_pin.sym} 0 330 0 0 {name=p135 lab=lad2[2:0],vlo}
C {lab_pin.sym} -20 300 0 0 {name=p136 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R5[4:0] W=1 L=2 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 0 170 0 0 {name=p137 lab=vmid,lad3[3:0]}
C {lab_pin.sym} 0 230 0 0 {name=p138 lab=lad3[3:0],vcmn}
C {lab_pin.sym} -20 200 0 0 {name=p139 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R6[4:0] W=1 L=2 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 0 70 0 0 {name=p140 lab=vcmp,lad4[3:0]}
C {lab_pin.sym} 0 130 0 0 {name=p141 lab=lad4[3:0],vmid}
C {lab_pin.sym} -20 100 0 0 {name=p142 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 100 0 0 {name=R7[3:0] W=1 L=2 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 300 70 0 0 {name=p143 lab=vhi,lad5[2:0]}
C {lab_pin.sym} 300 130 0 0 {name=p144 lab=lad5[2:0],vcmp}
C {lab_pin.sym} 280 100 0 0 {name=p145 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=R8[20:0] W=1 L=2 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 300 170 0 0 {name=p146 lab=vdd,lad6[19:0]}
C {lab_pin.sym} 300 230 0 0 {name=p147 lab=lad6[19:0],vhi}
C {lab_pin.sym} 280 200 0 0 {name=p148 lab=vss}
T {60 equal units of about 515 ohm, 21 4 5 5 4 21 from vss} 340 300 0 0 0.2 0.2 {}

T {wire loads} 1000 40 0 0 0.3 0.3 {}
C {capa.sym} 1000 130 0 0 {name=cw1 m=1 value=5f footprint=1206 device="wire cap"}
C {lab_pin.sym} 1000 100 0 0 {name=p151 lab=nout}
C {lab_pin.sym} 1000 160 0 0 {name=p152 lab=vss}
C {capa.sym} 1100 130 0 0 {name=cw2 m=1 value=3f footprint=1206 device="wire cap"}
C {lab_pin.sym} 1100 100 0 0 {name=p153 lab=pgate}
C {lab_pin.sym} 1100 160 0 0 {name=p154 lab=vss}
C {capa.sym} 1200 130 0 0 {name=cw3 m=1 value=3f footprint=1206 device="wire cap"}
C {lab_pin.sym} 1200 100 0 0 {name=p155 lab=nbias}
C {lab_pin.sym} 1200 160 0 0 {name=p156 lab=vss}
C {capa.sym} 1300 130 0 0 {name=cw4 m=1 value=3f footprint=1206 device="wire cap"}
C {lab_pin.sym} 1300 100 0 0 {name=p157 lab=pbias}
C {lab_pin.sym} 1300 160 0 0 {name=p158 lab=vss}
C {capa.sym} 1400 130 0 0 {name=cw5 m=1 value=4f footprint=1206 device="wire cap"}
C {lab_pin.sym} 1400 100 0 0 {name=p159 lab=vmid}
C {lab_pin.sym} 1400 160 0 0 {name=p160 lab=vss}
C {capa.sym} 1500 130 0 0 {name=cw6 m=1 value=3f footprint=1206 device="wire cap"}
C {lab_pin.sym} 1500 100 0 0 {name=p161 lab=vset}
C {lab_pin.sym} 1500 160 0 0 {name=p162 lab=vss}

T {vcm buffer} 600 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=M28 L=1 W=4 nf=1 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=pm28d lab=buffer_tail}
C {lab_pin.sym} 680 700 0 0 {name=pm28g lab=nout}
C {lab_pin.sym} 720 730 0 1 {name=pm28s lab=vss}
C {lab_pin.sym} 720 700 0 1 {name=pm28b lab=vss}
T {about 45 uA tail, l=1 keeps the load on nout small} 740 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 550 0 0 {name=M29 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 520 0 1 {name=pm29d lab=buffer_mirror}
C {lab_pin.sym} 580 550 0 0 {name=pm29g lab=vcm}
C {lab_pin.sym} 620 580 0 1 {name=pm29s lab=buffer_tail}
C {lab_pin.sym} 620 550 0 1 {name=pm29b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 550 0 0 {name=M30 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 520 0 1 {name=pm30d lab=buffer_drive}
C {lab_pin.sym} 880 550 0 0 {name=pm30g lab=vmid}
C {lab_pin.sym} 920 580 0 1 {name=pm30s lab=buffer_tail}
C {lab_pin.sym} 920 550 0 1 {name=pm30b lab=vss}
T {low vt keeps the tail in saturation at ss and -40 c, l=2 for offset} 940 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M31 L=0.5 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=pm31d lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=pm31g lab=buffer_mirror}
C {lab_pin.sym} 620 430 0 1 {name=pm31s lab=buffer_mirror}
C {lab_pin.sym} 620 400 0 1 {name=pm31b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M32 L=0.5 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=pm32d lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=pm32g lab=buffer_mirror}
C {lab_pin.sym} 920 430 0 1 {name=pm32s lab=buffer_drive}
C {lab_pin.sym} 920 400 0 1 {name=pm32b lab=vdd}
T {density near m33, so mirror and drive sit alike} 940 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 450 0 0 {name=R11 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 420 0 0 {name=pr11t lab=buffer_drive}
C {lab_pin.sym} 1300 480 0 0 {name=pr11b lab=buffer_zero}
C {lab_pin.sym} 1280 450 0 0 {name=pr11x lab=vss}
T {about 27k, mid-band gain near 6 sets the output impedance} 1320 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 600 0 0 {name=C3 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=pc3t lab=buffer_zero}
C {lab_pin.sym} 1300 630 0 0 {name=pc3b lab=vss}
T {2 pF, integral path for the offset} 1320 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 400 0 0 {name=M33 L=0.15 W=4 nf=1 mult=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=pm33d lab=vdd}
C {lab_pin.sym} 1680 400 0 0 {name=pm33g lab=buffer_drive}
C {lab_pin.sym} 1720 430 0 1 {name=pm33s lab=vcm}
C {lab_pin.sym} 1720 400 0 1 {name=pm33b lab=vdd}
T {output, sources up to about 200 uA, l=0.15 for a small gate load} 1740 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=M34 L=1 W=4 nf=1 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=pm34d lab=vcm}
C {lab_pin.sym} 1680 600 0 0 {name=pm34g lab=nout}
C {lab_pin.sym} 1720 630 0 1 {name=pm34s lab=vss}
C {lab_pin.sym} 1720 600 0 1 {name=pm34b lab=vss}
T {about 110 uA sink, above the 45 uA that r_p can push in} 1740 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=pm35d lab=vdd}
C {lab_pin.sym} 2080 400 0 0 {name=pm35g lab=bias_en}
C {lab_pin.sym} 2120 430 0 1 {name=pm35s lab=buffer_drive}
C {lab_pin.sym} 2120 400 0 1 {name=pm35b lab=vdd}
T {holds m33 off while disabled} 2140 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 650 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=29.5 MF=16 spiceprefix=X}
C {lab_pin.sym} 2100 620 0 0 {name=pc4t lab=vcm}
C {lab_pin.sym} 2100 680 0 0 {name=pc4b lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2300 650 0 0 {name=C5 model=cap_mim_m3_2 W=30 L=29.5 MF=16 spiceprefix=X}
C {lab_pin.sym} 2300 620 0 0 {name=pc5t lab=vcm}
C {lab_pin.sym} 2300 680 0 0 {name=pc5b lab=vss}
T {57 pF stacked, the dominant pole, and vcm above 20 mhz} 2320 660 0 0 0.2 0.2 {}
C {capa.sym} 1600 130 0 0 {name=cw7 m=1 value=20f footprint=1206 device="wire cap"}
C {lab_pin.sym} 1600 100 0 0 {name=pw7a lab=vcm}
C {lab_pin.sym} 1600 160 0 0 {name=pw7b lab=vss}
C {capa.sym} 1700 130 0 0 {name=cw8 m=1 value=3f footprint=1206 device="wire cap"}
C {lab_pin.sym} 1700 100 0 0 {name=pw8a lab=buffer_drive}
C {lab_pin.sym} 1700 160 0 0 {name=pw8b lab=vss}
C {capa.sym} 1800 130 0 0 {name=cw9 m=1 value=2f footprint=1206 device="wire cap"}
C {lab_pin.sym} 1800 100 0 0 {name=pw9a lab=buffer_mirror}
C {lab_pin.sym} 1800 160 0 0 {name=pw9b lab=vss}
C {capa.sym} 1900 130 0 0 {name=cw10 m=1 value=2f footprint=1206 device="wire cap"}
C {lab_pin.sym} 1900 100 0 0 {name=pw10a lab=buffer_tail}
C {lab_pin.sym} 1900 160 0 0 {name=pw10b lab=vss}

T {readiness} 0 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1300 0 0 {name=M36 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1270 0 1 {name=m36d lab=ready_tail}
C {lab_pin.sym} 80 1300 0 0 {name=m36g lab=nout}
C {lab_pin.sym} 120 1330 0 1 {name=m36s lab=vss}
C {lab_pin.sym} 120 1300 0 1 {name=m36b lab=vss}
T {tail a quarter of an output mirror, none without the reference current} 140 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=M37 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=m37d lab=ready_diode}
C {lab_pin.sym} -20 1150 0 0 {name=m37g lab=vcm}
C {lab_pin.sym} 20 1180 0 1 {name=m37s lab=ready_tail}
C {lab_pin.sym} 20 1150 0 1 {name=m37b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1150 0 0 {name=M38 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1120 0 1 {name=m38d lab=ready_out}
C {lab_pin.sym} 180 1150 0 0 {name=m38g lab=vcmn}
C {lab_pin.sym} 220 1180 0 1 {name=m38s lab=ready_tail}
C {lab_pin.sym} 220 1150 0 1 {name=m38b lab=vss}
T {trips when vcm comes within 0.083 vdd of vmid (vcmn)} 240 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M39 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=m39s lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=m39g lab=ready_diode}
C {lab_pin.sym} 20 1030 0 1 {name=m39d lab=ready_diode}
C {lab_pin.sym} 20 1000 0 1 {name=m39b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=M40 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=m40s lab=vdd}
C {lab_pin.sym} 180 1000 0 0 {name=m40g lab=ready_diode}
C {lab_pin.sym} 220 1030 0 1 {name=m40d lab=ready_out}
C {lab_pin.sym} 220 1000 0 1 {name=m40b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=m41s lab=vdd}
C {lab_pin.sym} 480 1000 0 0 {name=m41g lab=ready_out}
C {lab_pin.sym} 520 1030 0 1 {name=m41d lab=ready_nand}
C {lab_pin.sym} 520 1000 0 1 {name=m41b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1000 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=m42s lab=vdd}
C {lab_pin.sym} 680 1000 0 0 {name=m42g lab=bias_en}
C {lab_pin.sym} 720 1030 0 1 {name=m42d lab=ready_nand}
C {lab_pin.sym} 720 1000 0 1 {name=m42b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1150 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1120 0 1 {name=m43d lab=ready_nand}
C {lab_pin.sym} 480 1150 0 0 {name=m43g lab=ready_out}
C {lab_pin.sym} 520 1180 0 1 {name=m43s lab=ready_stack}
C {lab_pin.sym} 520 1150 0 1 {name=m43b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1300 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1270 0 1 {name=m44d lab=ready_stack}
C {lab_pin.sym} 480 1300 0 0 {name=m44g lab=bias_en}
C {lab_pin.sym} 520 1330 0 1 {name=m44s lab=vss}
C {lab_pin.sym} 520 1300 0 1 {name=m44b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=m48d lab=ready_out}
C {lab_pin.sym} 280 1300 0 0 {name=m48g lab=enb}
C {lab_pin.sym} 320 1330 0 1 {name=m48s lab=vss}
C {lab_pin.sym} 320 1300 0 1 {name=m48b lab=vss}
T {holds the pair's output low while disabled, when it has no tail} 340 1340 0 0 0.2 0.2 {}
T {low while disabled, whatever vcm holds} 540 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=m45s lab=vdd}
C {lab_pin.sym} 880 1000 0 0 {name=m45g lab=ready_nand}
C {lab_pin.sym} 920 1030 0 1 {name=m45d lab=ready}
C {lab_pin.sym} 920 1000 0 1 {name=m45b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1150 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1120 0 1 {name=m46d lab=ready}
C {lab_pin.sym} 880 1150 0 0 {name=m46g lab=ready_nand}
C {lab_pin.sym} 920 1180 0 1 {name=m46s lab=vss}
C {lab_pin.sym} 920 1150 0 1 {name=m46b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1150 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1120 0 1 {name=m47d lab=vcm}
C {lab_pin.sym} 1180 1150 0 0 {name=m47g lab=enb}
C {lab_pin.sym} 1220 1180 0 1 {name=m47s lab=vss}
C {lab_pin.sym} 1220 1150 0 1 {name=m47b lab=vss}
T {empties vcm while disabled, and a restart then waits for the buffer like a first start} 1240 1170 0 0 0.2 0.2 {}
C {capa.sym} 1500 1150 0 0 {name=cw11 m=1 value=2f footprint=1206 device="wire cap"}
C {lab_pin.sym} 1500 1120 0 0 {name=pw11a lab=ready_out}
C {lab_pin.sym} 1500 1180 0 0 {name=pw11b lab=vss}
C {capa.sym} 1600 1150 0 0 {name=cw12 m=1 value=3f footprint=1206 device="wire cap"}
C {lab_pin.sym} 1600 1120 0 0 {name=pw12a lab=ready}
C {lab_pin.sym} 1600 1180 0 0 {name=pw12b lab=vss}
