startup measures on a known waveform without the replica's bitline

* The supply ramps to 1.8 V in 100 ns, and rising edges every 20 ns from 20 ns cross half of it
* 0.1 ns after they start
vdd vdd 0 pwl(0 0 100n 1.8)
vclk clk 0 pulse(0 1.8 20n 0.2n 0.2n 9.8n 20n)

* RST_N rises with the edge at 200 ns, and READY 810.3 ns later, after the falling edge half a
* cycle before the edge 41 edges on
vrst rst_n 0 pwl(0 0 200n 0 200.2n 1.8)
vready ready 0 pwl(0 0 1010.3n 0 1010.5n 1.8)

* SAE at the replica rises every 20 ns from 205 ns. Its fifth rise after release is at 285 ns,
* its tenth at 385 ns and its first after READY at 1025 ns.
vsae xdut.xarr.sae_far 0 pulse(0 1.8 205n 0.1n 0.1n 2n 20n)


* VREF is 1.58 V at the first strobe after READY and 1.2 V or 1.7 V elsewhere
vref xdut.vref 0 pwl(0 1.2 1015n 1.2 1020n 1.58 1030n 1.58 1035n 1.7)

.tran 0.1n 1100n
.control
run
.endc
.include ../../../benches/measures/startup.inc
.end
