model sense measures, Q never falls

vdd vdd 0 1.8
vsae sae 0 pulse(0 1.8 1n 0.1n 0.1n 1.9n 4n)
vq q 0 pwl(0 0 5.3n 0 5.4n 1.8)
vdout dout 0 pwl(0 0 5.42n 0 5.52n 1.8)
vvref vref 0 1.5
vrbl rbl 0 1.25
.tran 10p 20n
.control
run
.endc
.include ../../../benches/model/measures/sense.inc

.end
