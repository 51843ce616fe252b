v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* shim_rcbank.sch    Two regulated-cascode 10 uA PMOS outputs
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -500 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -400 420 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -400 -180 0 0 {name=p3 lab=EN sim_pinnumber=3}
C {devices/lab_pin.sym} -320 -180 0 1 {name=l1 sig_type=std_logic lab=EN}
C {devices/ipin.sym} -400 -100 0 0 {name=p4 lab=PG sim_pinnumber=4}
C {devices/lab_pin.sym} -320 -100 0 1 {name=l2 sig_type=std_logic lab=PG}
C {devices/ipin.sym} -400 -20 0 0 {name=p5 lab=PC sim_pinnumber=5}
C {devices/lab_pin.sym} -320 -20 0 1 {name=l3 sig_type=std_logic lab=PC}
C {devices/ipin.sym} -400 60 0 0 {name=p6 lab=PD sim_pinnumber=6}
C {devices/lab_pin.sym} -320 60 0 1 {name=l4 sig_type=std_logic lab=PD}
C {devices/ipin.sym} -400 140 0 0 {name=p7 lab=NG sim_pinnumber=7}
C {devices/lab_pin.sym} -320 140 0 1 {name=l5 sig_type=std_logic lab=NG}
C {devices/ipin.sym} -400 220 0 0 {name=p8 lab=NC sim_pinnumber=8}
C {devices/lab_pin.sym} -320 220 0 1 {name=l6 sig_type=std_logic lab=NC}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MPF1B
W=18
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 780 -400 0 0 {name=MPF1A
W=18
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -400 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -400 0 0 {name=l8 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 840 -400 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 -400 0 0 {name=l10 sig_type=std_logic lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 460 -270 0 0 {name=MNI1B
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 660 -270 0 1 {name=MNI1A
W=4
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
C {devices/lab_wire.sym} 320 -340 0 1 {name=l11 sig_type=std_logic lab=FB1}
C {devices/lab_wire.sym} 800 -340 0 0 {name=l12 sig_type=std_logic lab=FA1}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l13 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l14 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 510 -270 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 610 -270 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 600 -220 0 0 {name=l17 sig_type=std_logic lab=T1}
C {sky130_fd_pr/nfet_01v8.sym} 540 -150 0 0 {name=MNT1
W=1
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
C {devices/lab_pin.sym} 500 -150 0 0 {name=l18 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 590 -150 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 -100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPK1B
W=3
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 780 -200 0 0 {name=MPK1A
W=3
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l22 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 840 -200 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l24 sig_type=std_logic lab=PC}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNK1B
W=4
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 780 100 0 0 {name=MNK1A
W=4
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 340 300 0 1 {name=MNM1B
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 780 300 0 0 {name=MNM1A
W=1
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
C {devices/lab_pin.sym} 260 100 0 0 {name=l25 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 360 100 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 320 200 0 1 {name=l27 sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 740 100 0 0 {name=l28 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 840 100 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 800 200 0 0 {name=l30 sig_type=std_logic lab=SA1}
C {devices/lab_pin.sym} 280 300 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 320 -60 0 1 {name=l33 sig_type=std_logic lab=M1}
C {devices/lab_wire.sym} 800 -60 0 0 {name=l34 sig_type=std_logic lab=G1}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MPH1
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -400 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l36 sig_type=std_logic lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -100 0 0 {name=MPC1
W=5
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -130 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -400 0 0 {name=MPR1[19:0]
W=18
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 -400 0 0 {name=l39 sig_type=std_logic lab=PG}
C {devices/lab_wire.sym} 1500 -340 0 0 {name=l40 sig_type=std_logic lab=X1}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -200 0 0 {name=MPCR1[19:0]
W=12
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/opin.sym} 1540 -120 0 0 {name=p9 lab=IRC1 sim_pinnumber=9}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=MPF2B
W=18
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -400 0 0 {name=MPF2A
W=18
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -400 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2160 -400 0 0 {name=l43 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2740 -400 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2640 -400 0 0 {name=l45 sig_type=std_logic lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -270 0 0 {name=MNI2B
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 2560 -270 0 1 {name=MNI2A
W=4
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
C {devices/lab_wire.sym} 2220 -340 0 1 {name=l46 sig_type=std_logic lab=FB2}
C {devices/lab_wire.sym} 2700 -340 0 0 {name=l47 sig_type=std_logic lab=FA2}
C {devices/lab_pin.sym} 2320 -270 0 0 {name=l48 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2600 -270 0 1 {name=l49 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 2410 -270 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2510 -270 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2500 -220 0 0 {name=l52 sig_type=std_logic lab=T2}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -150 0 0 {name=MNT2
W=1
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
C {devices/lab_pin.sym} 2400 -150 0 0 {name=l53 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2490 -150 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2460 -100 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=MPK2B
W=3
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -200 0 0 {name=MPK2A
W=3
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -200 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2160 -200 0 0 {name=l57 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 2740 -200 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2640 -200 0 0 {name=l59 sig_type=std_logic lab=PC}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MNK2B
W=4
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 2680 100 0 0 {name=MNK2A
W=4
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 2240 300 0 1 {name=MNM2B
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2680 300 0 0 {name=MNM2A
W=1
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
C {devices/lab_pin.sym} 2160 100 0 0 {name=l60 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 2260 100 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2220 200 0 1 {name=l62 sig_type=std_logic lab=SB2}
C {devices/lab_pin.sym} 2640 100 0 0 {name=l63 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 2740 100 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2700 200 0 0 {name=l65 sig_type=std_logic lab=SA2}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2740 300 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2220 -60 0 1 {name=l68 sig_type=std_logic lab=M2}
C {devices/lab_wire.sym} 2700 -60 0 0 {name=l69 sig_type=std_logic lab=G2}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -400 0 0 {name=MPH2
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 -400 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 -400 0 0 {name=l71 sig_type=std_logic lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 3080 -100 0 0 {name=MPC2
W=5
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3140 -130 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3380 -400 0 0 {name=MPR2[19:0]
W=18
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3340 -400 0 0 {name=l74 sig_type=std_logic lab=PG}
C {devices/lab_wire.sym} 3400 -340 0 0 {name=l75 sig_type=std_logic lab=X2}
C {sky130_fd_pr/pfet_01v8.sym} 3380 -200 0 0 {name=MPCR2[19:0]
W=12
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/opin.sym} 3440 -120 0 0 {name=p10 lab=IRC2 sim_pinnumber=10}
N -400 -180 -320 -180 {lab=EN}
N -400 -100 -320 -100 {lab=PG}
N -400 -20 -320 -20 {lab=PC}
N -400 60 -320 60 {lab=PD}
N -400 140 -320 140 {lab=NG}
N -400 220 -320 220 {lab=NC}
N -400 -500 320 -500 {lab=VDD}
N 320 -500 800 -500 {lab=VDD}
N 800 -500 1020 -500 {lab=VDD}
N 1020 -500 1500 -500 {lab=VDD}
N 1500 -500 1560 -500 {lab=VDD}
N 1560 -500 2220 -500 {lab=VDD}
N 2220 -500 2700 -500 {lab=VDD}
N 2700 -500 2920 -500 {lab=VDD}
N 2920 -500 3400 -500 {lab=VDD}
N 3400 -500 3460 -500 {lab=VDD}
N 3460 -500 3700 -500 {lab=VDD}
N -400 420 320 420 {lab=VSS}
N 320 420 800 420 {lab=VSS}
N 800 420 2220 420 {lab=VSS}
N 2220 420 2700 420 {lab=VSS}
N 2700 420 3700 420 {lab=VSS}
N 320 -500 320 -430 {lab=VDD}
N 320 -400 360 -400 {lab=VDD}
N 280 -400 260 -400 {lab=PG}
N 800 -500 800 -430 {lab=VDD}
N 800 -400 840 -400 {lab=VDD}
N 760 -400 740 -400 {lab=PG}
N 320 -370 320 -300 {lab=FB1}
N 320 -300 320 -230 {lab=FB1}
N 320 -300 480 -300 {lab=FB1}
N 800 -370 800 -300 {lab=FA1}
N 800 -300 800 -230 {lab=FA1}
N 640 -300 800 -300 {lab=FA1}
N 440 -270 420 -270 {lab=PD}
N 680 -270 700 -270 {lab=X1}
N 480 -270 510 -270 {lab=VSS}
N 640 -270 610 -270 {lab=VSS}
N 480 -240 480 -220 {lab=T1}
N 480 -220 560 -220 {lab=T1}
N 560 -220 640 -220 {lab=T1}
N 640 -220 640 -240 {lab=T1}
N 560 -220 560 -180 {lab=T1}
N 520 -150 500 -150 {lab=NG}
N 560 -150 590 -150 {lab=VSS}
N 560 -120 560 -100 {lab=VSS}
N 320 -200 360 -200 {lab=VDD}
N 280 -200 260 -200 {lab=PC}
N 800 -200 840 -200 {lab=VDD}
N 760 -200 740 -200 {lab=PC}
N 280 100 260 100 {lab=NC}
N 320 100 360 100 {lab=VSS}
N 320 130 320 270 {lab=SB1}
N 320 330 320 420 {lab=VSS}
N 760 100 740 100 {lab=NC}
N 800 100 840 100 {lab=VSS}
N 800 130 800 270 {lab=SA1}
N 800 330 800 420 {lab=VSS}
N 320 300 280 300 {lab=VSS}
N 800 300 840 300 {lab=VSS}
N 320 -170 320 0 {lab=M1}
N 320 0 320 70 {lab=M1}
N 320 0 560 0 {lab=M1}
N 560 0 560 300 {lab=M1}
N 360 300 560 300 {lab=M1}
N 560 300 760 300 {lab=M1}
N 800 -170 800 -100 {lab=G1}
N 800 -100 800 70 {lab=G1}
N 800 -100 940 -100 {lab=G1}
N 940 -100 1020 -100 {lab=G1}
N 1020 -100 1100 -100 {lab=G1}
N 1100 -100 1160 -100 {lab=G1}
N 1020 -500 1020 -430 {lab=VDD}
N 1020 -400 1060 -400 {lab=VDD}
N 980 -400 960 -400 {lab=EN}
N 1020 -370 1020 -100 {lab=G1}
N 1200 -130 1240 -130 {lab=VDD}
N 1240 -130 1240 -100 {lab=VDD}
N 1240 -100 1240 -70 {lab=VDD}
N 1240 -70 1200 -70 {lab=VDD}
N 1200 -100 1240 -100 {lab=VDD}
N 1100 -100 1100 -200 {lab=G1}
N 1100 -200 1460 -200 {lab=G1}
N 1500 -500 1500 -430 {lab=VDD}
N 1500 -400 1560 -400 {lab=VDD}
N 1560 -400 1560 -500 {lab=VDD}
N 1460 -400 1440 -400 {lab=PG}
N 1500 -370 1500 -300 {lab=X1}
N 1500 -300 1500 -230 {lab=X1}
N 1500 -200 1560 -200 {lab=X1}
N 1560 -200 1560 -300 {lab=X1}
N 1560 -300 1500 -300 {lab=X1}
N 1500 -170 1500 -120 {lab=IRC1}
N 1500 -120 1540 -120 {lab=IRC1}
N 2220 -500 2220 -430 {lab=VDD}
N 2220 -400 2260 -400 {lab=VDD}
N 2180 -400 2160 -400 {lab=PG}
N 2700 -500 2700 -430 {lab=VDD}
N 2700 -400 2740 -400 {lab=VDD}
N 2660 -400 2640 -400 {lab=PG}
N 2220 -370 2220 -300 {lab=FB2}
N 2220 -300 2220 -230 {lab=FB2}
N 2220 -300 2380 -300 {lab=FB2}
N 2700 -370 2700 -300 {lab=FA2}
N 2700 -300 2700 -230 {lab=FA2}
N 2540 -300 2700 -300 {lab=FA2}
N 2340 -270 2320 -270 {lab=PD}
N 2580 -270 2600 -270 {lab=X2}
N 2380 -270 2410 -270 {lab=VSS}
N 2540 -270 2510 -270 {lab=VSS}
N 2380 -240 2380 -220 {lab=T2}
N 2380 -220 2460 -220 {lab=T2}
N 2460 -220 2540 -220 {lab=T2}
N 2540 -220 2540 -240 {lab=T2}
N 2460 -220 2460 -180 {lab=T2}
N 2420 -150 2400 -150 {lab=NG}
N 2460 -150 2490 -150 {lab=VSS}
N 2460 -120 2460 -100 {lab=VSS}
N 2220 -200 2260 -200 {lab=VDD}
N 2180 -200 2160 -200 {lab=PC}
N 2700 -200 2740 -200 {lab=VDD}
N 2660 -200 2640 -200 {lab=PC}
N 2180 100 2160 100 {lab=NC}
N 2220 100 2260 100 {lab=VSS}
N 2220 130 2220 270 {lab=SB2}
N 2220 330 2220 420 {lab=VSS}
N 2660 100 2640 100 {lab=NC}
N 2700 100 2740 100 {lab=VSS}
N 2700 130 2700 270 {lab=SA2}
N 2700 330 2700 420 {lab=VSS}
N 2220 300 2180 300 {lab=VSS}
N 2700 300 2740 300 {lab=VSS}
N 2220 -170 2220 0 {lab=M2}
N 2220 0 2220 70 {lab=M2}
N 2220 0 2460 0 {lab=M2}
N 2460 0 2460 300 {lab=M2}
N 2260 300 2460 300 {lab=M2}
N 2460 300 2660 300 {lab=M2}
N 2700 -170 2700 -100 {lab=G2}
N 2700 -100 2700 70 {lab=G2}
N 2700 -100 2840 -100 {lab=G2}
N 2840 -100 2920 -100 {lab=G2}
N 2920 -100 3000 -100 {lab=G2}
N 3000 -100 3060 -100 {lab=G2}
N 2920 -500 2920 -430 {lab=VDD}
N 2920 -400 2960 -400 {lab=VDD}
N 2880 -400 2860 -400 {lab=EN}
N 2920 -370 2920 -100 {lab=G2}
N 3100 -130 3140 -130 {lab=VDD}
N 3140 -130 3140 -100 {lab=VDD}
N 3140 -100 3140 -70 {lab=VDD}
N 3140 -70 3100 -70 {lab=VDD}
N 3100 -100 3140 -100 {lab=VDD}
N 3000 -100 3000 -200 {lab=G2}
N 3000 -200 3360 -200 {lab=G2}
N 3400 -500 3400 -430 {lab=VDD}
N 3400 -400 3460 -400 {lab=VDD}
N 3460 -400 3460 -500 {lab=VDD}
N 3360 -400 3340 -400 {lab=PG}
N 3400 -370 3400 -300 {lab=X2}
N 3400 -300 3400 -230 {lab=X2}
N 3400 -200 3460 -200 {lab=X2}
N 3460 -200 3460 -300 {lab=X2}
N 3460 -300 3400 -300 {lab=X2}
N 3400 -170 3400 -120 {lab=IRC2}
N 3400 -120 3440 -120 {lab=IRC2}
T {Error amplifier 1} 200 -620 0 0 0.35 0.35 {}
T {Error amplifier 2} 2100 -620 0 0 0.35 0.35 {}
T {MPR1  20 fingers of 18/6 as MPB, one instance
each so that mismatch is drawn per finger} 1680 -440 0 0 0.2 0.2 {}
T {MPCR1  20 fingers of 12/0.5, twice MPCA,
own well on X1; the lower VSG lifts G1
at sf_cold} 1680 -210 0 0 0.2 0.2 {}
T {MPC1  5/5 on G1, about 0.16 pF. X1 follows G1,
so MPCR's gate capacitance is bootstrapped and
the loop peaks near 10 MHz without MPC1} 1140 -20 0 0 0.2 0.2 {}
T {MPH1  holds G1 at VDD
while EN is low} 1080 -440 0 0 0.2 0.2 {}
T {MPF1A, MPF1B  one 18/6 finger
of MPA, I/20 each from PG,
VSD as MPA} 0 -470 0 0 0.2 0.2 {}
T {MNI1A, MNI1B  4/1, weak
inversion; X1 drives the output
side, so a rising X1 pulls G1 down} 0 -300 0 0 0.2 0.2 {}
T {MNT1  1/2, I/33 to I/20 from NG,
under half the folding current} 600 -110 0 0 0.2 0.2 {}
T {MPK1A, MPK1B  3/0.5, MPCA's
density, gate PC, so FA1 and
FB1 sit near PD} 0 -170 0 0 0.2 0.2 {}
T {MNK1A, MNK1B  4/0.5, low
density for a small VGS, gate
NC, so G1 reaches down to 0.2 V} 0 40 0 0 0.2 0.2 {}
T {MNM1A, MNM1B  1/2, wide-swing
mirror on M1} 0 260 0 0 0.2 0.2 {}
T {The second amplifier and output repeat the first.} 2100 -680 0 0 0.2 0.2 {}
