v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* shim_outbank.sch   Four cascoded 10 uA PMOS outputs
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 -240 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/ipin.sym} 100 -100 0 0 {name=p2 lab=PG sim_pinnumber=2}
C {devices/ipin.sym} 100 80 0 0 {name=p3 lab=PC sim_pinnumber=3}
C {devices/opin.sym} 260 170 0 0 {name=p4 lab=IOUT1 sim_pinnumber=4}
C {devices/opin.sym} 660 170 0 0 {name=p5 lab=IOUT2 sim_pinnumber=5}
C {devices/opin.sym} 1060 170 0 0 {name=p6 lab=IOUT3 sim_pinnumber=6}
C {devices/opin.sym} 1460 170 0 0 {name=p7 lab=IOUT4 sim_pinnumber=7}
N 60 -240 1580 -240 {lab=VDD}
N 100 -100 180 -100 {lab=PG}
N 100 80 180 80 {lab=PC}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MPO1[19:0]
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
C {sky130_fd_pr/pfet_01v8.sym} 200 80 0 0 {name=MPCO1[9:0]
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
C {devices/capa.sym} 380 -40 2 0 {name=CWO1
m=1
value=20f}
N 220 -240 220 -130 {lab=VDD}
N 220 -100 320 -100 {lab=VDD}
N 320 -100 320 -240 {lab=VDD}
N 380 -240 380 -70 {lab=VDD}
N 220 -70 220 50 {lab=O1}
C {devices/lab_wire.sym} 220 -40 0 0 {name=l8 sig_type=std_logic lab=O1}
N 380 -10 380 0 {lab=O1}
N 380 0 220 0 {lab=O1}
N 220 80 310 80 {lab=O1}
N 310 80 310 20 {lab=O1}
N 310 20 220 20 {lab=O1}
N 220 110 220 170 {lab=IOUT1}
N 220 170 260 170 {lab=IOUT1}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPO2[19:0]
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
C {sky130_fd_pr/pfet_01v8.sym} 600 80 0 0 {name=MPCO2[9:0]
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
C {devices/capa.sym} 780 -40 2 0 {name=CWO2
m=1
value=20f}
N 540 -100 580 -100 {lab=PG}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l1 sig_type=std_logic lab=PG}
N 540 80 580 80 {lab=PC}
C {devices/lab_pin.sym} 540 80 0 0 {name=l2 sig_type=std_logic lab=PC}
N 620 -240 620 -130 {lab=VDD}
N 620 -100 720 -100 {lab=VDD}
N 720 -100 720 -240 {lab=VDD}
N 780 -240 780 -70 {lab=VDD}
N 620 -70 620 50 {lab=O2}
C {devices/lab_wire.sym} 620 -40 0 0 {name=l9 sig_type=std_logic lab=O2}
N 780 -10 780 0 {lab=O2}
N 780 0 620 0 {lab=O2}
N 620 80 710 80 {lab=O2}
N 710 80 710 20 {lab=O2}
N 710 20 620 20 {lab=O2}
N 620 110 620 170 {lab=IOUT2}
N 620 170 660 170 {lab=IOUT2}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MPO3[19:0]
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 80 0 0 {name=MPCO3[9:0]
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
C {devices/capa.sym} 1180 -40 2 0 {name=CWO3
m=1
value=20f}
N 940 -100 980 -100 {lab=PG}
C {devices/lab_pin.sym} 940 -100 0 0 {name=l3 sig_type=std_logic lab=PG}
N 940 80 980 80 {lab=PC}
C {devices/lab_pin.sym} 940 80 0 0 {name=l4 sig_type=std_logic lab=PC}
N 1020 -240 1020 -130 {lab=VDD}
N 1020 -100 1120 -100 {lab=VDD}
N 1120 -100 1120 -240 {lab=VDD}
N 1180 -240 1180 -70 {lab=VDD}
N 1020 -70 1020 50 {lab=O3}
C {devices/lab_wire.sym} 1020 -40 0 0 {name=l10 sig_type=std_logic lab=O3}
N 1180 -10 1180 0 {lab=O3}
N 1180 0 1020 0 {lab=O3}
N 1020 80 1110 80 {lab=O3}
N 1110 80 1110 20 {lab=O3}
N 1110 20 1020 20 {lab=O3}
N 1020 110 1020 170 {lab=IOUT3}
N 1020 170 1060 170 {lab=IOUT3}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MPO4[19:0]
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
C {sky130_fd_pr/pfet_01v8.sym} 1400 80 0 0 {name=MPCO4[9:0]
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
C {devices/capa.sym} 1580 -40 2 0 {name=CWO4
m=1
value=20f}
N 1340 -100 1380 -100 {lab=PG}
C {devices/lab_pin.sym} 1340 -100 0 0 {name=l5 sig_type=std_logic lab=PG}
N 1340 80 1380 80 {lab=PC}
C {devices/lab_pin.sym} 1340 80 0 0 {name=l6 sig_type=std_logic lab=PC}
N 1420 -240 1420 -130 {lab=VDD}
N 1420 -100 1520 -100 {lab=VDD}
N 1520 -100 1520 -240 {lab=VDD}
N 1580 -240 1580 -70 {lab=VDD}
N 1420 -70 1420 50 {lab=O4}
C {devices/lab_wire.sym} 1420 -40 0 0 {name=l11 sig_type=std_logic lab=O4}
N 1580 -10 1580 0 {lab=O4}
N 1580 0 1420 0 {lab=O4}
N 1420 80 1510 80 {lab=O4}
N 1510 80 1510 20 {lab=O4}
N 1510 20 1420 20 {lab=O4}
N 1420 110 1420 170 {lab=IOUT4}
N 1420 170 1460 170 {lab=IOUT4}
T {MPO1 to MPO4  20 fingers of 18/6 as MPA is
drawn, WL 2160 um2 (R7)} 1640 -130 0 0 0.2 0.2 {}
T {MPCO1 to MPCO4  10 fingers of 12/0.5 as MPCA,
quarter density (R6)} 1640 60 0 0 0.2 0.2 {}
T {Each finger is its own instance, so that the copies
are modelled and drawn as the extracted mirror is.} 1640 140 0 0 0.2 0.2 {}
T {CWO1 to CWO4  estimated wire load, to VDD
because the block has no VSS pin} 1640 -40 0 0 0.2 0.2 {}
