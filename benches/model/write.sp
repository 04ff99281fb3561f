arbor-hold model parameters, written levels of a cell

* CIRCUIT
* One cell with its write driver, the write bitline loaded by the other 15 cells' M1
xcell WWL WAL WBL VDD VDD FBVDD VDD 0 bitcell
xdrv D WEN WBL VDD 0 write_driver
xfb 0 FBVDD VDD 0 feedback_supply
cwbl WBL 0 20f
vdd VDD 0 {vdd}

* STIMULUS
* A 0 written over a 1 from 1 ns, then a 1 over it from 21 ns. WAL rises 0.3 ns after WWL
* falls and falls 1.5 ns before WWL rises, as the control orders them.
vd D_S 0 pwl(0 0 15n 0 15.2n {vdd})
rd D_S D 500
vwen WEN_S 0 pulse(0 {vdd} 1n 200p 200p 5.5n 20n)
rwen WEN_S WEN 500
vwwl WWL_S 0 pulse({vdd} 0 1.2n 200p 200p 4.3n 20n)
rwwl WWL_S WWL 200
vwal WAL_S 0 pulse(0 {vdd} 1.5n 200p 200p 2.5n 20n)
rwal WAL_S WAL 200
.ic v(xcell.sn)={vdd} v(xcell.fp)=0

.tran 10p 32n uic
.save v(xcell.sn)

.control
run
.endc
.include measures/write.inc

.end
