v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1000 -880 0 0 {name=p2 lab=vss}
C {ipin.sym} -1000 -860 0 0 {name=p3 lab=up}
C {ipin.sym} -1000 -840 0 0 {name=p4 lab=dn}
C {ipin.sym} -1000 -820 0 0 {name=p5 lab=pump_en}
C {ipin.sym} -1000 -800 0 0 {name=p6 lab=ki[2:0]}
C {iopin.sym} -1000 -780 0 0 {name=p7 lab=ib_cpi}
C {iopin.sym} -1000 -760 0 0 {name=p8 lab=vint}
T {bias mirrors} 0 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MP1 L=4 W=8 nf=1 mult=7 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -770 0 1 {name=l1 sig_type=std_logic lab=ib_cpi}
C {lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=ib_cpi}
C {lab_pin.sym} 20 -830 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {7 units carry the 10 uA, so a unit is 10/7 uA} -60 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=MP2 L=4 W=8 nf=1 mult=7 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -770 0 1 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 180 -800 0 0 {name=l6 sig_type=std_logic lab=ib_cpi}
C {lab_pin.sym} 220 -830 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -800 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {up sources} 400 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=MP3 L=4 W=8 nf=1 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -770 0 1 {name=l9 sig_type=std_logic lab=px}
C {lab_pin.sym} 380 -800 0 0 {name=l10 sig_type=std_logic lab=ib_cpi}
C {lab_pin.sym} 420 -830 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -800 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {l = 4 keeps up and down within 2% over the window} 360 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=MP4 L=4 W=8 nf=1 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -770 0 1 {name=l13 sig_type=std_logic lab=pu0}
C {lab_pin.sym} 580 -800 0 0 {name=l14 sig_type=std_logic lab=ib_cpi}
C {lab_pin.sym} 620 -830 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -800 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -800 0 0 {name=MP5 L=4 W=8 nf=1 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -770 0 1 {name=l17 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 780 -800 0 0 {name=l18 sig_type=std_logic lab=ib_cpi}
C {lab_pin.sym} 820 -830 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -800 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -800 0 0 {name=MP6 L=4 W=8 nf=1 mult=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -770 0 1 {name=l21 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 980 -800 0 0 {name=l22 sig_type=std_logic lab=ib_cpi}
C {lab_pin.sym} 1020 -830 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -800 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=MP7 L=4 W=8 nf=1 mult=28 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -770 0 1 {name=l25 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 1180 -800 0 0 {name=l26 sig_type=std_logic lab=ib_cpi}
C {lab_pin.sym} 1220 -830 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -800 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {trim} 600 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MP8 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l29 sig_type=std_logic lab=pu0}
C {lab_pin.sym} 580 -600 0 0 {name=l30 sig_type=std_logic lab=ki_n[0]}
C {lab_pin.sym} 620 -570 0 1 {name=l31 sig_type=std_logic lab=px}
C {lab_pin.sym} 620 -600 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MP9 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l33 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 780 -600 0 0 {name=l34 sig_type=std_logic lab=ki_n[1]}
C {lab_pin.sym} 820 -570 0 1 {name=l35 sig_type=std_logic lab=px}
C {lab_pin.sym} 820 -600 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MP10 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l37 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 980 -600 0 0 {name=l38 sig_type=std_logic lab=ki_n[2]}
C {lab_pin.sym} 1020 -570 0 1 {name=l39 sig_type=std_logic lab=px}
C {lab_pin.sym} 1020 -600 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {steering} 400 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP11 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l41 sig_type=std_logic lab=px}
C {lab_pin.sym} 380 -400 0 0 {name=l42 sig_type=std_logic lab=up_vint_n}
C {lab_pin.sym} 420 -370 0 1 {name=l43 sig_type=std_logic lab=vint}
C {lab_pin.sym} 420 -400 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP12 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l45 sig_type=std_logic lab=px}
C {lab_pin.sym} 580 -400 0 0 {name=l46 sig_type=std_logic lab=up_dump_n}
C {lab_pin.sym} 620 -370 0 1 {name=l47 sig_type=std_logic lab=dump}
C {lab_pin.sym} 620 -400 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l49 sig_type=std_logic lab=vint}
C {lab_pin.sym} 380 -200 0 0 {name=l50 sig_type=std_logic lab=dn_vint}
C {lab_pin.sym} 420 -170 0 1 {name=l51 sig_type=std_logic lab=nx}
C {lab_pin.sym} 420 -200 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l53 sig_type=std_logic lab=dump}
C {lab_pin.sym} 580 -200 0 0 {name=l54 sig_type=std_logic lab=dn_dump}
C {lab_pin.sym} 620 -170 0 1 {name=l55 sig_type=std_logic lab=nx}
C {lab_pin.sym} 620 -200 0 1 {name=l56 sig_type=std_logic lab=vss}
T {off switches keep a reverse gate drive in hold, so vint leaks only through junctions} 660 -300 0 0 0.2 0.2 {}
T {trim} 600 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l57 sig_type=std_logic lab=nx}
C {lab_pin.sym} 580 0 0 0 {name=l58 sig_type=std_logic lab=ki[0]}
C {lab_pin.sym} 620 30 0 1 {name=l59 sig_type=std_logic lab=nu0}
C {lab_pin.sym} 620 0 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l61 sig_type=std_logic lab=nx}
C {lab_pin.sym} 780 0 0 0 {name=l62 sig_type=std_logic lab=ki[1]}
C {lab_pin.sym} 820 30 0 1 {name=l63 sig_type=std_logic lab=nu1}
C {lab_pin.sym} 820 0 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l65 sig_type=std_logic lab=nx}
C {lab_pin.sym} 980 0 0 0 {name=l66 sig_type=std_logic lab=ki[2]}
C {lab_pin.sym} 1020 30 0 1 {name=l67 sig_type=std_logic lab=nu2}
C {lab_pin.sym} 1020 0 0 1 {name=l68 sig_type=std_logic lab=vss}
T {down sources} 200 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN6 L=4 W=2 nf=1 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l69 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 180 200 0 0 {name=l70 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 230 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN7 L=4 W=2 nf=1 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l73 sig_type=std_logic lab=nx}
C {lab_pin.sym} 380 200 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 230 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN8 L=4 W=2 nf=1 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l77 sig_type=std_logic lab=nu0}
C {lab_pin.sym} 580 200 0 0 {name=l78 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 230 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN9 L=4 W=2 nf=1 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l81 sig_type=std_logic lab=nu1}
C {lab_pin.sym} 780 200 0 0 {name=l82 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 230 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN10 L=4 W=2 nf=1 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l85 sig_type=std_logic lab=nu2}
C {lab_pin.sym} 980 200 0 0 {name=l86 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1020 230 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN11 L=4 W=2 nf=1 mult=28 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l89 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 1180 200 0 0 {name=l90 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 230 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l92 sig_type=std_logic lab=vss}
T {dump follower} 1400 -700 0 0 0.3 0.3 {}
T {lvt loads leave the input pair in saturation at the top of the range} 1400 -540 0 0 0.2 0.2 {}
T {two halves in parallel cover the window and 0.1 V beyond it} 1400 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -600 0 0 {name=MP13 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -570 0 1 {name=l93 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 1380 -600 0 0 {name=l94 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 1420 -630 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -600 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -600 0 0 {name=MP14 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -570 0 1 {name=l97 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1580 -600 0 0 {name=l98 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 1620 -630 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -600 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -400 0 0 {name=MP15 L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l101 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 1780 -400 0 0 {name=l102 sig_type=std_logic lab=vint}
C {lab_pin.sym} 1820 -370 0 1 {name=l103 sig_type=std_logic lab=amp_p}
C {lab_pin.sym} 1820 -400 0 1 {name=l104 sig_type=std_logic lab=tail_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -400 0 0 {name=MP16 L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=l105 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 1980 -400 0 0 {name=l106 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2020 -370 0 1 {name=l107 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2020 -400 0 1 {name=l108 sig_type=std_logic lab=tail_p}
T {own well tied to the source for headroom} 1800 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -200 0 0 {name=MN12 L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l109 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 1380 -200 0 0 {name=l110 sig_type=std_logic lab=vint}
C {lab_pin.sym} 1420 -170 0 1 {name=l111 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 1420 -200 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -200 0 0 {name=MN13 L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l113 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1580 -200 0 0 {name=l114 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1620 -170 0 1 {name=l115 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 1620 -200 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN14 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l117 sig_type=std_logic lab=amp_p}
C {lab_pin.sym} 1780 0 0 0 {name=l118 sig_type=std_logic lab=amp_p}
C {lab_pin.sym} 1820 30 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN15 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l121 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1980 0 0 0 {name=l122 sig_type=std_logic lab=amp_p}
C {lab_pin.sym} 2020 30 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -400 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -430 0 0 {name=l125 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2400 -370 0 0 {name=l126 sig_type=std_logic lab=vss}
T {holds dump through pulses the follower cannot track} 2300 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -400 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -430 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 -370 0 0 {name=l128 sig_type=std_logic lab=ib_cpi}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -400 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -430 0 0 {name=l129 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2800 -370 0 0 {name=l130 sig_type=std_logic lab=vss}
T {switch gates} -700 -560 0 0 0.3 0.3 {}
T {cross-coupled so that each pair makes before it breaks, with as many gates before turn-on as before turn-off} -700 -530 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} -600 -400 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -660 -420 0 0 {name=l131 sig_type=std_logic lab=up}
C {lab_pin.sym} -660 -380 0 0 {name=l132 sig_type=std_logic lab=pump_en}
C {lab_pin.sym} -540 -400 0 1 {name=l133 sig_type=std_logic lab=up_n}
C {sky130_stdcells/inv_1.sym} -400 -400 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -400 0 0 {name=l134 sig_type=std_logic lab=up_n}
C {lab_pin.sym} -360 -400 0 1 {name=l135 sig_type=std_logic lab=up_on}
C {sky130_stdcells/nor2_1.sym} -200 -460 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -260 -480 0 0 {name=l157 sig_type=std_logic lab=up_on}
C {lab_pin.sym} -260 -440 0 0 {name=l158 sig_type=std_logic lab=up_dump_n}
C {lab_pin.sym} -140 -460 0 1 {name=l159 sig_type=std_logic lab=up_vint_n}
C {sky130_stdcells/nor2_1.sym} -200 -360 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -260 -380 0 0 {name=l160 sig_type=std_logic lab=up_n}
C {lab_pin.sym} -260 -340 0 0 {name=l161 sig_type=std_logic lab=up_vint_n}
C {lab_pin.sym} -140 -360 0 1 {name=l162 sig_type=std_logic lab=up_dump_n}
C {sky130_stdcells/nand2_1.sym} -600 -200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -660 -220 0 0 {name=l136 sig_type=std_logic lab=dn}
C {lab_pin.sym} -660 -180 0 0 {name=l137 sig_type=std_logic lab=pump_en}
C {lab_pin.sym} -540 -200 0 1 {name=l138 sig_type=std_logic lab=dn_n}
C {sky130_stdcells/inv_1.sym} -400 -200 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -200 0 0 {name=l139 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} -360 -200 0 1 {name=l140 sig_type=std_logic lab=dn_on}
C {sky130_stdcells/inv_1.sym} -400 -120 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -120 0 0 {name=l163 sig_type=std_logic lab=dn_on}
C {lab_pin.sym} -360 -120 0 1 {name=l164 sig_type=std_logic lab=dn_late_n}
C {sky130_stdcells/nand2_1.sym} -200 -260 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -260 -280 0 0 {name=l165 sig_type=std_logic lab=dn_late_n}
C {lab_pin.sym} -260 -240 0 0 {name=l166 sig_type=std_logic lab=dn_dump}
C {lab_pin.sym} -140 -260 0 1 {name=l167 sig_type=std_logic lab=dn_vint}
C {sky130_stdcells/nand2_1.sym} -200 -160 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -260 -180 0 0 {name=l168 sig_type=std_logic lab=dn_on}
C {lab_pin.sym} -260 -140 0 0 {name=l169 sig_type=std_logic lab=dn_vint}
C {lab_pin.sym} -140 -160 0 1 {name=l170 sig_type=std_logic lab=dn_dump}
C {sky130_stdcells/inv_1.sym} -400 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 0 0 0 {name=l141 sig_type=std_logic lab=ki[0]}
C {lab_pin.sym} -360 0 0 1 {name=l142 sig_type=std_logic lab=ki_n[0]}
C {sky130_stdcells/inv_1.sym} -400 100 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 100 0 0 {name=l143 sig_type=std_logic lab=ki[1]}
C {lab_pin.sym} -360 100 0 1 {name=l144 sig_type=std_logic lab=ki_n[1]}
C {sky130_stdcells/inv_1.sym} -400 200 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 200 0 0 {name=l145 sig_type=std_logic lab=ki[2]}
C {lab_pin.sym} -360 200 0 1 {name=l146 sig_type=std_logic lab=ki_n[2]}
C {capa.sym} 2400 0 0 0 {name=cw1 m=1 value=5f footprint=1206 device="wire cap"}
C {lab_pin.sym} 2400 -30 0 0 {name=l147 lab=px}
C {lab_pin.sym} 2400 30 0 0 {name=l148 lab=vss}
C {capa.sym} 2600 0 0 0 {name=cw2 m=1 value=5f footprint=1206 device="wire cap"}
C {lab_pin.sym} 2600 -30 0 0 {name=l149 lab=nx}
C {lab_pin.sym} 2600 30 0 0 {name=l150 lab=vss}
C {capa.sym} 2800 0 0 0 {name=cw3 m=1 value=10f footprint=1206 device="wire cap"}
C {lab_pin.sym} 2800 -30 0 0 {name=l151 lab=dump}
C {lab_pin.sym} 2800 30 0 0 {name=l152 lab=vss}
C {capa.sym} 3000 0 0 0 {name=cw4 m=1 value=10f footprint=1206 device="wire cap"}
C {lab_pin.sym} 3000 -30 0 0 {name=l153 lab=vint}
C {lab_pin.sym} 3000 30 0 0 {name=l154 lab=vss}
C {capa.sym} 3200 0 0 0 {name=cw5 m=1 value=5f footprint=1206 device="wire cap"}
C {lab_pin.sym} 3200 -30 0 0 {name=l155 lab=nbias}
C {lab_pin.sym} 3200 30 0 0 {name=l156 lab=vss}
