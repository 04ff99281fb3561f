Zeros read as ones in the macro at sf_cold
==========================================

The macro bench at sf_cold reads some words wrong: in each such read every bit that should be 0
comes out as 1, which is what a column shows if it keeps the 1 of the read before (the previous
word is the inverse) or if its bitline discharges. The read bench at the same corner reads a 0
after a 1 correctly, so the cause lies in what the macro adds, such as 17 amplifiers on one VREF
and one SAE. It is not fixed yet.

- First whole sign-off run, code 12 on REF: 464 of 512 bits, 6 of 32 reads wrong.
- The margin bench at sf_cold put the 0 trip at code 16, so we moved the code on REF to 8, the
  midpoint that calibration takes there, and gave the write-assist rows kit-cell drivers. The next
  run read 432 of 512 bits, 10 of 32 reads wrong. A lower VREF made it worse, so the amplifier's
  threshold is not the cause.

A run of the macro bench to 130 ns at sf_cold (commit 1c3e80d, internal nodes saved) shows the
read of row 1 at 100 ns. In column 1, which holds 0, RBL stood 0.43 V above VREF as SAE began to
rise. During the decision its RBL dipped 370 mV, through the input device's gate, and the shared
VREF dipped 110 mV, yet OUT_REF fell, so the amplifier took the VREF side and Q stayed 1. SAE, which
drives 17 amplifiers, took about 0.6 ns to rise there. The read bench drives one amplifier and
decides correctly at the same corner, so the amplifier under a slow, heavily loaded SAE edge is the
next thing to look at.

The same 130 ns run with three buf_4 in parallel on SAE, in place of one, raised SAE in about
0.25 ns, and the amplifier then took the RBL side and Q fell to 0. A stronger SAE driver in the
control is therefore the likely fix. It is not in the design yet, because the whole macro bench has
not been run with it at every corner.

Both causes are now mended. SAE is driven by an own hvt pfet of 16/0.15 along a distributed wire and
reaches the replica column, at the far end, in 0.17 ns at sf_cold (`signoff sim strobe` at
sf_cold). The amplifier samples both inputs onto small kit MIM capacitors through switches that
SAE opens, so its kick no longer reaches the bitline. In the clean-clone run of `.ci/run` on
commit 83b5286 the macro bench read 512 of 512 bits at sf_cold and at the other four corners.
