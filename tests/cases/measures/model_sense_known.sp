model sense measures, 0.3 and 0.4 ns at 250 mV, 0.5 and 0.7 ns at 20 mV, buffer 0.12 and 0.10 ns

vdd vdd 0 1.8
vsae sae 0 pulse(0 1.8 1n 0.1n 0.1n 1.9n 4n)
vq q 0 pwl(0 0 5.3n 0 5.4n 1.8 9.4n 1.8 9.5n 0 13.5n 0 13.6n 1.8 17.7n 1.8 17.8n 0)
vdout dout 0 pwl(0 0 5.42n 0 5.52n 1.8 9.5n 1.8 9.6n 0)
vvref vref 0 1.5
vrbl rbl 0 pwl(0 1.25 7n 1.25 7.1n 1.75 11n 1.75 11.1n 1.48 15n 1.48 15.1n 1.52)
.tran 10p 20n
.control
run
.endc
.include ../../../benches/model/measures/sense.inc

.end
