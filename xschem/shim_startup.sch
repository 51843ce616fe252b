v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* shim_startup.sch   Start-up kick and enable switches
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -160 -420 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -160 420 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -160 -280 0 0 {name=p3 lab=EN sim_pinnumber=3}
C {devices/iopin.sym} 1400 80 0 0 {name=p4 lab=PG sim_pinnumber=4}
C {devices/iopin.sym} 400 250 0 1 {name=p5 lab=NG sim_pinnumber=5}
N -160 -420 1290 -420 {lab=VDD}
N -160 420 1290 420 {lab=VSS}
T {Enable inverter} -140 -500 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=MPI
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=MNI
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
N 20 -420 20 -370 {lab=VDD}
N 20 -340 100 -340 {lab=VDD}
N 100 -340 100 -420 {lab=VDD}
N 20 -310 20 -250 {lab=ENB}
N 20 -190 20 420 {lab=VSS}
N 20 -220 100 -220 {lab=VSS}
N 100 -220 100 -160 {lab=VSS}
N 100 -160 20 -160 {lab=VSS}
N -160 -280 -60 -280 {lab=EN}
N -60 -340 -60 -220 {lab=EN}
N -60 -340 -20 -340 {lab=EN}
N -60 -220 -20 -220 {lab=EN}
T {MPI 1/0.5, MNI 0.5/0.5: EN
edges only, minimum logic} -150 -150 0 0 0.2 0.2 {}
N 20 -280 580 -280 {lab=ENB}
C {devices/lab_wire.sym} 180 -280 0 0 {name=l1 sig_type=std_logic lab=ENB}
N 240 -280 240 370 {lab=ENB}
N 240 370 280 370 {lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 300 370 0 0 {name=MNE1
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
N 320 400 320 420 {lab=VSS}
N 320 370 420 370 {lab=VSS}
N 420 370 420 420 {lab=VSS}
N 320 340 320 310 {lab=NG}
N 320 310 460 310 {lab=NG}
N 460 310 460 250 {lab=NG}
N 460 250 400 250 {lab=NG}
T {MNE1 1/0.5 holds NG at VSS
when off} 440 375 0 0 0.2 0.2 {}
T {Kick path} 560 -500 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -280 0 0 {name=MPE2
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=MPU1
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -40 0 0 {name=MPU2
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
C {sky130_fd_pr/pfet_01v8.sym} 600 80 0 0 {name=MPU3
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
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPU4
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
C {sky130_fd_pr/nfet_01v8.sym} 600 310 0 0 {name=MND
W=1
L=4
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
N 620 -420 620 -310 {lab=VDD}
N 620 -250 620 -190 {lab=U}
C {devices/lab_wire.sym} 620 -220 0 0 {name=l2 sig_type=std_logic lab=U}
N 620 -130 620 -70 {lab=K1}
C {devices/lab_wire.sym} 620 -100 0 0 {name=l3 sig_type=std_logic lab=K1}
N 620 -10 620 50 {lab=K2}
C {devices/lab_wire.sym} 620 20 0 0 {name=l4 sig_type=std_logic lab=K2}
N 620 110 620 170 {lab=K3}
C {devices/lab_wire.sym} 620 140 0 0 {name=l5 sig_type=std_logic lab=K3}
N 620 230 620 280 {lab=D}
C {devices/lab_wire.sym} 620 245 0 1 {name=l10 sig_type=std_logic lab=D}
N 580 310 560 310 {lab=D}
N 560 310 560 260 {lab=D}
N 560 260 620 260 {lab=D}
N 620 260 760 260 {lab=D}
N 760 260 760 310 {lab=D}
N 620 340 620 420 {lab=VSS}
N 720 -420 720 200 {lab=VDD}
N 620 -280 720 -280 {lab=VDD}
N 620 -160 720 -160 {lab=VDD}
N 620 -40 720 -40 {lab=VDD}
N 620 80 720 80 {lab=VDD}
N 620 200 720 200 {lab=VDD}
N 540 -160 540 200 {lab=VSS}
N 540 -160 580 -160 {lab=VSS}
N 540 -40 580 -40 {lab=VSS}
N 540 80 580 80 {lab=VSS}
N 500 200 580 200 {lab=VSS}
C {devices/lab_pin.sym} 500 200 0 0 {name=l6 sig_type=std_logic lab=VSS}
N 620 310 700 310 {lab=VSS}
N 700 310 700 420 {lab=VSS}
N 940 250 1180 250 {lab=K}
C {devices/lab_wire.sym} 1160 250 0 0 {name=l7 sig_type=std_logic lab=K}
T {cuts the MPU supply when off} 740 -300 0 0 0.2 0.2 {}
T {0.42/20, four in series with their gates
on VSS, so a half-charged NG cannot
starve the pull-up. The chain, MND and
MNR idle at 0.34 uA at ff_hot and 105 C} 740 -150 0 0 0.2 0.2 {}
T {MPE2 1/0.5 passes under 1 uA} 740 -270 0 0 0.2 0.2 {}
T {MND 1/4 takes the chain current and MNR 0.5/4
sinks half of it from S, so the kick lets go
near ten times the chain current in the mirror} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 310 0 0 {name=MNR
W=0.5
L=4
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
N 800 340 800 420 {lab=VSS}
N 800 310 840 310 {lab=VSS}
N 840 310 840 420 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 160 0 0 {name=MPS
W=18
L=6
nf=2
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
N 800 -420 800 130 {lab=VDD}
N 800 160 840 160 {lab=VDD}
N 840 160 840 100 {lab=VDD}
N 840 100 800 100 {lab=VDD}
N 740 160 760 160 {lab=PG}
C {devices/lab_pin.sym} 740 160 0 0 {name=l11 sig_type=std_logic lab=PG}
N 800 190 800 280 {lab=S}
C {devices/lab_wire.sym} 800 215 0 0 {name=l12 sig_type=std_logic lab=S}
T {MPS 18/6 is one MPA finger, drawn as two
9 um fingers with S between them, so S sees
a twentieth of the mirror current on half
the drain junction} 860 10 0 0 0.2 0.2 {}
N 800 235 880 235 {lab=S}
N 880 180 880 290 {lab=S}
N 880 180 900 180 {lab=S}
N 880 290 900 290 {lab=S}
C {sky130_fd_pr/pfet_01v8.sym} 920 180 0 0 {name=MPKI
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 920 290 0 0 {name=MNKI
W=1
L=0.15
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
N 940 120 940 150 {lab=U}
C {devices/lab_pin.sym} 940 120 0 0 {name=l13 sig_type=std_logic lab=U}
N 940 180 960 180 {lab=VDD}
N 960 180 960 120 {lab=VDD}
C {devices/lab_pin.sym} 960 120 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 940 210 940 260 {lab=K}
N 940 320 940 420 {lab=VSS}
N 940 290 960 290 {lab=VSS}
N 960 290 960 420 {lab=VSS}
T {MNKI 1/0.15 outweighs MPKI 0.42/0.5, so K
falls while S is still low, and the short
gate keeps S light} 860 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 330 0 0 {name=MNE2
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
N 1060 250 1060 300 {lab=K}
N 1060 360 1060 420 {lab=VSS}
N 1060 330 1130 330 {lab=VSS}
N 1130 330 1130 420 {lab=VSS}
N 980 330 1020 330 {lab=ENB}
C {devices/lab_pin.sym} 980 330 0 0 {name=l8 sig_type=std_logic lab=ENB}
T {MNE2 1/0.5: K to VSS
when off} 1070 380 0 0 0.2 0.2 {}
T {Kick device} 1140 -500 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPE1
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MNK
W=0.42
L=1.25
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
N 1220 -420 1220 -130 {lab=VDD}
N 1220 -100 1290 -100 {lab=VDD}
N 1290 -100 1290 -420 {lab=VDD}
N 1140 -100 1180 -100 {lab=EN}
C {devices/lab_pin.sym} 1140 -100 0 0 {name=l9 sig_type=std_logic lab=EN}
N 1220 -70 1220 220 {lab=PG}
N 1220 80 1400 80 {lab=PG}
N 1220 280 1220 420 {lab=VSS}
N 1220 250 1290 250 {lab=VSS}
N 1290 250 1290 420 {lab=VSS}
T {MPE1 2/0.5 lifts PG
to VDD when off} 1240 -40 0 0 0.2 0.2 {}
T {MNK 0.42/1.25 sinks 35 uA or more from
PG at VDD - 0.7 V (ss_cold). A shorter
gate slews PG so fast at ff_hot and -40 C
that PC lags and the output cascodes
overshoot} 1310 230 0 0 0.2 0.2 {}
