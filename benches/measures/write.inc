.control
let supply = v(vdd)[0]
let half = supply/2
let tenth = supply/10

* WRITTEN LEVELS
* Each is read 10 ns after WWL falls, in the second and third cycles.
meas tran wwl_fall0 when v(wwl5)=$&half fall=2
meas tran wwl_fall1 when v(wwl5)=$&half fall=3
let t0 = wwl_fall0 + 10n
let t1 = wwl_fall1 + 10n
meas tran write0_v find v(xcol.xcell5.sn) at=$&t0
meas tran write0_no_assist_v find v(xcell_plain.sn) at=$&t0
meas tran sn_one find v(xcol.xcell5.sn) at=$&t1
let write1_drop_v = supply - sn_one
print write1_drop_v

* FEEDBACK
* FP of the written 1 settles low once WAL falls; the time is from WAL falling to FP at 10% of VDD.
meas tran wal_fall1 when v(wal5)=$&half fall=3
meas tran fp_low when v(xcol.xcell5.fp)=$&tenth fall=last
let fp_settle_ns = (fp_low - wal_fall1)*1e9
print fp_settle_ns
.endc
