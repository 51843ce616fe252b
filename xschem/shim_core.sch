v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* shim_core.sch      Beta-multiplier core with trimmed source resistor
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 480 1440 0 1 {name=p1 lab=VSS sim_pinnumber=1}
C {devices/iopin.sym} 0 -150 0 1 {name=p2 lab=NG sim_pinnumber=2}
C {devices/iopin.sym} 0 -400 0 1 {name=p3 lab=NC sim_pinnumber=3}
C {devices/iopin.sym} 800 -480 0 0 {name=p4 lab=PC sim_pinnumber=4}
C {devices/ipin.sym} 800 1340 0 0 {name=p5 lab=TRIM0 sim_pinnumber=5}
C {devices/ipin.sym} 800 1180 0 0 {name=p6 lab=TRIM1 sim_pinnumber=6}
C {devices/ipin.sym} 800 920 0 0 {name=p7 lab=TRIM2 sim_pinnumber=7}
C {devices/ipin.sym} 800 660 0 0 {name=p8 lab=TRIM3 sim_pinnumber=8}
C {devices/ipin.sym} 800 400 0 0 {name=p9 lab=TRIM4 sim_pinnumber=9}
T {Input branch} 20 -560 0 0 0.35 0.35 {}
N 0 -400 580 -400 {lab=NC}
C {sky130_fd_pr/res_high_po_0p69.sym} 180 -300 2 1 {name=RN1
L=15.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 180 -210 2 1 {name=RN2
L=15.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 180 -400 180 -330 {lab=NC}
N 180 -270 180 -240 {lab=RNM}
C {devices/lab_wire.sym} 180 -255 0 0 {name=l1 sig_type=std_logic lab=RNM}
N 160 -300 120 -300 {lab=VSS}
N 160 -210 120 -210 {lab=VSS}
N 120 -340 120 -210 {lab=VSS}
C {devices/lab_pin.sym} 120 -340 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {RN about 16 kOhm,
I*RN near 0.16 V} 310 -310 0 0 0.2 0.2 {}
N 180 -180 180 -90 {lab=NG}
N 0 -150 180 -150 {lab=NG}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 1 {name=MN1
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
N 220 -60 580 -60 {lab=NG}
N 300 -60 300 -120 {lab=NG}
N 300 -120 180 -120 {lab=NG}
N 180 -30 180 20 {lab=VSS}
N 180 -60 90 -60 {lab=VSS}
N 90 -60 90 20 {lab=VSS}
N 90 20 180 20 {lab=VSS}
C {devices/lab_pin.sym} 90 20 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {MN1  unit device of the K = 8 pair} 240 -30 0 0 0.2 0.2 {}
T {Output branch} 560 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MNC2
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
N 620 -430 620 -480 {lab=PC}
N 620 -480 800 -480 {lab=PC}
N 620 -370 620 -90 {lab=X}
C {devices/lab_wire.sym} 620 -230 0 0 {name=l4 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MN2[7:0]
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
N 620 -400 720 -400 {lab=VSS}
N 620 -60 720 -60 {lab=VSS}
N 720 -400 720 -60 {lab=VSS}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {MNC2  wide, keeps the MN2
drain at I*RN (R5)} 740 -420 0 0 0.2 0.2 {}
T {MN2  eight copies of MN1 (K = 8),
repeated for mismatch} 740 -80 0 0 0.2 0.2 {}
T {Source resistor RS} 20 120 0 0 0.35 0.35 {}
T {Ru about 195 Ohm, LSB about 2.5%.
Each segment is one vectored instance
of unit resistors in series, and the bus
beside it names its inner nodes.} 20 170 0 0 0.2 0.2 {}
N 620 -30 620 50 {lab=S}
C {sky130_fd_pr/res_high_po_5p73.sym} 610 140 2 1 {name=R0u[24:0]
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 610 60 610 110 {lab=R0[24:1],S bus=true}
C {devices/lab_wire.sym} 610 85 0 1 {name=l6 sig_type=std_logic lab=R0[24:1],S}
C {devices/bus_connect.sym} 610 60 1 1 {name=l21 lab=S}
N 610 170 610 220 {lab=T4,R0[24:1] bus=true}
C {devices/lab_wire.sym} 610 205 0 1 {name=l7 sig_type=std_logic lab=T4,R0[24:1]}
C {devices/bus_connect.sym} 610 220 1 0 {name=l22 lab=T4}
T {R0  25 Ru, puts
10 uA at code 16} 400 125 0 0 0.2 0.2 {}
N 620 230 620 310 {lab=T4}
C {sky130_fd_pr/res_high_po_5p73.sym} 610 400 2 1 {name=R4u[15:0]
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 610 320 610 370 {lab=R4[15:1],T4 bus=true}
C {devices/lab_wire.sym} 610 345 0 1 {name=l8 sig_type=std_logic lab=R4[15:1],T4}
C {devices/bus_connect.sym} 610 320 1 1 {name=l23 lab=T4}
N 610 430 610 480 {lab=T3,R4[15:1] bus=true}
C {devices/lab_wire.sym} 610 465 0 1 {name=l9 sig_type=std_logic lab=T3,R4[15:1]}
C {devices/bus_connect.sym} 610 480 1 0 {name=l24 lab=T3}
T {16 Ru, bit 4} 420 390 0 0 0.2 0.2 {}
N 620 490 620 570 {lab=T3}
C {sky130_fd_pr/res_high_po_5p73.sym} 610 660 2 1 {name=R3u[7:0]
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 610 580 610 630 {lab=R3[7:1],T3 bus=true}
C {devices/lab_wire.sym} 610 605 0 1 {name=l10 sig_type=std_logic lab=R3[7:1],T3}
C {devices/bus_connect.sym} 610 580 1 1 {name=l25 lab=T3}
N 610 690 610 740 {lab=T2,R3[7:1] bus=true}
C {devices/lab_wire.sym} 610 725 0 1 {name=l11 sig_type=std_logic lab=T2,R3[7:1]}
C {devices/bus_connect.sym} 610 740 1 0 {name=l26 lab=T2}
T {8 Ru, bit 3} 420 650 0 0 0.2 0.2 {}
N 620 750 620 830 {lab=T2}
C {sky130_fd_pr/res_high_po_5p73.sym} 610 920 2 1 {name=R2u[3:0]
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 610 840 610 890 {lab=R2[3:1],T2 bus=true}
C {devices/lab_wire.sym} 610 865 0 1 {name=l12 sig_type=std_logic lab=R2[3:1],T2}
C {devices/bus_connect.sym} 610 840 1 1 {name=l27 lab=T2}
N 610 950 610 1000 {lab=T1,R2[3:1] bus=true}
C {devices/lab_wire.sym} 610 985 0 1 {name=l13 sig_type=std_logic lab=T1,R2[3:1]}
C {devices/bus_connect.sym} 610 1000 1 0 {name=l28 lab=T1}
T {4 Ru, bit 2} 420 910 0 0 0.2 0.2 {}
N 620 1010 620 1090 {lab=T1}
C {sky130_fd_pr/res_high_po_5p73.sym} 610 1180 2 1 {name=R1u[1:0]
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 610 1100 610 1150 {lab=R1[1],T1 bus=true}
C {devices/lab_wire.sym} 610 1125 0 1 {name=l14 sig_type=std_logic lab=R1[1],T1}
C {devices/bus_connect.sym} 610 1100 1 1 {name=l29 lab=T1}
N 610 1210 610 1260 {lab=T0,R1[1] bus=true}
C {devices/lab_wire.sym} 610 1245 0 1 {name=l15 sig_type=std_logic lab=T0,R1[1]}
C {devices/bus_connect.sym} 610 1260 1 0 {name=l30 lab=T0}
T {2 Ru, bit 1} 420 1170 0 0 0.2 0.2 {}
N 620 1270 620 1310 {lab=T0}
C {sky130_fd_pr/res_high_po_5p73.sym} 620 1340 2 1 {name=R00u0
L=2.15
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 620 1370 620 1440 {lab=VSS}
T {1 Ru, bit 0} 420 1330 0 0 0.2 0.2 {}
N 540 140 540 1440 {lab=VSS}
N 590 140 540 140 {lab=VSS}
N 590 400 540 400 {lab=VSS}
N 590 660 540 660 {lab=VSS}
N 590 920 540 920 {lab=VSS}
N 590 1180 540 1180 {lab=VSS}
N 600 1340 540 1340 {lab=VSS}
N 480 1440 1020 1440 {lab=VSS}
T {Trim switches} 730 295 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=S4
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
C {sky130_fd_pr/nfet_01v8.sym} 900 660 0 0 {name=S3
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
C {sky130_fd_pr/nfet_01v8.sym} 900 920 0 0 {name=S2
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
C {sky130_fd_pr/nfet_01v8.sym} 900 1180 0 0 {name=S1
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
C {sky130_fd_pr/nfet_01v8.sym} 900 1340 0 0 {name=S0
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
N 620 270 920 270 {lab=T4}
N 920 270 920 370 {lab=T4}
N 620 530 920 530 {lab=T3}
N 920 430 920 630 {lab=T3}
N 620 790 920 790 {lab=T2}
N 920 690 920 890 {lab=T2}
N 620 1050 920 1050 {lab=T1}
N 920 950 920 1150 {lab=T1}
N 620 1290 920 1290 {lab=T0}
N 920 1210 920 1310 {lab=T0}
N 920 1370 920 1440 {lab=VSS}
N 800 400 880 400 {lab=TRIM4}
N 800 660 880 660 {lab=TRIM3}
N 800 920 880 920 {lab=TRIM2}
N 800 1180 880 1180 {lab=TRIM1}
N 800 1340 880 1340 {lab=TRIM0}
N 1020 400 1020 1440 {lab=VSS}
N 920 400 1020 400 {lab=VSS}
N 920 660 1020 660 {lab=VSS}
N 920 920 1020 920 {lab=VSS}
N 920 1180 1020 1180 {lab=VSS}
N 920 1340 1020 1340 {lab=VSS}
T {S0 to S4  each about 10 Ohm on
at fs_hot and 1.62 V (R10)} 1040 380 0 0 0.2 0.2 {}
