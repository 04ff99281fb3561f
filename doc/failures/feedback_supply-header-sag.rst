Header too weak for a row's feedback nodes
==========================================

The first header, pfet_01v8 20/0.35 in four fingers, let FBVDD sag 83 mV at ss_cold while the FP
nodes of the 17 cells of a row rose in a write of 0s (signoff sim write at ss_cold, with the
replica-timed pulse). The sag comes early, while M3 is still weak. In throwaway runs of the same
bench a 40 um header still let FBVDD dip 48 mV at ss_cold and 60 mV at sf_cold, and a 200 um one
shortened FP's rise by 0.3 ns against it at both corners. The header is now 80/0.35 in sixteen
fingers. FBVDD then dips 26 mV at ss_cold and 33 mV at sf_cold, and the header leaks 2 pA while it
is off at ff_hot (single-device check with 0.53 V across it).
