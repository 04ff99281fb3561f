.control
* LEVELS
* The storage nodes 100 us and 200 us into the hold
meas tran hold0_100us_v find v(xzero.sn) at=100u
meas tran hold0_200us_v find v(xzero.sn) at=200u
meas tran hold1_100us_v find v(xone.sn) at=100u
meas tran hold1_200us_v find v(xone.sn) at=200u
.endc
