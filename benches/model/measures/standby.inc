.control
* STANDBY BY PATTERN
* Supply current of one column over the last 50 us of a 200 us sleep, times the 17 columns of the array
meas tran ones avg i(vdd1) from=150u to=200u
meas tran zeros avg i(vdd0) from=150u to=200u
let standby_ones_ua = -17*ones*1e6
let standby_zeros_ua = -17*zeros*1e6
print standby_ones_ua
print standby_zeros_ua
.endc
