write measures, known edges and levels

vdd vdd 0 1.8
vsleep sleep 0 pwl(0 1.8 15n 1.8 15.2n 0)
vclk clk 0 pulse(0 1.8 20n 0.2n 0.2n 9.8n 20n)
vfbvdd fbvdd 0 pwl(0n 1.2 15.2n 1.2 25.2n 1.8 142n 1.8 143n 1.75 144n 1.8 180n 1.8)
vwwl wwl5 0 pwl(0n 1.8 101n 1.8 101.2n 0 104.8n 0 105n 1.8 121n 1.8 121.2n 0 124.8n 0 125n 1.8 141n 1.8 141.2n 0 144.8n 0 145n 1.8 161n 1.8 161.2n 0 164.8n 0 165n 1.8)
vwal wal5 0 pwl(0n 0 101.4n 0 101.6n 1.8 102.9n 1.8 103.1n 0 121.4n 0 121.6n 1.8 122.9n 1.8 123.1n 0 141.4n 0 141.6n 1.8 142.9n 1.8 143.1n 0 161.4n 0 161.6n 1.8 162.9n 1.8 163.1n 0)
vsn xcol.xcell5.sn 0 pwl(0n 1.8 101n 1.8 102n 0.05 116n 0.05 121n 0.05 122n 1.8 141n 1.8 142n 0.02 156n 0.02 161n 0.02 162n 1.7 180n 1.7)
vfp xcol.xcell5.fp 0 pwl(0n 0 141.5n 0 142.5n 1.8 163n 1.8 163.5n 0 180n 0)
vplain xcell_plain.sn 0 pwl(0n 1.8 141n 1.8 142n 0.9 160n 0.9 162n 1.8 180n 1.8)

.tran 10p 180n
.control
run
.endc
.include ../../../benches/measures/write.inc

.end
