.control
let half = v(vdd)[0]/2

* DECISIONS
* Strobe to Q at half the supply, a 1 and a 0 at each input, and the inputs at the strobes
meas tran strobe2 when v(sae)=$&half rise=2
meas tran strobe3 when v(sae)=$&half rise=3
meas tran strobe4 when v(sae)=$&half rise=4
meas tran strobe5 when v(sae)=$&half rise=5
meas tran q_rise_fast when v(q)=$&half rise=1 td=$&strobe2
meas tran q_fall_fast when v(q)=$&half fall=1 td=$&strobe3
meas tran q_rise_slow when v(q)=$&half rise=1 td=$&strobe4
meas tran q_fall_slow when v(q)=$&half fall=1 td=$&strobe5
let sense_delay_ns = (q_rise_fast - strobe2 + q_fall_fast - strobe3)*0.5e9
let sense_slow_ns = (q_rise_slow - strobe4 + q_fall_slow - strobe5)*0.5e9
let vinput = v(vref) - v(rbl)
meas tran input2 find vinput at=$&strobe2
meas tran input3 find vinput at=$&strobe3
meas tran input4 find vinput at=$&strobe4
meas tran input5 find vinput at=$&strobe5
let sense_delay_dv_v = (input2 - input3)/2
let sense_slow_dv_v = (input4 - input5)/2
print sense_delay_ns
print sense_slow_ns
print sense_delay_dv_v
print sense_slow_dv_v

* OUTPUT BUFFER
meas tran dout_rise when v(dout)=$&half rise=1 td=$&strobe2
meas tran dout_fall when v(dout)=$&half fall=1 td=$&strobe3
let output_rise_ns = (dout_rise - q_rise_fast)*1e9
let output_fall_ns = (dout_fall - q_fall_fast)*1e9
print output_rise_ns
print output_fall_ns
.endc
