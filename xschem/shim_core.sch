v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* shim_core.sch      Beta-multiplier core with trimmed source resistor
* typed out by leaf_schematics.tcl, edit that script instead
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VSS sim_pinnumber=1}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=NG sim_pinnumber=2}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=NC sim_pinnumber=3}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=PC sim_pinnumber=4}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=TRIM0 sim_pinnumber=5}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=TRIM1 sim_pinnumber=6}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=TRIM2 sim_pinnumber=7}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=TRIM3 sim_pinnumber=8}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=TRIM4 sim_pinnumber=9}
T {Cascode and RN} 100 -160 0 0 0.4 0.4 {}
N 200 -30 200 -50 {lab=NC}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l1 sig_type=std_logic lab=NC}
N 180 -50 180 0 {lab=VSS}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 0 2 1 {name=RN1
L=15.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 200 30 200 50 {lab=RNM}
C {devices/lab_pin.sym} 200 50 0 1 {name=l3 sig_type=std_logic lab=RNM}
N 200 50 200 70 {lab=RNM}
N 180 0 180 100 {lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 100 2 1 {name=RN2
L=15.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 200 130 200 150 {lab=NG}
C {devices/lab_pin.sym} 200 150 0 1 {name=l4 sig_type=std_logic lab=NG}
T {about 16 kOhm, I*RN near 0.16 V} 140 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNC2
W=200
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 580 0 560 0 {lab=NC}
C {devices/lab_pin.sym} 560 0 0 0 {name=l5 sig_type=std_logic lab=NC}
N 620 -30 620 -50 {lab=PC}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l6 sig_type=std_logic lab=PC}
N 620 30 620 50 {lab=X}
C {devices/lab_pin.sym} 620 50 0 1 {name=l7 sig_type=std_logic lab=X}
N 620 0 650 0 {lab=VSS}
C {devices/lab_pin.sym} 650 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {wide, keeps MN2 drain at I*RN (R5)} 540 80 0 0 0.25 0.25 {}
T {Beta multiplier} 100 340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MN1
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 180 500 160 500 {lab=NG}
C {devices/lab_pin.sym} 160 500 0 0 {name=l9 sig_type=std_logic lab=NG}
N 220 470 220 450 {lab=NG}
C {devices/lab_pin.sym} 220 450 0 1 {name=l10 sig_type=std_logic lab=NG}
N 220 530 220 550 {lab=VSS}
C {devices/lab_pin.sym} 220 550 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 220 500 250 500 {lab=VSS}
C {devices/lab_pin.sym} 250 500 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {unit device of the K = 8 pair} 140 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MN2a
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 580 500 560 500 {lab=NG}
C {devices/lab_pin.sym} 560 500 0 0 {name=l13 sig_type=std_logic lab=NG}
N 620 470 620 450 {lab=X}
C {devices/lab_pin.sym} 620 450 0 1 {name=l14 sig_type=std_logic lab=X}
N 620 530 620 550 {lab=S}
C {devices/lab_pin.sym} 620 550 0 1 {name=l15 sig_type=std_logic lab=S}
N 620 500 650 500 {lab=VSS}
C {devices/lab_pin.sym} 650 500 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 500 0 0 {name=MN2b
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 840 500 820 500 {lab=NG}
C {devices/lab_pin.sym} 820 500 0 0 {name=l17 sig_type=std_logic lab=NG}
N 880 470 880 450 {lab=X}
C {devices/lab_pin.sym} 880 450 0 1 {name=l18 sig_type=std_logic lab=X}
N 880 530 880 550 {lab=S}
C {devices/lab_pin.sym} 880 550 0 1 {name=l19 sig_type=std_logic lab=S}
N 880 500 910 500 {lab=VSS}
C {devices/lab_pin.sym} 910 500 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 500 0 0 {name=MN2c
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1100 500 1080 500 {lab=NG}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l21 sig_type=std_logic lab=NG}
N 1140 470 1140 450 {lab=X}
C {devices/lab_pin.sym} 1140 450 0 1 {name=l22 sig_type=std_logic lab=X}
N 1140 530 1140 550 {lab=S}
C {devices/lab_pin.sym} 1140 550 0 1 {name=l23 sig_type=std_logic lab=S}
N 1140 500 1170 500 {lab=VSS}
C {devices/lab_pin.sym} 1170 500 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 500 0 0 {name=MN2d
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1360 500 1340 500 {lab=NG}
C {devices/lab_pin.sym} 1340 500 0 0 {name=l25 sig_type=std_logic lab=NG}
N 1400 470 1400 450 {lab=X}
C {devices/lab_pin.sym} 1400 450 0 1 {name=l26 sig_type=std_logic lab=X}
N 1400 530 1400 550 {lab=S}
C {devices/lab_pin.sym} 1400 550 0 1 {name=l27 sig_type=std_logic lab=S}
N 1400 500 1430 500 {lab=VSS}
C {devices/lab_pin.sym} 1430 500 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1640 500 0 0 {name=MN2e
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1620 500 1600 500 {lab=NG}
C {devices/lab_pin.sym} 1600 500 0 0 {name=l29 sig_type=std_logic lab=NG}
N 1660 470 1660 450 {lab=X}
C {devices/lab_pin.sym} 1660 450 0 1 {name=l30 sig_type=std_logic lab=X}
N 1660 530 1660 550 {lab=S}
C {devices/lab_pin.sym} 1660 550 0 1 {name=l31 sig_type=std_logic lab=S}
N 1660 500 1690 500 {lab=VSS}
C {devices/lab_pin.sym} 1690 500 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 500 0 0 {name=MN2f
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1880 500 1860 500 {lab=NG}
C {devices/lab_pin.sym} 1860 500 0 0 {name=l33 sig_type=std_logic lab=NG}
N 1920 470 1920 450 {lab=X}
C {devices/lab_pin.sym} 1920 450 0 1 {name=l34 sig_type=std_logic lab=X}
N 1920 530 1920 550 {lab=S}
C {devices/lab_pin.sym} 1920 550 0 1 {name=l35 sig_type=std_logic lab=S}
N 1920 500 1950 500 {lab=VSS}
C {devices/lab_pin.sym} 1950 500 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 500 0 0 {name=MN2g
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2140 500 2120 500 {lab=NG}
C {devices/lab_pin.sym} 2120 500 0 0 {name=l37 sig_type=std_logic lab=NG}
N 2180 470 2180 450 {lab=X}
C {devices/lab_pin.sym} 2180 450 0 1 {name=l38 sig_type=std_logic lab=X}
N 2180 530 2180 550 {lab=S}
C {devices/lab_pin.sym} 2180 550 0 1 {name=l39 sig_type=std_logic lab=S}
N 2180 500 2210 500 {lab=VSS}
C {devices/lab_pin.sym} 2210 500 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2420 500 0 0 {name=MN2h
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2400 500 2380 500 {lab=NG}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l41 sig_type=std_logic lab=NG}
N 2440 470 2440 450 {lab=X}
C {devices/lab_pin.sym} 2440 450 0 1 {name=l42 sig_type=std_logic lab=X}
N 2440 530 2440 550 {lab=S}
C {devices/lab_pin.sym} 2440 550 0 1 {name=l43 sig_type=std_logic lab=S}
N 2440 500 2470 500 {lab=VSS}
C {devices/lab_pin.sym} 2470 500 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {K = 8, repeated for mismatch} 540 580 0 0 0.25 0.25 {}
T {Source resistor RS} 100 740 0 0 0.4 0.4 {}
T {Ru about 195 Ohm, LSB about 2.5%} 100 780 0 0 0.25 0.25 {}
T {R0 of 25 Ru puts 10 uA at code 16} 140 840 0 0 0.25 0.25 {}
N 200 930 200 910 {lab=S}
C {devices/lab_pin.sym} 200 910 0 1 {name=l45 sig_type=std_logic lab=S}
N 180 910 180 960 {lab=VSS}
C {devices/lab_pin.sym} 180 910 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 960 2 1 {name=R0u0
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 200 990 200 1010 {lab=R0_1}
C {devices/lab_pin.sym} 200 1010 0 1 {name=l47 sig_type=std_logic lab=R0_1}
N 200 1010 200 1030 {lab=R0_1}
N 180 960 180 1060 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 1060 2 1 {name=R0u1
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 200 1090 200 1110 {lab=R0_2}
C {devices/lab_pin.sym} 200 1110 0 1 {name=l48 sig_type=std_logic lab=R0_2}
N 200 1110 200 1130 {lab=R0_2}
N 180 1060 180 1160 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 1160 2 1 {name=R0u2
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 200 1190 200 1210 {lab=R0_3}
C {devices/lab_pin.sym} 200 1210 0 1 {name=l49 sig_type=std_logic lab=R0_3}
N 200 1210 200 1230 {lab=R0_3}
N 180 1160 180 1260 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 1260 2 1 {name=R0u3
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 200 1290 200 1310 {lab=R0_4}
C {devices/lab_pin.sym} 200 1310 0 1 {name=l50 sig_type=std_logic lab=R0_4}
N 200 1310 200 1330 {lab=R0_4}
N 180 1260 180 1360 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 1360 2 1 {name=R0u4
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 200 1390 200 1410 {lab=R0_5}
C {devices/lab_pin.sym} 200 1410 0 1 {name=l51 sig_type=std_logic lab=R0_5}
N 200 1410 200 1430 {lab=R0_5}
N 180 1360 180 1460 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 1460 2 1 {name=R0u5
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 200 1490 200 1510 {lab=R0_6}
C {devices/lab_pin.sym} 200 1510 0 1 {name=l52 sig_type=std_logic lab=R0_6}
N 200 1510 200 1530 {lab=R0_6}
N 180 1460 180 1560 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 1560 2 1 {name=R0u6
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 200 1590 200 1610 {lab=R0_7}
C {devices/lab_pin.sym} 200 1610 0 1 {name=l53 sig_type=std_logic lab=R0_7}
N 200 1610 200 1630 {lab=R0_7}
N 180 1560 180 1660 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 1660 2 1 {name=R0u7
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 200 1690 200 1710 {lab=R0_8}
C {devices/lab_pin.sym} 200 1710 0 1 {name=l54 sig_type=std_logic lab=R0_8}
N 200 1710 200 1730 {lab=R0_8}
N 180 1660 180 1760 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 1760 2 1 {name=R0u8
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 200 1790 200 1810 {lab=R0_9}
C {devices/lab_pin.sym} 200 1810 0 1 {name=l55 sig_type=std_logic lab=R0_9}
N 460 930 460 910 {lab=R0_9}
C {devices/lab_pin.sym} 460 910 0 1 {name=l56 sig_type=std_logic lab=R0_9}
N 440 910 440 960 {lab=VSS}
C {devices/lab_pin.sym} 440 910 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 460 960 2 1 {name=R0u9
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 460 990 460 1010 {lab=R0_10}
C {devices/lab_pin.sym} 460 1010 0 1 {name=l58 sig_type=std_logic lab=R0_10}
N 460 1010 460 1030 {lab=R0_10}
N 440 960 440 1060 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 460 1060 2 1 {name=R0u10
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 460 1090 460 1110 {lab=R0_11}
C {devices/lab_pin.sym} 460 1110 0 1 {name=l59 sig_type=std_logic lab=R0_11}
N 460 1110 460 1130 {lab=R0_11}
N 440 1060 440 1160 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 460 1160 2 1 {name=R0u11
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 460 1190 460 1210 {lab=R0_12}
C {devices/lab_pin.sym} 460 1210 0 1 {name=l60 sig_type=std_logic lab=R0_12}
N 460 1210 460 1230 {lab=R0_12}
N 440 1160 440 1260 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 460 1260 2 1 {name=R0u12
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 460 1290 460 1310 {lab=R0_13}
C {devices/lab_pin.sym} 460 1310 0 1 {name=l61 sig_type=std_logic lab=R0_13}
N 460 1310 460 1330 {lab=R0_13}
N 440 1260 440 1360 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 460 1360 2 1 {name=R0u13
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 460 1390 460 1410 {lab=R0_14}
C {devices/lab_pin.sym} 460 1410 0 1 {name=l62 sig_type=std_logic lab=R0_14}
N 460 1410 460 1430 {lab=R0_14}
N 440 1360 440 1460 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 460 1460 2 1 {name=R0u14
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 460 1490 460 1510 {lab=R0_15}
C {devices/lab_pin.sym} 460 1510 0 1 {name=l63 sig_type=std_logic lab=R0_15}
N 460 1510 460 1530 {lab=R0_15}
N 440 1460 440 1560 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 460 1560 2 1 {name=R0u15
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 460 1590 460 1610 {lab=R0_16}
C {devices/lab_pin.sym} 460 1610 0 1 {name=l64 sig_type=std_logic lab=R0_16}
N 460 1610 460 1630 {lab=R0_16}
N 440 1560 440 1660 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 460 1660 2 1 {name=R0u16
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 460 1690 460 1710 {lab=R0_17}
C {devices/lab_pin.sym} 460 1710 0 1 {name=l65 sig_type=std_logic lab=R0_17}
N 720 930 720 910 {lab=R0_17}
C {devices/lab_pin.sym} 720 910 0 1 {name=l66 sig_type=std_logic lab=R0_17}
N 700 910 700 960 {lab=VSS}
C {devices/lab_pin.sym} 700 910 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 960 2 1 {name=R0u17
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 720 990 720 1010 {lab=R0_18}
C {devices/lab_pin.sym} 720 1010 0 1 {name=l68 sig_type=std_logic lab=R0_18}
N 720 1010 720 1030 {lab=R0_18}
N 700 960 700 1060 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 1060 2 1 {name=R0u18
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 720 1090 720 1110 {lab=R0_19}
C {devices/lab_pin.sym} 720 1110 0 1 {name=l69 sig_type=std_logic lab=R0_19}
N 720 1110 720 1130 {lab=R0_19}
N 700 1060 700 1160 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 1160 2 1 {name=R0u19
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 720 1190 720 1210 {lab=R0_20}
C {devices/lab_pin.sym} 720 1210 0 1 {name=l70 sig_type=std_logic lab=R0_20}
N 720 1210 720 1230 {lab=R0_20}
N 700 1160 700 1260 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 1260 2 1 {name=R0u20
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 720 1290 720 1310 {lab=R0_21}
C {devices/lab_pin.sym} 720 1310 0 1 {name=l71 sig_type=std_logic lab=R0_21}
N 720 1310 720 1330 {lab=R0_21}
N 700 1260 700 1360 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 1360 2 1 {name=R0u21
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 720 1390 720 1410 {lab=R0_22}
C {devices/lab_pin.sym} 720 1410 0 1 {name=l72 sig_type=std_logic lab=R0_22}
N 720 1410 720 1430 {lab=R0_22}
N 700 1360 700 1460 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 1460 2 1 {name=R0u22
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 720 1490 720 1510 {lab=R0_23}
C {devices/lab_pin.sym} 720 1510 0 1 {name=l73 sig_type=std_logic lab=R0_23}
N 720 1510 720 1530 {lab=R0_23}
N 700 1460 700 1560 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 1560 2 1 {name=R0u23
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 720 1590 720 1610 {lab=R0_24}
C {devices/lab_pin.sym} 720 1610 0 1 {name=l74 sig_type=std_logic lab=R0_24}
N 720 1610 720 1630 {lab=R0_24}
N 700 1560 700 1660 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 1660 2 1 {name=R0u24
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 720 1690 720 1710 {lab=T4}
C {devices/lab_pin.sym} 720 1710 0 1 {name=l75 sig_type=std_logic lab=T4}
T {16 Ru, bit 4} 920 840 0 0 0.25 0.25 {}
N 980 930 980 910 {lab=T4}
C {devices/lab_pin.sym} 980 910 0 1 {name=l76 sig_type=std_logic lab=T4}
N 960 910 960 960 {lab=VSS}
C {devices/lab_pin.sym} 960 910 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 980 960 2 1 {name=R4u0
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 980 990 980 1010 {lab=R4_1}
C {devices/lab_pin.sym} 980 1010 0 1 {name=l78 sig_type=std_logic lab=R4_1}
N 980 1010 980 1030 {lab=R4_1}
N 960 960 960 1060 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 980 1060 2 1 {name=R4u1
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 980 1090 980 1110 {lab=R4_2}
C {devices/lab_pin.sym} 980 1110 0 1 {name=l79 sig_type=std_logic lab=R4_2}
N 980 1110 980 1130 {lab=R4_2}
N 960 1060 960 1160 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 980 1160 2 1 {name=R4u2
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 980 1190 980 1210 {lab=R4_3}
C {devices/lab_pin.sym} 980 1210 0 1 {name=l80 sig_type=std_logic lab=R4_3}
N 980 1210 980 1230 {lab=R4_3}
N 960 1160 960 1260 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 980 1260 2 1 {name=R4u3
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 980 1290 980 1310 {lab=R4_4}
C {devices/lab_pin.sym} 980 1310 0 1 {name=l81 sig_type=std_logic lab=R4_4}
N 980 1310 980 1330 {lab=R4_4}
N 960 1260 960 1360 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 980 1360 2 1 {name=R4u4
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 980 1390 980 1410 {lab=R4_5}
C {devices/lab_pin.sym} 980 1410 0 1 {name=l82 sig_type=std_logic lab=R4_5}
N 980 1410 980 1430 {lab=R4_5}
N 960 1360 960 1460 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 980 1460 2 1 {name=R4u5
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 980 1490 980 1510 {lab=R4_6}
C {devices/lab_pin.sym} 980 1510 0 1 {name=l83 sig_type=std_logic lab=R4_6}
N 980 1510 980 1530 {lab=R4_6}
N 960 1460 960 1560 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 980 1560 2 1 {name=R4u6
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 980 1590 980 1610 {lab=R4_7}
C {devices/lab_pin.sym} 980 1610 0 1 {name=l84 sig_type=std_logic lab=R4_7}
N 980 1610 980 1630 {lab=R4_7}
N 960 1560 960 1660 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 980 1660 2 1 {name=R4u7
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 980 1690 980 1710 {lab=R4_8}
C {devices/lab_pin.sym} 980 1710 0 1 {name=l85 sig_type=std_logic lab=R4_8}
N 1240 930 1240 910 {lab=R4_8}
C {devices/lab_pin.sym} 1240 910 0 1 {name=l86 sig_type=std_logic lab=R4_8}
N 1220 910 1220 960 {lab=VSS}
C {devices/lab_pin.sym} 1220 910 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1240 960 2 1 {name=R4u8
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 1240 990 1240 1010 {lab=R4_9}
C {devices/lab_pin.sym} 1240 1010 0 1 {name=l88 sig_type=std_logic lab=R4_9}
N 1240 1010 1240 1030 {lab=R4_9}
N 1220 960 1220 1060 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1240 1060 2 1 {name=R4u9
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 1240 1090 1240 1110 {lab=R4_10}
C {devices/lab_pin.sym} 1240 1110 0 1 {name=l89 sig_type=std_logic lab=R4_10}
N 1240 1110 1240 1130 {lab=R4_10}
N 1220 1060 1220 1160 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1240 1160 2 1 {name=R4u10
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 1240 1190 1240 1210 {lab=R4_11}
C {devices/lab_pin.sym} 1240 1210 0 1 {name=l90 sig_type=std_logic lab=R4_11}
N 1240 1210 1240 1230 {lab=R4_11}
N 1220 1160 1220 1260 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1240 1260 2 1 {name=R4u11
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 1240 1290 1240 1310 {lab=R4_12}
C {devices/lab_pin.sym} 1240 1310 0 1 {name=l91 sig_type=std_logic lab=R4_12}
N 1240 1310 1240 1330 {lab=R4_12}
N 1220 1260 1220 1360 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1240 1360 2 1 {name=R4u12
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 1240 1390 1240 1410 {lab=R4_13}
C {devices/lab_pin.sym} 1240 1410 0 1 {name=l92 sig_type=std_logic lab=R4_13}
N 1240 1410 1240 1430 {lab=R4_13}
N 1220 1360 1220 1460 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1240 1460 2 1 {name=R4u13
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 1240 1490 1240 1510 {lab=R4_14}
C {devices/lab_pin.sym} 1240 1510 0 1 {name=l93 sig_type=std_logic lab=R4_14}
N 1240 1510 1240 1530 {lab=R4_14}
N 1220 1460 1220 1560 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1240 1560 2 1 {name=R4u14
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 1240 1590 1240 1610 {lab=R4_15}
C {devices/lab_pin.sym} 1240 1610 0 1 {name=l94 sig_type=std_logic lab=R4_15}
N 1240 1610 1240 1630 {lab=R4_15}
N 1220 1560 1220 1660 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1240 1660 2 1 {name=R4u15
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 1240 1690 1240 1710 {lab=T3}
C {devices/lab_pin.sym} 1240 1710 0 1 {name=l95 sig_type=std_logic lab=T3}
C {sky130_fd_pr/nfet_01v8.sym} 1520 960 0 0 {name=S4
W=120
L=0.15
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1500 960 1480 960 {lab=TRIM4}
C {devices/lab_pin.sym} 1480 960 0 0 {name=l96 sig_type=std_logic lab=TRIM4}
N 1540 930 1540 910 {lab=T4}
C {devices/lab_pin.sym} 1540 910 0 1 {name=l97 sig_type=std_logic lab=T4}
N 1540 990 1540 1010 {lab=T3}
C {devices/lab_pin.sym} 1540 1010 0 1 {name=l98 sig_type=std_logic lab=T3}
N 1540 960 1570 960 {lab=VSS}
C {devices/lab_pin.sym} 1570 960 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {switches S0 to S4 each about} 1460 1440 0 0 0.25 0.25 {}
T {10 Ohm on at fs_hot 1.62 V (R10)} 1460 1470 0 0 0.25 0.25 {}
T {8 Ru, bit 3} 1760 840 0 0 0.25 0.25 {}
N 1820 930 1820 910 {lab=T3}
C {devices/lab_pin.sym} 1820 910 0 1 {name=l100 sig_type=std_logic lab=T3}
N 1800 910 1800 960 {lab=VSS}
C {devices/lab_pin.sym} 1800 910 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1820 960 2 1 {name=R3u0
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 1820 990 1820 1010 {lab=R3_1}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l102 sig_type=std_logic lab=R3_1}
N 1820 1010 1820 1030 {lab=R3_1}
N 1800 960 1800 1060 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1820 1060 2 1 {name=R3u1
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 1820 1090 1820 1110 {lab=R3_2}
C {devices/lab_pin.sym} 1820 1110 0 1 {name=l103 sig_type=std_logic lab=R3_2}
N 1820 1110 1820 1130 {lab=R3_2}
N 1800 1060 1800 1160 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1820 1160 2 1 {name=R3u2
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 1820 1190 1820 1210 {lab=R3_3}
C {devices/lab_pin.sym} 1820 1210 0 1 {name=l104 sig_type=std_logic lab=R3_3}
N 1820 1210 1820 1230 {lab=R3_3}
N 1800 1160 1800 1260 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1820 1260 2 1 {name=R3u3
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 1820 1290 1820 1310 {lab=R3_4}
C {devices/lab_pin.sym} 1820 1310 0 1 {name=l105 sig_type=std_logic lab=R3_4}
N 1820 1310 1820 1330 {lab=R3_4}
N 1800 1260 1800 1360 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1820 1360 2 1 {name=R3u4
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 1820 1390 1820 1410 {lab=R3_5}
C {devices/lab_pin.sym} 1820 1410 0 1 {name=l106 sig_type=std_logic lab=R3_5}
N 1820 1410 1820 1430 {lab=R3_5}
N 1800 1360 1800 1460 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1820 1460 2 1 {name=R3u5
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 1820 1490 1820 1510 {lab=R3_6}
C {devices/lab_pin.sym} 1820 1510 0 1 {name=l107 sig_type=std_logic lab=R3_6}
N 1820 1510 1820 1530 {lab=R3_6}
N 1800 1460 1800 1560 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1820 1560 2 1 {name=R3u6
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 1820 1590 1820 1610 {lab=R3_7}
C {devices/lab_pin.sym} 1820 1610 0 1 {name=l108 sig_type=std_logic lab=R3_7}
N 1820 1610 1820 1630 {lab=R3_7}
N 1800 1560 1800 1660 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1820 1660 2 1 {name=R3u7
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 1820 1690 1820 1710 {lab=T2}
C {devices/lab_pin.sym} 1820 1710 0 1 {name=l109 sig_type=std_logic lab=T2}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=S3
W=120
L=0.15
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2080 960 2060 960 {lab=TRIM3}
C {devices/lab_pin.sym} 2060 960 0 0 {name=l110 sig_type=std_logic lab=TRIM3}
N 2120 930 2120 910 {lab=T3}
C {devices/lab_pin.sym} 2120 910 0 1 {name=l111 sig_type=std_logic lab=T3}
N 2120 990 2120 1010 {lab=T2}
C {devices/lab_pin.sym} 2120 1010 0 1 {name=l112 sig_type=std_logic lab=T2}
N 2120 960 2150 960 {lab=VSS}
C {devices/lab_pin.sym} 2150 960 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {4 Ru, bit 2} 2340 840 0 0 0.25 0.25 {}
N 2400 930 2400 910 {lab=T2}
C {devices/lab_pin.sym} 2400 910 0 1 {name=l114 sig_type=std_logic lab=T2}
N 2380 910 2380 960 {lab=VSS}
C {devices/lab_pin.sym} 2380 910 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 960 2 1 {name=R2u0
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 2400 990 2400 1010 {lab=R2_1}
C {devices/lab_pin.sym} 2400 1010 0 1 {name=l116 sig_type=std_logic lab=R2_1}
N 2400 1010 2400 1030 {lab=R2_1}
N 2380 960 2380 1060 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 1060 2 1 {name=R2u1
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 2400 1090 2400 1110 {lab=R2_2}
C {devices/lab_pin.sym} 2400 1110 0 1 {name=l117 sig_type=std_logic lab=R2_2}
N 2400 1110 2400 1130 {lab=R2_2}
N 2380 1060 2380 1160 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 1160 2 1 {name=R2u2
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 2400 1190 2400 1210 {lab=R2_3}
C {devices/lab_pin.sym} 2400 1210 0 1 {name=l118 sig_type=std_logic lab=R2_3}
N 2400 1210 2400 1230 {lab=R2_3}
N 2380 1160 2380 1260 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 1260 2 1 {name=R2u3
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 2400 1290 2400 1310 {lab=T1}
C {devices/lab_pin.sym} 2400 1310 0 1 {name=l119 sig_type=std_logic lab=T1}
C {sky130_fd_pr/nfet_01v8.sym} 2680 960 0 0 {name=S2
W=120
L=0.15
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2660 960 2640 960 {lab=TRIM2}
C {devices/lab_pin.sym} 2640 960 0 0 {name=l120 sig_type=std_logic lab=TRIM2}
N 2700 930 2700 910 {lab=T2}
C {devices/lab_pin.sym} 2700 910 0 1 {name=l121 sig_type=std_logic lab=T2}
N 2700 990 2700 1010 {lab=T1}
C {devices/lab_pin.sym} 2700 1010 0 1 {name=l122 sig_type=std_logic lab=T1}
N 2700 960 2730 960 {lab=VSS}
C {devices/lab_pin.sym} 2730 960 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {2 Ru, bit 1} 2920 840 0 0 0.25 0.25 {}
N 2980 930 2980 910 {lab=T1}
C {devices/lab_pin.sym} 2980 910 0 1 {name=l124 sig_type=std_logic lab=T1}
N 2960 910 2960 960 {lab=VSS}
C {devices/lab_pin.sym} 2960 910 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2980 960 2 1 {name=R1u0
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 2980 990 2980 1010 {lab=R1_1}
C {devices/lab_pin.sym} 2980 1010 0 1 {name=l126 sig_type=std_logic lab=R1_1}
N 2980 1010 2980 1030 {lab=R1_1}
N 2960 960 2960 1060 {lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2980 1060 2 1 {name=R1u1
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 2980 1090 2980 1110 {lab=T0}
C {devices/lab_pin.sym} 2980 1110 0 1 {name=l127 sig_type=std_logic lab=T0}
C {sky130_fd_pr/nfet_01v8.sym} 3260 960 0 0 {name=S1
W=120
L=0.15
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3240 960 3220 960 {lab=TRIM1}
C {devices/lab_pin.sym} 3220 960 0 0 {name=l128 sig_type=std_logic lab=TRIM1}
N 3280 930 3280 910 {lab=T1}
C {devices/lab_pin.sym} 3280 910 0 1 {name=l129 sig_type=std_logic lab=T1}
N 3280 990 3280 1010 {lab=T0}
C {devices/lab_pin.sym} 3280 1010 0 1 {name=l130 sig_type=std_logic lab=T0}
N 3280 960 3310 960 {lab=VSS}
C {devices/lab_pin.sym} 3310 960 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {1 Ru, bit 0} 3500 840 0 0 0.25 0.25 {}
N 3560 930 3560 910 {lab=T0}
C {devices/lab_pin.sym} 3560 910 0 1 {name=l132 sig_type=std_logic lab=T0}
N 3540 910 3540 960 {lab=VSS}
C {devices/lab_pin.sym} 3540 910 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 3560 960 2 1 {name=R00u0
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 3560 990 3560 1010 {lab=VSS}
C {devices/lab_pin.sym} 3560 1010 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3840 960 0 0 {name=S0
W=120
L=0.15
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3820 960 3800 960 {lab=TRIM0}
C {devices/lab_pin.sym} 3800 960 0 0 {name=l135 sig_type=std_logic lab=TRIM0}
N 3860 930 3860 910 {lab=T0}
C {devices/lab_pin.sym} 3860 910 0 1 {name=l136 sig_type=std_logic lab=T0}
N 3860 990 3860 1010 {lab=VSS}
C {devices/lab_pin.sym} 3860 1010 0 1 {name=l137 sig_type=std_logic lab=VSS}
N 3860 960 3890 960 {lab=VSS}
C {devices/lab_pin.sym} 3890 960 0 1 {name=l138 sig_type=std_logic lab=VSS}
