v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hvt as in the kit cells; the row falls no later than through the kit and2_1} 40 -60 0 0 0.2 0.2 {}
T {the row rises within 10% of the kit and2_1 path at every corner} 640 -60 0 0 0.2 0.2 {}
T {as M2} 1240 -60 0 0 0.2 0.2 {}
T {pull-up, 55 fF row edge under 300 ps at ss_cold} 1840 -60 0 0 0.2 0.2 {}
T {pull-down, sinks 17 read currents within 150 mV; L=0.18 cuts standby leakage} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=0.15 W=0.55 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3 L=0.15 W=0.55 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M4 L=0.15 W=6 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M5 L=0.18 W=24 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {ipin.sym} -300 100 0 0 {name=p1 lab=LOW_N}
C {ipin.sym} -300 200 0 0 {name=p2 lab=HIGH_N}
C {iopin.sym} -300 300 0 0 {name=p3 lab=HEAD}
C {opin.sym} -300 400 0 0 {name=p4 lab=WL}
C {iopin.sym} -300 500 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 600 0 0 {name=p6 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=HEAD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=LOW_N}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SEL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=SEL}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=LOW_N}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=SEL}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=HIGH_N}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=SEL}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=WL}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 2420 -30 0 0 {name=l17 lab=WL}
C {lab_pin.sym} 2380 0 0 0 {name=l18 lab=SEL}
C {lab_pin.sym} 2420 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l20 lab=VSS}
