v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -1400 -560 0 0 {name=p3 lab=vint}
C {ipin.sym} -1400 -540 0 0 {name=p4 lab=vprop}
C {ipin.sym} -1400 -520 0 0 {name=p5 lab=band_th[14:0]}
C {ipin.sym} -1400 -500 0 0 {name=p6 lab=ring_en}
C {iopin.sym} -1400 -480 0 0 {name=p7 lab=ib_vco}
C {opin.sym} -1400 -460 0 0 {name=p8 lab=out}
T {reference input} -1240 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -200 0 0 {name=MPR L=1 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -1220 -200 0 0 {name=l2 lab=ib_vco}
C {lab_pin.sym} -1180 -170 0 1 {name=l3 lab=ib_vco}
C {lab_pin.sym} -1180 -200 0 1 {name=l4 lab=vdd}
T {long l for mirror matching} -1240 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -200 0 0 {name=MPB L=1 W=24.3 nf=1 mult=2 ad=7.047 as=7.047 pd=49.18 ps=49.18 nrd=0.01193 nrs=0.01193 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -230 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -1020 -200 0 0 {name=l6 lab=ib_vco}
C {lab_pin.sym} -980 -170 0 1 {name=l7 lab=nb}
C {lab_pin.sym} -980 -200 0 1 {name=l8 lab=vdd}
T {6.1x, 52 uA floor keeps the ring running at vlo} -1040 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 0 0 0 {name=MNB L=6 W=49 nf=1 mult=1 ad=14.21 as=14.21 pd=98.58 ps=98.58 nrd=0.00592 nrs=0.00592 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -30 0 1 {name=l9 lab=nb}
C {lab_pin.sym} -1020 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} -980 30 0 1 {name=l11 lab=nbs}
C {lab_pin.sym} -980 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -800 0 0 0 {name=MNS L=6 W=49 nf=1 mult=2 ad=14.21 as=14.21 pd=98.58 ps=98.58 nrd=0.00592 nrs=0.00592 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -30 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} -820 0 0 0 {name=l14 lab=nbf}
C {lab_pin.sym} -780 30 0 1 {name=l15 lab=nss}
C {lab_pin.sym} -780 0 0 1 {name=l16 lab=vss}
T {long and degenerated for low gm; three units put three times the mnb current into vbp as the floor, not through mgm} -1040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -1000 200 0 0 {name=RF L=75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -1000 170 0 0 {name=l200 lab=nb}
C {lab_pin.sym} -1000 230 0 0 {name=l201 lab=nbf}
C {lab_pin.sym} -1020 200 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 200 0 0 {name=CF model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {lab_pin.sym} -800 170 0 0 {name=l203 lab=nbf}
C {lab_pin.sym} -800 230 0 0 {name=l204 lab=vss}
T {reference filter, about 31 khz with the three mns gates, far under the loop bandwidth; settles in about 5 us} -1040 260 0 0 0.2 0.2 {}
C {lab_pin.sym} -650 170 0 0 {name=l205 lab=nbf}
C {lab_pin.sym} -650 230 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -1000 400 0 0 {name=RB L=4.93 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -1000 370 0 0 {name=l207 lab=nbs}
C {lab_pin.sym} -1000 430 0 0 {name=l208 lab=vss}
C {lab_pin.sym} -1020 400 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -800 400 0 0 {name=RS L=4.93 model=res_high_po_0p69 spiceprefix=X mult=3}
C {lab_pin.sym} -800 370 0 0 {name=l210 lab=nss}
C {lab_pin.sym} -800 430 0 0 {name=l211 lab=vss}
C {lab_pin.sym} -820 400 0 0 {name=l212 lab=vss}
T {degeneration, 0.13 v drop, takes out most of the mns noise} -1040 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -600 400 0 0 {name=RGP L=14.25 model=res_high_po_0p69 spiceprefix=X mult=3}
C {lab_pin.sym} -600 370 0 0 {name=l213 lab=gs}
C {lab_pin.sym} -600 430 0 0 {name=l214 lab=vss}
C {lab_pin.sym} -620 400 0 0 {name=l215 lab=vss}
T {beside rgm, three times the transconductor current for a third of the mirror gain; same poly, so k_i still tracks the bias} -640 460 0 0 0.2 0.2 {}
T {transconductor} -840 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 -200 0 0 {name=MGM L=0.5 W=6 nf=1 mult=30 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -780 -230 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} -820 -200 0 0 {name=l18 lab=vint}
C {lab_pin.sym} -780 -170 0 1 {name=l19 lab=gs}
C {lab_pin.sym} -780 -200 0 1 {name=l20 lab=vss}
T {lvt and wide, so vgs moves little over the window} -840 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -600 0 0 0 {name=RGM L=28.5 model=res_high_po_0p69 spiceprefix=X mult=3}
C {lab_pin.sym} -600 -30 0 0 {name=l21 lab=gs}
C {lab_pin.sym} -600 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -620 0 0 0 {name=l23 lab=vss}
T {length sets k_i, same poly as the bias} -640 60 0 0 0.2 0.2 {}
T {starving bias} -440 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=MPD L=0.3 W=9.88 nf=1 mult=3 ad=2.8652 as=2.8652 pd=20.34 ps=20.34 nrd=0.02935 nrs=0.02935 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -230 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} -420 -200 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} -380 -170 0 1 {name=l26 lab=vbp}
C {lab_pin.sym} -380 -200 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=MPM L=0.3 W=3.99 nf=1 mult=40 ad=1.1571 as=1.1571 pd=8.56 ps=8.56 nrd=0.07268 nrs=0.07268 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} -220 -200 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} -180 -170 0 1 {name=l30 lab=vbn}
C {lab_pin.sym} -180 -200 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MND L=0.3 W=2 nf=1 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l32 lab=vbn}
C {lab_pin.sym} -220 0 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} -180 30 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -180 0 0 1 {name=l35 lab=vss}
T {mpd three units, 1:1.35 to each stage; mgm, mns and their resistors are three units too, so the master's flicker and their noise reach the stages at a third of the power. mpm 5.4x mpd into mnd, 40 units at four times the stage current, a quiet n master} -440 60 0 0 0.2 0.2 {}
C {lab_pin.sym} -50 -230 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} -50 -170 0 0 {name=l37 lab=vss}
C {lab_pin.sym} -50 -30 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} -50 30 0 0 {name=l39 lab=vss}
T {ring, stage k drives n[k+1]} 160 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MSP[4:0] L=0.3 W=10 nf=1 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l41 lab=vbp}
C {lab_pin.sym} 220 -370 0 1 {name=l42 lab=sp[4:0]}
C {lab_pin.sym} 220 -400 0 1 {name=l43 lab=vdd}
T {2x min l for flicker} 240 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=MIP[4:0] L=0.15 W=11.2 nf=1 mult=1 ad=3.248 as=3.248 pd=22.98 ps=22.98 nrd=0.0259 nrs=0.0259 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l44 lab=sp[4:0]}
C {lab_pin.sym} 180 -250 0 0 {name=l45 lab=n[4:0]}
C {lab_pin.sym} 220 -220 0 1 {name=l46 lab=n[0],n[4:1]}
C {lab_pin.sym} 220 -250 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MIN[4:0] L=0.15 W=5.6 nf=1 mult=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0.0518 nrs=0.0518 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l48 lab=n[0],n[4:1]}
C {lab_pin.sym} 180 -100 0 0 {name=l49 lab=n[4:0]}
C {lab_pin.sym} 220 -70 0 1 {name=l50 lab=se[4:0]}
C {lab_pin.sym} 220 -100 0 1 {name=l51 lab=vss}
T {min l for speed, widths set the fixed node load} 240 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=MEN[4:0] L=0.15 W=8.4 nf=1 mult=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0.0345 nrs=0.0345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 20 0 1 {name=l52 lab=se[4:0]}
C {lab_pin.sym} 180 50 0 0 {name=l53 lab=vdd,vdd,vdd,vdd,ring_en}
C {lab_pin.sym} 220 80 0 1 {name=l54 lab=sn[4:0]}
C {lab_pin.sym} 220 50 0 1 {name=l55 lab=vss}
T {stage 0 is a nand, the others carry the same device for equal delay} 240 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MSN[4:0] L=0.3 W=10 nf=1 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l56 lab=sn[4:0]}
C {lab_pin.sym} 180 200 0 0 {name=l57 lab=vbn}
C {lab_pin.sym} 220 230 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MEP[4:0] L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 480 -400 0 0 {name=l61 lab=vdd,vdd,vdd,vdd,ring_en}
C {lab_pin.sym} 520 -370 0 1 {name=l62 lab=n[0],n[4:1]}
C {lab_pin.sym} 520 -400 0 1 {name=l63 lab=vdd}
T {holds n[1] high while stopped} 540 -460 0 0 0.2 0.2 {}
T {load control} 460 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -50 0 0 {name=MLC[4:0] L=0.35 W=5.1 nf=1 mult=1 ad=1.479 as=1.479 pd=10.78 ps=10.78 nrd=0.0569 nrs=0.0569 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -80 0 1 {name=l64 lab=n[4:0]}
C {lab_pin.sym} 480 -50 0 0 {name=l65 lab=vprop}
C {lab_pin.sym} 520 -20 0 1 {name=l66 lab=cs[4:0]}
C {lab_pin.sym} 520 -50 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=CL[4:0] model=cap_mim_m3_1 W=3.2 L=5.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l68 lab=cs[4:0]}
C {lab_pin.sym} 500 130 0 0 {name=l69 lab=vss}
T {sets k_p} 540 100 0 0 0.2 0.2 {}
T {lvt, still conducts at vprop = vcm - 0.3 V} 540 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -80 0 0 {name=l70 lab=n[4:0]}
C {lab_pin.sym} 700 -20 0 0 {name=l71 lab=vss}
T {tap buffer} 860 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MT1P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 880 -400 0 0 {name=l73 lab=n[0]}
C {lab_pin.sym} 920 -370 0 1 {name=l74 lab=tap}
C {lab_pin.sym} 920 -400 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=MT1N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l76 lab=tap}
C {lab_pin.sym} 880 -250 0 0 {name=l77 lab=n[0]}
C {lab_pin.sym} 920 -220 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 920 -250 0 1 {name=l79 lab=vss}
T {small, light load on the ring} 940 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MT2P L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 1080 -400 0 0 {name=l81 lab=tap}
C {lab_pin.sym} 1120 -370 0 1 {name=l82 lab=out}
C {lab_pin.sym} 1120 -400 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=MT2N L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 1 {name=l84 lab=out}
C {lab_pin.sym} 1080 -250 0 0 {name=l85 lab=tap}
C {lab_pin.sym} 1120 -220 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1120 -250 0 1 {name=l87 lab=vss}
T {fanout 4, drives div and outbuf} 1140 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -280 0 0 {name=l88 lab=tap}
C {lab_pin.sym} 1300 -220 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1400 -280 0 0 {name=l90 lab=out}
C {lab_pin.sym} 1400 -220 0 0 {name=l91 lab=vss}
T {band bank, one per ring node, units grown for 7.0 to 7.5% steps at ss} 160 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 480 0 0 {name=CB0[4:0] model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 450 0 0 {name=l92 lab=n[4:0]}
C {lab_pin.sym} 200 510 0 0 {name=l93 lab=b0[4:0]}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MB0[4:0] L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l94 lab=b0[4:0]}
C {lab_pin.sym} 180 600 0 0 {name=l95 lab=band_th[0]}
C {lab_pin.sym} 220 630 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l97 lab=vss}
T {min mim, its step at ss sets the fixed load} 160 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 480 0 0 {name=CB1[4:0] model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 350 450 0 0 {name=l98 lab=n[4:0]}
C {lab_pin.sym} 350 510 0 0 {name=l99 lab=b1[4:0]}
C {sky130_fd_pr/nfet_01v8.sym} 350 600 0 0 {name=MB1[4:0] L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 570 0 1 {name=l100 lab=b1[4:0]}
C {lab_pin.sym} 330 600 0 0 {name=l101 lab=band_th[1]}
C {lab_pin.sym} 370 630 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 370 600 0 1 {name=l103 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 480 0 0 {name=CB2[4:0] model=cap_mim_m3_1 W=1.52 L=1.52 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 450 0 0 {name=l104 lab=n[4:0]}
C {lab_pin.sym} 500 510 0 0 {name=l105 lab=b2[4:0]}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MB2[4:0] L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l106 lab=b2[4:0]}
C {lab_pin.sym} 480 600 0 0 {name=l107 lab=band_th[2]}
C {lab_pin.sym} 520 630 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l109 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 480 0 0 {name=CB3[4:0] model=cap_mim_m3_1 W=1.58 L=1.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 650 450 0 0 {name=l110 lab=n[4:0]}
C {lab_pin.sym} 650 510 0 0 {name=l111 lab=b3[4:0]}
C {sky130_fd_pr/nfet_01v8.sym} 650 600 0 0 {name=MB3[4:0] L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 570 0 1 {name=l112 lab=b3[4:0]}
C {lab_pin.sym} 630 600 0 0 {name=l113 lab=band_th[3]}
C {lab_pin.sym} 670 630 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 670 600 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 480 0 0 {name=CB4[4:0] model=cap_mim_m3_1 W=1.65 L=1.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l116 lab=n[4:0]}
C {lab_pin.sym} 800 510 0 0 {name=l117 lab=b4[4:0]}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MB4[4:0] L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l118 lab=b4[4:0]}
C {lab_pin.sym} 780 600 0 0 {name=l119 lab=band_th[4]}
C {lab_pin.sym} 820 630 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 480 0 0 {name=CB5[4:0] model=cap_mim_m3_1 W=1.72 L=1.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 950 450 0 0 {name=l122 lab=n[4:0]}
C {lab_pin.sym} 950 510 0 0 {name=l123 lab=b5[4:0]}
C {sky130_fd_pr/nfet_01v8.sym} 950 600 0 0 {name=MB5[4:0] L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 570 0 1 {name=l124 lab=b5[4:0]}
C {lab_pin.sym} 930 600 0 0 {name=l125 lab=band_th[5]}
C {lab_pin.sym} 970 630 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 970 600 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 480 0 0 {name=CB6[4:0] model=cap_mim_m3_1 W=1.79 L=1.79 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 450 0 0 {name=l128 lab=n[4:0]}
C {lab_pin.sym} 1100 510 0 0 {name=l129 lab=b6[4:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=MB6[4:0] L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l130 lab=b6[4:0]}
C {lab_pin.sym} 1080 600 0 0 {name=l131 lab=band_th[6]}
C {lab_pin.sym} 1120 630 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1120 600 0 1 {name=l133 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 480 0 0 {name=CB7[4:0] model=cap_mim_m3_1 W=1.86 L=1.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 1250 450 0 0 {name=l134 lab=n[4:0]}
C {lab_pin.sym} 1250 510 0 0 {name=l135 lab=b7[4:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1250 600 0 0 {name=MB7[4:0] L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 570 0 1 {name=l136 lab=b7[4:0]}
C {lab_pin.sym} 1230 600 0 0 {name=l137 lab=band_th[7]}
C {lab_pin.sym} 1270 630 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1270 600 0 1 {name=l139 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 780 0 0 {name=CB8[4:0] model=cap_mim_m3_1 W=1.93 L=1.93 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 750 0 0 {name=l140 lab=n[4:0]}
C {lab_pin.sym} 200 810 0 0 {name=l141 lab=b8[4:0]}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MB8[4:0] L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l142 lab=b8[4:0]}
C {lab_pin.sym} 180 900 0 0 {name=l143 lab=band_th[8]}
C {lab_pin.sym} 220 930 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 220 900 0 1 {name=l145 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 780 0 0 {name=CB9[4:0] model=cap_mim_m3_1 W=2.0 L=2.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 350 750 0 0 {name=l146 lab=n[4:0]}
C {lab_pin.sym} 350 810 0 0 {name=l147 lab=b9[4:0]}
C {sky130_fd_pr/nfet_01v8.sym} 350 900 0 0 {name=MB9[4:0] L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 870 0 1 {name=l148 lab=b9[4:0]}
C {lab_pin.sym} 330 900 0 0 {name=l149 lab=band_th[9]}
C {lab_pin.sym} 370 930 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 370 900 0 1 {name=l151 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 780 0 0 {name=CB10[4:0] model=cap_mim_m3_1 W=2.08 L=2.08 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 750 0 0 {name=l152 lab=n[4:0]}
C {lab_pin.sym} 500 810 0 0 {name=l153 lab=b10[4:0]}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=MB10[4:0] L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l154 lab=b10[4:0]}
C {lab_pin.sym} 480 900 0 0 {name=l155 lab=band_th[10]}
C {lab_pin.sym} 520 930 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 520 900 0 1 {name=l157 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 780 0 0 {name=CB11[4:0] model=cap_mim_m3_1 W=2.15 L=2.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 650 750 0 0 {name=l158 lab=n[4:0]}
C {lab_pin.sym} 650 810 0 0 {name=l159 lab=b11[4:0]}
C {sky130_fd_pr/nfet_01v8.sym} 650 900 0 0 {name=MB11[4:0] L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 870 0 1 {name=l160 lab=b11[4:0]}
C {lab_pin.sym} 630 900 0 0 {name=l161 lab=band_th[11]}
C {lab_pin.sym} 670 930 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 670 900 0 1 {name=l163 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 780 0 0 {name=CB12[4:0] model=cap_mim_m3_1 W=2.23 L=2.23 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l164 lab=n[4:0]}
C {lab_pin.sym} 800 810 0 0 {name=l165 lab=b12[4:0]}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MB12[4:0] L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l166 lab=b12[4:0]}
C {lab_pin.sym} 780 900 0 0 {name=l167 lab=band_th[12]}
C {lab_pin.sym} 820 930 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l169 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 780 0 0 {name=CB13[4:0] model=cap_mim_m3_1 W=2.32 L=2.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 950 750 0 0 {name=l170 lab=n[4:0]}
C {lab_pin.sym} 950 810 0 0 {name=l171 lab=b13[4:0]}
C {sky130_fd_pr/nfet_01v8.sym} 950 900 0 0 {name=MB13[4:0] L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 870 0 1 {name=l172 lab=b13[4:0]}
C {lab_pin.sym} 930 900 0 0 {name=l173 lab=band_th[13]}
C {lab_pin.sym} 970 930 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 970 900 0 1 {name=l175 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 780 0 0 {name=CB14[4:0] model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 750 0 0 {name=l176 lab=n[4:0]}
C {lab_pin.sym} 1100 810 0 0 {name=l177 lab=b14[4:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1100 900 0 0 {name=MB14[4:0] L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l178 lab=b14[4:0]}
C {lab_pin.sym} 1080 900 0 0 {name=l179 lab=band_th[14]}
C {lab_pin.sym} 1120 930 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 1120 900 0 1 {name=l181 lab=vss}
T {small switch, its junction is what an open unit adds} 1040 960 0 0 0.2 0.2 {}
