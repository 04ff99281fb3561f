.control
* The supply ramps from 0 V, so its level is taken at the end of the run.
let supply = v(vdd)[length(v(vdd))-1]
let half = supply/2

* READY
* Rising edges from the one that releases RST_N until READY is high, counted from the clock's
* own period. READY rises just after a falling edge, half a cycle before the edge that counts.
meas tran release when v(rst_n)=$&half rise=1
meas tran ready_rise when v(ready)=$&half rise=1 td=$&release
meas tran edge_a when v(clk)=$&half rise=1 td=$&release
meas tran edge_b when v(clk)=$&half rise=2 td=$&release
let period = edge_b - edge_a
let ready_cycles = floor((ready_rise - release)/period) + 1
print ready_cycles

* REFERENCE AGAINST THE REPLICA
* Each search reads the replica column five times, row 0 holding 1 and then row 1 holding 0. The
* replica's bitline at the strobe of the last read of each search is held against VREF at the
* strobe of the first read after READY, at the final code. The strobe is SAE at the replica's
* amplifier, which is the far end of its wire.
meas tran strobe_one when v(xdut.xarr.sae_far)=$&half rise=5 td=$&release
meas tran strobe_zero when v(xdut.xarr.sae_far)=$&half rise=10 td=$&release
meas tran strobe_final when v(xdut.xarr.sae_far)=$&half rise=1 td=$&ready_rise
meas tran rbl_one find v(xdut.xarr.xrep.rbl) at=$&strobe_one
meas tran rbl_zero find v(xdut.xarr.xrep.rbl) at=$&strobe_zero
meas tran vref_final find v(xdut.vref) at=$&strobe_final
let vref_to_one_mv = (vref_final - rbl_one)*1e3
let vref_to_zero_mv = (rbl_zero - vref_final)*1e3
print vref_to_one_mv vref_to_zero_mv
.endc
