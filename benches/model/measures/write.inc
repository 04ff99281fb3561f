.control
* WRITTEN LEVELS
* The storage node 10 ns after WWL falls
meas tran write0_v find v(xcell.sn) at=11.2n
meas tran write1_v find v(xcell.sn) at=31.2n
print write0_v
print write1_v
.endc
