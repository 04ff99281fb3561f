v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header, 80 um holds FBVDD within 35 mV while a row's FP nodes rise at ss_cold and sf_cold; L=0.35 leaks 2 pA when off at ff_hot} 40 -60 0 0 0.2 0.2 {}
T {clamp, rests FBVDD 0.53 V under VDD at ff_hot with the array on it, for under 1 nA} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.35 W=80 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SLEEP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=FBVDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=FBVDD}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VSS}
C {ipin.sym} -300 100 0 0 {name=p1 lab=SLEEP}
C {iopin.sym} -300 200 0 0 {name=p2 lab=FBVDD}
C {iopin.sym} -300 300 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 400 0 0 {name=p4 lab=VSS}
