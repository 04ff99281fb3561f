.control
let supply = v(vdd)[0]
let half = supply/2

* ROW RISE
* From RST_N falling to row 0's WAL at 90% of the supply
let ninetieth = 0.9*supply
meas tran reset_fall when v(rst_n)=$&half fall=1
meas tran row_high when v(wal0)=$&ninetieth rise=1 td=$&reset_fall
let wal_rise_ns = (row_high - reset_fall)*1e9
print wal_rise_ns

* CLEAR TIME
* From RST_N falling to the last saved storage node below 0.1 V. A node that a start near 0.5 V
* lets fall by itself before RST_N counts as cleared at once.
meas tran reset_rise when v(rst_n)=$&half rise=1
meas tran clear_first when v(xcell0_0.sn)=0.1 fall=LAST
meas tran clear_far when v(xcell0_16.sn)=0.1 fall=LAST
meas tran clear_low when v(xcell12_0.sn)=0.1 fall=LAST
meas tran clear_mid when v(xcell13_0.sn)=0.1 fall=LAST
meas tran clear_high when v(xcell14_0.sn)=0.1 fall=LAST
meas tran clear_top when v(xcell15_0.sn)=0.1 fall=LAST
let last_row0 = (clear_first + clear_far + abs(clear_first - clear_far))/2
let last_low = (last_row0 + clear_low + abs(last_row0 - clear_low))/2
let last_mid = (last_low + clear_mid + abs(last_low - clear_mid))/2
let last_high = (last_mid + clear_high + abs(last_mid - clear_high))/2
let last_top = (last_high + clear_top + abs(last_high - clear_top))/2
let clear_ns = (last_top - reset_fall)*1e9
print clear_ns

* AFTER RELEASE
* The highest of the saved storage nodes from RST_N rising to the end of the run, as the
* running maximum (a + b + |a - b|)/2
meas tran after_first max v(xcell0_0.sn) from=$&reset_rise
meas tran after_far max v(xcell0_16.sn) from=$&reset_rise
meas tran after_low max v(xcell12_0.sn) from=$&reset_rise
meas tran after_mid max v(xcell13_0.sn) from=$&reset_rise
meas tran after_high max v(xcell14_0.sn) from=$&reset_rise
meas tran after_top max v(xcell15_0.sn) from=$&reset_rise
let high_row0 = (after_first + after_far + abs(after_first - after_far))/2
let high_low = (high_row0 + after_low + abs(high_row0 - after_low))/2
let high_mid = (high_low + after_mid + abs(high_low - after_mid))/2
let high_high = (high_mid + after_high + abs(high_mid - after_high))/2
let sn_after_v = (high_high + after_top + abs(high_high - after_top))/2
print sn_after_v
.endc
