.control
let supply = v(vdd)[0]
let half = supply/2

* READY
* Edges are counted from READY's rise, so that the first write is edge 1 and the first read edge 2.
meas tran ready_rise when v(ready)=$&half rise=1

* ACTIVE POWER
* Supply current from the first write (edge 1) to the edge after the last read (edge 65), 64 cycles
meas tran first_write when v(clk)=$&half rise=1 td=$&ready_rise
meas tran last_cycle_end when v(clk)=$&half rise=65 td=$&ready_rise
meas tran supply_a avg i(vdd) from=$&first_write to=$&last_cycle_end
let active_uw = -supply_a*supply*1e6
print active_uw

* REFERENCE AT THE FIRST READ
* VREF at the edge of the first read (edge 2) against its level at the edge of the last (edge 64)
meas tran first_read when v(clk)=$&half rise=2 td=$&ready_rise
meas tran last_read when v(clk)=$&half rise=64 td=$&ready_rise
meas tran vref_first find v(xdut.vref) at=$&first_read
meas tran vref_settled find v(xdut.vref) at=$&last_read
let vref_first_read_mv = (vref_first - vref_settled)*1e3
print vref_first_read_mv
.endc
