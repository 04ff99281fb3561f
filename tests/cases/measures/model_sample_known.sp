model sample measures, strobe 50 ps late, sampled level 1.35 V, bitline 1.07 V

.subckt amp
vsr sample_rbl 0 1.30
vsf sample_ref 0 1.45
.ends
.subckt holder
vrbl rbl 0 1.07
xsa amp
.ends
xcol holder
vdd vdd 0 1.8
vvref vref 0 1.5
vwindow window 0 1.8
vrwl rwl0 0 pwl(0 1.8 2.0n 1.8 2.2n 0)
vsae sae 0 pwl(0 0 3.85n 0 4.05n 1.8)
.tran 10p 5n
.control
run
.endc
.include ../../../benches/model/measures/sample.inc

.end
