Output latch leaked tens of nanoamperes at ff_hot
=================================================

The two latch pfets on the low output leak from VDD with the full supply across them, and a pfet_01v8 at L=0.15 leaks about 52 nA per micron at 1.98 V and 85 C. The set pfets are now 0.42/0.18 and the hold pfets 0.42/0.25, and the amplifier draws 0.76 nA at ff_hot and 1.44 nA at fs_hot with SAE low. The longer set pfets add about 60 ps to the decision at ss_cold.
