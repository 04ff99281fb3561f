arbor-hold model parameters, amplifier decision delay and output buffer

.param dv_fast=0.25
.param dv_slow=0.025
.param vref_level={vdd*83/96}

* CIRCUIT
* One amplifier with VREF at code 19, its output into the macro's buffer and a kit inverter.
xsa RBL VREF SAE Q QB VDD 0 sense_amp
xout Q 0 0 VDD VDD DOUT sky130_fd_sc_hd__buf_2
xnext DOUT 0 0 VDD VDD DOUT_N sky130_fd_sc_hd__inv_1
vdd VDD 0 {vdd}
vref VREF_S 0 {vref_level}
rref VREF_S VREF 500

* STIMULUS
* A strobe every 10 ns from 5 ns. RBL lies above VREF, then below and above by dv_fast, then
* below and above by dv_slow, so Q toggles at every strobe after the first.
vsae SAE_S 0 pulse(0 {vdd} 5n 150p 150p 2n 10n)
rsae SAE_S SAE 100
vrbl RBL_S 0 pwl(0 {vref_level+dv_fast} 11n {vref_level+dv_fast} 11.2n {vref_level-dv_fast}
+ 21n {vref_level-dv_fast} 21.2n {vref_level+dv_fast} 31n {vref_level+dv_fast} 31.2n {vref_level-dv_slow}
+ 41n {vref_level-dv_slow} 41.2n {vref_level+dv_slow})
rrbl RBL_S RBL 500

.tran 10p 50n
.save v(vdd) v(sae) v(q) v(dout) v(rbl) v(vref)

.control
run
.endc
.include measures/sense.inc

.end
