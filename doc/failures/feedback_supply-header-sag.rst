Header too weak for a row's feedback nodes
==========================================

The first header, pfet_01v8 20/0.35 in four fingers, let FBVDD sag 83 mV at ss_cold while the
FP nodes of the 17 cells of a row rose in a write of 0s (signoff sim write at ss_cold, with the
replica-timed pulse). The sag comes early, while M3 is still weak, and a throwaway run of the
same bench with an ideal 200 um header put FP's rise 0.3 ns shorter at ss_cold and at sf_cold. The
header is now 80/0.35 in sixteen fingers. FBVDD then dips 26 mV at ss_cold and 33 mV at sf_cold,
and the header leaks 2 pA while it is off at ff_hot (single-device check with 0.53 V across it).
