v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -880 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -860 0 0 {name=p3 lab=fin}
C {ipin.sym} -600 -840 0 0 {name=p4 lab=p}
C {ipin.sym} -600 -820 0 0 {name=p5 lab=modin}
C {ipin.sym} -600 -800 0 0 {name=p6 lab=rst}
C {ipin.sym} -600 -780 0 0 {name=p7 lab=rstb}
C {opin.sym} -600 -760 0 0 {name=p8 lab=fo}
C {opin.sym} -600 -740 0 0 {name=p9 lab=modout}
T {static gates} 0 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -650 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -680 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -650 0 0 {name=l2 lab=q1}
C {lab_pin.sym} 20 -620 0 1 {name=l3 lab=q1b}
C {lab_pin.sym} 20 -650 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -530 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -560 0 1 {name=l5 lab=q1b}
C {lab_pin.sym} -20 -530 0 0 {name=l6 lab=q1}
C {lab_pin.sym} 20 -500 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -530 0 1 {name=l8 lab=vss}
T {drives two latch inputs and the output stage} -20 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -650 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -680 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 230 -650 0 0 {name=l10 lab=q1b}
C {lab_pin.sym} 270 -620 0 1 {name=l11 lab=fo}
C {lab_pin.sym} 270 -650 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 -530 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -560 0 1 {name=l13 lab=fo}
C {lab_pin.sym} 230 -530 0 0 {name=l14 lab=q1b}
C {lab_pin.sym} 270 -500 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 270 -530 0 1 {name=l16 lab=vss}
T {clocks nine gates of the next cell} 230 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -650 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -680 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 480 -650 0 0 {name=l18 lab=p}
C {lab_pin.sym} 520 -620 0 1 {name=l19 lab=swb}
C {lab_pin.sym} 520 -650 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 650 -650 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -680 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 630 -650 0 0 {name=l22 lab=modin}
C {lab_pin.sym} 670 -620 0 1 {name=l23 lab=swb}
C {lab_pin.sym} 670 -650 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -530 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -560 0 1 {name=l25 lab=swb}
C {lab_pin.sym} 480 -530 0 0 {name=l26 lab=modin}
C {lab_pin.sym} 520 -500 0 1 {name=l27 lab=nsw}
C {lab_pin.sym} 520 -530 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 650 -530 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -560 0 1 {name=l29 lab=nsw}
C {lab_pin.sym} 630 -530 0 0 {name=l30 lab=p}
C {lab_pin.sym} 670 -500 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 670 -530 0 1 {name=l32 lab=vss}
T {swallow request, p and modin} 480 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -650 0 0 {name=M9 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.223 nrs=0.223 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -680 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 880 -650 0 0 {name=l34 lab=modin}
C {lab_pin.sym} 920 -620 0 1 {name=l35 lab=modinb}
C {lab_pin.sym} 920 -650 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -530 0 0 {name=M10 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -560 0 1 {name=l37 lab=modinb}
C {lab_pin.sym} 880 -530 0 0 {name=l38 lab=modin}
C {lab_pin.sym} 920 -500 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 -530 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -650 0 0 {name=M11 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.223 nrs=0.223 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 -680 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1130 -650 0 0 {name=l42 lab=p}
C {lab_pin.sym} 1170 -620 0 1 {name=l43 lab=pb}
C {lab_pin.sym} 1170 -650 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -530 0 0 {name=M12 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 -560 0 1 {name=l45 lab=pb}
C {lab_pin.sym} 1130 -530 0 0 {name=l46 lab=p}
C {lab_pin.sym} 1170 -500 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1170 -530 0 1 {name=l48 lab=vss}
T {q1 stage, next q1 = nor(q1, q2)} 0 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l50 lab=q1}
C {lab_pin.sym} 20 -170 0 1 {name=l51 lab=a1s1}
C {lab_pin.sym} 20 -200 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l53 lab=a1s1}
C {lab_pin.sym} -20 -80 0 0 {name=l54 lab=q2}
C {lab_pin.sym} 20 -50 0 1 {name=l55 lab=a1s2}
C {lab_pin.sym} 20 -80 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l57 lab=a1s2}
C {lab_pin.sym} -20 40 0 0 {name=l58 lab=fin}
C {lab_pin.sym} 20 70 0 1 {name=l59 lab=a1}
C {lab_pin.sym} 20 40 0 1 {name=l60 lab=vdd}
T {three in series, sized to charge a1 in half a period} -20 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M16 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l61 lab=a1}
C {lab_pin.sym} -20 160 0 0 {name=l62 lab=q1}
C {lab_pin.sym} 20 190 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=M17 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l65 lab=a1}
C {lab_pin.sym} -20 280 0 0 {name=l66 lab=q2}
C {lab_pin.sym} 20 310 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 -200 0 0 {name=M18 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -230 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 230 -200 0 0 {name=l70 lab=fin}
C {lab_pin.sym} 270 -170 0 1 {name=l71 lab=b1}
C {lab_pin.sym} 270 -200 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 -80 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -110 0 1 {name=l73 lab=b1}
C {lab_pin.sym} 230 -80 0 0 {name=l74 lab=a1}
C {lab_pin.sym} 270 -50 0 1 {name=l75 lab=b1s}
C {lab_pin.sym} 270 -80 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 40 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 10 0 1 {name=l77 lab=b1s}
C {lab_pin.sym} 230 40 0 0 {name=l78 lab=fin}
C {lab_pin.sym} 270 70 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 270 40 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l82 lab=rst}
C {lab_pin.sym} 520 -170 0 1 {name=l83 lab=q1u}
C {lab_pin.sym} 520 -200 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -80 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -110 0 1 {name=l85 lab=q1u}
C {lab_pin.sym} 480 -80 0 0 {name=l86 lab=b1}
C {lab_pin.sym} 520 -50 0 1 {name=l87 lab=q1}
C {lab_pin.sym} 520 -80 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 40 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=l89 lab=q1}
C {lab_pin.sym} 480 40 0 0 {name=l90 lab=fin}
C {lab_pin.sym} 520 70 0 1 {name=l91 lab=q1z}
C {lab_pin.sym} 520 40 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l93 lab=q1z}
C {lab_pin.sym} 480 160 0 0 {name=l94 lab=b1}
C {lab_pin.sym} 520 190 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 520 160 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 280 0 0 {name=M25 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 250 0 1 {name=l97 lab=q1}
C {lab_pin.sym} 480 280 0 0 {name=l98 lab=rst}
C {lab_pin.sym} 520 310 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 520 280 0 1 {name=l100 lab=vss}
T {clear} 480 340 0 0 0.2 0.2 {}
T {precharge and evaluate, one gate load} 230 100 0 0 0.2 0.2 {}
T {series rst device blocks the pull-up while cleared} 480 -270 0 0 0.2 0.2 {}
T {q2 stage, next q2 = q1 and p and modin} 0 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l102 lab=q1b}
C {lab_pin.sym} 20 630 0 1 {name=l103 lab=a2s1}
C {lab_pin.sym} 20 600 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l105 lab=a2s1}
C {lab_pin.sym} -20 720 0 0 {name=l106 lab=swb}
C {lab_pin.sym} 20 750 0 1 {name=l107 lab=a2s2}
C {lab_pin.sym} 20 720 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l109 lab=a2s2}
C {lab_pin.sym} -20 840 0 0 {name=l110 lab=fin}
C {lab_pin.sym} 20 870 0 1 {name=l111 lab=a2}
C {lab_pin.sym} 20 840 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M29 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l113 lab=a2}
C {lab_pin.sym} -20 960 0 0 {name=l114 lab=q1b}
C {lab_pin.sym} 20 990 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=M30 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l117 lab=a2}
C {lab_pin.sym} -20 1080 0 0 {name=l118 lab=swb}
C {lab_pin.sym} 20 1110 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 20 1080 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 600 0 0 {name=M31 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 570 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 230 600 0 0 {name=l122 lab=fin}
C {lab_pin.sym} 270 630 0 1 {name=l123 lab=b2}
C {lab_pin.sym} 270 600 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 720 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 690 0 1 {name=l125 lab=b2}
C {lab_pin.sym} 230 720 0 0 {name=l126 lab=a2}
C {lab_pin.sym} 270 750 0 1 {name=l127 lab=b2s}
C {lab_pin.sym} 270 720 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 840 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 810 0 1 {name=l129 lab=b2s}
C {lab_pin.sym} 230 840 0 0 {name=l130 lab=fin}
C {lab_pin.sym} 270 870 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 270 840 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 480 600 0 0 {name=l134 lab=rst}
C {lab_pin.sym} 520 630 0 1 {name=l135 lab=q2u}
C {lab_pin.sym} 520 600 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 720 0 0 {name=M35 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 690 0 1 {name=l137 lab=q2u}
C {lab_pin.sym} 480 720 0 0 {name=l138 lab=b2}
C {lab_pin.sym} 520 750 0 1 {name=l139 lab=q2}
C {lab_pin.sym} 520 720 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 840 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 810 0 1 {name=l141 lab=q2}
C {lab_pin.sym} 480 840 0 0 {name=l142 lab=fin}
C {lab_pin.sym} 520 870 0 1 {name=l143 lab=q2z}
C {lab_pin.sym} 520 840 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 960 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 930 0 1 {name=l145 lab=q2z}
C {lab_pin.sym} 480 960 0 0 {name=l146 lab=b2}
C {lab_pin.sym} 520 990 0 1 {name=l147 lab=q2w}
C {lab_pin.sym} 520 960 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1080 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1050 0 1 {name=l149 lab=q2w}
C {lab_pin.sym} 480 1080 0 0 {name=l150 lab=rstb}
C {lab_pin.sym} 520 1110 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 520 1080 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 600 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 570 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 730 600 0 0 {name=l154 lab=rstb}
C {lab_pin.sym} 770 630 0 1 {name=l155 lab=q2v}
C {lab_pin.sym} 770 600 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 720 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 690 0 1 {name=l157 lab=q2v}
C {lab_pin.sym} 730 720 0 0 {name=l158 lab=pb}
C {lab_pin.sym} 770 750 0 1 {name=l159 lab=q2}
C {lab_pin.sym} 770 720 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 840 0 0 {name=M41 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 810 0 1 {name=l161 lab=q2}
C {lab_pin.sym} 730 840 0 0 {name=l162 lab=rst}
C {lab_pin.sym} 770 870 0 1 {name=l163 lab=q2c}
C {lab_pin.sym} 770 840 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 960 0 0 {name=M42 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 930 0 1 {name=l165 lab=q2c}
C {lab_pin.sym} 730 960 0 0 {name=l166 lab=pb}
C {lab_pin.sym} 770 990 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 770 960 0 1 {name=l168 lab=vss}
T {only fight a blocked stage, so near minimum} 730 1040 0 0 0.2 0.2 {}
T {in reset q2 is loaded with p, so the first count is the full ratio} 730 1020 0 0 0.2 0.2 {}
T {m stage, next modout = q1 and modin} 0 1280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M43 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l170 lab=q1b}
C {lab_pin.sym} 20 1430 0 1 {name=l171 lab=a3s1}
C {lab_pin.sym} 20 1400 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1520 0 0 {name=M44 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1490 0 1 {name=l173 lab=a3s1}
C {lab_pin.sym} -20 1520 0 0 {name=l174 lab=modinb}
C {lab_pin.sym} 20 1550 0 1 {name=l175 lab=a3s2}
C {lab_pin.sym} 20 1520 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1640 0 0 {name=M45 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1610 0 1 {name=l177 lab=a3s2}
C {lab_pin.sym} -20 1640 0 0 {name=l178 lab=fin}
C {lab_pin.sym} 20 1670 0 1 {name=l179 lab=a3}
C {lab_pin.sym} 20 1640 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=M46 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l181 lab=a3}
C {lab_pin.sym} -20 1760 0 0 {name=l182 lab=q1b}
C {lab_pin.sym} 20 1790 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1880 0 0 {name=M47 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l185 lab=a3}
C {lab_pin.sym} -20 1880 0 0 {name=l186 lab=modinb}
C {lab_pin.sym} 20 1910 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 20 1880 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 1400 0 0 {name=M48 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 1370 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 230 1400 0 0 {name=l190 lab=fin}
C {lab_pin.sym} 270 1430 0 1 {name=l191 lab=b3}
C {lab_pin.sym} 270 1400 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 1520 0 0 {name=M49 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 1490 0 1 {name=l193 lab=b3}
C {lab_pin.sym} 230 1520 0 0 {name=l194 lab=a3}
C {lab_pin.sym} 270 1550 0 1 {name=l195 lab=b3s}
C {lab_pin.sym} 270 1520 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 1640 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 1610 0 1 {name=l197 lab=b3s}
C {lab_pin.sym} 230 1640 0 0 {name=l198 lab=fin}
C {lab_pin.sym} 270 1670 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 270 1640 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 1400 0 0 {name=M51 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 480 1400 0 0 {name=l202 lab=rst}
C {lab_pin.sym} 520 1430 0 1 {name=l203 lab=mu}
C {lab_pin.sym} 520 1400 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 1520 0 0 {name=M52 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1490 0 1 {name=l205 lab=mu}
C {lab_pin.sym} 480 1520 0 0 {name=l206 lab=b3}
C {lab_pin.sym} 520 1550 0 1 {name=l207 lab=modout}
C {lab_pin.sym} 520 1520 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1640 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1610 0 1 {name=l209 lab=modout}
C {lab_pin.sym} 480 1640 0 0 {name=l210 lab=fin}
C {lab_pin.sym} 520 1670 0 1 {name=l211 lab=mz}
C {lab_pin.sym} 520 1640 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1760 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1730 0 1 {name=l213 lab=mz}
C {lab_pin.sym} 480 1760 0 0 {name=l214 lab=b3}
C {lab_pin.sym} 520 1790 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 520 1760 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1880 0 0 {name=M55 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1850 0 1 {name=l217 lab=modout}
C {lab_pin.sym} 480 1880 0 0 {name=l218 lab=rst}
C {lab_pin.sym} 520 1910 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 520 1880 0 1 {name=l220 lab=vss}
T {clear} 480 1940 0 0 0.2 0.2 {}
C {capa.sym} 800 -560 0 0 {name=cw1 m=1 value=2f footprint=1206 device="wire cap"}
C {lab_pin.sym} 800 -590 0 0 {name=l221 lab=fo}
C {lab_pin.sym} 800 -530 0 0 {name=l222 lab=vss}
