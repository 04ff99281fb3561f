.control
* CAPACITANCE
* Charge drawn over the fall of RBL while the current flows
meas tran start find v(xcol.rbl) at=2.2n
meas tran stop find v(xcol.rbl) at=3.8n
let bitline_cap_ff = 20e-6*1.6e-9/(start - stop)*1e15
print bitline_cap_ff
.endc
