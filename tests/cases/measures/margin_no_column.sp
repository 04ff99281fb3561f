margin measures, a deck without the bitline of column 3 (written by margin_decks.tcl)

vdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 20n 0.2n 0.2n 9.8n 20n)
vcode0 ref0 0 dc 0
rcode0 ref0 ref0_late 1k
ccode0 ref0_late 0 1p
vcode1 ref1 0 dc 0
rcode1 ref1 ref1_late 1k
ccode1 ref1_late 0 1p
vcode2 ref2 0 dc 0
rcode2 ref2 ref2_late 1k
ccode2 ref2_late 0 1p
vcode3 ref3 0 dc 1.8
rcode3 ref3 ref3_late 1k
ccode3 ref3_late 0 1p
vcode4 ref4 0 dc 0
rcode4 ref4 ref4_late 1k
ccode4 ref4_late 0 1p
vre re 0 dc 0
vrow a0 0 dc 0
rrow a0 a0_late 1k
crow a0_late 0 1p
bcode code_late 0 v = 1*(v(ref0_late) > 0.9 ? 1 : 0) + 2*(v(ref1_late) > 0.9 ? 1 : 0) + 4*(v(ref2_late) > 0.9 ? 1 : 0) + 8*(v(ref3_late) > 0.9 ? 1 : 0) + 16*(v(ref4_late) > 0.9 ? 1 : 0)
bqr qr 0 v = v(a0_late) > 0.9 ? (v(code_late) > 22.5 ? 1.8 : 0) : (v(code_late) > 4.5 ? 1.8 : 0)
vtap0 tap0 0 pwl(0n 1.2 45n 1.2 46n 1.19)
vtap1 tap1 0 pwl(0n 1.22 45n 1.22 46n 1.21)
vtap2 tap2 0 pwl(0n 1.24 45n 1.24 46n 1.23)
vtap3 tap3 0 pwl(0n 1.26 45n 1.26 46n 1.25)
vtap4 tap4 0 pwl(0n 1.28 45n 1.28 46n 1.27)
vtap5 tap5 0 pwl(0n 1.3 45n 1.3 46n 1.29)
vtap6 tap6 0 pwl(0n 1.32 45n 1.32 46n 1.31)
vtap7 tap7 0 pwl(0n 1.34 45n 1.34 46n 1.33)
vtap8 tap8 0 pwl(0n 1.36 45n 1.36 46n 1.35)
vtap9 tap9 0 pwl(0n 1.38 45n 1.38 46n 1.37)
vtap10 tap10 0 pwl(0n 1.4 45n 1.4 46n 1.39)
vtap11 tap11 0 pwl(0n 1.42 45n 1.42 46n 1.41)
vtap12 tap12 0 pwl(0n 1.44 45n 1.44 46n 1.43)
vtap13 tap13 0 pwl(0n 1.46 45n 1.46 46n 1.45)
vtap14 tap14 0 pwl(0n 1.48 45n 1.48 46n 1.47)
vtap15 tap15 0 pwl(0n 1.5 45n 1.5 46n 1.49)
vtap16 tap16 0 pwl(0n 1.52 45n 1.52 46n 1.51)
vtap17 tap17 0 pwl(0n 1.54 45n 1.54 46n 1.53)
vtap18 tap18 0 pwl(0n 1.56 45n 1.56 46n 1.55)
vtap19 tap19 0 pwl(0n 1.58 45n 1.58 46n 1.57)
vtap20 tap20 0 pwl(0n 1.6 45n 1.6 46n 1.59)
vtap21 tap21 0 pwl(0n 1.62 45n 1.62 46n 1.61)
vtap22 tap22 0 pwl(0n 1.64 45n 1.64 46n 1.63)
vtap23 tap23 0 pwl(0n 1.66 45n 1.66 46n 1.65)
vtap24 tap24 0 pwl(0n 1.68 45n 1.68 46n 1.67)
vtap25 tap25 0 pwl(0n 1.7 45n 1.7 46n 1.69)
vtap26 tap26 0 pwl(0n 1.72 45n 1.72 46n 1.71)
vtap27 tap27 0 pwl(0n 1.74 45n 1.74 46n 1.73)
vtap28 tap28 0 pwl(0n 1.76 45n 1.76 46n 1.75)
vtap29 tap29 0 pwl(0n 1.78 45n 1.78 46n 1.77)
vtap30 tap30 0 pwl(0n 1.8 45n 1.8 46n 1.79)
vtap31 tap31 0 pwl(0n 1.82 45n 1.82 46n 1.81)
vbump bump 0 pwl(0n 0.003 221n 0.003 221.2n 0.007 223n 0.007 223.2n 0.003)
bvref vref 0 v = 1.2 + 0.02*v(code_late) + v(bump)
vsae sae_far 0 pwl(0n 0 41.9n 0 42.1n 1.8 43.5n 1.8 43.7n 0 61.9n 0 62.1n 1.8 63.5n 1.8 63.7n 0 101.9n 0 102.1n 1.8 103.5n 1.8 103.7n 0 141.9n 0 142.1n 1.8 143.5n 1.8 143.7n 0 181.9n 0 182.1n 1.8 183.5n 1.8 183.7n 0 221.9n 0 222.1n 1.8 223.5n 1.8 223.7n 0 261.9n 0 262.1n 1.8 263.5n 1.8 263.7n 0 301.9n 0 302.1n 1.8 303.5n 1.8 303.7n 0 341.9n 0 342.1n 1.8 343.5n 1.8 343.7n 0 381.9n 0 382.1n 1.8 383.5n 1.8 383.7n 0 421.9n 0 422.1n 1.8 423.5n 1.8 423.7n 0 461.9n 0 462.1n 1.8 463.5n 1.8 463.7n 0 521.9n 0 522.1n 1.8 523.5n 1.8 523.7n 0 541.9n 0 542.1n 1.8 543.5n 1.8 543.7n 0)
vxrep xrep.rbl 0 pwl(0n 1.8 40.8n 1.8 41n 1.1 46n 1.1 46.2n 1.8 60.8n 1.8 61n 1.75 66n 1.75 66.2n 1.8 520.8n 1.8 521n 1.2 526n 1.2 526.2n 1.8 540.8n 1.8 541n 1.65 542.3n 1.65 542.5n 1.64 542.7n 1.65 546n 1.65 546.2n 1.8 580n 1.8)
vxcol0 xcol0.rbl 0 pwl(0n 1.8 40.8n 1.8 41n 1.12 46n 1.12 46.2n 1.8 60.8n 1.8 61n 1.72 66n 1.72 66.2n 1.8 520.8n 1.8 521n 1.15 526n 1.15 526.2n 1.8 540.8n 1.8 541n 1.62 544.8n 1.62 545n 1.56 545.2n 1.62 546n 1.62 546.2n 1.8 580n 1.8)
vxcol1 xcol1.rbl 0 pwl(0n 1.8 40.8n 1.8 41n 1.05 46n 1.05 46.2n 1.8 60.8n 1.8 61n 1.7 66n 1.7 66.2n 1.8 520.8n 1.8 521n 1.18 526n 1.18 526.2n 1.8 540.8n 1.8 541n 1.7 546n 1.7 546.2n 1.8 580n 1.8)
vxcol2 xcol2.rbl 0 pwl(0n 1.8 40.8n 1.8 41n 1.08 46n 1.08 46.2n 1.8 60.8n 1.8 61n 1.78 66n 1.78 66.2n 1.8 520.8n 1.8 521n 1.1 526n 1.1 526.2n 1.8 540.8n 1.8 541n 1.66 542.8n 1.66 543n 1.63 543.2n 1.66 546n 1.66 546.2n 1.8 580n 1.8)
vq0 q0 0 pwl(0n 0 524n 0 524.2n 1.8 544n 1.8 544.2n 0 580n 0)
vq1 q1 0 pwl(0n 0 524n 0 524.2n 1.8 544n 1.8 544.2n 0 580n 0)
vq2 q2 0 pwl(0n 0 524n 0 524.2n 1.8 544n 1.8 544.2n 0 580n 0)
vq3 q3 0 pwl(0n 0 524n 0 524.2n 1.8 544n 1.8 544.2n 0 580n 0)

.tran 20p 570n
.control
let tclk = 20n
let twait = 0n
let first_stop = twait + 0.5*tclk
stop when time = $&first_stop
run
.endc
.include ../../../benches/measures/margin.inc

.end
