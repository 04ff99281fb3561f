v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up, 55 fF row edge under 300 ps at ss_cold} 60 -100 0 0 0.2 0.2 {}
T {pull-down, sinks 17 read currents within 150 mV; L=0.18 cuts standby leakage} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 L=0.15 W=6 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 L=0.18 W=24 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -60 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=WL}
C {lab_pin.sym} -20 -60 0 0 {name=l4 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=WL}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
C {ipin.sym} -200 -20 0 0 {name=p1 lab=IN}
C {opin.sym} 200 -20 0 0 {name=p2 lab=WL}
C {iopin.sym} 200 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} 200 120 0 0 {name=p4 lab=VSS}
