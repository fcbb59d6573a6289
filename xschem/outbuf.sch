v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -610 0 0 {name=p4 lab=ring_en}
C {ipin.sym} -400 -580 0 0 {name=p5 lab=ib_buf}
C {opin.sym} -400 -550 0 0 {name=p6 lab=clk_p}
C {opin.sym} -400 -520 0 0 {name=p7 lab=clk_n}
T {enable} -20 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l2d lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2g lab=ring_en}
C {lab_pin.sym} 20 -170 0 1 {name=l2s lab=enb}
C {lab_pin.sym} 20 -200 0 1 {name=l2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1d lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=ring_en}
C {lab_pin.sym} 20 30 0 1 {name=l1s lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l1b lab=vss}
T {input gate} 280 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l5d lab=vdd}
C {lab_pin.sym} 280 -250 0 0 {name=l5g lab=in}
C {lab_pin.sym} 320 -220 0 1 {name=l5s lab=a1}
C {lab_pin.sym} 320 -250 0 1 {name=l5b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -250 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -280 0 1 {name=l6d lab=vdd}
C {lab_pin.sym} 480 -250 0 0 {name=l6g lab=ring_en}
C {lab_pin.sym} 520 -220 0 1 {name=l6s lab=a1}
C {lab_pin.sym} 520 -250 0 1 {name=l6b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l3d lab=a1}
C {lab_pin.sym} 280 0 0 0 {name=l3g lab=in}
C {lab_pin.sym} 320 30 0 1 {name=l3s lab=n1}
C {lab_pin.sym} 320 0 0 1 {name=l3b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l4d lab=n1}
C {lab_pin.sym} 280 150 0 0 {name=l4g lab=ring_en}
C {lab_pin.sym} 320 180 0 1 {name=l4s lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l4b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l8d lab=vdd}
C {lab_pin.sym} 680 -200 0 0 {name=l8g lab=a1}
C {lab_pin.sym} 720 -170 0 1 {name=l8s lab=a2}
C {lab_pin.sym} 720 -200 0 1 {name=l8b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l7d lab=a2}
C {lab_pin.sym} 680 0 0 0 {name=l7g lab=a1}
C {lab_pin.sym} 720 30 0 1 {name=l7s lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l7b lab=vss}
T {skewed stage} 980 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -350 0 0 {name=M9 L=0.3 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -380 0 1 {name=l9d lab=vdd}
C {lab_pin.sym} 980 -350 0 0 {name=l9g lab=bp}
C {lab_pin.sym} 1020 -320 0 1 {name=l9s lab=sp}
C {lab_pin.sym} 1020 -350 0 1 {name=l9b lab=vdd}
T {10x the bp diode} 1060 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l10d lab=sp}
C {lab_pin.sym} 980 -200 0 0 {name=l10g lab=a2}
C {lab_pin.sym} 1020 -170 0 1 {name=l10s lab=s}
C {lab_pin.sym} 1020 -200 0 1 {name=l10b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l11d lab=s}
C {lab_pin.sym} 980 0 0 0 {name=l11g lab=a2}
C {lab_pin.sym} 1020 30 0 1 {name=l11s lab=sn}
C {lab_pin.sym} 1020 0 0 1 {name=l11b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=M12 L=0.3 W=5.6 nf=1 mult=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0518 nrs=0.0518 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l12d lab=sn}
C {lab_pin.sym} 980 150 0 0 {name=l12g lab=bn}
C {lab_pin.sym} 1020 180 0 1 {name=l12s lab=vss}
C {lab_pin.sym} 1020 150 0 1 {name=l12b lab=vss}
T {11x the bn diode, centres the range} 1060 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -200 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -230 0 1 {name=l13d lab=vdd}
C {lab_pin.sym} 1230 -200 0 0 {name=l13g lab=a2}
C {lab_pin.sym} 1270 -170 0 1 {name=l13s lab=s}
C {lab_pin.sym} 1270 -200 0 1 {name=l13b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=M14 L=0.7 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l14d lab=s}
C {lab_pin.sym} 1230 0 0 0 {name=l14g lab=a2}
C {lab_pin.sym} 1270 30 0 1 {name=l14s lab=vss}
C {lab_pin.sym} 1270 0 0 1 {name=l14b lab=vss}
T {keepers bound the skew range
and hold the levels in standby} 1230 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 -100 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1450 -130 0 0 {name=lc1a lab=s}
C {lab_pin.sym} 1450 -70 0 0 {name=lc1b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -200 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 -230 0 1 {name=l16d lab=vdd}
C {lab_pin.sym} 1630 -200 0 0 {name=l16g lab=s}
C {lab_pin.sym} 1670 -170 0 1 {name=l16s lab=y}
C {lab_pin.sym} 1670 -200 0 1 {name=l16b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1650 0 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 -30 0 1 {name=l15d lab=y}
C {lab_pin.sym} 1630 0 0 0 {name=l15g lab=s}
C {lab_pin.sym} 1670 30 0 1 {name=l15s lab=vss}
C {lab_pin.sym} 1670 0 0 1 {name=l15b lab=vss}
T {split and drivers} 1930 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -200 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 -230 0 1 {name=l18d lab=vdd}
C {lab_pin.sym} 1930 -200 0 0 {name=l18g lab=y}
C {lab_pin.sym} 1970 -170 0 1 {name=l18s lab=ap}
C {lab_pin.sym} 1970 -200 0 1 {name=l18b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1950 0 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 -30 0 1 {name=l17d lab=ap}
C {lab_pin.sym} 1930 0 0 0 {name=l17g lab=y}
C {lab_pin.sym} 1970 30 0 1 {name=l17s lab=vss}
C {lab_pin.sym} 1970 0 0 1 {name=l17b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1950 350 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 320 0 1 {name=l19d lab=an}
C {lab_pin.sym} 1930 350 0 0 {name=l19g lab=vdd}
C {lab_pin.sym} 1970 380 0 1 {name=l19s lab=y}
C {lab_pin.sym} 1970 350 0 1 {name=l19b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1950 550 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 520 0 1 {name=l20d lab=an}
C {lab_pin.sym} 1930 550 0 0 {name=l20g lab=vss}
C {lab_pin.sym} 1970 580 0 1 {name=l20s lab=y}
C {lab_pin.sym} 1970 550 0 1 {name=l20b lab=vdd}
T {pass gate matches one inverter delay} 1880 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 -200 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -230 0 1 {name=l22d lab=vdd}
C {lab_pin.sym} 2230 -200 0 0 {name=l22g lab=ap}
C {lab_pin.sym} 2270 -170 0 1 {name=l22s lab=an}
C {lab_pin.sym} 2270 -200 0 1 {name=l22b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2250 0 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 1 {name=l21d lab=an}
C {lab_pin.sym} 2230 0 0 0 {name=l21g lab=ap}
C {lab_pin.sym} 2270 30 0 1 {name=l21s lab=vss}
C {lab_pin.sym} 2270 0 0 1 {name=l21b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2250 350 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 320 0 1 {name=l24d lab=vdd}
C {lab_pin.sym} 2230 350 0 0 {name=l24g lab=an}
C {lab_pin.sym} 2270 380 0 1 {name=l24s lab=ap}
C {lab_pin.sym} 2270 350 0 1 {name=l24b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2250 550 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 520 0 1 {name=l23d lab=ap}
C {lab_pin.sym} 2230 550 0 0 {name=l23g lab=an}
C {lab_pin.sym} 2270 580 0 1 {name=l23s lab=vss}
C {lab_pin.sym} 2270 550 0 1 {name=l23b lab=vss}
T {weak cross-coupled pair aligns the edges} 2200 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2550 -200 0 0 {name=M26 L=0.15 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 -230 0 1 {name=l26d lab=vdd}
C {lab_pin.sym} 2530 -200 0 0 {name=l26g lab=ap}
C {lab_pin.sym} 2570 -170 0 1 {name=l26s lab=clk_p}
C {lab_pin.sym} 2570 -200 0 1 {name=l26b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2550 0 0 0 {name=M25 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 -30 0 1 {name=l25d lab=clk_p}
C {lab_pin.sym} 2530 0 0 0 {name=l25g lab=ap}
C {lab_pin.sym} 2570 30 0 1 {name=l25s lab=vss}
C {lab_pin.sym} 2570 0 0 1 {name=l25b lab=vss}
T {clkbuf_8 plus 50f, kept at 2:1 because wider p devices
pull the crossing above mid-supply} 2600 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2550 350 0 0 {name=M28 L=0.15 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 320 0 1 {name=l28d lab=vdd}
C {lab_pin.sym} 2530 350 0 0 {name=l28g lab=an}
C {lab_pin.sym} 2570 380 0 1 {name=l28s lab=clk_n}
C {lab_pin.sym} 2570 350 0 1 {name=l28b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2550 550 0 0 {name=M27 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 520 0 1 {name=l27d lab=clk_n}
C {lab_pin.sym} 2530 550 0 0 {name=l27g lab=an}
C {lab_pin.sym} 2570 580 0 1 {name=l27s lab=vss}
C {lab_pin.sym} 2570 550 0 1 {name=l27b lab=vss}
T {output averages} 2830 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 -100 0 0 {name=R1 L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 -130 0 0 {name=lr1p lab=clk_p}
C {lab_pin.sym} 2900 -70 0 0 {name=lr1m lab=fp}
C {lab_pin.sym} 2880 -100 0 0 {name=lr1b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3050 -100 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 3050 -130 0 1 {name=lc2a lab=fp}
C {lab_pin.sym} 3050 -70 0 1 {name=lc2b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 400 0 0 {name=R2 L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 370 0 0 {name=lr2p lab=clk_n}
C {lab_pin.sym} 2900 430 0 0 {name=lr2m lab=fn}
C {lab_pin.sym} 2880 400 0 0 {name=lr2b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3050 400 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 3050 370 0 1 {name=lc3a lab=fn}
C {lab_pin.sym} 3050 430 0 1 {name=lc3b lab=vss}
T {about 1.4 ns} 2830 480 0 0 0.2 0.2 {}
T {bias} -20 780 0 0 0.3 0.3 {}
T {every resistor is high_po, because the voltage coefficient
of the xhigh model let nodes that float in standby
run away in the operating point} -20 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M29 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l29d lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l29g lab=ib_buf}
C {lab_pin.sym} 20 930 0 1 {name=l29s lab=ib_buf}
C {lab_pin.sym} 20 900 0 1 {name=l29b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=M30 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l30d lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=l30g lab=ib_buf}
C {lab_pin.sym} 320 930 0 1 {name=l30s lab=bm}
C {lab_pin.sym} 320 900 0 1 {name=l30b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l31d lab=bm}
C {lab_pin.sym} 280 1100 0 0 {name=l31g lab=enb}
C {lab_pin.sym} 320 1130 0 1 {name=l31s lab=nd}
C {lab_pin.sym} 320 1100 0 1 {name=l31b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=M32 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l32d lab=nd}
C {lab_pin.sym} 280 1300 0 0 {name=l32g lab=nd}
C {lab_pin.sym} 320 1330 0 1 {name=l32s lab=vss}
C {lab_pin.sym} 320 1300 0 1 {name=l32b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 550 1300 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 1270 0 1 {name=l33d lab=nd}
C {lab_pin.sym} 530 1300 0 0 {name=l33g lab=enb}
C {lab_pin.sym} 570 1330 0 1 {name=l33s lab=vss}
C {lab_pin.sym} 570 1300 0 1 {name=l33b lab=vss}
T {ring_en low cuts every tail} 260 1380 0 0 0.2 0.2 {}
T {w=8 for the tails too, so they stay in saturation at ss, 1.71 v and -40 c} 260 1410 0 0 0.2 0.2 {}
T {reference at 0.55 vdd} 780 780 0 0 0.3 0.3 {}
T {above mid-supply so the steering tails keep headroom
when vctl swings low for a long input high time} 780 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 900 0 0 {name=R3 L=103.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 870 0 0 {name=lr3p lab=vdd}
C {lab_pin.sym} 800 930 0 0 {name=lr3m lab=vref}
C {lab_pin.sym} 780 900 0 0 {name=lr3b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1100 0 0 {name=R4 L=126.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1070 0 0 {name=lr4p lab=vref}
C {lab_pin.sym} 800 1130 0 0 {name=lr4m lab=vss}
C {lab_pin.sym} 780 1100 0 0 {name=lr4b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 1000 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 970 0 1 {name=l34d lab=vctl}
C {lab_pin.sym} 1030 1000 0 0 {name=l34g lab=enb}
C {lab_pin.sym} 1070 1030 0 1 {name=l34s lab=vref}
C {lab_pin.sym} 1070 1000 0 1 {name=l34b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 1200 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 1170 0 1 {name=l35d lab=vctl}
C {lab_pin.sym} 1030 1200 0 0 {name=l35g lab=ring_en}
C {lab_pin.sym} 1070 1230 0 1 {name=l35s lab=vref}
C {lab_pin.sym} 1070 1200 0 1 {name=l35b lab=vdd}
T {vctl rests at vref in standby,
so a wake starts mid-range} 980 1260 0 0 0.2 0.2 {}
T {integrator} 1380 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 900 0 0 {name=M40 L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l40d lab=vdd}
C {lab_pin.sym} 1380 900 0 0 {name=l40g lab=d1}
C {lab_pin.sym} 1420 930 0 1 {name=l40s lab=d1}
C {lab_pin.sym} 1420 900 0 1 {name=l40b lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 900 0 0 {name=M41 L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 870 0 1 {name=l41d lab=vdd}
C {lab_pin.sym} 1680 900 0 0 {name=l41g lab=d1}
C {lab_pin.sym} 1720 930 0 1 {name=l41s lab=vctl}
C {lab_pin.sym} 1720 900 0 1 {name=l41b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1100 0 0 {name=M38 L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l38d lab=d1}
C {lab_pin.sym} 1380 1100 0 0 {name=l38g lab=fn}
C {lab_pin.sym} 1420 1130 0 1 {name=l38s lab=t1}
C {lab_pin.sym} 1420 1100 0 1 {name=l38b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1100 0 0 {name=M39 L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 1070 0 1 {name=l39d lab=vctl}
C {lab_pin.sym} 1680 1100 0 0 {name=l39g lab=fp}
C {lab_pin.sym} 1720 1130 0 1 {name=l39s lab=t2}
C {lab_pin.sym} 1720 1100 0 1 {name=l39b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1550 1300 0 0 {name=R5 L=47 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1550 1270 0 0 {name=lr5p lab=t1}
C {lab_pin.sym} 1550 1330 0 0 {name=lr5m lab=t2}
C {lab_pin.sym} 1530 1300 0 0 {name=lr5b lab=vss}
T {degeneration keeps the filter ripple
in the linear range} 1460 1350 0 0 0.2 0.2 {}
T {low vt pairs and loads, w=8 so the tails keep 0.2 v at ss, 1.71 v, -40 c
and d1 sits near vctl} 1460 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1450 0 0 {name=M36 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1420 0 1 {name=l36d lab=t1}
C {lab_pin.sym} 1380 1450 0 0 {name=l36g lab=nd}
C {lab_pin.sym} 1420 1480 0 1 {name=l36s lab=vss}
C {lab_pin.sym} 1420 1450 0 1 {name=l36b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1450 0 0 {name=M37 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1420 0 1 {name=l37d lab=t2}
C {lab_pin.sym} 1680 1450 0 0 {name=l37g lab=nd}
C {lab_pin.sym} 1720 1480 0 1 {name=l37s lab=vss}
C {lab_pin.sym} 1720 1450 0 1 {name=l37b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1100 0 0 {name=C4 model=cap_mim_m3_1 W=17.3 L=17.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 1070 0 1 {name=lc4a lab=vctl}
C {lab_pin.sym} 1900 1130 0 1 {name=lc4b lab=vss}
T {steering} 2180 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 900 0 0 {name=M46 L=0.3 W=2.4 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 870 0 1 {name=l46d lab=vdd}
C {lab_pin.sym} 2180 900 0 0 {name=l46g lab=bq}
C {lab_pin.sym} 2220 930 0 1 {name=l46s lab=bq}
C {lab_pin.sym} 2220 900 0 1 {name=l46b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 900 0 0 {name=M47 L=0.3 W=2.4 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 870 0 1 {name=l47d lab=vdd}
C {lab_pin.sym} 2480 900 0 0 {name=l47g lab=bp}
C {lab_pin.sym} 2520 930 0 1 {name=l47s lab=bp}
C {lab_pin.sym} 2520 900 0 1 {name=l47b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=M48 L=0.3 W=2.4 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l48d lab=vdd}
C {lab_pin.sym} 2780 900 0 0 {name=l48g lab=bq}
C {lab_pin.sym} 2820 930 0 1 {name=l48s lab=bn}
C {lab_pin.sym} 2820 900 0 1 {name=l48b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1100 0 0 {name=M49 L=0.3 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1070 0 1 {name=l49d lab=bn}
C {lab_pin.sym} 2780 1100 0 0 {name=l49g lab=bn}
C {lab_pin.sym} 2820 1130 0 1 {name=l49s lab=vss}
C {lab_pin.sym} 2820 1100 0 1 {name=l49b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1100 0 0 {name=M42 L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 1 {name=l42d lab=bq}
C {lab_pin.sym} 2180 1100 0 0 {name=l42g lab=vctl}
C {lab_pin.sym} 2220 1130 0 1 {name=l42s lab=q1}
C {lab_pin.sym} 2220 1100 0 1 {name=l42b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1100 0 0 {name=M43 L=1 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1070 0 1 {name=l43d lab=bp}
C {lab_pin.sym} 2480 1100 0 0 {name=l43g lab=vref}
C {lab_pin.sym} 2520 1130 0 1 {name=l43s lab=q2}
C {lab_pin.sym} 2520 1100 0 1 {name=l43b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2350 1300 0 0 {name=R6 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2350 1270 0 0 {name=lr6p lab=q1}
C {lab_pin.sym} 2350 1330 0 0 {name=lr6m lab=q2}
C {lab_pin.sym} 2330 1300 0 0 {name=lr6b lab=vss}
T {softens the steering, short enough that vctl
swings little and the steering tails keep headroom} 2260 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1450 0 0 {name=M44 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1420 0 1 {name=l44d lab=q1}
C {lab_pin.sym} 2180 1450 0 0 {name=l44g lab=nd}
C {lab_pin.sym} 2220 1480 0 1 {name=l44s lab=vss}
C {lab_pin.sym} 2220 1450 0 1 {name=l44b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1450 0 0 {name=M45 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1420 0 1 {name=l45d lab=q2}
C {lab_pin.sym} 2480 1450 0 0 {name=l45g lab=nd}
C {lab_pin.sym} 2520 1480 0 1 {name=l45s lab=vss}
C {lab_pin.sym} 2520 1450 0 1 {name=l45b lab=vss}
T {wire loads} -20 1600 0 0 0.3 0.3 {}
C {capa.sym} 0 1700 0 0 {name=cw1 m=1 value=1f footprint=1206 device="wire cap"}
C {lab_pin.sym} 0 1670 0 0 {name=lw1a lab=a2}
C {lab_pin.sym} 0 1730 0 0 {name=lw1b lab=vss}
C {capa.sym} 200 1700 0 0 {name=cw2 m=1 value=1f footprint=1206 device="wire cap"}
C {lab_pin.sym} 200 1670 0 0 {name=lw2a lab=s}
C {lab_pin.sym} 200 1730 0 0 {name=lw2b lab=vss}
C {capa.sym} 400 1700 0 0 {name=cw3 m=1 value=2f footprint=1206 device="wire cap"}
C {lab_pin.sym} 400 1670 0 0 {name=lw3a lab=y}
C {lab_pin.sym} 400 1730 0 0 {name=lw3b lab=vss}
C {capa.sym} 600 1700 0 0 {name=cw4 m=1 value=2f footprint=1206 device="wire cap"}
C {lab_pin.sym} 600 1670 0 0 {name=lw4a lab=ap}
C {lab_pin.sym} 600 1730 0 0 {name=lw4b lab=vss}
C {capa.sym} 800 1700 0 0 {name=cw5 m=1 value=2f footprint=1206 device="wire cap"}
C {lab_pin.sym} 800 1670 0 0 {name=lw5a lab=an}
C {lab_pin.sym} 800 1730 0 0 {name=lw5b lab=vss}
C {capa.sym} 1000 1700 0 0 {name=cw6 m=1 value=2f footprint=1206 device="wire cap"}
C {lab_pin.sym} 1000 1670 0 0 {name=lw6a lab=bp}
C {lab_pin.sym} 1000 1730 0 0 {name=lw6b lab=vss}
C {capa.sym} 1200 1700 0 0 {name=cw7 m=1 value=2f footprint=1206 device="wire cap"}
C {lab_pin.sym} 1200 1670 0 0 {name=lw7a lab=bn}
C {lab_pin.sym} 1200 1730 0 0 {name=lw7b lab=vss}
C {capa.sym} 1400 1700 0 0 {name=cw8 m=1 value=2f footprint=1206 device="wire cap"}
C {lab_pin.sym} 1400 1670 0 0 {name=lw8a lab=vctl}
C {lab_pin.sym} 1400 1730 0 0 {name=lw8b lab=vss}
