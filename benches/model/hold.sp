arbor-hold model parameters, hold of a written 0 and a written 1

* ngspice's default gmin puts picoamperes across every junction, the size of the currents
* that decide a hold.
.option gmin=1e-15

* CIRCUIT
* Two cells in hold from the levels of the write deck, which the model bench passes as
* write0_v and write1_v: every line at VDD, WAL low and FBVDD from its header. The run starts
* from an operating point with the storage nodes held there, because a start from initial
* conditions lifts WBL from 0 V and couples the stored 1 above the supply.
xone VDD 0 WBL VDD VDD FBVDD VDD 0 bitcell
xzero VDD 0 WBL VDD VDD FBVDD VDD 0 bitcell
xdrv VDD 0 WBL VDD 0 write_driver
xfb 0 FBVDD VDD 0 feedback_supply
vdd VDD 0 {vdd}
.ic v(xone.sn)={write1_v} v(xone.fp)=0 v(xzero.sn)={write0_v} v(xzero.fp)={vdd}

.tran 100n 200u
.save v(xone.sn) v(xzero.sn)

.control
run
.endc
.include measures/hold.inc

.end
