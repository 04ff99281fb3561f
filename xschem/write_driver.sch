v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {L=0.25 to cut off current in standby} 40 -60 0 0 0.2 0.2 {}
T {minimum input load} 640 -60 0 0 0.2 0.2 {}
T {parallel pull-ups} 1240 -60 0 0 0.2 0.2 {}
T {parallel pull-ups} 1840 -60 0 0 0.2 0.2 {}
T {stacked pair, twice minimum} 2440 -60 0 0 0.2 0.2 {}
T {stacked pair, twice minimum} 40 190 0 0 0.2 0.2 {}
T {L=0.25 to cut off current in standby} 640 190 0 0 0.2 0.2 {}
T {taper into the output stage} 1240 190 0 0 0.2 0.2 {}
T {holds WBL high against M5 in a written 1} 1840 190 0 0 0.2 0.2 {}
T {drives 16 drains and 10 fF to 50 mV within 1 ns} 2440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1P L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M2PA L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M2PB L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M2NA L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M2NB L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=M3P L=0.25 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M3N L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=M4P L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=M4N L=0.15 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=DATA_N}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=DATA_N}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=D}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=WEN}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=LOW_N}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=DATA_N}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=LOW_N}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 2420 -30 0 0 {name=l17 lab=LOW_N}
C {lab_pin.sym} 2380 0 0 0 {name=l18 lab=WEN}
C {lab_pin.sym} 2420 30 0 0 {name=l19 lab=STACK}
C {lab_pin.sym} 2420 0 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l21 lab=STACK}
C {lab_pin.sym} -20 250 0 0 {name=l22 lab=DATA_N}
C {lab_pin.sym} 20 280 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 620 220 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 580 250 0 0 {name=l26 lab=LOW_N}
C {lab_pin.sym} 620 280 0 0 {name=l27 lab=LOW}
C {lab_pin.sym} 620 250 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 1220 220 0 0 {name=l29 lab=LOW}
C {lab_pin.sym} 1180 250 0 0 {name=l30 lab=LOW_N}
C {lab_pin.sym} 1220 280 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 250 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1820 220 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1780 250 0 0 {name=l34 lab=LOW}
C {lab_pin.sym} 1820 280 0 0 {name=l35 lab=WBL}
C {lab_pin.sym} 1820 250 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 2420 220 0 0 {name=l37 lab=WBL}
C {lab_pin.sym} 2380 250 0 0 {name=l38 lab=LOW}
C {lab_pin.sym} 2420 280 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2420 250 0 0 {name=l40 lab=VSS}
C {ipin.sym} -300 100 0 0 {name=p1 lab=D}
C {ipin.sym} -300 200 0 0 {name=p2 lab=WEN}
C {opin.sym} -300 300 0 0 {name=p3 lab=WBL}
C {iopin.sym} -300 400 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 500 0 0 {name=p5 lab=VSS}
