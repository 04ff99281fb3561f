v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two fingers keep a 1 at least 5.3 sigma above its leakage at sf 85 C against M5 at L=4, 3 nA into a 0 at ff_hot} 40 -60 0 0 0.2 0.2 {}
T {L=1 gives about 0.75 V on RBL in 1 ns at ss_cold, and no more} 640 -60 0 0 0.2 0.2 {}
T {lvt lifts FP from the 1.0 V that M1 leaves at ss_cold; two fingers halve the drain on FP; source on FBVDD, which drops in standby} 1240 -60 0 0 0.2 0.2 {}
T {L=1 pulls FP down in 1 ns at ss_cold; against M3 at 4 um the trip stays at 1.0 V at ss_cold and 1.6 V at fs_hot} 1840 -60 0 0 0.2 0.2 {}
T {L=4 leaves FP 2.7 to 3.7 ns to rise at ss_cold and sf_cold, where L=8 left 7 to 9 ns; L=3 would cut the keeper margin to 4.4 sigma} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.18 W=1.4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M3 L=0.35 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M5 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=WBL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=WWL}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=RBL}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=SN}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=RWL}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=FBVDD}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=SN}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=FP}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=FP}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=SN}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=WAL}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 2420 -30 0 0 {name=l17 lab=SN}
C {lab_pin.sym} 2380 0 0 0 {name=l18 lab=FP}
C {lab_pin.sym} 2420 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l20 lab=VSS}
C {ipin.sym} -300 100 0 0 {name=p1 lab=WWL}
C {ipin.sym} -300 200 0 0 {name=p2 lab=WAL}
C {iopin.sym} -300 300 0 0 {name=p3 lab=WBL}
C {ipin.sym} -300 400 0 0 {name=p4 lab=RWL}
C {iopin.sym} -300 500 0 0 {name=p5 lab=RBL}
C {iopin.sym} -300 600 0 0 {name=p8 lab=FBVDD}
C {iopin.sym} -300 700 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 800 0 0 {name=p7 lab=VSS}
