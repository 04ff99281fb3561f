.control
let half = v(vdd)[0]/2

* DELAYS FROM THE SECOND CLOCK EDGE
meas tran clock when v(clk)=$&half rise=2
meas tran precharge_off when v(pre_n)=$&half rise=1 td=$&clock
meas tran rwl_fall when v(rwl3)=$&half fall=1 td=$&clock
meas tran sae_rise when v(sae_far)=$&half rise=1 td=$&clock
let precharge_off_ns = (precharge_off - clock)*1e9
let rwl_fall_ns = (rwl_fall - clock)*1e9
let sae_rise_ns = (sae_rise - clock)*1e9
print precharge_off_ns
print rwl_fall_ns
print sae_rise_ns
.endc
