v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1000 -880 0 0 {name=p2 lab=vss}
C {iopin.sym} -1000 -860 0 0 {name=p3 lab=vint}
C {iopin.sym} -1000 -840 0 0 {name=p4 lab=vprop}
C {iopin.sym} -1000 -820 0 0 {name=p5 lab=vcm}
C {iopin.sym} -1000 -800 0 0 {name=p6 lab=vlo}
C {iopin.sym} -1000 -780 0 0 {name=p7 lab=vmid}
C {iopin.sym} -1000 -760 0 0 {name=p8 lab=vhi}
C {iopin.sym} -1000 -740 0 0 {name=p9 lab=vcmp}
C {iopin.sym} -1000 -720 0 0 {name=p10 lab=vcmn}
C {ipin.sym} -1000 -700 0 0 {name=p11 lab=pre[1:0]}
C {ipin.sym} -1000 -680 0 0 {name=p12 lab=pcal[1:0]}
T {integral capacitor} 0 -920 0 0 0.3 0.3 {}
T {stacked, the m4 plate carries vint} 0 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -800 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=29.5 MF=28 spiceprefix=X}
C {lab_pin.sym} 0 -830 0 0 {name=l1 sig_type=std_logic lab=vint}
C {lab_pin.sym} 0 -770 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_2.sym} 200 -800 0 0 {name=C2 model=cap_mim_m3_2 W=30 L=29.5 MF=28 spiceprefix=X}
C {lab_pin.sym} 200 -830 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -770 0 0 {name=l4 sig_type=std_logic lab=vint}
T {proportional path} 400 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -800 0 0 {name=C3 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -830 0 0 {name=l5 sig_type=std_logic lab=vprop}
C {lab_pin.sym} 400 -770 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -800 0 0 {name=R1 W=1.41 L=41.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -830 0 0 {name=l7 sig_type=std_logic lab=vprop}
C {lab_pin.sym} 600 -770 0 0 {name=l8 sig_type=std_logic lab=rp_end}
C {lab_pin.sym} 580 -800 0 0 {name=l9 sig_type=std_logic lab=vss}
T {10 kohm with the switch below} 560 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -800 0 0 {name=MN1 L=0.15 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0073 nrs=0.0073 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -830 0 1 {name=l10 sig_type=std_logic lab=rp_end}
C {lab_pin.sym} 780 -800 0 0 {name=l11 sig_type=std_logic lab=rp_on}
C {lab_pin.sym} 820 -770 0 1 {name=l12 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 820 -800 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -800 0 0 {name=MP1 L=0.15 W=80 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -770 0 1 {name=l14 sig_type=std_logic lab=rp_end}
C {lab_pin.sym} 980 -800 0 0 {name=l15 sig_type=std_logic lab=rp_on_n}
C {lab_pin.sym} 1020 -830 0 1 {name=l16 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1020 -800 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {opens while pcal forces vprop, so the ladder section between vcm and the forced tap is not shunted} 760 -740 0 0 0.2 0.2 {}
T {wide for a small share of r_p} 760 -715 0 0 0.2 0.2 {}
T {precharge} 0 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l18 sig_type=std_logic lab=vint}
C {lab_pin.sym} -20 -500 0 0 {name=l19 sig_type=std_logic lab=pre_lo}
C {lab_pin.sym} 20 -470 0 1 {name=l20 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 20 -500 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l22 sig_type=std_logic lab=vint}
C {lab_pin.sym} 180 -500 0 0 {name=l23 sig_type=std_logic lab=pre_lo_n}
C {lab_pin.sym} 220 -530 0 1 {name=l24 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 220 -500 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l26 sig_type=std_logic lab=vint}
C {lab_pin.sym} 380 -500 0 0 {name=l27 sig_type=std_logic lab=pre_mid}
C {lab_pin.sym} 420 -470 0 1 {name=l28 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 420 -500 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -470 0 1 {name=l30 sig_type=std_logic lab=vint}
C {lab_pin.sym} 580 -500 0 0 {name=l31 sig_type=std_logic lab=pre_mid_n}
C {lab_pin.sym} 620 -530 0 1 {name=l32 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 620 -500 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -500 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -530 0 1 {name=l34 sig_type=std_logic lab=vint}
C {lab_pin.sym} 780 -500 0 0 {name=l35 sig_type=std_logic lab=pre_hi}
C {lab_pin.sym} 820 -470 0 1 {name=l36 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 820 -500 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 1 {name=l38 sig_type=std_logic lab=vint}
C {lab_pin.sym} 980 -500 0 0 {name=l39 sig_type=std_logic lab=pre_hi_n}
C {lab_pin.sym} 1020 -530 0 1 {name=l40 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1020 -500 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {small, the taps are tens of kohm anyway} 0 -430 0 0 0.2 0.2 {}
T {force vprop} 0 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l42 sig_type=std_logic lab=vprop}
C {lab_pin.sym} -20 -200 0 0 {name=l43 sig_type=std_logic lab=cal_hi}
C {lab_pin.sym} 20 -170 0 1 {name=l44 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 20 -200 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l46 sig_type=std_logic lab=vprop}
C {lab_pin.sym} 180 -200 0 0 {name=l47 sig_type=std_logic lab=cal_hi_n}
C {lab_pin.sym} 220 -230 0 1 {name=l48 sig_type=std_logic lab=vcmp}
C {lab_pin.sym} 220 -200 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l50 sig_type=std_logic lab=vprop}
C {lab_pin.sym} 380 -200 0 0 {name=l51 sig_type=std_logic lab=cal_lo}
C {lab_pin.sym} 420 -170 0 1 {name=l52 sig_type=std_logic lab=vcmn}
C {lab_pin.sym} 420 -200 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP6 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l54 sig_type=std_logic lab=vprop}
C {lab_pin.sym} 580 -200 0 0 {name=l55 sig_type=std_logic lab=cal_lo_n}
C {lab_pin.sym} 620 -230 0 1 {name=l56 sig_type=std_logic lab=vcmn}
C {lab_pin.sym} 620 -200 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {decode} -800 -580 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -400 -500 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -500 0 0 {name=l58 sig_type=std_logic lab=pre[1]}
C {lab_pin.sym} -360 -500 0 1 {name=l59 sig_type=std_logic lab=pre_n[1]}
C {sky130_stdcells/inv_1.sym} -400 -420 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -420 0 0 {name=l60 sig_type=std_logic lab=pre[0]}
C {lab_pin.sym} -360 -420 0 1 {name=l61 sig_type=std_logic lab=pre_n[0]}
C {sky130_stdcells/inv_1.sym} -400 -340 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -340 0 0 {name=l62 sig_type=std_logic lab=pcal[1]}
C {lab_pin.sym} -360 -340 0 1 {name=l63 sig_type=std_logic lab=pcal_n[1]}
C {sky130_stdcells/inv_1.sym} -400 -260 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -260 0 0 {name=l64 sig_type=std_logic lab=pcal[0]}
C {lab_pin.sym} -360 -260 0 1 {name=l65 sig_type=std_logic lab=pcal_n[0]}
C {sky130_stdcells/nor2_1.sym} -700 -500 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -760 -520 0 0 {name=l66 sig_type=std_logic lab=pre[1]}
C {lab_pin.sym} -760 -480 0 0 {name=l67 sig_type=std_logic lab=pre_n[0]}
C {lab_pin.sym} -640 -500 0 1 {name=l68 sig_type=std_logic lab=pre_lo}
C {sky130_stdcells/nor2_1.sym} -700 -400 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -760 -420 0 0 {name=l69 sig_type=std_logic lab=pre_n[1]}
C {lab_pin.sym} -760 -380 0 0 {name=l70 sig_type=std_logic lab=pre[0]}
C {lab_pin.sym} -640 -400 0 1 {name=l71 sig_type=std_logic lab=pre_mid}
C {sky130_stdcells/nor2_1.sym} -700 -300 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -760 -320 0 0 {name=l72 sig_type=std_logic lab=pre_n[1]}
C {lab_pin.sym} -760 -280 0 0 {name=l73 sig_type=std_logic lab=pre_n[0]}
C {lab_pin.sym} -640 -300 0 1 {name=l74 sig_type=std_logic lab=pre_hi}
C {sky130_stdcells/nor2_1.sym} -700 -200 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -760 -220 0 0 {name=l75 sig_type=std_logic lab=pcal[1]}
C {lab_pin.sym} -760 -180 0 0 {name=l76 sig_type=std_logic lab=pcal_n[0]}
C {lab_pin.sym} -640 -200 0 1 {name=l77 sig_type=std_logic lab=cal_hi}
C {sky130_stdcells/nor2_1.sym} -700 -100 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -760 -120 0 0 {name=l78 sig_type=std_logic lab=pcal_n[1]}
C {lab_pin.sym} -760 -80 0 0 {name=l79 sig_type=std_logic lab=pcal[0]}
C {lab_pin.sym} -640 -100 0 1 {name=l80 sig_type=std_logic lab=cal_lo}
C {sky130_stdcells/nor2_1.sym} -700 0 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -760 -20 0 0 {name=l81 sig_type=std_logic lab=cal_hi}
C {lab_pin.sym} -760 20 0 0 {name=l82 sig_type=std_logic lab=cal_lo}
C {lab_pin.sym} -640 0 0 1 {name=l83 sig_type=std_logic lab=rp_on}
C {sky130_stdcells/inv_1.sym} -400 -180 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -180 0 0 {name=l84 sig_type=std_logic lab=pre_lo}
C {lab_pin.sym} -360 -180 0 1 {name=l85 sig_type=std_logic lab=pre_lo_n}
C {sky130_stdcells/inv_1.sym} -400 -100 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -100 0 0 {name=l86 sig_type=std_logic lab=pre_mid}
C {lab_pin.sym} -360 -100 0 1 {name=l87 sig_type=std_logic lab=pre_mid_n}
C {sky130_stdcells/inv_1.sym} -400 -20 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -20 0 0 {name=l88 sig_type=std_logic lab=pre_hi}
C {lab_pin.sym} -360 -20 0 1 {name=l89 sig_type=std_logic lab=pre_hi_n}
C {sky130_stdcells/inv_1.sym} -400 60 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 60 0 0 {name=l90 sig_type=std_logic lab=cal_hi}
C {lab_pin.sym} -360 60 0 1 {name=l91 sig_type=std_logic lab=cal_hi_n}
C {sky130_stdcells/inv_1.sym} -400 140 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 140 0 0 {name=l92 sig_type=std_logic lab=cal_lo}
C {lab_pin.sym} -360 140 0 1 {name=l93 sig_type=std_logic lab=cal_lo_n}
C {sky130_stdcells/inv_1.sym} -400 220 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 220 0 0 {name=l94 sig_type=std_logic lab=rp_on}
C {lab_pin.sym} -360 220 0 1 {name=l95 sig_type=std_logic lab=rp_on_n}
C {capa.sym} 1400 -800 0 0 {name=cw1 m=1 value=20f footprint=1206 device="wire cap"}
C {lab_pin.sym} 1400 -830 0 0 {name=l96 lab=vint}
C {lab_pin.sym} 1400 -770 0 0 {name=l97 lab=vss}
C {capa.sym} 1600 -800 0 0 {name=cw2 m=1 value=10f footprint=1206 device="wire cap"}
C {lab_pin.sym} 1600 -830 0 0 {name=l98 lab=vprop}
C {lab_pin.sym} 1600 -770 0 0 {name=l99 lab=vss}
C {capa.sym} 1800 -800 0 0 {name=cw3 m=1 value=5f footprint=1206 device="wire cap"}
C {lab_pin.sym} 1800 -830 0 0 {name=l100 lab=rp_end}
C {lab_pin.sym} 1800 -770 0 0 {name=l101 lab=vss}
