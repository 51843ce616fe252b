v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* shim_startup.sch   Start-up kick and enable switches
* typed out by leaf_schematics.tcl, edit that script instead
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=EN sim_pinnumber=3}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=PG sim_pinnumber=4}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=NG sim_pinnumber=5}
T {Enable inverter} 100 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPI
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
N 180 0 160 0 {lab=EN}
C {devices/lab_pin.sym} 160 0 0 0 {name=l1 sig_type=std_logic lab=EN}
N 220 -30 220 -50 {lab=VDD}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 220 30 220 50 {lab=ENB}
C {devices/lab_pin.sym} 220 50 0 1 {name=l3 sig_type=std_logic lab=ENB}
N 220 0 250 0 {lab=VDD}
C {devices/lab_pin.sym} 250 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MNI
W=0.5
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
N 180 240 160 240 {lab=EN}
C {devices/lab_pin.sym} 160 240 0 0 {name=l5 sig_type=std_logic lab=EN}
N 220 210 220 190 {lab=ENB}
C {devices/lab_pin.sym} 220 190 0 1 {name=l6 sig_type=std_logic lab=ENB}
N 220 270 220 290 {lab=VSS}
C {devices/lab_pin.sym} 220 290 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 220 240 250 240 {lab=VSS}
C {devices/lab_pin.sym} 250 240 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {off-state logic only, small} 140 320 0 0 0.25 0.25 {}
T {Shutdown switches} 500 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPE1
W=2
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
N 580 0 560 0 {lab=EN}
C {devices/lab_pin.sym} 560 0 0 0 {name=l9 sig_type=std_logic lab=EN}
N 620 -30 620 -50 {lab=VDD}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 620 30 620 50 {lab=PG}
C {devices/lab_pin.sym} 620 50 0 1 {name=l11 sig_type=std_logic lab=PG}
N 620 0 650 0 {lab=VDD}
C {devices/lab_pin.sym} 650 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {PG to VDD when off} 540 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=MNE1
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
model=nfet_01v8
spiceprefix=X
}
N 580 240 560 240 {lab=ENB}
C {devices/lab_pin.sym} 560 240 0 0 {name=l13 sig_type=std_logic lab=ENB}
N 620 210 620 190 {lab=NG}
C {devices/lab_pin.sym} 620 190 0 1 {name=l14 sig_type=std_logic lab=NG}
N 620 270 620 290 {lab=VSS}
C {devices/lab_pin.sym} 620 290 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 620 240 650 240 {lab=VSS}
C {devices/lab_pin.sym} 650 240 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {NG to VSS when off} 540 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=MNE2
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
model=nfet_01v8
spiceprefix=X
}
N 580 480 560 480 {lab=ENB}
C {devices/lab_pin.sym} 560 480 0 0 {name=l17 sig_type=std_logic lab=ENB}
N 620 450 620 430 {lab=K}
C {devices/lab_pin.sym} 620 430 0 1 {name=l18 sig_type=std_logic lab=K}
N 620 510 620 530 {lab=VSS}
C {devices/lab_pin.sym} 620 530 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 620 480 650 480 {lab=VSS}
C {devices/lab_pin.sym} 650 480 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {K to VSS when off} 540 560 0 0 0.25 0.25 {}
T {Kick path} 1000 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MPE2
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
N 1080 0 1060 0 {lab=ENB}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l21 sig_type=std_logic lab=ENB}
N 1120 -30 1120 -50 {lab=VDD}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 1120 30 1120 50 {lab=U}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l23 sig_type=std_logic lab=U}
N 1120 0 1150 0 {lab=VDD}
C {devices/lab_pin.sym} 1150 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {cuts the MPU supply when off} 1040 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 240 0 0 {name=MPU1
W=0.42
L=20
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
N 1080 240 1060 240 {lab=VSS}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l25 sig_type=std_logic lab=VSS}
N 1120 210 1120 190 {lab=U}
C {devices/lab_pin.sym} 1120 190 0 1 {name=l26 sig_type=std_logic lab=U}
N 1120 270 1120 290 {lab=K1}
C {devices/lab_pin.sym} 1120 290 0 1 {name=l27 sig_type=std_logic lab=K1}
N 1120 240 1150 240 {lab=VDD}
C {devices/lab_pin.sym} 1150 240 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 480 0 0 {name=MPU2
W=0.42
L=20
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
N 1080 480 1060 480 {lab=VSS}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l29 sig_type=std_logic lab=VSS}
N 1120 450 1120 430 {lab=K1}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l30 sig_type=std_logic lab=K1}
N 1120 510 1120 530 {lab=K2}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l31 sig_type=std_logic lab=K2}
N 1120 480 1150 480 {lab=VDD}
C {devices/lab_pin.sym} 1150 480 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 720 0 0 {name=MPU3
W=0.42
L=20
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
N 1080 720 1060 720 {lab=VSS}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l33 sig_type=std_logic lab=VSS}
N 1120 690 1120 670 {lab=K2}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l34 sig_type=std_logic lab=K2}
N 1120 750 1120 770 {lab=K3}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l35 sig_type=std_logic lab=K3}
N 1120 720 1150 720 {lab=VDD}
C {devices/lab_pin.sym} 1150 720 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 960 0 0 {name=MPU4
W=0.42
L=20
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
N 1080 960 1060 960 {lab=VSS}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l37 sig_type=std_logic lab=VSS}
N 1120 930 1120 910 {lab=K3}
C {devices/lab_pin.sym} 1120 910 0 1 {name=l38 sig_type=std_logic lab=K3}
N 1120 990 1120 1010 {lab=K}
C {devices/lab_pin.sym} 1120 1010 0 1 {name=l39 sig_type=std_logic lab=K}
N 1120 960 1150 960 {lab=VDD}
C {devices/lab_pin.sym} 1150 960 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {0.42/20 x4 in series, gates on VSS so that} 1040 1040 0 0 0.25 0.25 {}
T {a half-charged NG cannot starve the pull-up;} 1040 1070 0 0 0.25 0.25 {}
T {idle 0.21 uA at ff_hot 105 C (R2, C4)} 1040 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1200 0 0 {name=MNS
W=2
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
N 1080 1200 1060 1200 {lab=NG}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l41 sig_type=std_logic lab=NG}
N 1120 1170 1120 1150 {lab=K}
C {devices/lab_pin.sym} 1120 1150 0 1 {name=l42 sig_type=std_logic lab=K}
N 1120 1230 1120 1250 {lab=VSS}
C {devices/lab_pin.sym} 1120 1250 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 1120 1200 1150 1200 {lab=VSS}
C {devices/lab_pin.sym} 1150 1200 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {a tenth of MN1, releases K near 0.8 uA of core} 1040 1280 0 0 0.25 0.25 {}
T {current and holds it at 16 mV when running (R3)} 1040 1310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 0 {name=MNK
W=2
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
N 1480 480 1460 480 {lab=K}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l45 sig_type=std_logic lab=K}
N 1520 450 1520 430 {lab=PG}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l46 sig_type=std_logic lab=PG}
N 1520 510 1520 530 {lab=VSS}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 1520 480 1550 480 {lab=VSS}
C {devices/lab_pin.sym} 1550 480 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {sinks 20 uA or more from PG (R1)} 1440 560 0 0 0.25 0.25 {}
