v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* shim_cascode.sch   Wide-swing cascode mirror of the core
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -40 -300 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -40 360 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} 380 -250 0 0 {name=p3 lab=PG sim_pinnumber=3}
C {devices/iopin.sym} 680 250 0 0 {name=p4 lab=PC sim_pinnumber=4}
C {devices/iopin.sym} 680 0 0 0 {name=p5 lab=NC sim_pinnumber=5}
C {devices/iopin.sym} -40 -140 0 1 {name=p6 lab=PD sim_pinnumber=6}
N -40 -300 620 -300 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 1 {name=MPA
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MPB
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
N 180 -300 180 -230 {lab=VDD}
N 520 -300 520 -230 {lab=VDD}
N 180 -200 60 -200 {lab=VDD}
N 520 -200 620 -200 {lab=VDD}
N 620 -200 620 -300 {lab=VDD}
N 220 -200 480 -200 {lab=PG}
N 300 -200 300 -250 {lab=PG}
N 300 -250 380 -250 {lab=PG}
T {MPA, MPB  W/L 60, WL 2160 um2
for 0.25% sigma (R7)} 640 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -80 0 1 {name=MPCA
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -80 0 0 {name=MPCB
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
N 180 -170 180 -110 {lab=PD}
C {devices/lab_wire.sym} 180 -150 0 1 {name=l1 sig_type=std_logic lab=PD}
N 180 -80 90 -80 {lab=PD}
N 90 -80 90 -140 {lab=PD}
N 90 -140 180 -140 {lab=PD}
N -40 -140 90 -140 {lab=PD}
N 520 -170 520 -110 {lab=B}
C {devices/lab_wire.sym} 520 -150 0 0 {name=l2 sig_type=std_logic lab=B}
N 520 -80 610 -80 {lab=B}
N 610 -80 610 -140 {lab=B}
N 610 -140 520 -140 {lab=B}
N 220 -80 480 -80 {lab=PC}
N 520 -50 520 0 {lab=NC}
N 520 0 680 0 {lab=NC}
T {MPCA, MPCB  quarter of the mirror
density, own well (R6)} 640 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 180 20 2 1 {name=RC1
L=7.36
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 180 110 2 1 {name=RC2
L=7.36
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 180 200 2 1 {name=RC3
L=7.36
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 180 -50 180 -10 {lab=PG}
N 180 -30 340 -30 {lab=PG}
N 340 -30 340 -200 {lab=PG}
N 180 50 180 80 {lab=R1}
C {devices/lab_wire.sym} 180 65 0 0 {name=l3 sig_type=std_logic lab=R1}
N 180 140 180 170 {lab=R2}
C {devices/lab_wire.sym} 180 155 0 0 {name=l4 sig_type=std_logic lab=R2}
N 180 230 180 250 {lab=PC}
N 180 250 680 250 {lab=PC}
N 400 250 400 -80 {lab=PC}
N 60 -300 60 200 {lab=VDD}
N 160 20 60 20 {lab=VDD}
N 160 110 60 110 {lab=VDD}
N 160 200 60 200 {lab=VDD}
T {RC about 12 kOhm, sets the mirror VDS} 420 110 0 0 0.2 0.2 {}
T {VSS ties the substrate under the wells, so that
the extracted well capacitance has its own node} 20 380 0 0 0.2 0.2 {}
