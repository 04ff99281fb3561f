v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {restores 30 fF from 0 V in 1.3 ns at ss_cold, small kick on PRE_N rise} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=RBL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {ipin.sym} -300 100 0 0 {name=p1 lab=PRE_N}
C {iopin.sym} -300 200 0 0 {name=p2 lab=RBL}
C {iopin.sym} -300 300 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 400 0 0 {name=p4 lab=VSS}
