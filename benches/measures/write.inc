.control
let supply = v(vdd)[0]
let half = supply/2
let tenth = 0.1*supply
let ninetieth = 0.9*supply
let settled = supply - 10m

* WAKE-UP
* FBVDD's return is timed from SLEEP falling to FBVDD within 10 mV of VDD, and the 0 written at
* the first edge allowed after SLEEP falls is read 10 ns after its word line falls.
meas tran sleep_fall when v(sleep)=$&half fall=1
meas tran fbvdd_back when v(fbvdd)=$&settled rise=1
let fbvdd_wake_ns = (fbvdd_back - sleep_fall)*1e9
print fbvdd_wake_ns
meas tran wwl_fall_wake when v(wwl5)=$&half fall=1
let t_wake = wwl_fall_wake + 10n
meas tran write0_wake_v find v(xcol.xcell5.sn) at=$&t_wake

* WRITTEN LEVELS
* The 0 over a 1 is the third write and the 1 over the 0 the fourth. Each is read 10 ns after
* its word line falls.
meas tran wwl_fall_zero when v(wwl5)=$&half fall=3
meas tran wwl_fall_one when v(wwl5)=$&half fall=4
let t_zero = wwl_fall_zero + 10n
let t_one = wwl_fall_one + 10n
meas tran write0_v find v(xcol.xcell5.sn) at=$&t_zero
meas tran write0_no_assist_v find v(xcell_plain.sn) at=$&t_zero
meas tran sn_one find v(xcol.xcell5.sn) at=$&t_one
let write1_drop_v = supply - sn_one
print write1_drop_v

* FEEDBACK NODE
* FP's rise runs from WAL rising to FP at 90% of VDD in the write of the 0, and its fall from WAL
* falling to FP at 10% in the write of the 1. The rise is negative where M3 lifts FP before WAL
* is halfway up, as it does when hot.
meas tran wal_rise_zero when v(wal5)=$&half rise=3
meas tran fp_high when v(xcol.xcell5.fp)=$&ninetieth rise=1 from=$&wwl_fall_zero
let fp_rise_ns = (fp_high - wal_rise_zero)*1e9
print fp_rise_ns
meas tran wal_fall_one when v(wal5)=$&half fall=4
meas tran fp_low when v(xcol.xcell5.fp)=$&tenth fall=1 from=$&wal_fall_one
let fp_settle_ns = (fp_low - wal_fall_one)*1e9
print fp_settle_ns

* PULSE, GAP AND END OF THE WRITE
* The assist pulse of the 0 and the gap from WAL falling to WWL rising in the 1, both at half
* swing on the row, and the end of the write from its clock edge to WWL back high.
meas tran wal_fall_zero when v(wal5)=$&half fall=3
let wal_pulse_ns = (wal_fall_zero - wal_rise_zero)*1e9
print wal_pulse_ns
meas tran wwl_rise_one when v(wwl5)=$&half rise=1 from=$&wwl_fall_one
let wal_gap_ns = (wwl_rise_one - wal_fall_one)*1e9
print wal_gap_ns
let t_before = wwl_fall_zero - 5n
meas tran clk_zero when v(clk)=$&half rise=1 from=$&t_before
meas tran wwl_rise_zero when v(wwl5)=$&half rise=1 from=$&wwl_fall_zero
let write_end_ns = (wwl_rise_zero - clk_zero)*1e9
print write_end_ns

* FBVDD UNDER A WRITE
* The deepest sag of FBVDD while the row's FP nodes charge in the write of the 0
meas tran fbvdd_low min v(fbvdd) from=$&wwl_fall_zero to=$&t_zero
let fbvdd_sag_mv = (supply - fbvdd_low)*1e3
print fbvdd_sag_mv
.endc
