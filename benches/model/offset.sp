arbor-hold model parameters, amplifier offset at one mismatch seed

.param vref_level={vdd*83/96}

* CIRCUIT
xsa RBL VREF SAE Q QB VDD 0 sense_amp
xout Q 0 0 VDD VDD DOUT sky130_fd_sc_hd__buf_2
vdd VDD 0 {vdd}
vref VREF_S 0 {vref_level}
rref VREF_S VREF 500

* STIMULUS
* RBL climbs from 40 mV below VREF to 40 mV above it over 128 ns while the amplifier strobes
* every 4 ns from 2 ns, so successive decisions see inputs 2.5 mV apart.
vsae SAE_S 0 pulse(0 {vdd} 2n 150p 150p 1.5n 4n)
rsae SAE_S SAE 100
vrbl RBL_S 0 pwl(0 {vref_level-0.04} 128n {vref_level+0.04})
rrbl RBL_S RBL 500

.tran 10p 132n
.save v(vdd) v(sae) v(q) v(rbl) v(vref)

.control
run
.endc
.include measures/offset.inc

.end
