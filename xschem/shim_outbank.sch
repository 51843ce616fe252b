v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* shim_outbank.sch   Four cascoded 10 uA PMOS outputs
* typed out by leaf_schematics.tcl, edit that script instead
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=PG sim_pinnumber=2}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=PC sim_pinnumber=3}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=IOUT1 sim_pinnumber=4}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=IOUT2 sim_pinnumber=5}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=IOUT3 sim_pinnumber=6}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=IOUT4 sim_pinnumber=7}
T {Output copies} 100 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPO1[19:0]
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
N 180 0 160 0 {lab=PG}
C {devices/lab_pin.sym} 160 0 0 0 {name=l1 sig_type=std_logic lab=PG}
N 220 -30 220 -50 {lab=VDD}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 220 30 220 50 {lab=O1}
C {devices/lab_pin.sym} 220 50 0 1 {name=l3 sig_type=std_logic lab=O1}
N 220 0 250 0 {lab=VDD}
C {devices/lab_pin.sym} 250 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 340 0 0 {name=MPCO1[9:0]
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
N 180 340 160 340 {lab=PC}
C {devices/lab_pin.sym} 160 340 0 0 {name=l5 sig_type=std_logic lab=PC}
N 220 310 220 290 {lab=O1}
C {devices/lab_pin.sym} 220 290 0 1 {name=l6 sig_type=std_logic lab=O1}
N 220 370 220 390 {lab=IOUT1}
C {devices/lab_pin.sym} 220 390 0 1 {name=l7 sig_type=std_logic lab=IOUT1}
N 220 340 250 340 {lab=O1}
C {devices/lab_pin.sym} 250 340 0 1 {name=l8 sig_type=std_logic lab=O1}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPO2[19:0]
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
N 580 0 560 0 {lab=PG}
C {devices/lab_pin.sym} 560 0 0 0 {name=l9 sig_type=std_logic lab=PG}
N 620 -30 620 -50 {lab=VDD}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 620 30 620 50 {lab=O2}
C {devices/lab_pin.sym} 620 50 0 1 {name=l11 sig_type=std_logic lab=O2}
N 620 0 650 0 {lab=VDD}
C {devices/lab_pin.sym} 650 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 340 0 0 {name=MPCO2[9:0]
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
N 580 340 560 340 {lab=PC}
C {devices/lab_pin.sym} 560 340 0 0 {name=l13 sig_type=std_logic lab=PC}
N 620 310 620 290 {lab=O2}
C {devices/lab_pin.sym} 620 290 0 1 {name=l14 sig_type=std_logic lab=O2}
N 620 370 620 390 {lab=IOUT2}
C {devices/lab_pin.sym} 620 390 0 1 {name=l15 sig_type=std_logic lab=IOUT2}
N 620 340 650 340 {lab=O2}
C {devices/lab_pin.sym} 650 340 0 1 {name=l16 sig_type=std_logic lab=O2}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPO3[19:0]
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
N 980 0 960 0 {lab=PG}
C {devices/lab_pin.sym} 960 0 0 0 {name=l17 sig_type=std_logic lab=PG}
N 1020 -30 1020 -50 {lab=VDD}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 1020 30 1020 50 {lab=O3}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l19 sig_type=std_logic lab=O3}
N 1020 0 1050 0 {lab=VDD}
C {devices/lab_pin.sym} 1050 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 340 0 0 {name=MPCO3[9:0]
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
N 980 340 960 340 {lab=PC}
C {devices/lab_pin.sym} 960 340 0 0 {name=l21 sig_type=std_logic lab=PC}
N 1020 310 1020 290 {lab=O3}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l22 sig_type=std_logic lab=O3}
N 1020 370 1020 390 {lab=IOUT3}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l23 sig_type=std_logic lab=IOUT3}
N 1020 340 1050 340 {lab=O3}
C {devices/lab_pin.sym} 1050 340 0 1 {name=l24 sig_type=std_logic lab=O3}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPO4[19:0]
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
N 1380 0 1360 0 {lab=PG}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l25 sig_type=std_logic lab=PG}
N 1420 -30 1420 -50 {lab=VDD}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 1420 30 1420 50 {lab=O4}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l27 sig_type=std_logic lab=O4}
N 1420 0 1450 0 {lab=VDD}
C {devices/lab_pin.sym} 1450 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 340 0 0 {name=MPCO4[9:0]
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
N 1380 340 1360 340 {lab=PC}
C {devices/lab_pin.sym} 1360 340 0 0 {name=l29 sig_type=std_logic lab=PC}
N 1420 310 1420 290 {lab=O4}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l30 sig_type=std_logic lab=O4}
N 1420 370 1420 390 {lab=IOUT4}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l31 sig_type=std_logic lab=IOUT4}
N 1420 340 1450 340 {lab=O4}
C {devices/lab_pin.sym} 1450 340 0 1 {name=l32 sig_type=std_logic lab=O4}
T {20 fingers of 18/6 as MPA is drawn, WL 2160 um2 (R7)} 140 80 0 0 0.25 0.25 {}
T {10 fingers of 12/0.5 as MPCA, quarter density (R6)} 140 420 0 0 0.25 0.25 {}
T {each finger its own instance, so that the copies are} 140 450 0 0 0.25 0.25 {}
T {modelled and drawn as the extracted mirror is} 140 480 0 0 0.25 0.25 {}
T {Wire load} 140 540 0 0 0.4 0.4 {}
T {estimated wire load} 140 580 0 0 0.25 0.25 {}
T {to VDD, the block has no VSS pin} 140 610 0 0 0.25 0.25 {}
C {devices/capa.sym} 200 700 0 0 {name=CWO1
m=1
value=20f}
N 200 670 200 650 {lab=O1}
C {devices/lab_pin.sym} 200 650 0 1 {name=l33 sig_type=std_logic lab=O1}
N 200 730 200 750 {lab=VDD}
C {devices/lab_pin.sym} 200 750 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/capa.sym} 320 700 0 0 {name=CWO2
m=1
value=20f}
N 320 670 320 650 {lab=O2}
C {devices/lab_pin.sym} 320 650 0 1 {name=l35 sig_type=std_logic lab=O2}
N 320 730 320 750 {lab=VDD}
C {devices/lab_pin.sym} 320 750 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/capa.sym} 440 700 0 0 {name=CWO3
m=1
value=20f}
N 440 670 440 650 {lab=O3}
C {devices/lab_pin.sym} 440 650 0 1 {name=l37 sig_type=std_logic lab=O3}
N 440 730 440 750 {lab=VDD}
C {devices/lab_pin.sym} 440 750 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/capa.sym} 560 700 0 0 {name=CWO4
m=1
value=20f}
N 560 670 560 650 {lab=O4}
C {devices/lab_pin.sym} 560 650 0 1 {name=l39 sig_type=std_logic lab=O4}
N 560 730 560 750 {lab=VDD}
C {devices/lab_pin.sym} 560 750 0 1 {name=l40 sig_type=std_logic lab=VDD}
