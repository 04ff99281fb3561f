margin measures, trips at both ends of the ladder (written by margin_decks.tcl)

vdd vdd 0 1.62
vclk clk 0 pulse(0 1.62 80n 0.2n 0.2n 9.8n 20n)
vcode0 ref0 0 dc 0
rcode0 ref0 ref0_late 1k
ccode0 ref0_late 0 1p
vcode1 ref1 0 dc 0
rcode1 ref1 ref1_late 1k
ccode1 ref1_late 0 1p
vcode2 ref2 0 dc 1.62
rcode2 ref2 ref2_late 1k
ccode2 ref2_late 0 1p
vcode3 ref3 0 dc 0
rcode3 ref3 ref3_late 1k
ccode3 ref3_late 0 1p
vcode4 ref4 0 dc 1.62
rcode4 ref4 ref4_late 1k
ccode4 ref4_late 0 1p
vre re 0 dc 0
vrow a0 0 dc 0
rrow a0 a0_late 1k
crow a0_late 0 1p
bcode code_late 0 v = 1*(v(ref0_late) > 0.81 ? 1 : 0) + 2*(v(ref1_late) > 0.81 ? 1 : 0) + 4*(v(ref2_late) > 0.81 ? 1 : 0) + 8*(v(ref3_late) > 0.81 ? 1 : 0) + 16*(v(ref4_late) > 0.81 ? 1 : 0)
bqr qr 0 v = v(a0_late) > 0.81 ? (v(code_late) > 31.5 ? 1.62 : 0) : (v(code_late) > -0.5 ? 1.62 : 0)
vtap0 tap0 0 pwl(0n 1 105n 1 106n 0.99)
vtap1 tap1 0 pwl(0n 1.018 105n 1.018 106n 1.008)
vtap2 tap2 0 pwl(0n 1.036 105n 1.036 106n 1.026)
vtap3 tap3 0 pwl(0n 1.054 105n 1.054 106n 1.044)
vtap4 tap4 0 pwl(0n 1.072 105n 1.072 106n 1.062)
vtap5 tap5 0 pwl(0n 1.09 105n 1.09 106n 1.08)
vtap6 tap6 0 pwl(0n 1.108 105n 1.108 106n 1.098)
vtap7 tap7 0 pwl(0n 1.126 105n 1.126 106n 1.116)
vtap8 tap8 0 pwl(0n 1.144 105n 1.144 106n 1.134)
vtap9 tap9 0 pwl(0n 1.162 105n 1.162 106n 1.152)
vtap10 tap10 0 pwl(0n 1.18 105n 1.18 106n 1.17)
vtap11 tap11 0 pwl(0n 1.198 105n 1.198 106n 1.188)
vtap12 tap12 0 pwl(0n 1.216 105n 1.216 106n 1.206)
vtap13 tap13 0 pwl(0n 1.234 105n 1.234 106n 1.224)
vtap14 tap14 0 pwl(0n 1.252 105n 1.252 106n 1.242)
vtap15 tap15 0 pwl(0n 1.27 105n 1.27 106n 1.26)
vtap16 tap16 0 pwl(0n 1.288 105n 1.288 106n 1.278)
vtap17 tap17 0 pwl(0n 1.306 105n 1.306 106n 1.296)
vtap18 tap18 0 pwl(0n 1.324 105n 1.324 106n 1.314)
vtap19 tap19 0 pwl(0n 1.342 105n 1.342 106n 1.332)
vtap20 tap20 0 pwl(0n 1.36 105n 1.36 106n 1.35)
vtap21 tap21 0 pwl(0n 1.378 105n 1.378 106n 1.368)
vtap22 tap22 0 pwl(0n 1.396 105n 1.396 106n 1.386)
vtap23 tap23 0 pwl(0n 1.414 105n 1.414 106n 1.404)
vtap24 tap24 0 pwl(0n 1.432 105n 1.432 106n 1.422)
vtap25 tap25 0 pwl(0n 1.45 105n 1.45 106n 1.44)
vtap26 tap26 0 pwl(0n 1.468 105n 1.468 106n 1.458)
vtap27 tap27 0 pwl(0n 1.486 105n 1.486 106n 1.476)
vtap28 tap28 0 pwl(0n 1.504 105n 1.504 106n 1.494)
vtap29 tap29 0 pwl(0n 1.522 105n 1.522 106n 1.512)
vtap30 tap30 0 pwl(0n 1.54 105n 1.54 106n 1.53)
vtap31 tap31 0 pwl(0n 1.558 105n 1.558 106n 1.548)
vbump bump 0 pwl(0n 0.002 601n 0.002 601.2n -0.006 603n -0.006 603.2n 0.002)
bvref vref 0 v = 1.0 + 0.018*v(code_late) + v(bump)
vsae sae_far 0 pwl(0n 0 101.9n 0 102.1n 1.62 103.5n 1.62 103.7n 0 121.9n 0 122.1n 1.62 123.5n 1.62 123.7n 0 161.9n 0 162.1n 1.62 163.5n 1.62 163.7n 0 201.9n 0 202.1n 1.62 203.5n 1.62 203.7n 0 241.9n 0 242.1n 1.62 243.5n 1.62 243.7n 0 281.9n 0 282.1n 1.62 283.5n 1.62 283.7n 0 321.9n 0 322.1n 1.62 323.5n 1.62 323.7n 0 361.9n 0 362.1n 1.62 363.5n 1.62 363.7n 0 401.9n 0 402.1n 1.62 403.5n 1.62 403.7n 0 441.9n 0 442.1n 1.62 443.5n 1.62 443.7n 0 481.9n 0 482.1n 1.62 483.5n 1.62 483.7n 0 521.9n 0 522.1n 1.62 523.5n 1.62 523.7n 0 581.9n 0 582.1n 1.62 583.5n 1.62 583.7n 0 601.9n 0 602.1n 1.62 603.5n 1.62 603.7n 0)
vxrep xrep.rbl 0 pwl(0n 1.62 100.8n 1.62 101n 1.2 106n 1.2 106.2n 1.62 120.8n 1.62 121n 1.52 126n 1.52 126.2n 1.62 580.8n 1.62 581n 1.21 586n 1.21 586.2n 1.62 600.8n 1.62 601n 1.55 602.7n 1.55 602.9n 1.51 603.1n 1.55 606n 1.55 606.2n 1.62 640n 1.62)
vxcol0 xcol0.rbl 0 pwl(0n 1.62 100.8n 1.62 101n 1.1 106n 1.1 106.2n 1.62 120.8n 1.62 121n 1.55 126n 1.55 126.2n 1.62 580.8n 1.62 581n 1.2 586n 1.2 586.2n 1.62 600.8n 1.62 601n 1.5 606n 1.5 606.2n 1.62 640n 1.62)
vxcol1 xcol1.rbl 0 pwl(0n 1.62 100.8n 1.62 101n 1.15 106n 1.15 106.2n 1.62 120.8n 1.62 121n 1.45 126n 1.45 126.2n 1.62 580.8n 1.62 581n 1.19 586n 1.19 586.2n 1.62 600.8n 1.62 601n 1.58 602.2n 1.58 602.4n 1.56 602.6n 1.58 606n 1.58 606.2n 1.62 640n 1.62)
vxcol2 xcol2.rbl 0 pwl(0n 1.62 100.8n 1.62 101n 1.12 106n 1.12 106.2n 1.62 120.8n 1.62 121n 1.5 126n 1.5 126.2n 1.62 580.8n 1.62 581n 1.15 586n 1.15 586.2n 1.62 600.8n 1.62 601n 1.6 606n 1.6 606.2n 1.62 640n 1.62)
vxcol3 xcol3.rbl 0 pwl(0n 1.62 100.8n 1.62 101n 1.18 106n 1.18 106.2n 1.62 120.8n 1.62 121n 1.6 126n 1.6 126.2n 1.62 580.8n 1.62 581n 1.1 586n 1.1 586.2n 1.62 600.8n 1.62 601n 1.52 606n 1.52 606.2n 1.62 640n 1.62)
vq0 q0 0 pwl(0n 0 584n 0 584.2n 1.62 604n 1.62 604.2n 0 640n 0)
vq1 q1 0 pwl(0n 0 584n 0 584.2n 1.62 604n 1.62 604.2n 0 640n 0)
vq2 q2 0 pwl(0n 0 584n 0 584.2n 1.62 604n 1.62 604.2n 1.62 640n 1.62)
vq3 q3 0 pwl(0n 0 584n 0 584.2n 1.62 604n 1.62 604.2n 0 640n 0)

.tran 20p 630n
.control
let tclk = 20n
let twait = 60n
let first_stop = twait + 0.5*tclk
stop when time = $&first_stop
run
.endc
.include ../../../benches/measures/margin.inc

.end
