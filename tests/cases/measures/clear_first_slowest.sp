clear measures, the first saved node the slowest, below 0.1 V at 45.85 ns

vdd vdd 0 1.62
vrst rst_n 0 pwl(0 1.62 10n 1.62 10.2n 0 410n 0 410.2n 1.62)
vwal wal0 0 pwl(0 0 10.2n 0 12.2n 1.62 410.2n 1.62 411n 0)
vsn0 xcell0_0.sn 0 pwl(0 0.92 10.2n 0.92 50.2n 0 500n 0)
vsn16 xcell0_16.sn 0 pwl(0 0.92 10.2n 0.92 30.2n 0 500n 0)
vsn12 xcell12_0.sn 0 pwl(0 0.5 4n 0 500n 0)
vsn13 xcell13_0.sn 0 pwl(0 1.1 10.2n 1.1 35.2n 0 500n 0)
vsn14 xcell14_0.sn 0 pwl(0 1.2 10.2n 1.2 40.2n 0 420n 0 425n 0.05 430n 0)
vsn15 xcell15_0.sn 0 pwl(0 1.3 10.2n 1.3 37.2n 0 500n 0)

.tran 0.1n 500n
.control
run
.endc
.include ../../../benches/measures/clear.inc

.end
