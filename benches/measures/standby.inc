.control
* The supply may ramp from 0 V, so its level is taken at the end of the run.
let supply = v(vdd)[length(v(vdd))-1]
let half = supply/2

* SLEEP WINDOWS
* The first sleep holds zeros and the second ones. Currents and FBVDD are averaged over the last
* 10 us of each.
meas tran zeros_sleep when v(sleep)=$&half rise=1
meas tran zeros_wake when v(sleep)=$&half fall=1
meas tran ones_wake when v(sleep)=$&half fall=2
meas tran ones_sleep when v(sleep)=$&half rise=2
let zeros_from = zeros_wake - 10.5u
let zeros_to = zeros_wake - 0.5u
let ones_from = ones_wake - 10.5u
let ones_to = ones_wake - 0.5u

* WHOLE MACRO
meas tran supply_zeros avg i(vdd) from=$&zeros_from to=$&zeros_to
meas tran supply_ones avg i(vdd) from=$&ones_from to=$&ones_to
let standby_zeros_ua = -supply_zeros*1e6
let standby_ones_ua = -supply_ones*1e6

* CELLS
* Each sidecar group has 16 cells. The reset clears the replica column with the array, and user
* writes store 0 in it, so with all zeros the macro holds 272 zeros, and with all ones 256 ones
* and 16 zeros.
meas tran zero_group_zeros avg i(vside_zero) from=$&zeros_from to=$&zeros_to
meas tran zero_feedback_zeros avg i(efb_zero) from=$&zeros_from to=$&zeros_to
meas tran zero_group_ones avg i(vside_zero) from=$&ones_from to=$&ones_to
meas tran zero_feedback_ones avg i(efb_zero) from=$&ones_from to=$&ones_to
meas tran one_group_ones avg i(vside_one) from=$&ones_from to=$&ones_to
meas tran one_feedback_ones avg i(efb_one) from=$&ones_from to=$&ones_to
let zero_cell_na = -(zero_group_zeros + zero_feedback_zeros)/16*1e9
let one_cell_na = -(one_group_ones + one_feedback_ones)/16*1e9
let cells_zeros_ua = -272*(zero_group_zeros + zero_feedback_zeros)/16*1e6
let cells_ones_ua = (-256*(one_group_ones + one_feedback_ones) - 16*(zero_group_ones + zero_feedback_ones))/16*1e6
let periphery_zeros_ua = standby_zeros_ua - cells_zeros_ua
let periphery_ones_ua = standby_ones_ua - cells_ones_ua
print zero_cell_na one_cell_na
print standby_zeros_ua cells_zeros_ua periphery_zeros_ua
print standby_ones_ua cells_ones_ua periphery_ones_ua

* WORSE PATTERN
* The macro's own current. The state machine's library leakage is added to it after the run.
let standby_macro_ua = standby_zeros_ua
let standby_cells_ua = cells_zeros_ua
let standby_periphery_ua = periphery_zeros_ua
if standby_ones_ua > standby_zeros_ua
  let standby_macro_ua = standby_ones_ua
  let standby_cells_ua = cells_ones_ua
  let standby_periphery_ua = periphery_ones_ua
end
print standby_macro_ua standby_cells_ua standby_periphery_ua

* FEEDBACK SUPPLY
meas tran fbvdd_zeros_v avg v(xdut.fbvdd) from=$&zeros_from to=$&zeros_to
meas tran fbvdd_ones_v avg v(xdut.fbvdd) from=$&ones_from to=$&ones_to
print fbvdd_zeros_v fbvdd_ones_v

* WAKE-UP
* The first access after each wake-up is a read. Its edge is timed from SLEEP falling, and VREF at
* that edge is held against its level as SLEEP first rose, before any read.
meas tran vref_settled find v(xdut.vref) at=$&zeros_sleep
meas tran zeros_read_enable when v(re)=$&half rise=1 td=$&zeros_wake
meas tran ones_read_enable when v(re)=$&half rise=1 td=$&ones_wake
meas tran zeros_first_read when v(clk)=$&half rise=1 td=$&zeros_read_enable
meas tran ones_first_read when v(clk)=$&half rise=1 td=$&ones_read_enable
let wake_zeros_ns = (zeros_first_read - zeros_wake)*1e9
let wake_ones_ns = (ones_first_read - ones_wake)*1e9
meas tran vref_zeros_read find v(xdut.vref) at=$&zeros_first_read
meas tran vref_ones_read find v(xdut.vref) at=$&ones_first_read
let vref_wake_zeros_mv = (vref_zeros_read - vref_settled)*1e3
let vref_wake_ones_mv = (vref_ones_read - vref_settled)*1e3
print wake_zeros_ns wake_ones_ns vref_wake_zeros_mv vref_wake_ones_mv

* READY IN STANDBY
* 1 where READY was above half the supply at any time between 10 ns after SLEEP rose and its fall
let zeros_asleep = zeros_sleep + 10n
let ones_asleep = ones_sleep + 10n
meas tran ready_zeros_max max v(ready) from=$&zeros_asleep to=$&zeros_wake
meas tran ready_ones_max max v(ready) from=$&ones_asleep to=$&ones_wake
let ready_in_sleep_zeros = ready_zeros_max gt half
let ready_in_sleep_ones = ready_ones_max gt half
print ready_in_sleep_zeros ready_in_sleep_ones
.endc
