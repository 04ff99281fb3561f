v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail, wider is faster but kicks the sampled inputs harder} 50 560 0 0 0.2 0.2 {}
T {input pair, area for the offset sigma, drawn as two fingers each, interdigitated ABBA with end dummies. The SAMPLE gate tracks swap over at the axis and run clear of SAE} -250 360 0 0 0.2 0.2 {}
T {matches M2 in its ABBA row} 350 360 0 0 0.2 0.2 {}
T {L=0.3 for matching, drawn as two fingers each, interdigitated ABBA with end dummies} -250 160 0 0 0.2 0.2 {}
T {matches M4 in its ABBA row} 350 160 0 0 0.2 0.2 {}
T {short for regeneration speed at ss cold, drawn as two fingers each, interdigitated ABBA with end dummies} -250 -40 0 0 0.2 0.2 {}
T {matches M6 in its ABBA row} 350 -40 0 0 0.2 0.2 {}
T {reset, small to keep OUT light, one finger mirrored about the axis with M9, dummies at the row ends} -550 -40 0 0 0.2 0.2 {}
T {matches M8 as its mirror image} 650 -40 0 0 0.2 0.2 {}
T {inner reset, clears the last decision, one finger mirrored about the axis next to M11, dummies at the row ends} -550 160 0 0 0.2 0.2 {}
T {matches M10 as its mirror image} 650 160 0 0 0.2 0.2 {}
T {minimum width, a wider gate gives hysteresis. L=0.18 for leakage} 1050 -40 0 0 0.2 0.2 {}
T {hold only, L=0.25 for leakage} 1350 -40 0 0 0.2 0.2 {}
T {stack drives buf_2 and wire} 1050 160 0 0 0.2 0.2 {}
T {OUT at the foot, so its load does not depend on Q} 1050 360 0 0 0.2 0.2 {}
T {mirror of Q side} 1750 -40 0 0 0.2 0.2 {}
T {mirror of Q side} 2050 -40 0 0 0.2 0.2 {}
T {mirror of Q side} 1750 160 0 0 0.2 0.2 {}
T {mirror of Q side} 1750 360 0 0 0.2 0.2 {}
T {minimum switch, opens as SAE rises, so the kick of the input pair stays off the bitline. Mirrored with M21, a dummy outside each} -850 360 0 0 0.2 0.2 {}
T {matches M20 as its mirror image} 950 360 0 0 0.2 0.2 {}
T {8 fF keeps the input gate from following the tail down; equal on both sides, so the kick is common. Mirrored with C2, same orientation} -850 560 0 0 0.2 0.2 {}
T {matches C1 as its mirror image} 950 560 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=RBL}
C {ipin.sym} -600 -340 0 0 {name=p2 lab=VREF}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=SAE}
C {opin.sym} -600 -220 0 0 {name=p4 lab=Q}
C {opin.sym} -600 -160 0 0 {name=p5 lab=QB}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -40 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 20 630 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 400 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 370 0 0 {name=l5 lab=INNER_RBL}
C {lab_pin.sym} -320 400 0 0 {name=l6 lab=SAMPLE_RBL}
C {lab_pin.sym} -280 430 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} -280 400 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l9 lab=INNER_REF}
C {lab_pin.sym} 280 400 0 0 {name=l10 lab=SAMPLE_REF}
C {lab_pin.sym} 320 430 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 320 400 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=M4 L=0.3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 170 0 0 {name=l13 lab=OUT_RBL}
C {lab_pin.sym} -320 200 0 0 {name=l14 lab=OUT_REF}
C {lab_pin.sym} -280 230 0 0 {name=l15 lab=INNER_RBL}
C {lab_pin.sym} -280 200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M5 L=0.3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l17 lab=OUT_REF}
C {lab_pin.sym} 280 200 0 0 {name=l18 lab=OUT_RBL}
C {lab_pin.sym} 320 230 0 0 {name=l19 lab=INNER_REF}
C {lab_pin.sym} 320 200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 30 0 0 {name=l21 lab=OUT_RBL}
C {lab_pin.sym} -320 0 0 0 {name=l22 lab=OUT_REF}
C {lab_pin.sym} -280 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} -280 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l25 lab=OUT_REF}
C {lab_pin.sym} 280 0 0 0 {name=l26 lab=OUT_RBL}
C {lab_pin.sym} 320 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -600 0 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 30 0 0 {name=l29 lab=OUT_RBL}
C {lab_pin.sym} -620 0 0 0 {name=l30 lab=SAE}
C {lab_pin.sym} -580 -30 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} -580 0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l33 lab=OUT_REF}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} 620 -30 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -600 200 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 230 0 0 {name=l37 lab=INNER_RBL}
C {lab_pin.sym} -620 200 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} -580 170 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} -580 200 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l41 lab=INNER_REF}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 620 170 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M12 L=0.18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l53 lab=Q}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=OUT_REF}
C {lab_pin.sym} 1020 -30 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M13 L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l57 lab=Q}
C {lab_pin.sym} 1280 0 0 0 {name=l58 lab=QB}
C {lab_pin.sym} 1320 -30 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1320 0 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l61 lab=Q}
C {lab_pin.sym} 980 200 0 0 {name=l62 lab=QB}
C {lab_pin.sym} 1020 230 0 0 {name=l63 lab=STACK_Q}
C {lab_pin.sym} 1020 200 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l65 lab=STACK_Q}
C {lab_pin.sym} 980 400 0 0 {name=l66 lab=OUT_REF}
C {lab_pin.sym} 1020 430 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M16 L=0.18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 30 0 0 {name=l69 lab=QB}
C {lab_pin.sym} 1680 0 0 0 {name=l70 lab=OUT_RBL}
C {lab_pin.sym} 1720 -30 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1720 0 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M17 L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l73 lab=QB}
C {lab_pin.sym} 1980 0 0 0 {name=l74 lab=Q}
C {lab_pin.sym} 2020 -30 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l77 lab=QB}
C {lab_pin.sym} 1680 200 0 0 {name=l78 lab=Q}
C {lab_pin.sym} 1720 230 0 0 {name=l79 lab=STACK_QB}
C {lab_pin.sym} 1720 200 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l81 lab=STACK_QB}
C {lab_pin.sym} 1680 400 0 0 {name=l82 lab=OUT_RBL}
C {lab_pin.sym} 1720 430 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1720 400 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -900 400 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 430 0 0 {name=l85 lab=SAMPLE_RBL}
C {lab_pin.sym} -920 400 0 0 {name=l86 lab=SAE}
C {lab_pin.sym} -880 370 0 0 {name=l87 lab=RBL}
C {lab_pin.sym} -880 400 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l89 lab=SAMPLE_REF}
C {lab_pin.sym} 880 400 0 0 {name=l90 lab=SAE}
C {lab_pin.sym} 920 370 0 0 {name=l91 lab=VREF}
C {lab_pin.sym} 920 400 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 600 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -900 570 0 0 {name=l93 lab=SAMPLE_RBL}
C {lab_pin.sym} -900 630 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l95 lab=SAMPLE_REF}
C {lab_pin.sym} 900 630 0 0 {name=l96 lab=VSS}
