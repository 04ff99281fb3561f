arbor-hold model parameters, read bitline capacitance of the column

* CIRCUIT
* The extracted column with every cell holding 0 and every read word line high, so that no cell
* conducts, and the amplifier's sampling switch closed as before a strobe.
xcol VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD 0 PRE_N 0 VREF Q VDD VDD 0 column
vdd VDD 0 {vdd}
vref VREF 0 {vdd*83/96}

* STIMULUS
* Precharge ends at 1 ns, and 20 uA is drawn from RBL for 2 ns from 2 ns.
vpre PRE_S 0 pulse(0 {vdd} 1n 100p 100p 20n 40n)
rpre PRE_S PRE_N 500
idraw xcol.rbl 0 pulse(0 20u 2n 10p 10p 2n 40n)

.tran 10p 5n
.save v(vdd) v(xcol.rbl)

.control
run
.endc
.include measures/bitline.inc

.end
