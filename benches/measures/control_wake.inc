.control
let supply = v(vdd)[0]
let half = supply/2

* READ EDGES AFTER THE SLEEP
* The first four rising clock edges after RE rises, which comes after SLEEP's last fall
meas tran sleep_end when v(sleep)=$&half fall=LAST
meas tran read_request when v(re)=$&half rise=1 td=$&sleep_end
meas tran edge1 when v(clk)=$&half rise=1 td=$&read_request
meas tran edge2 when v(clk)=$&half rise=2 td=$&read_request
meas tran edge3 when v(clk)=$&half rise=3 td=$&read_request
meas tran edge4 when v(clk)=$&half rise=4 td=$&read_request
let window = 0.8*(edge2 - edge1)
let end1 = edge1 + window
let end2 = edge2 + window
let end3 = edge3 + window
let end4 = edge4 + window

* STARTED ACCESSES
* An access has started where PRE_N and SAE both pass half the supply within the cycle.
meas tran precharge_off1 max v(pre_n) from=$&edge1 to=$&end1
meas tran precharge_off2 max v(pre_n) from=$&edge2 to=$&end2
meas tran precharge_off3 max v(pre_n) from=$&edge3 to=$&end3
meas tran precharge_off4 max v(pre_n) from=$&edge4 to=$&end4
meas tran strobe1 max v(sae) from=$&edge1 to=$&end1
meas tran strobe2 max v(sae) from=$&edge2 to=$&end2
meas tran strobe3 max v(sae) from=$&edge3 to=$&end3
meas tran strobe4 max v(sae) from=$&edge4 to=$&end4
let started1 = (precharge_off1 gt half) * (strobe1 gt half)
let started2 = (precharge_off2 gt half) * (strobe2 gt half)
let started3 = (precharge_off3 gt half) * (strobe3 gt half)
let started4 = (precharge_off4 gt half) * (strobe4 gt half)
let accesses_started = started1 + started2 + started3 + started4
print accesses_started
.endc
