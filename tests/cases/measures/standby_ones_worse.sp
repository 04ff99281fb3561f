standby measures on a known waveform, the ones drawing more

* SLEEP is high from 1 us to 30 us (zeros) and from 32 us to 62 us (ones)
vdd vdd 0 1.98
vsleep sleep 0 pwl(0 0 1u 0 1.0002u 1.98 30u 1.98 30.0002u 0 32u 0 32.0002u 1.98 62u 1.98 62.0002u 0)

* READY falls as SLEEP rises and rises again 90 ns after each wake-up
vready ready 0 pwl(0 1.98 1u 1.98 1.0002u 0 30.09u 0 30.0902u 1.98 32u 1.98 32.0002u 0 62.09u 0 62.0902u 1.98)

* RE rises 70 ns after each wake-up, and the clock has edges every 20 ns from 20 ns after it, so
* the first read is 80 ns after SLEEP falls
vre re 0 pwl(0 0 30.07u 0 30.0702u 1.98 30.15u 1.98 30.1502u 0 62.07u 0 62.0702u 1.98 62.15u 1.98 62.1502u 0)
vclk clk 0 pwl(0 0
+ 30.02u 0 30.0202u 1.98 30.03u 1.98 30.0302u 0 30.04u 0 30.0402u 1.98 30.05u 1.98 30.0502u 0
+ 30.06u 0 30.0602u 1.98 30.07u 1.98 30.0702u 0 30.08u 0 30.0802u 1.98 30.09u 1.98 30.0902u 0
+ 30.10u 0 30.1002u 1.98 30.11u 1.98 30.1102u 0
+ 62.02u 0 62.0202u 1.98 62.03u 1.98 62.0302u 0 62.04u 0 62.0402u 1.98 62.05u 1.98 62.0502u 0
+ 62.06u 0 62.0602u 1.98 62.07u 1.98 62.0702u 0 62.08u 0 62.0802u 1.98 62.09u 1.98 62.0902u 0
+ 62.10u 0 62.1002u 1.98 62.11u 1.98 62.1102u 0)

* Whole macro: 1.2 uA in the first sleep and 1.6 uA in the second, 20 uA while awake
iload vdd 0 pwl(0 20u 1u 20u 1.0002u 1.2u 30u 1.2u 30.0002u 20u 32u 20u 32.0002u 1.6u 62u 1.6u 62.0002u 20u)

* Sidecars: 4 nA a cell holding 0 (3 from its supply, 1 from FBVDD), 2.5 nA a cell holding 1
* (0.5 and 2), and ten times that while awake
vside_zero side_zero 0 1.98
vside_one side_one 0 1.98
efb_zero fb_zero 0 xdut.fbvdd 0 1
efb_one fb_one 0 xdut.fbvdd 0 1
izero side_zero 0 pwl(0 480n 1u 480n 1.0002u 48n 30u 48n 30.0002u 480n 32u 480n 32.0002u 48n 62u 48n 62.0002u 480n)
izero_fb fb_zero 0 pwl(0 160n 1u 160n 1.0002u 16n 30u 16n 30.0002u 160n 32u 160n 32.0002u 16n 62u 16n 62.0002u 160n)
ione side_one 0 pwl(0 80n 1u 80n 1.0002u 8n 30u 8n 30.0002u 80n 32u 80n 32.0002u 8n 62u 8n 62.0002u 80n)
ione_fb fb_one 0 pwl(0 320n 1u 320n 1.0002u 32n 30u 32n 30.0002u 320n 32u 320n 32.0002u 32n 62u 32n 62.0002u 320n)

* FBVDD falls to 1.45 V in the first sleep and 1.40 V in the second
vfb xdut.fbvdd 0 pwl(0 1.98 1u 1.98 10u 1.45 30u 1.45 30.05u 1.98 32u 1.98 41u 1.40 62u 1.40 62.05u 1.98)

* VREF is 1.485 V as SLEEP first rises, 4 mV above it at the first read after the first sleep and
* 10 mV above it at the first read after the second, and further away at the edges either side
vref xdut.vref 0 pwl(0 1.485 1.001u 1.485 1.1u 1.98 30u 1.98 30.079u 1.489 30.081u 1.489 30.1u 1.485
+ 32u 1.485 32.1u 1.98 62u 1.98 62.079u 1.495 62.081u 1.495 62.1u 1.485)

.tran 10n 62.2u 0 20n
.control
run
.endc
.include ../../../benches/measures/standby.inc
.end
