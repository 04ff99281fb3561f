arbor-hold model parameters, ladder taps and selector settling after a code step

* CIRCUIT
* Ladder, selector and MIM as in the macro, VREF loaded by 17 amplifiers sampling.
xlad VDD TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 VDD 0 reference_ladder
xsel TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ SEL0 SEL1 SEL2 SEL3 SEL4 VREF VDD 0 tap_selector
xcref VREF 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16
xa0 VDD VREF 0 Q0 QB0 VDD 0 sense_amp
xa1 VDD VREF 0 Q1 QB1 VDD 0 sense_amp
xa2 VDD VREF 0 Q2 QB2 VDD 0 sense_amp
xa3 VDD VREF 0 Q3 QB3 VDD 0 sense_amp
xa4 VDD VREF 0 Q4 QB4 VDD 0 sense_amp
xa5 VDD VREF 0 Q5 QB5 VDD 0 sense_amp
xa6 VDD VREF 0 Q6 QB6 VDD 0 sense_amp
xa7 VDD VREF 0 Q7 QB7 VDD 0 sense_amp
xa8 VDD VREF 0 Q8 QB8 VDD 0 sense_amp
xa9 VDD VREF 0 Q9 QB9 VDD 0 sense_amp
xa10 VDD VREF 0 Q10 QB10 VDD 0 sense_amp
xa11 VDD VREF 0 Q11 QB11 VDD 0 sense_amp
xa12 VDD VREF 0 Q12 QB12 VDD 0 sense_amp
xa13 VDD VREF 0 Q13 QB13 VDD 0 sense_amp
xa14 VDD VREF 0 Q14 QB14 VDD 0 sense_amp
xa15 VDD VREF 0 Q15 QB15 VDD 0 sense_amp
xa16 VDD VREF 0 Q16 QB16 VDD 0 sense_amp
vdd VDD 0 {vdd}

* STIMULUS
* Code 19, then code 3 from 5 ns: a step of 16 codes on SEL4 alone.
vsel0 SEL0_S 0 {vdd}
rsel0 SEL0_S SEL0 500
vsel1 SEL1_S 0 {vdd}
rsel1 SEL1_S SEL1 500
vsel2 SEL2_S 0 0
rsel2 SEL2_S SEL2 500
vsel3 SEL3_S 0 0
rsel3 SEL3_S SEL3 500
vsel4 SEL4_S 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
rsel4 SEL4_S SEL4 500

.tran 10p 60n
.save v(vdd) v(vref) v(sel4) v(tap0) v(tap3) v(tap31)

.control
run
.endc
.include measures/ladder.inc

.end
