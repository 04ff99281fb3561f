.control
let supply = v(vdd)[0]
let half = supply/2

* ACCESS
* Clock edge to DOUT at half the supply, for the 1 read in cycle 2 and the 0 in cycle 3
meas tran clock2 when v(clk)=$&half rise=2
meas tran clock3 when v(clk)=$&half rise=3
meas tran dout_rise when v(dout)=$&half rise=1 td=$&clock2
meas tran dout_fall when v(dout)=$&half fall=1 td=$&clock3
let access1_ns = (dout_rise - clock2)*1e9
let access0_ns = (dout_fall - clock3)*1e9
let access_ns = access1_ns
if access0_ns gt access1_ns
  let access_ns = access0_ns
end
print access1_ns
print access0_ns
print access_ns

* REFERENCE AT THE STROBES
* VREF at the far amplifier's strobe in each of the three cycles, against its settled level: the
* level of the tap that the code on REF selects, taken at the first edge. Each read kicks charge
* into VREF and through the selector into the ladder, so a tap moves once reads have begun. Every
* measure gets a name of its own, so none can keep a value from a cycle before.
meas tran quiet when v(clk)=$&half rise=1
let vref_error_mv = 0
let cycle = 1
while cycle le 3
  meas tran edge_c$&cycle when v(clk)=$&half rise=$&cycle
  let edge = edge_c$&cycle
  meas tran strobe_c$&cycle when v(sae_far)=$&half rise=1 td=$&edge
  let strobe = strobe_c$&cycle
  let code = 0
  let bit = 0
  while bit lt 5
    let pin = 10*cycle + bit
    meas tran pin_$&pin find v(ref$&bit) at=$&strobe
    let code = code + (pin_$&pin gt half)*2^bit
    let bit = bit + 1
  end
  meas tran vref_c$&cycle find v(vref) at=$&strobe
  meas tran settled_c$&cycle find v(tap$&code) at=$&quiet
  let error_mv = 1000*abs(vref_c$&cycle - settled_c$&cycle)
  if error_mv gt vref_error_mv
    let vref_error_mv = error_mv
  end
  let cycle = cycle + 1
end
print vref_error_mv
.endc
