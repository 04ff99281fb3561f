.control
let supply = v(vdd)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* EDGE AT THE FAR END
* The first rise after the clock edge, because SAE also moves while the control powers up.
meas tran clock_edge when v(clk)=$&half rise=1
meas tran sae_low when v(sae_far)=$&low rise=1 td=$&clock_edge
meas tran sae_high when v(sae_far)=$&high rise=1 td=$&clock_edge
let sae_edge_ns = (sae_high - sae_low)*1e9
let sae_delay_ns = (sae_low - clock_edge)*1e9
print sae_edge_ns
print sae_delay_ns
.endc
