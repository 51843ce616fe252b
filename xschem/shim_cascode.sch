v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* shim_cascode.sch   Wide-swing cascode mirror of the core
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
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=PG sim_pinnumber=3}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=PC sim_pinnumber=4}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=NC sim_pinnumber=5}
T {Mirror} 100 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPA
W=360
L=6
nf=20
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
N 220 30 220 50 {lab=A}
C {devices/lab_pin.sym} 220 50 0 1 {name=l3 sig_type=std_logic lab=A}
N 220 0 250 0 {lab=VDD}
C {devices/lab_pin.sym} 250 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPB
W=360
L=6
nf=20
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
C {devices/lab_pin.sym} 560 0 0 0 {name=l5 sig_type=std_logic lab=PG}
N 620 -30 620 -50 {lab=VDD}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 620 30 620 50 {lab=B}
C {devices/lab_pin.sym} 620 50 0 1 {name=l7 sig_type=std_logic lab=B}
N 620 0 650 0 {lab=VDD}
C {devices/lab_pin.sym} 650 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {W/L 60, WL 2160 um2 for 0.25% sigma (R7)} 140 80 0 0 0.25 0.25 {}
T {Cascodes} 100 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 340 0 0 {name=MPCA
W=120
L=0.5
nf=10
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
C {devices/lab_pin.sym} 160 340 0 0 {name=l9 sig_type=std_logic lab=PC}
N 220 310 220 290 {lab=A}
C {devices/lab_pin.sym} 220 290 0 1 {name=l10 sig_type=std_logic lab=A}
N 220 370 220 390 {lab=PG}
C {devices/lab_pin.sym} 220 390 0 1 {name=l11 sig_type=std_logic lab=PG}
N 220 340 250 340 {lab=A}
C {devices/lab_pin.sym} 250 340 0 1 {name=l12 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 600 340 0 0 {name=MPCB
W=120
L=0.5
nf=10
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
N 620 310 620 290 {lab=B}
C {devices/lab_pin.sym} 620 290 0 1 {name=l14 sig_type=std_logic lab=B}
N 620 370 620 390 {lab=NC}
C {devices/lab_pin.sym} 620 390 0 1 {name=l15 sig_type=std_logic lab=NC}
N 620 340 650 340 {lab=B}
C {devices/lab_pin.sym} 650 340 0 1 {name=l16 sig_type=std_logic lab=B}
T {quarter of mirror density, own well (R6)} 140 420 0 0 0.25 0.25 {}
T {Cascode bias RC} 1000 -160 0 0 0.4 0.4 {}
N 1100 -30 1100 -50 {lab=PG}
C {devices/lab_pin.sym} 1100 -50 0 1 {name=l17 sig_type=std_logic lab=PG}
N 1080 -50 1080 0 {lab=VDD}
C {devices/lab_pin.sym} 1080 -50 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 0 2 1 {name=RC1
L=7.36
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 1100 30 1100 50 {lab=R1}
C {devices/lab_pin.sym} 1100 50 0 1 {name=l19 sig_type=std_logic lab=R1}
N 1100 50 1100 70 {lab=R1}
N 1080 0 1080 100 {lab=VDD}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 100 2 1 {name=RC2
L=7.36
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 1100 130 1100 150 {lab=R2}
C {devices/lab_pin.sym} 1100 150 0 1 {name=l20 sig_type=std_logic lab=R2}
N 1100 150 1100 170 {lab=R2}
N 1080 100 1080 200 {lab=VDD}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 200 2 1 {name=RC3
L=7.36
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 1100 230 1100 250 {lab=PC}
C {devices/lab_pin.sym} 1100 250 0 1 {name=l21 sig_type=std_logic lab=PC}
T {about 12 kOhm, sets mirror VDS} 1040 320 0 0 0.25 0.25 {}
T {VSS ties the substrate under the wells, so that the} 1000 420 0 0 0.25 0.25 {}
T {extracted well capacitance has its own node} 1000 450 0 0 0.25 0.25 {}
