.control
let supply = v(vdd)[0]
* A nanosecond short of the last point, which a printed time can round past
let tend = time[length(time)-1] - 1n
let tslope = tend - 20u

* STORED 0
* Even rows hold 0, and the highest of them is the figure.
meas tran zero0 find v(xcol.xcell0.sn) at=$&tend
meas tran zero2 find v(xcol.xcell2.sn) at=$&tend
meas tran zero4 find v(xcol.xcell4.sn) at=$&tend
meas tran zero6 find v(xcol.xcell6.sn) at=$&tend
meas tran zero8 find v(xcol.xcell8.sn) at=$&tend
meas tran zero10 find v(xcol.xcell10.sn) at=$&tend
meas tran zero12 find v(xcol.xcell12.sn) at=$&tend
meas tran zero14 find v(xcol.xcell14.sn) at=$&tend
let zeros = vector(8)
let zeros[0] = zero0
let zeros[1] = zero2
let zeros[2] = zero4
let zeros[3] = zero6
let zeros[4] = zero8
let zeros[5] = zero10
let zeros[6] = zero12
let zeros[7] = zero14
let hold0_v = vecmax(zeros)
print hold0_v

* STORED 1
* Odd rows hold 1. The drop of the lowest is the figure, and its slope over the last 20 us shows
* whether it is still falling.
meas tran one1 find v(xcol.xcell1.sn) at=$&tend
meas tran early1 find v(xcol.xcell1.sn) at=$&tslope
meas tran one3 find v(xcol.xcell3.sn) at=$&tend
meas tran early3 find v(xcol.xcell3.sn) at=$&tslope
meas tran one5 find v(xcol.xcell5.sn) at=$&tend
meas tran early5 find v(xcol.xcell5.sn) at=$&tslope
meas tran one7 find v(xcol.xcell7.sn) at=$&tend
meas tran early7 find v(xcol.xcell7.sn) at=$&tslope
meas tran one9 find v(xcol.xcell9.sn) at=$&tend
meas tran early9 find v(xcol.xcell9.sn) at=$&tslope
meas tran one11 find v(xcol.xcell11.sn) at=$&tend
meas tran early11 find v(xcol.xcell11.sn) at=$&tslope
meas tran one13 find v(xcol.xcell13.sn) at=$&tend
meas tran early13 find v(xcol.xcell13.sn) at=$&tslope
meas tran one15 find v(xcol.xcell15.sn) at=$&tend
meas tran early15 find v(xcol.xcell15.sn) at=$&tslope
let ones = vector(8)
let slopes = vector(8)
let ones[0] = one1
let slopes[0] = (one1 - early1)/20e-3
let ones[1] = one3
let slopes[1] = (one3 - early3)/20e-3
let ones[2] = one5
let slopes[2] = (one5 - early5)/20e-3
let ones[3] = one7
let slopes[3] = (one7 - early7)/20e-3
let ones[4] = one9
let slopes[4] = (one9 - early9)/20e-3
let ones[5] = one11
let slopes[5] = (one11 - early11)/20e-3
let ones[6] = one13
let slopes[6] = (one13 - early13)/20e-3
let ones[7] = one15
let slopes[7] = (one15 - early15)/20e-3
let lowest = vecmin(ones)
let hold1_drop_v = supply - lowest
print hold1_drop_v
let hold1_slope_v_per_ms = slopes[0]
if ones[1] eq lowest
  let hold1_slope_v_per_ms = slopes[1]
end
if ones[2] eq lowest
  let hold1_slope_v_per_ms = slopes[2]
end
if ones[3] eq lowest
  let hold1_slope_v_per_ms = slopes[3]
end
if ones[4] eq lowest
  let hold1_slope_v_per_ms = slopes[4]
end
if ones[5] eq lowest
  let hold1_slope_v_per_ms = slopes[5]
end
if ones[6] eq lowest
  let hold1_slope_v_per_ms = slopes[6]
end
if ones[7] eq lowest
  let hold1_slope_v_per_ms = slopes[7]
end
print hold1_slope_v_per_ms

* SETTLED 1
* Each stored 1 that sits below VDD adds its final fall over another millisecond to its drop. A
* node still above VDD after a write is settling towards it, which is no loss.
let later = vector(8)
let later[0] = supply - ones[0]
if ones[0] lt supply
  if slopes[0] lt 0
    let later[0] = supply - ones[0] - slopes[0]
  end
end
let later[1] = supply - ones[1]
if ones[1] lt supply
  if slopes[1] lt 0
    let later[1] = supply - ones[1] - slopes[1]
  end
end
let later[2] = supply - ones[2]
if ones[2] lt supply
  if slopes[2] lt 0
    let later[2] = supply - ones[2] - slopes[2]
  end
end
let later[3] = supply - ones[3]
if ones[3] lt supply
  if slopes[3] lt 0
    let later[3] = supply - ones[3] - slopes[3]
  end
end
let later[4] = supply - ones[4]
if ones[4] lt supply
  if slopes[4] lt 0
    let later[4] = supply - ones[4] - slopes[4]
  end
end
let later[5] = supply - ones[5]
if ones[5] lt supply
  if slopes[5] lt 0
    let later[5] = supply - ones[5] - slopes[5]
  end
end
let later[6] = supply - ones[6]
if ones[6] lt supply
  if slopes[6] lt 0
    let later[6] = supply - ones[6] - slopes[6]
  end
end
let later[7] = supply - ones[7]
if ones[7] lt supply
  if slopes[7] lt 0
    let later[7] = supply - ones[7] - slopes[7]
  end
end
let hold1_drop_1ms_later_v = vecmax(later)
print hold1_drop_1ms_later_v
.endc
