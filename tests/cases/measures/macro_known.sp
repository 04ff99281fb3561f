macro measures on a known waveform

* 67 rising edges, each 20 ns apart from 20 ns, crossing half the supply 0.1 ns after they start
vdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 20n 0.2n 0.2n 9.8n 20n)

* READY rises at 30 ns, between edges 1 and 2
vready ready 0 pwl(0 0 30n 0 30.3n 1.8)

* 1 mA outside the 64 measured cycles and 100 uA inside, so 180 uW at 1.8 V
iload vdd 0 pwl(0 1m 40.1n 1m 40.101n 100u 1320.1n 100u 1320.101n 1m)

* 1.300 V at edge 2, 1.347 V at edge 3, 1.350 V at edge 65 and 1.400 V at edge 66
vref xdut.vref 0 pwl(0 1.3 50n 1.3 55n 1.347 1200n 1.347 1250n 1.35 1310n 1.35 1315n 1.4)

.tran 0.1n 1340n
.control
run
.endc
.include ../../../benches/measures/macro.inc
.end
