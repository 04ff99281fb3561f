margin measures, trips at both ends of the ladder (written by margin_decks.tcl)

vdd vdd 0 1.62
vclk clk 0 pulse(0 1.62 20n 0.2n 0.2n 9.8n 20n)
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
vtap0 tap0 0 pwl(0n 1 25n 1 26n 1.01)
vtap1 tap1 0 pwl(0n 1.018 25n 1.018 26n 1.028)
vtap2 tap2 0 pwl(0n 1.036 25n 1.036 26n 1.046)
vtap3 tap3 0 pwl(0n 1.054 25n 1.054 26n 1.064)
vtap4 tap4 0 pwl(0n 1.072 25n 1.072 26n 1.082)
vtap5 tap5 0 pwl(0n 1.09 25n 1.09 26n 1.1)
vtap6 tap6 0 pwl(0n 1.108 25n 1.108 26n 1.118)
vtap7 tap7 0 pwl(0n 1.126 25n 1.126 26n 1.136)
vtap8 tap8 0 pwl(0n 1.144 25n 1.144 26n 1.154)
vtap9 tap9 0 pwl(0n 1.162 25n 1.162 26n 1.172)
vtap10 tap10 0 pwl(0n 1.18 25n 1.18 26n 1.19)
vtap11 tap11 0 pwl(0n 1.198 25n 1.198 26n 1.208)
vtap12 tap12 0 pwl(0n 1.216 25n 1.216 26n 1.226)
vtap13 tap13 0 pwl(0n 1.234 25n 1.234 26n 1.244)
vtap14 tap14 0 pwl(0n 1.252 25n 1.252 26n 1.262)
vtap15 tap15 0 pwl(0n 1.27 25n 1.27 26n 1.28)
vtap16 tap16 0 pwl(0n 1.288 25n 1.288 26n 1.298)
vtap17 tap17 0 pwl(0n 1.306 25n 1.306 26n 1.316)
vtap18 tap18 0 pwl(0n 1.324 25n 1.324 26n 1.334)
vtap19 tap19 0 pwl(0n 1.342 25n 1.342 26n 1.352)
vtap20 tap20 0 pwl(0n 1.36 25n 1.36 26n 1.37)
vtap21 tap21 0 pwl(0n 1.378 25n 1.378 26n 1.388)
vtap22 tap22 0 pwl(0n 1.396 25n 1.396 26n 1.406)
vtap23 tap23 0 pwl(0n 1.414 25n 1.414 26n 1.424)
vtap24 tap24 0 pwl(0n 1.432 25n 1.432 26n 1.442)
vtap25 tap25 0 pwl(0n 1.45 25n 1.45 26n 1.46)
vtap26 tap26 0 pwl(0n 1.468 25n 1.468 26n 1.478)
vtap27 tap27 0 pwl(0n 1.486 25n 1.486 26n 1.496)
vtap28 tap28 0 pwl(0n 1.504 25n 1.504 26n 1.514)
vtap29 tap29 0 pwl(0n 1.522 25n 1.522 26n 1.532)
vtap30 tap30 0 pwl(0n 1.54 25n 1.54 26n 1.55)
vtap31 tap31 0 pwl(0n 1.558 25n 1.558 26n 1.568)
vbump bump 0 pwl(0n 0.002 521n 0.002 521.2n -0.006 523n -0.006 523.2n 0.002)
bvref vref 0 v = 1.0 + 0.018*v(code_late) + v(bump)
vsae sae_far 0 pwl(0n 0 41.9n 0 42.1n 1.62 43.5n 1.62 43.7n 0 61.9n 0 62.1n 1.62 63.5n 1.62 63.7n 0 101.9n 0 102.1n 1.62 103.5n 1.62 103.7n 0 141.9n 0 142.1n 1.62 143.5n 1.62 143.7n 0 181.9n 0 182.1n 1.62 183.5n 1.62 183.7n 0 221.9n 0 222.1n 1.62 223.5n 1.62 223.7n 0 261.9n 0 262.1n 1.62 263.5n 1.62 263.7n 0 301.9n 0 302.1n 1.62 303.5n 1.62 303.7n 0 341.9n 0 342.1n 1.62 343.5n 1.62 343.7n 0 381.9n 0 382.1n 1.62 383.5n 1.62 383.7n 0 421.9n 0 422.1n 1.62 423.5n 1.62 423.7n 0 461.9n 0 462.1n 1.62 463.5n 1.62 463.7n 0 501.9n 0 502.1n 1.62 503.5n 1.62 503.7n 0 521.9n 0 522.1n 1.62 523.5n 1.62 523.7n 0)
vxrep xrep.rbl 0 pwl(0n 1.62 40.8n 1.62 41n 1.2 46n 1.2 46.2n 1.62 60.8n 1.62 61n 1.52 66n 1.52 66.2n 1.62 500.8n 1.62 501n 1.21 506n 1.21 506.2n 1.62 520.8n 1.62 521n 1.55 522.7n 1.55 522.9n 1.51 523.1n 1.55 526n 1.55 526.2n 1.62 560n 1.62)
vxcol0 xcol0.rbl 0 pwl(0n 1.62 40.8n 1.62 41n 1.1 46n 1.1 46.2n 1.62 60.8n 1.62 61n 1.55 66n 1.55 66.2n 1.62 500.8n 1.62 501n 1.2 506n 1.2 506.2n 1.62 520.8n 1.62 521n 1.5 526n 1.5 526.2n 1.62 560n 1.62)
vxcol1 xcol1.rbl 0 pwl(0n 1.62 40.8n 1.62 41n 1.15 46n 1.15 46.2n 1.62 60.8n 1.62 61n 1.45 66n 1.45 66.2n 1.62 500.8n 1.62 501n 1.19 506n 1.19 506.2n 1.62 520.8n 1.62 521n 1.58 522.2n 1.58 522.4n 1.56 522.6n 1.58 526n 1.58 526.2n 1.62 560n 1.62)
vxcol2 xcol2.rbl 0 pwl(0n 1.62 40.8n 1.62 41n 1.12 46n 1.12 46.2n 1.62 60.8n 1.62 61n 1.5 66n 1.5 66.2n 1.62 500.8n 1.62 501n 1.15 506n 1.15 506.2n 1.62 520.8n 1.62 521n 1.6 526n 1.6 526.2n 1.62 560n 1.62)
vxcol3 xcol3.rbl 0 pwl(0n 1.62 40.8n 1.62 41n 1.18 46n 1.18 46.2n 1.62 60.8n 1.62 61n 1.6 66n 1.6 66.2n 1.62 500.8n 1.62 501n 1.1 506n 1.1 506.2n 1.62 520.8n 1.62 521n 1.52 526n 1.52 526.2n 1.62 560n 1.62)
vq0 q0 0 pwl(0n 0 504n 0 504.2n 1.62 524n 1.62 524.2n 0 560n 0)
vq1 q1 0 pwl(0n 0 504n 0 504.2n 1.62 524n 1.62 524.2n 0 560n 0)
vq2 q2 0 pwl(0n 0 504n 0 504.2n 1.62 524n 1.62 524.2n 1.62 560n 1.62)
vq3 q3 0 pwl(0n 0 504n 0 504.2n 1.62 524n 1.62 524.2n 0 560n 0)

.tran 20p 550n
.control
let tclk = 20n
let first_stop = 0.5*tclk
stop when time = $&first_stop
run
.endc
.include ../../../benches/measures/margin.inc

.end
