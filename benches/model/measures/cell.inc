.control
let half = v(vdd)[0]/2

* READ CURRENT
* Average into one cell from 2 ns after the row falls to 2 ns later
meas tran current avg i(vsense) from=3n to=5n
let read_current_ua = current*1e6
print read_current_ua

* ROW DELAY
* From the middle of the selects' edge to RWL at half the supply
meas tran row when v(rwl)=$&half fall=1
let row_delay_ns = (row - 1.1e-9)*1e9
print row_delay_ns
.endc
