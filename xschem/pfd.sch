v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=pfd_en}
C {opin.sym} -400 -300 0 0 {name=p6 lab=up}
C {opin.sym} -400 -280 0 0 {name=p7 lab=dn}
C {opin.sym} -400 -260 0 0 {name=p8 lab=late}
C {opin.sym} -400 -240 0 0 {name=p9 lab=wide}
T {phase flip-flops} -90 -80 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=xup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 90 -20 0 1 {name=l4 lab=qup}
C {sky130_stdcells/dfrtp_1.sym} 0 200 0 0 {name=xdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 180 0 0 {name=l5 lab=fb}
C {lab_pin.sym} -90 200 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -90 220 0 0 {name=l7 lab=rstb}
C {lab_pin.sym} 90 180 0 1 {name=l8 lab=qdn}
T {reset path} 240 40 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 300 100 0 0 {name=xboth VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 80 0 0 {name=l9 lab=qup}
C {lab_pin.sym} 240 120 0 0 {name=l10 lab=qdn}
C {lab_pin.sym} 360 100 0 1 {name=l11 lab=bothb}
C {sky130_stdcells/buf_1.sym} 500 100 0 0 {name=xrd1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 100 0 0 {name=l12 lab=bothb}
C {lab_pin.sym} 540 100 0 1 {name=l13 lab=rd1}
T {keeps the reset pulse past the kit flip-flop's minimum width} 460 140 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 850 100 0 0 {name=xrst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 790 80 0 0 {name=l16 lab=rd1}
C {lab_pin.sym} 790 120 0 0 {name=l17 lab=pfd_en}
C {lab_pin.sym} 910 100 0 1 {name=l18 lab=rstb}
C {capa.sym} 1000 130 0 0 {name=cw1 m=1 value=2f footprint=1206 device="wire cap"}
C {lab_pin.sym} 1000 100 0 0 {name=l19 lab=rstb}
C {lab_pin.sym} 1000 160 0 0 {name=l20 lab=vss}
T {pump drivers} 240 -260 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_2.sym} 300 -200 0 0 {name=xbup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 -200 0 0 {name=l21 lab=qup}
C {lab_pin.sym} 340 -200 0 1 {name=l22 lab=up}
C {sky130_stdcells/buf_2.sym} 500 -200 0 0 {name=xbdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 -200 0 0 {name=l23 lab=qdn}
C {lab_pin.sym} 540 -200 0 1 {name=l24 lab=dn}
T {lock monitors} 240 420 0 0 0.3 0.3 {}
C {sky130_stdcells/or2_1.sym} 300 500 0 0 {name=xpump VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 480 0 0 {name=l25 lab=qup}
C {lab_pin.sym} 240 520 0 0 {name=l26 lab=qdn}
C {lab_pin.sym} 360 500 0 1 {name=l27 lab=pump}
C {capa.sym} 400 560 0 0 {name=cw2 m=1 value=2f footprint=1206 device="wire cap"}
C {lab_pin.sym} 400 530 0 0 {name=l28 lab=pump}
C {lab_pin.sym} 400 590 0 0 {name=l29 lab=vss}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 500 700 0 0 {name=xwd1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 700 0 0 {name=l30 lab=pump}
C {lab_pin.sym} 540 700 0 1 {name=l31 lab=wd1}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 650 700 0 0 {name=xwd2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 700 0 0 {name=l32 lab=wd1}
C {lab_pin.sym} 690 700 0 1 {name=l33 lab=wd2}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 800 700 0 0 {name=xwd3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 700 0 0 {name=l34 lab=wd2}
C {lab_pin.sym} 840 700 0 1 {name=l35 lab=wd3}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 950 700 0 0 {name=xwd4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 910 700 0 0 {name=l36 lab=wd3}
C {lab_pin.sym} 990 700 0 1 {name=l37 lab=wd4}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1100 700 0 0 {name=xwd5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1060 700 0 0 {name=l38 lab=wd4}
C {lab_pin.sym} 1140 700 0 1 {name=l39 lab=wd5}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1250 700 0 0 {name=xwd6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1210 700 0 0 {name=l40 lab=wd5}
C {lab_pin.sym} 1290 700 0 1 {name=l41 lab=wd6}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1400 700 0 0 {name=xwd7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 700 0 0 {name=l50 lab=wd6}
C {lab_pin.sym} 1440 700 0 1 {name=l51 lab=wd7}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1550 700 0 0 {name=xwd8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1510 700 0 0 {name=l52 lab=wd7}
C {lab_pin.sym} 1590 700 0 1 {name=l53 lab=wclk}
T {reset delay plus about 1 ns} 460 740 0 0 0.2 0.2 {}
T {the 25 ps variant passes the shortest overlap pulse, the 50 ps one swallows it} 460 760 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1500 500 0 0 {name=xwide VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1410 480 0 0 {name=l42 lab=wclk}
C {lab_pin.sym} 1410 500 0 0 {name=l43 lab=pump}
C {lab_pin.sym} 1410 520 0 0 {name=l44 lab=pfd_en}
C {lab_pin.sym} 1590 480 0 1 {name=l45 lab=wide}
C {sky130_stdcells/dfrtn_1.sym} 1500 200 0 0 {name=xlate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1410 180 0 0 {name=l46 lab=ref}
C {lab_pin.sym} 1410 200 0 0 {name=l47 lab=pump}
C {lab_pin.sym} 1410 220 0 0 {name=l48 lab=pfd_en}
C {lab_pin.sym} 1590 180 0 1 {name=l49 lab=late}
T {pulse still on at the falling reference edge} 1410 250 0 0 0.2 0.2 {}
