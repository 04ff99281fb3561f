arbor-hold model parameters, read current of a cell holding 1

* CIRCUIT
* The selected row's driver sinks the current of 17 cells holding 1. Each bitline is held at
* the middle of its swing to the strobe.
xdrv LOW_N HIGH_N VDD RWL VDD 0 wordline_driver
crwl RWL 0 10f
xc0 VDD 0 VDD RWL RBL0 VDD VDD 0 bitcell
xc1 VDD 0 VDD RWL RBL VDD VDD 0 bitcell
xc2 VDD 0 VDD RWL RBL VDD VDD 0 bitcell
xc3 VDD 0 VDD RWL RBL VDD VDD 0 bitcell
xc4 VDD 0 VDD RWL RBL VDD VDD 0 bitcell
xc5 VDD 0 VDD RWL RBL VDD VDD 0 bitcell
xc6 VDD 0 VDD RWL RBL VDD VDD 0 bitcell
xc7 VDD 0 VDD RWL RBL VDD VDD 0 bitcell
xc8 VDD 0 VDD RWL RBL VDD VDD 0 bitcell
xc9 VDD 0 VDD RWL RBL VDD VDD 0 bitcell
xc10 VDD 0 VDD RWL RBL VDD VDD 0 bitcell
xc11 VDD 0 VDD RWL RBL VDD VDD 0 bitcell
xc12 VDD 0 VDD RWL RBL VDD VDD 0 bitcell
xc13 VDD 0 VDD RWL RBL VDD VDD 0 bitcell
xc14 VDD 0 VDD RWL RBL VDD VDD 0 bitcell
xc15 VDD 0 VDD RWL RBL VDD VDD 0 bitcell
xc16 VDD 0 VDD RWL RBL VDD VDD 0 bitcell
vdd VDD 0 {vdd}
vrbl RBL 0 {vdd-0.25}
vsense RBL RBL0 0

* STIMULUS
* Both selects fall together, as the decoder's do for a read.
vlow LOW_S 0 pulse({vdd} 0 1n 200p 200p 10n 20n)
rlow LOW_S LOW_N 500
vhigh HIGH_S 0 pulse({vdd} 0 1n 200p 200p 10n 20n)
rhigh HIGH_S HIGH_N 500
.ic v(xc0.sn)={vdd} v(xc1.sn)={vdd} v(xc2.sn)={vdd} v(xc3.sn)={vdd} v(xc4.sn)={vdd} v(xc5.sn)={vdd} v(xc6.sn)={vdd} v(xc7.sn)={vdd} v(xc8.sn)={vdd}
.ic v(xc9.sn)={vdd} v(xc10.sn)={vdd} v(xc11.sn)={vdd} v(xc12.sn)={vdd} v(xc13.sn)={vdd} v(xc14.sn)={vdd} v(xc15.sn)={vdd} v(xc16.sn)={vdd}

.tran 10p 6n uic
.save v(vdd) v(rwl) i(vsense)

.control
run
.endc
.include measures/cell.inc

.end
