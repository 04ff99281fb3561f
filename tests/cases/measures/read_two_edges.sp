read measures, a clock that stops after two edges

vdd vdd 0 1.8
vclk clk 0 pwl(0 0 20n 0 20.2n 1.8 30n 1.8 30.2n 0 40n 0 40.2n 1.8 50n 1.8 50.2n 0)
vdout dout 0 pwl(0 0 42.5n 0 42.7n 1.8 63n 1.8 63.2n 0)
vsae sae_far 0 pwl(0 0 21.9n 0 22.1n 1.8 23.5n 1.8 23.7n 0 41.9n 0 42.1n 1.8 43.5n 1.8 43.7n 0 61.9n 0 62.1n 1.8 63.5n 1.8 63.7n 0)
vref0 ref0 0 0
vref1 ref1 0 0
vref2 ref2 0 0
vref3 ref3 0 1.8
vref4 ref4 0 0
vtap8 tap8 0 1.35
vvref vref 0 1.35

.tran 10p 80n
.control
run
.endc
.include ../../../benches/measures/read.inc

.end
