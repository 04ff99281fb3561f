v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one step, about 440 Ohm for 46 uA at 1.98 V} 40 -40 0 0 0.2 0.2 {}
T {same segment as the top, so the ratio holds over temperature} 440 -40 0 0 0.2 0.2 {}
T {on-resistance near one segment, stands in for the 64th below TAP0} 1450 -40 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=EN}
C {opin.sym} -400 -140 0 0 {name=p2 lab=TAP0}
C {opin.sym} -400 -100 0 0 {name=p3 lab=TAP1}
C {opin.sym} -400 -60 0 0 {name=p4 lab=TAP2}
C {opin.sym} -400 -20 0 0 {name=p5 lab=TAP3}
C {opin.sym} -400 20 0 0 {name=p6 lab=TAP4}
C {opin.sym} -400 60 0 0 {name=p7 lab=TAP5}
C {opin.sym} -400 100 0 0 {name=p8 lab=TAP6}
C {opin.sym} -400 140 0 0 {name=p9 lab=TAP7}
C {opin.sym} -400 180 0 0 {name=p10 lab=TAP8}
C {opin.sym} -400 220 0 0 {name=p11 lab=TAP9}
C {opin.sym} -400 260 0 0 {name=p12 lab=TAP10}
C {opin.sym} -400 300 0 0 {name=p13 lab=TAP11}
C {opin.sym} -400 340 0 0 {name=p14 lab=TAP12}
C {opin.sym} -400 380 0 0 {name=p15 lab=TAP13}
C {opin.sym} -400 420 0 0 {name=p16 lab=TAP14}
C {opin.sym} -400 460 0 0 {name=p17 lab=TAP15}
C {opin.sym} -400 500 0 0 {name=p18 lab=TAP16}
C {opin.sym} -400 540 0 0 {name=p19 lab=TAP17}
C {opin.sym} -400 580 0 0 {name=p20 lab=TAP18}
C {opin.sym} -400 620 0 0 {name=p21 lab=TAP19}
C {opin.sym} -400 660 0 0 {name=p22 lab=TAP20}
C {opin.sym} -400 700 0 0 {name=p23 lab=TAP21}
C {opin.sym} -400 740 0 0 {name=p24 lab=TAP22}
C {opin.sym} -400 780 0 0 {name=p25 lab=TAP23}
C {opin.sym} -400 820 0 0 {name=p26 lab=TAP24}
C {opin.sym} -400 860 0 0 {name=p27 lab=TAP25}
C {opin.sym} -400 900 0 0 {name=p28 lab=TAP26}
C {opin.sym} -400 940 0 0 {name=p29 lab=TAP27}
C {opin.sym} -400 980 0 0 {name=p30 lab=TAP28}
C {opin.sym} -400 1020 0 0 {name=p31 lab=TAP29}
C {opin.sym} -400 1060 0 0 {name=p32 lab=TAP30}
C {opin.sym} -400 1100 0 0 {name=p33 lab=TAP31}
C {iopin.sym} -400 1180 0 0 {name=p34 lab=VDD}
C {iopin.sym} -400 1220 0 0 {name=p35 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=TAP31}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 120 0 0 {name=R2
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 90 0 0 {name=l4 lab=TAP31}
C {lab_pin.sym} 0 150 0 0 {name=l5 lab=TAP30}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 240 0 0 {name=R3
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 210 0 0 {name=l7 lab=TAP30}
C {lab_pin.sym} 0 270 0 0 {name=l8 lab=TAP29}
C {lab_pin.sym} -20 240 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 360 0 0 {name=R4
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 330 0 0 {name=l10 lab=TAP29}
C {lab_pin.sym} 0 390 0 0 {name=l11 lab=TAP28}
C {lab_pin.sym} -20 360 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 480 0 0 {name=R5
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 450 0 0 {name=l13 lab=TAP28}
C {lab_pin.sym} 0 510 0 0 {name=l14 lab=TAP27}
C {lab_pin.sym} -20 480 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 600 0 0 {name=R6
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l16 lab=TAP27}
C {lab_pin.sym} 0 630 0 0 {name=l17 lab=TAP26}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 720 0 0 {name=R7
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 690 0 0 {name=l19 lab=TAP26}
C {lab_pin.sym} 0 750 0 0 {name=l20 lab=TAP25}
C {lab_pin.sym} -20 720 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 840 0 0 {name=R8
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 810 0 0 {name=l22 lab=TAP25}
C {lab_pin.sym} 0 870 0 0 {name=l23 lab=TAP24}
C {lab_pin.sym} -20 840 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 960 0 0 {name=R9
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 930 0 0 {name=l25 lab=TAP24}
C {lab_pin.sym} 0 990 0 0 {name=l26 lab=TAP23}
C {lab_pin.sym} -20 960 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1080 0 0 {name=R10
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1050 0 0 {name=l28 lab=TAP23}
C {lab_pin.sym} 0 1110 0 0 {name=l29 lab=TAP22}
C {lab_pin.sym} -20 1080 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1200 0 0 {name=R11
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l31 lab=TAP22}
C {lab_pin.sym} 0 1230 0 0 {name=l32 lab=TAP21}
C {lab_pin.sym} -20 1200 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1320 0 0 {name=R12
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1290 0 0 {name=l34 lab=TAP21}
C {lab_pin.sym} 0 1350 0 0 {name=l35 lab=TAP20}
C {lab_pin.sym} -20 1320 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1440 0 0 {name=R13
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1410 0 0 {name=l37 lab=TAP20}
C {lab_pin.sym} 0 1470 0 0 {name=l38 lab=TAP19}
C {lab_pin.sym} -20 1440 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1560 0 0 {name=R14
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1530 0 0 {name=l40 lab=TAP19}
C {lab_pin.sym} 0 1590 0 0 {name=l41 lab=TAP18}
C {lab_pin.sym} -20 1560 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1680 0 0 {name=R15
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1650 0 0 {name=l43 lab=TAP18}
C {lab_pin.sym} 0 1710 0 0 {name=l44 lab=TAP17}
C {lab_pin.sym} -20 1680 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1800 0 0 {name=R16
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1770 0 0 {name=l46 lab=TAP17}
C {lab_pin.sym} 0 1830 0 0 {name=l47 lab=TAP16}
C {lab_pin.sym} -20 1800 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 0 0 0 {name=R17
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l49 lab=TAP16}
C {lab_pin.sym} 200 30 0 0 {name=l50 lab=TAP15}
C {lab_pin.sym} 180 0 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 120 0 0 {name=R18
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 90 0 0 {name=l52 lab=TAP15}
C {lab_pin.sym} 200 150 0 0 {name=l53 lab=TAP14}
C {lab_pin.sym} 180 120 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 240 0 0 {name=R19
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 210 0 0 {name=l55 lab=TAP14}
C {lab_pin.sym} 200 270 0 0 {name=l56 lab=TAP13}
C {lab_pin.sym} 180 240 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 360 0 0 {name=R20
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 330 0 0 {name=l58 lab=TAP13}
C {lab_pin.sym} 200 390 0 0 {name=l59 lab=TAP12}
C {lab_pin.sym} 180 360 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 480 0 0 {name=R21
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 450 0 0 {name=l61 lab=TAP12}
C {lab_pin.sym} 200 510 0 0 {name=l62 lab=TAP11}
C {lab_pin.sym} 180 480 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 600 0 0 {name=R22
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l64 lab=TAP11}
C {lab_pin.sym} 200 630 0 0 {name=l65 lab=TAP10}
C {lab_pin.sym} 180 600 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 720 0 0 {name=R23
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 690 0 0 {name=l67 lab=TAP10}
C {lab_pin.sym} 200 750 0 0 {name=l68 lab=TAP9}
C {lab_pin.sym} 180 720 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 840 0 0 {name=R24
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 810 0 0 {name=l70 lab=TAP9}
C {lab_pin.sym} 200 870 0 0 {name=l71 lab=TAP8}
C {lab_pin.sym} 180 840 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 960 0 0 {name=R25
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 930 0 0 {name=l73 lab=TAP8}
C {lab_pin.sym} 200 990 0 0 {name=l74 lab=TAP7}
C {lab_pin.sym} 180 960 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1080 0 0 {name=R26
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1050 0 0 {name=l76 lab=TAP7}
C {lab_pin.sym} 200 1110 0 0 {name=l77 lab=TAP6}
C {lab_pin.sym} 180 1080 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1200 0 0 {name=R27
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1170 0 0 {name=l79 lab=TAP6}
C {lab_pin.sym} 200 1230 0 0 {name=l80 lab=TAP5}
C {lab_pin.sym} 180 1200 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1320 0 0 {name=R28
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1290 0 0 {name=l82 lab=TAP5}
C {lab_pin.sym} 200 1350 0 0 {name=l83 lab=TAP4}
C {lab_pin.sym} 180 1320 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1440 0 0 {name=R29
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1410 0 0 {name=l85 lab=TAP4}
C {lab_pin.sym} 200 1470 0 0 {name=l86 lab=TAP3}
C {lab_pin.sym} 180 1440 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1560 0 0 {name=R30
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1530 0 0 {name=l88 lab=TAP3}
C {lab_pin.sym} 200 1590 0 0 {name=l89 lab=TAP2}
C {lab_pin.sym} 180 1560 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1680 0 0 {name=R31
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1650 0 0 {name=l91 lab=TAP2}
C {lab_pin.sym} 200 1710 0 0 {name=l92 lab=TAP1}
C {lab_pin.sym} 180 1680 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1800 0 0 {name=R32
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1770 0 0 {name=l94 lab=TAP1}
C {lab_pin.sym} 200 1830 0 0 {name=l95 lab=TAP0}
C {lab_pin.sym} 180 1800 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 0 0 0 {name=R33
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l97 lab=TAP0}
C {lab_pin.sym} 400 30 0 0 {name=l98 lab=LOW1}
C {lab_pin.sym} 380 0 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 120 0 0 {name=R34
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 90 0 0 {name=l100 lab=LOW1}
C {lab_pin.sym} 400 150 0 0 {name=l101 lab=LOW2}
C {lab_pin.sym} 380 120 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 240 0 0 {name=R35
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 210 0 0 {name=l103 lab=LOW2}
C {lab_pin.sym} 400 270 0 0 {name=l104 lab=LOW3}
C {lab_pin.sym} 380 240 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 360 0 0 {name=R36
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 330 0 0 {name=l106 lab=LOW3}
C {lab_pin.sym} 400 390 0 0 {name=l107 lab=LOW4}
C {lab_pin.sym} 380 360 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 480 0 0 {name=R37
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 450 0 0 {name=l109 lab=LOW4}
C {lab_pin.sym} 400 510 0 0 {name=l110 lab=LOW5}
C {lab_pin.sym} 380 480 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 600 0 0 {name=R38
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l112 lab=LOW5}
C {lab_pin.sym} 400 630 0 0 {name=l113 lab=LOW6}
C {lab_pin.sym} 380 600 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 720 0 0 {name=R39
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 690 0 0 {name=l115 lab=LOW6}
C {lab_pin.sym} 400 750 0 0 {name=l116 lab=LOW7}
C {lab_pin.sym} 380 720 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 840 0 0 {name=R40
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 810 0 0 {name=l118 lab=LOW7}
C {lab_pin.sym} 400 870 0 0 {name=l119 lab=LOW8}
C {lab_pin.sym} 380 840 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 960 0 0 {name=R41
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 930 0 0 {name=l121 lab=LOW8}
C {lab_pin.sym} 400 990 0 0 {name=l122 lab=LOW9}
C {lab_pin.sym} 380 960 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1080 0 0 {name=R42
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1050 0 0 {name=l124 lab=LOW9}
C {lab_pin.sym} 400 1110 0 0 {name=l125 lab=LOW10}
C {lab_pin.sym} 380 1080 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1200 0 0 {name=R43
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1170 0 0 {name=l127 lab=LOW10}
C {lab_pin.sym} 400 1230 0 0 {name=l128 lab=LOW11}
C {lab_pin.sym} 380 1200 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1320 0 0 {name=R44
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1290 0 0 {name=l130 lab=LOW11}
C {lab_pin.sym} 400 1350 0 0 {name=l131 lab=LOW12}
C {lab_pin.sym} 380 1320 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1440 0 0 {name=R45
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1410 0 0 {name=l133 lab=LOW12}
C {lab_pin.sym} 400 1470 0 0 {name=l134 lab=LOW13}
C {lab_pin.sym} 380 1440 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1560 0 0 {name=R46
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1530 0 0 {name=l136 lab=LOW13}
C {lab_pin.sym} 400 1590 0 0 {name=l137 lab=LOW14}
C {lab_pin.sym} 380 1560 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1680 0 0 {name=R47
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1650 0 0 {name=l139 lab=LOW14}
C {lab_pin.sym} 400 1710 0 0 {name=l140 lab=LOW15}
C {lab_pin.sym} 380 1680 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1800 0 0 {name=R48
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1770 0 0 {name=l142 lab=LOW15}
C {lab_pin.sym} 400 1830 0 0 {name=l143 lab=LOW16}
C {lab_pin.sym} 380 1800 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 0 0 0 {name=R49
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l145 lab=LOW16}
C {lab_pin.sym} 600 30 0 0 {name=l146 lab=LOW17}
C {lab_pin.sym} 580 0 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 120 0 0 {name=R50
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 90 0 0 {name=l148 lab=LOW17}
C {lab_pin.sym} 600 150 0 0 {name=l149 lab=LOW18}
C {lab_pin.sym} 580 120 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 240 0 0 {name=R51
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 210 0 0 {name=l151 lab=LOW18}
C {lab_pin.sym} 600 270 0 0 {name=l152 lab=LOW19}
C {lab_pin.sym} 580 240 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 360 0 0 {name=R52
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 330 0 0 {name=l154 lab=LOW19}
C {lab_pin.sym} 600 390 0 0 {name=l155 lab=LOW20}
C {lab_pin.sym} 580 360 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 480 0 0 {name=R53
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 450 0 0 {name=l157 lab=LOW20}
C {lab_pin.sym} 600 510 0 0 {name=l158 lab=LOW21}
C {lab_pin.sym} 580 480 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 600 0 0 {name=R54
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l160 lab=LOW21}
C {lab_pin.sym} 600 630 0 0 {name=l161 lab=LOW22}
C {lab_pin.sym} 580 600 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 720 0 0 {name=R55
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 690 0 0 {name=l163 lab=LOW22}
C {lab_pin.sym} 600 750 0 0 {name=l164 lab=LOW23}
C {lab_pin.sym} 580 720 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 840 0 0 {name=R56
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 810 0 0 {name=l166 lab=LOW23}
C {lab_pin.sym} 600 870 0 0 {name=l167 lab=LOW24}
C {lab_pin.sym} 580 840 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 960 0 0 {name=R57
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 930 0 0 {name=l169 lab=LOW24}
C {lab_pin.sym} 600 990 0 0 {name=l170 lab=LOW25}
C {lab_pin.sym} 580 960 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1080 0 0 {name=R58
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1050 0 0 {name=l172 lab=LOW25}
C {lab_pin.sym} 600 1110 0 0 {name=l173 lab=LOW26}
C {lab_pin.sym} 580 1080 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1200 0 0 {name=R59
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1170 0 0 {name=l175 lab=LOW26}
C {lab_pin.sym} 600 1230 0 0 {name=l176 lab=LOW27}
C {lab_pin.sym} 580 1200 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1320 0 0 {name=R60
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1290 0 0 {name=l178 lab=LOW27}
C {lab_pin.sym} 600 1350 0 0 {name=l179 lab=LOW28}
C {lab_pin.sym} 580 1320 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1440 0 0 {name=R61
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1410 0 0 {name=l181 lab=LOW28}
C {lab_pin.sym} 600 1470 0 0 {name=l182 lab=LOW29}
C {lab_pin.sym} 580 1440 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1560 0 0 {name=R62
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1530 0 0 {name=l184 lab=LOW29}
C {lab_pin.sym} 600 1590 0 0 {name=l185 lab=LOW30}
C {lab_pin.sym} 580 1560 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1680 0 0 {name=R63
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1650 0 0 {name=l187 lab=LOW30}
C {lab_pin.sym} 600 1710 0 0 {name=l188 lab=LOW31}
C {lab_pin.sym} 580 1680 0 0 {name=l189 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1800 0 0 {name=R64
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1770 0 0 {name=l190 lab=LOW31}
C {lab_pin.sym} 600 1830 0 0 {name=l191 lab=LOW32}
C {lab_pin.sym} 580 1800 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 0 0 0 {name=R65
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l193 lab=LOW32}
C {lab_pin.sym} 800 30 0 0 {name=l194 lab=LOW33}
C {lab_pin.sym} 780 0 0 0 {name=l195 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 120 0 0 {name=R66
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 90 0 0 {name=l196 lab=LOW33}
C {lab_pin.sym} 800 150 0 0 {name=l197 lab=LOW34}
C {lab_pin.sym} 780 120 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 240 0 0 {name=R67
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 210 0 0 {name=l199 lab=LOW34}
C {lab_pin.sym} 800 270 0 0 {name=l200 lab=LOW35}
C {lab_pin.sym} 780 240 0 0 {name=l201 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 360 0 0 {name=R68
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 330 0 0 {name=l202 lab=LOW35}
C {lab_pin.sym} 800 390 0 0 {name=l203 lab=LOW36}
C {lab_pin.sym} 780 360 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 480 0 0 {name=R69
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 450 0 0 {name=l205 lab=LOW36}
C {lab_pin.sym} 800 510 0 0 {name=l206 lab=LOW37}
C {lab_pin.sym} 780 480 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 600 0 0 {name=R70
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l208 lab=LOW37}
C {lab_pin.sym} 800 630 0 0 {name=l209 lab=LOW38}
C {lab_pin.sym} 780 600 0 0 {name=l210 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 720 0 0 {name=R71
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 690 0 0 {name=l211 lab=LOW38}
C {lab_pin.sym} 800 750 0 0 {name=l212 lab=LOW39}
C {lab_pin.sym} 780 720 0 0 {name=l213 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 840 0 0 {name=R72
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 810 0 0 {name=l214 lab=LOW39}
C {lab_pin.sym} 800 870 0 0 {name=l215 lab=LOW40}
C {lab_pin.sym} 780 840 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 960 0 0 {name=R73
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 930 0 0 {name=l217 lab=LOW40}
C {lab_pin.sym} 800 990 0 0 {name=l218 lab=LOW41}
C {lab_pin.sym} 780 960 0 0 {name=l219 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1080 0 0 {name=R74
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1050 0 0 {name=l220 lab=LOW41}
C {lab_pin.sym} 800 1110 0 0 {name=l221 lab=LOW42}
C {lab_pin.sym} 780 1080 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1200 0 0 {name=R75
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1170 0 0 {name=l223 lab=LOW42}
C {lab_pin.sym} 800 1230 0 0 {name=l224 lab=LOW43}
C {lab_pin.sym} 780 1200 0 0 {name=l225 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1320 0 0 {name=R76
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1290 0 0 {name=l226 lab=LOW43}
C {lab_pin.sym} 800 1350 0 0 {name=l227 lab=LOW44}
C {lab_pin.sym} 780 1320 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1440 0 0 {name=R77
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1410 0 0 {name=l229 lab=LOW44}
C {lab_pin.sym} 800 1470 0 0 {name=l230 lab=LOW45}
C {lab_pin.sym} 780 1440 0 0 {name=l231 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1560 0 0 {name=R78
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1530 0 0 {name=l232 lab=LOW45}
C {lab_pin.sym} 800 1590 0 0 {name=l233 lab=LOW46}
C {lab_pin.sym} 780 1560 0 0 {name=l234 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1680 0 0 {name=R79
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1650 0 0 {name=l235 lab=LOW46}
C {lab_pin.sym} 800 1710 0 0 {name=l236 lab=LOW47}
C {lab_pin.sym} 780 1680 0 0 {name=l237 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1800 0 0 {name=R80
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1770 0 0 {name=l238 lab=LOW47}
C {lab_pin.sym} 800 1830 0 0 {name=l239 lab=LOW48}
C {lab_pin.sym} 780 1800 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 0 0 0 {name=R81
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l241 lab=LOW48}
C {lab_pin.sym} 1000 30 0 0 {name=l242 lab=LOW49}
C {lab_pin.sym} 980 0 0 0 {name=l243 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 120 0 0 {name=R82
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 90 0 0 {name=l244 lab=LOW49}
C {lab_pin.sym} 1000 150 0 0 {name=l245 lab=LOW50}
C {lab_pin.sym} 980 120 0 0 {name=l246 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 240 0 0 {name=R83
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 210 0 0 {name=l247 lab=LOW50}
C {lab_pin.sym} 1000 270 0 0 {name=l248 lab=LOW51}
C {lab_pin.sym} 980 240 0 0 {name=l249 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 360 0 0 {name=R84
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 330 0 0 {name=l250 lab=LOW51}
C {lab_pin.sym} 1000 390 0 0 {name=l251 lab=LOW52}
C {lab_pin.sym} 980 360 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 480 0 0 {name=R85
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 450 0 0 {name=l253 lab=LOW52}
C {lab_pin.sym} 1000 510 0 0 {name=l254 lab=LOW53}
C {lab_pin.sym} 980 480 0 0 {name=l255 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 600 0 0 {name=R86
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 570 0 0 {name=l256 lab=LOW53}
C {lab_pin.sym} 1000 630 0 0 {name=l257 lab=LOW54}
C {lab_pin.sym} 980 600 0 0 {name=l258 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 720 0 0 {name=R87
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 690 0 0 {name=l259 lab=LOW54}
C {lab_pin.sym} 1000 750 0 0 {name=l260 lab=LOW55}
C {lab_pin.sym} 980 720 0 0 {name=l261 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 840 0 0 {name=R88
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 810 0 0 {name=l262 lab=LOW55}
C {lab_pin.sym} 1000 870 0 0 {name=l263 lab=LOW56}
C {lab_pin.sym} 980 840 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 960 0 0 {name=R89
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 930 0 0 {name=l265 lab=LOW56}
C {lab_pin.sym} 1000 990 0 0 {name=l266 lab=LOW57}
C {lab_pin.sym} 980 960 0 0 {name=l267 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1080 0 0 {name=R90
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 1050 0 0 {name=l268 lab=LOW57}
C {lab_pin.sym} 1000 1110 0 0 {name=l269 lab=LOW58}
C {lab_pin.sym} 980 1080 0 0 {name=l270 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1200 0 0 {name=R91
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l271 lab=LOW58}
C {lab_pin.sym} 1000 1230 0 0 {name=l272 lab=LOW59}
C {lab_pin.sym} 980 1200 0 0 {name=l273 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1320 0 0 {name=R92
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 1290 0 0 {name=l274 lab=LOW59}
C {lab_pin.sym} 1000 1350 0 0 {name=l275 lab=LOW60}
C {lab_pin.sym} 980 1320 0 0 {name=l276 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1440 0 0 {name=R93
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 1410 0 0 {name=l277 lab=LOW60}
C {lab_pin.sym} 1000 1470 0 0 {name=l278 lab=LOW61}
C {lab_pin.sym} 980 1440 0 0 {name=l279 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1560 0 0 {name=R94
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 1530 0 0 {name=l280 lab=LOW61}
C {lab_pin.sym} 1000 1590 0 0 {name=l281 lab=LOW62}
C {lab_pin.sym} 980 1560 0 0 {name=l282 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1680 0 0 {name=R95
L=0.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 1650 0 0 {name=l283 lab=LOW62}
C {lab_pin.sym} 1000 1710 0 0 {name=l284 lab=FOOT}
C {lab_pin.sym} 980 1680 0 0 {name=l285 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M1 L=0.15 W=2.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l286 lab=FOOT}
C {lab_pin.sym} 1380 0 0 0 {name=l287 lab=EN}
C {lab_pin.sym} 1420 30 0 0 {name=l288 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l289 lab=VSS}
