v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -680 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -660 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -640 0 0 {name=p4 lab=ratio[2:0]}
C {ipin.sym} -600 -620 0 0 {name=p5 lab=div_rst}
C {opin.sym} -600 -600 0 0 {name=p6 lab=fb}
C {opin.sym} -600 -580 0 0 {name=p7 lab=fbq}
T {clock buffer} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=M1 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.223 nrs=0.223 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -420 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} -20 -450 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -480 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -450 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -330 0 0 {name=M2 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -360 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} -20 -330 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -300 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -330 0 1 {name=l8 lab=vss}
T {small input, about 3 fF on the ring tap} -20 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -450 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -420 0 1 {name=l9 lab=ck}
C {lab_pin.sym} 230 -450 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 270 -480 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 270 -450 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 -330 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -360 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 230 -330 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 270 -300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 270 -330 0 1 {name=l16 lab=vss}
C {capa.sym} 400 -390 0 0 {name=cw1 m=1 value=3f footprint=1206 device="wire cap"}
C {lab_pin.sym} 400 -420 0 0 {name=l17 lab=ck}
C {lab_pin.sym} 400 -360 0 0 {name=l18 lab=vss}
T {reset retiming on the falling clock edge} 600 -560 0 0 0.3 0.3 {}
T {releasing between a falling and a rising edge leaves every output stage holding its reset value} 600 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -450 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -420 0 1 {name=l19 lab=rs1}
C {lab_pin.sym} 580 -450 0 0 {name=l20 lab=div_rst}
C {lab_pin.sym} 620 -480 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 620 -450 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -330 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -300 0 1 {name=l23 lab=ra}
C {lab_pin.sym} 580 -330 0 0 {name=l24 lab=ckb}
C {lab_pin.sym} 620 -360 0 1 {name=l25 lab=rs1}
C {lab_pin.sym} 620 -330 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -210 0 0 {name=M7 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -240 0 1 {name=l27 lab=ra}
C {lab_pin.sym} 580 -210 0 0 {name=l28 lab=div_rst}
C {lab_pin.sym} 620 -180 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 620 -210 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 850 -450 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -420 0 1 {name=l31 lab=rb}
C {lab_pin.sym} 830 -450 0 0 {name=l32 lab=ckb}
C {lab_pin.sym} 870 -480 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 870 -450 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 850 -330 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -360 0 1 {name=l35 lab=rb}
C {lab_pin.sym} 830 -330 0 0 {name=l36 lab=ra}
C {lab_pin.sym} 870 -300 0 1 {name=l37 lab=ry}
C {lab_pin.sym} 870 -330 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 -210 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -240 0 1 {name=l39 lab=ry}
C {lab_pin.sym} 830 -210 0 0 {name=l40 lab=ckb}
C {lab_pin.sym} 870 -180 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 870 -210 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -450 0 0 {name=M11 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -420 0 1 {name=l43 lab=go}
C {lab_pin.sym} 1080 -450 0 0 {name=l44 lab=rb}
C {lab_pin.sym} 1120 -480 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1120 -450 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -330 0 0 {name=M12 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -360 0 1 {name=l47 lab=go}
C {lab_pin.sym} 1080 -330 0 0 {name=l48 lab=ckb}
C {lab_pin.sym} 1120 -300 0 1 {name=l49 lab=rz}
C {lab_pin.sym} 1120 -330 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -210 0 0 {name=M13 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -240 0 1 {name=l51 lab=rz}
C {lab_pin.sym} 1080 -210 0 0 {name=l52 lab=rb}
C {lab_pin.sym} 1120 -180 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1120 -210 0 1 {name=l54 lab=vss}
T {reset asserts at once and releases on the retimed edge} 1350 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -450 0 0 {name=M14 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.223 nrs=0.223 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -420 0 1 {name=l55 lab=drb}
C {lab_pin.sym} 1330 -450 0 0 {name=l56 lab=div_rst}
C {lab_pin.sym} 1370 -480 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1370 -450 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -330 0 0 {name=M15 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -360 0 1 {name=l59 lab=drb}
C {lab_pin.sym} 1330 -330 0 0 {name=l60 lab=div_rst}
C {lab_pin.sym} 1370 -300 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1370 -330 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -450 0 0 {name=M16 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -420 0 1 {name=l63 lab=rst}
C {lab_pin.sym} 1580 -450 0 0 {name=l64 lab=drb}
C {lab_pin.sym} 1620 -480 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1620 -450 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -450 0 0 {name=M17 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -420 0 1 {name=l67 lab=rst}
C {lab_pin.sym} 1730 -450 0 0 {name=l68 lab=go}
C {lab_pin.sym} 1770 -480 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1770 -450 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -330 0 0 {name=M18 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -360 0 1 {name=l71 lab=rst}
C {lab_pin.sym} 1580 -330 0 0 {name=l72 lab=drb}
C {lab_pin.sym} 1620 -300 0 1 {name=l73 lab=rstn}
C {lab_pin.sym} 1620 -330 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -210 0 0 {name=M19 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -240 0 1 {name=l75 lab=rstn}
C {lab_pin.sym} 1580 -210 0 0 {name=l76 lab=go}
C {lab_pin.sym} 1620 -180 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1620 -210 0 1 {name=l78 lab=vss}
T {releases eighteen gates within half a clock period} 1580 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -450 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 -420 0 1 {name=l79 lab=rstb}
C {lab_pin.sym} 1930 -450 0 0 {name=l80 lab=rst}
C {lab_pin.sym} 1970 -480 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1970 -450 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -330 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 -360 0 1 {name=l83 lab=rstb}
C {lab_pin.sym} 1930 -330 0 0 {name=l84 lab=rst}
C {lab_pin.sym} 1970 -300 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1970 -330 0 1 {name=l86 lab=vss}
C {capa.sym} 2100 -390 0 0 {name=cw2 m=1 value=4f footprint=1206 device="wire cap"}
C {lab_pin.sym} 2100 -420 0 0 {name=l87 lab=rst}
C {lab_pin.sym} 2100 -360 0 0 {name=l88 lab=vss}
C {capa.sym} 2200 -390 0 0 {name=cw3 m=1 value=2f footprint=1206 device="wire cap"}
C {lab_pin.sym} 2200 -420 0 0 {name=l89 lab=rstb}
C {lab_pin.sym} 2200 -360 0 0 {name=l90 lab=vss}
T {2/3 chain, n = 8 + ratio} 0 40 0 0 0.3 0.3 {}
C {tspc23.sym} 100 200 0 0 {name=x0}
C {lab_pin.sym} 20 120 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 20 140 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l93 lab=ck}
C {lab_pin.sym} 20 180 0 0 {name=l94 lab=ratio[0]}
C {lab_pin.sym} 20 200 0 0 {name=l95 lab=mod1}
C {lab_pin.sym} 20 220 0 0 {name=l96 lab=rst}
C {lab_pin.sym} 20 240 0 0 {name=l97 lab=rstb}
C {lab_pin.sym} 180 160 0 1 {name=l98 lab=div1}
C {lab_pin.sym} 180 200 0 1 {name=l99 lab=mod0}
C {tspc23.sym} 500 200 0 0 {name=x1}
C {lab_pin.sym} 420 120 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 420 140 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 420 160 0 0 {name=l102 lab=div1}
C {lab_pin.sym} 420 180 0 0 {name=l103 lab=ratio[1]}
C {lab_pin.sym} 420 200 0 0 {name=l104 lab=mod2}
C {lab_pin.sym} 420 220 0 0 {name=l105 lab=rst}
C {lab_pin.sym} 420 240 0 0 {name=l106 lab=rstb}
C {lab_pin.sym} 580 160 0 1 {name=l107 lab=div2}
C {lab_pin.sym} 580 200 0 1 {name=l108 lab=mod1}
C {tspc23.sym} 900 200 0 0 {name=x2}
C {lab_pin.sym} 820 120 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 820 140 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 820 160 0 0 {name=l111 lab=div2}
C {lab_pin.sym} 820 180 0 0 {name=l112 lab=ratio[2]}
C {lab_pin.sym} 820 200 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 820 220 0 0 {name=l114 lab=rst}
C {lab_pin.sym} 820 240 0 0 {name=l115 lab=rstb}
C {lab_pin.sym} 980 160 0 1 {name=l116 lab=div3}
C {lab_pin.sym} 980 200 0 1 {name=l117 lab=mod2}
T {last cell always sees modin high} 820 280 0 0 0.2 0.2 {}
C {capa.sym} 1100 230 0 0 {name=cw4 m=1 value=2f footprint=1206 device="wire cap"}
C {lab_pin.sym} 1100 200 0 0 {name=l118 lab=mod1}
C {lab_pin.sym} 1100 260 0 0 {name=l119 lab=vss}
C {capa.sym} 1200 230 0 0 {name=cw5 m=1 value=2f footprint=1206 device="wire cap"}
C {lab_pin.sym} 1200 200 0 0 {name=l120 lab=mod2}
C {lab_pin.sym} 1200 260 0 0 {name=l121 lab=vss}
T {fb is the first cell's modout, a flip-flop on the clock itself} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M22 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.223 nrs=0.223 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l122 lab=fbb}
C {lab_pin.sym} -20 500 0 0 {name=l123 lab=mod0}
C {lab_pin.sym} 20 470 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l125 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=M23 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l126 lab=fbb}
C {lab_pin.sym} -20 620 0 0 {name=l127 lab=mod0}
C {lab_pin.sym} 20 650 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 20 620 0 1 {name=l129 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 500 0 0 {name=M24 L=0.15 W=2.6 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.1115 nrs=0.1115 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 530 0 1 {name=l130 lab=fb}
C {lab_pin.sym} 230 500 0 0 {name=l131 lab=fbb}
C {lab_pin.sym} 270 470 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 270 500 0 1 {name=l133 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 620 0 0 {name=M25 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.223 nrs=0.223 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 590 0 1 {name=l134 lab=fb}
C {lab_pin.sym} 230 620 0 0 {name=l135 lab=fbb}
C {lab_pin.sym} 270 650 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 270 620 0 1 {name=l137 lab=vss}
C {capa.sym} 400 560 0 0 {name=cw6 m=1 value=2f footprint=1206 device="wire cap"}
C {lab_pin.sym} 400 530 0 0 {name=l138 lab=fb}
C {lab_pin.sym} 400 590 0 0 {name=l139 lab=vss}
T {fbq = fb / 4} 600 400 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrbp_1.sym} 700 520 0 0 {name=xq1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 500 0 0 {name=l140 lab=fb}
C {lab_pin.sym} 610 520 0 0 {name=l141 lab=fq1n}
C {lab_pin.sym} 610 540 0 0 {name=l142 lab=rstb}
C {lab_pin.sym} 790 500 0 1 {name=l143 lab=fq1}
C {lab_pin.sym} 790 520 0 1 {name=l144 lab=fq1n}
C {sky130_stdcells/dfrbp_1.sym} 1000 520 0 0 {name=xq2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 910 500 0 0 {name=l145 lab=fq1}
C {lab_pin.sym} 910 520 0 0 {name=l146 lab=fq2n}
C {lab_pin.sym} 910 540 0 0 {name=l147 lab=rstb}
C {lab_pin.sym} 1090 500 0 1 {name=l148 lab=fbq}
C {lab_pin.sym} 1090 520 0 1 {name=l149 lab=fq2n}
