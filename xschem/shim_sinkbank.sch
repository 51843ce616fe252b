v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* shim_sinkbank.sch    Four 10 uA NMOS sinks with wide-swing cascodes
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -500 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -400 440 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -400 -200 0 0 {name=p3 lab=EN sim_pinnumber=3}
C {devices/ipin.sym} -400 -120 0 0 {name=p4 lab=PG sim_pinnumber=4}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=PC sim_pinnumber=5}
C {devices/lab_pin.sym} -320 -500 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -400 -500 -320 -500 {lab=VDD}
C {devices/lab_pin.sym} -320 440 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -400 440 -320 440 {lab=VSS}
C {devices/lab_pin.sym} -320 -200 0 1 {name=l3 sig_type=std_logic lab=EN}
N -400 -200 -320 -200 {lab=EN}
C {devices/lab_pin.sym} -320 -120 0 1 {name=l4 sig_type=std_logic lab=PG}
N -400 -120 -320 -120 {lab=PG}
C {devices/lab_pin.sym} -320 -40 0 1 {name=l5 sig_type=std_logic lab=PC}
N -400 -40 -320 -40 {lab=PC}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MPS0[4:0]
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
C {devices/lab_pin.sym} 420 -460 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 420 -460 420 -430 {lab=VDD}
C {devices/lab_pin.sym} 360 -400 0 0 {name=l7 sig_type=std_logic lab=PG}
N 360 -400 380 -400 {lab=PG}
C {devices/lab_pin.sym} 440 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 420 -400 440 -400 {lab=VDD}
N 420 -370 420 -340 {lab=XS}
N 420 -340 420 -310 {lab=XS}
C {devices/lab_wire.sym} 420 -340 0 1 {name=lw1 sig_type=std_logic lab=XS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -280 0 0 {name=MPCS0[4:0]
W=6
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
C {devices/lab_pin.sym} 360 -280 0 0 {name=l9 sig_type=std_logic lab=PC}
N 360 -280 380 -280 {lab=PC}
N 420 -280 460 -280 {lab=XS}
N 460 -280 460 -340 {lab=XS}
N 460 -340 420 -340 {lab=XS}
N 420 -250 420 -220 {lab=NCB}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 -190 0 0 {name=RB1
L=50
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 -130 0 0 {name=RB2
L=50
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 -70 0 0 {name=RB3
L=50
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 -10 0 0 {name=RB4
L=50
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -190 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -10 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 420 -160 0 1 {name=lw2 sig_type=std_logic lab=RB12}
C {devices/lab_wire.sym} 420 -100 0 1 {name=lw3 sig_type=std_logic lab=RB23}
C {devices/lab_wire.sym} 420 -40 0 1 {name=lw4 sig_type=std_logic lab=RB34}
N 420 20 420 40 {lab=NMB}
N 420 40 420 70 {lab=NMB}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNCB
W=10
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
C {devices/lab_pin.sym} 440 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 420 100 440 100 {lab=VSS}
N 380 100 340 100 {lab=NCB}
N 340 100 340 -220 {lab=NCB}
N 340 -220 420 -220 {lab=NCB}
N 420 130 420 190 {lab=YB}
C {devices/lab_wire.sym} 420 160 0 1 {name=lw5 sig_type=std_logic lab=YB}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=MNB
W=25
L=6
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
C {devices/lab_pin.sym} 440 220 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 420 220 440 220 {lab=VSS}
N 380 220 300 220 {lab=NMB}
N 300 220 300 40 {lab=NMB}
N 300 40 420 40 {lab=NMB}
C {devices/lab_pin.sym} 420 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 420 250 420 300 {lab=VSS}
N 420 -220 700 -220 {lab=NCB}
N 420 40 620 40 {lab=NMB}
N 620 40 700 40 {lab=NMB}
C {devices/lab_wire.sym} 560 -220 0 0 {name=lw6 sig_type=std_logic lab=NCB}
C {devices/lab_wire.sym} 520 40 0 0 {name=lw7 sig_type=std_logic lab=NMB}
C {devices/capa.sym} 700 -190 0 0 {name=CWC
m=1
value=50f}
C {devices/capa.sym} 700 70 0 0 {name=CWN
m=1
value=50f}
C {devices/lab_pin.sym} 700 -160 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 100 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=MNH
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
N 620 40 620 110 {lab=NMB}
C {devices/lab_pin.sym} 560 140 0 0 {name=l19 sig_type=std_logic lab=ENB}
N 560 140 580 140 {lab=ENB}
C {devices/lab_pin.sym} 640 140 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 620 140 640 140 {lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 620 170 620 200 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPI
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNI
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
C {devices/lab_pin.sym} 20 240 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 20 240 20 270 {lab=VDD}
C {devices/lab_pin.sym} 40 300 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 20 300 40 300 {lab=VDD}
C {devices/lab_pin.sym} 40 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 20 400 40 400 {lab=VSS}
C {devices/lab_pin.sym} 20 460 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 20 430 20 460 {lab=VSS}
N 20 330 20 350 {lab=ENB}
N 20 350 20 370 {lab=ENB}
N 20 350 100 350 {lab=ENB}
C {devices/lab_pin.sym} 100 350 0 1 {name=l26 sig_type=std_logic lab=ENB}
N -20 300 -60 300 {lab=EN}
N -60 300 -60 400 {lab=EN}
N -60 400 -20 400 {lab=EN}
N -60 350 -100 350 {lab=EN}
C {devices/lab_pin.sym} -100 350 0 0 {name=l27 sig_type=std_logic lab=EN}
N 700 -220 840 -220 {lab=NCB}
N 700 40 860 40 {lab=NMB}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MNCO1[3:0]
W=10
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
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=MNO1[3:0]
W=25
L=6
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
N 880 100 840 100 {lab=NCB}
N 840 100 840 -220 {lab=NCB}
N 880 220 860 220 {lab=NMB}
N 860 220 860 40 {lab=NMB}
N 920 130 920 190 {lab=Y1}
C {devices/lab_wire.sym} 920 160 0 1 {name=lwy1 sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 940 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 920 100 940 100 {lab=VSS}
C {devices/lab_pin.sym} 940 220 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 920 220 940 220 {lab=VSS}
C {devices/lab_pin.sym} 920 300 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 920 250 920 300 {lab=VSS}
N 920 70 920 -120 {lab=ISNK1}
C {devices/opin.sym} 920 -120 0 0 {name=p6 lab=ISNK1 sim_pinnumber=6}
N 840 -220 1140 -220 {lab=NCB}
N 860 40 1160 40 {lab=NMB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MNCO2[3:0]
W=10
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=MNO2[3:0]
W=25
L=6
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
N 1180 100 1140 100 {lab=NCB}
N 1140 100 1140 -220 {lab=NCB}
N 1180 220 1160 220 {lab=NMB}
N 1160 220 1160 40 {lab=NMB}
N 1220 130 1220 190 {lab=Y2}
C {devices/lab_wire.sym} 1220 160 0 1 {name=lwy2 sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 1240 100 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 1220 100 1240 100 {lab=VSS}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 1220 220 1240 220 {lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 1220 250 1220 300 {lab=VSS}
N 1220 70 1220 -120 {lab=ISNK2}
C {devices/opin.sym} 1220 -120 0 0 {name=p7 lab=ISNK2 sim_pinnumber=7}
N 1140 -220 1440 -220 {lab=NCB}
N 1160 40 1460 40 {lab=NMB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MNCO3[3:0]
W=10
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=MNO3[3:0]
W=25
L=6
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
N 1480 100 1440 100 {lab=NCB}
N 1440 100 1440 -220 {lab=NCB}
N 1480 220 1460 220 {lab=NMB}
N 1460 220 1460 40 {lab=NMB}
N 1520 130 1520 190 {lab=Y3}
C {devices/lab_wire.sym} 1520 160 0 1 {name=lwy3 sig_type=std_logic lab=Y3}
C {devices/lab_pin.sym} 1540 100 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1520 100 1540 100 {lab=VSS}
C {devices/lab_pin.sym} 1540 220 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 1520 220 1540 220 {lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 1520 250 1520 300 {lab=VSS}
N 1520 70 1520 -120 {lab=ISNK3}
C {devices/opin.sym} 1520 -120 0 0 {name=p8 lab=ISNK3 sim_pinnumber=8}
N 1440 -220 1740 -220 {lab=NCB}
N 1460 40 1760 40 {lab=NMB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MNCO4[3:0]
W=10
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
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=MNO4[3:0]
W=25
L=6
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
N 1780 100 1740 100 {lab=NCB}
N 1740 100 1740 -220 {lab=NCB}
N 1780 220 1760 220 {lab=NMB}
N 1760 220 1760 40 {lab=NMB}
N 1820 130 1820 190 {lab=Y4}
C {devices/lab_wire.sym} 1820 160 0 1 {name=lwy4 sig_type=std_logic lab=Y4}
C {devices/lab_pin.sym} 1840 100 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 1820 100 1840 100 {lab=VSS}
C {devices/lab_pin.sym} 1840 220 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 1820 220 1840 220 {lab=VSS}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 1820 250 1820 300 {lab=VSS}
N 1820 70 1820 -120 {lab=ISNK4}
C {devices/opin.sym} 1820 -120 0 0 {name=p9 lab=ISNK4 sim_pinnumber=9}
T {MPS0  5 fingers of 18/6, a quarter
of MPB, so 2.5 uA from PG} 500 -450 0 0 0.2 0.2 {}
T {MPCS0  5 fingers of 6/0.5, a quarter of MPCA
at its current density, so MPS0 sees the
VDS of MPB; own well on XS} 500 -320 0 0 0.2 0.2 {}
T {RB1 to RB4  4 x 50/0.69 res_high_po, about
94 kOhm. I*RB near 0.2 V sets VDS of MNB and
MNO near 0.15 V at -40 C, in saturation at
code 0 and under 0.5 V at code 31, 105 C} 460 -160 0 0 0.2 0.2 {}
T {MNCB  10/0.5, a quarter of MNCO; low density
so its VGS sits below VGS(MNB)} 460 80 0 0 0.2 0.2 {}
T {MNB  25/6, one finger of MNO} 460 230 0 0 0.2 0.2 {}
T {MNO1..4  4 fingers of 25/6 each, 600 um2 of gate
for 0.25% at one sigma with AVT 3.36 mV um} 900 320 0 0 0.2 0.2 {}
T {MNCO1..4  4 fingers of 10/0.5 each, wide and
short for a knee near 0.15 V at -40 C} 900 -40 0 0 0.2 0.2 {}
T {MNH  holds NMB at VSS while EN is low,
so every sink is off} 660 170 0 0 0.2 0.2 {}
T {MPI, MNI  0.5/0.5 inverter for ENB} -140 470 0 0 0.2 0.2 {}
T {CWC, CWN  estimated wire loads} 740 -120 0 0 0.2 0.2 {}
