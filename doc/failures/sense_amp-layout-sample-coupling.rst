Sampled inputs coupled unequally to SAE in the first drawn amplifier
====================================================================

The first drawn sense amplifier ran the SAMPLE_REF track beside the SAE track for about 3.2 um,
where SAMPLE_RBL had the tail track between itself and SAE. The extracted column gave SAMPLE_REF
571 aF to SAE and SAMPLE_RBL 290 aF. As SAE rises the switches open and both sampled nodes are
kicked up. The difference of 0.28 fF on about 13 fF of sampled node (the 8 fF MIM, the input gate
and the wire) moves the reference side about 35 mV more than the bitline side, against a read
margin of about 250 mV, and calibration would carry it as an offset of the column.

The amplifier's tracks were reordered so that the tail track runs between SAE and both sampled
tracks, and the two sampled tracks swap over at the axis, each the mirror image of the other. The
extracted column now gives 321 aF and 293 aF. RBL and VREF each couple 31 to 32 aF to SAE near the
amplifier.

The inner and output pairs are still not mirror images in their wiring (for example INNER_RBL
588 aF and INNER_REF 215 aF to VSS, and the sampled nodes 454 and 691 aF to VDD, since the VDD and
VSS straps do not lie symmetrically about the amplifier's axis). The read margin and the decisions
of every amplifier are judged on the extracted column with 16 seeds.

The reordering put the two sampled tracks side by side, 884 aF apart. As the RBL of a 1 falls,
that capacitance pulls SAMPLE_REF down with it, so the 1 needs a higher VREF. In the clean-clone
run of commit df98c2f the margin bench's 1 trip moved from code 4 (the drawn amplifier before the
reordering, ss_cold) to codes 7 to 11 across the corners, while the 0 trip stayed at code 30.
With code 8 on the REF pins the macro read 264 of 512 bits at tt and 256 at sf_cold, the read
bench found no 1 at ff_hot, sf_cold and fs_hot, and 48 of 128 bits came back after wake-up.

The benches that bypass calibration (macro, read and standby) now set code 19 on the REF pins,
the middle of that window. A shield between the two sampled tracks, which would take the
coupling away, is not drawn yet.
