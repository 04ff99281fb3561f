Input pair kicked the floating bitline of a 0
=============================================

With its input gates on RBL and VREF, the StrongARM draws the channel charge of its 2/0.5 input
pair from both as the tail pulls its sources down. VREF sits on the MIM and barely moves, but the
RBL of a 0 floats on about 18 fF and fell 362 mV during the decision. In a single-amplifier deck
(one column of 16 cells reading a 0 at sf_cold, VREF behind 10 kOhm on 0.5 pF) the amplifier read
the 0 wrongly whenever RBL stood less than 129 mV above VREF at the strobe of a 0.25 ns SAE
edge, and a faster SAE made it worse: with RBL 150 mV above VREF it read right with a 0.6 ns edge
and wrong with a 0.1 ns edge.

- Smaller input pairs cut the fall but not far enough: 230 mV at 1/0.5, 160 mV at 1/0.3, 139 mV at
  0.5/0.5 and 106 mV at 1/0.15, with the offset growing as one over the root of the area. A weaker
  tail (0.42/2) left 283 mV.
- A copy of the kick on the reference side, VREF sampled through a switch onto a 12 fF capacitor
  of each amplifier, balanced the two inputs at tt but not across corners: the decision threshold
  moved from -27 mV at ss_cold to +63 mV at ff_hot. At ff_hot the unselected 1s of the column
  feed RBL once it has fallen about a threshold, so the balance also depends on the data.

Both inputs are now sampled. A 0.42/0.15 pfet from RBL and one from VREF, gated by SAE, charge a
kit MIM capacitor of 2 by 2 um each while SAE is low and open as it rises, so the kick lands on two
equal nodes and never reaches the bitline. In the same deck RBL moved by 1 to 11 mV during the
decision at every corner, the threshold lay 7 to 15 mV below VREF, the decision took 0.34 to
0.40 ns after SAE, and the offset sigma with RBL at VDD was 11.6 mV at ss_cold (16 seeds). The
sampling capacitor adds about 8 fF to each bitline while it develops. With both inputs near
1.0 V at cold the amplifier needs VREF well above RBL to read a 1 (75 mV at ss_cold with RBL at
1.06 V), because the sampled gates follow the tail down. Calibration finds that threshold with
the rest: signoff sim margin at ss_cold put the 1's trip at code 4, the final code at 18, and
read every output right with a margin of 265 mV.
