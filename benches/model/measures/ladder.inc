.control
let half = v(vdd)[0]/2

* TAPS
meas tran tap_bottom_v find v(tap0) at=4n
meas tran tap_top_v find v(tap31) at=4n
print tap_bottom_v
print tap_top_v

* SETTLING
* Time from the SEL4 edge to 63% of VREF's step from code 19 to the settled tap 3
meas tran step when v(sel4)=$&half fall=1
meas tran start find v(vref) at=4n
meas tran target find v(tap3) at=59n
let level = target + (start - target)*exp(-1)
meas tran reached when v(vref)=$&level fall=1 td=$&step
let selector_tau_ns = (reached - step)*1e9
print selector_tau_ns
.endc
