.control
let half = v(vdd)[0]/2

* OFFSET
* VREF minus RBL at the strobe that first decides a 0, as RBL climbs
meas tran flip when v(q)=$&half fall=1
let strobe = 2e-9 + 4e-9*floor((flip - 2.1e-9)/4e-9) + 75e-12
meas tran rbl_at find v(rbl) at=$&strobe
meas tran vref_at find v(vref) at=$&strobe
let offset_mv = (vref_at - rbl_at)*1000
print offset_mv
.endc
