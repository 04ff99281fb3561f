Assist replica drew most of the standby current
===============================================

The standby bench at ff_hot (`signoff sim standby --corner ff_hot`) measured 2.19 uA with all zeros and 1.42 uA with all ones, of which the cells drew 0.77 uA and 1.4 nA. The periphery's 1.42 uA in both patterns is almost all in the control. A split of the macro's supply by block at ff_hot with SLEEP high put 1.38 uA in the control, and 8 nA once the replica cell's copy of M3 was left out. That copy, a pfet_01v8_lvt of 4/0.35, has its source on VDD, while the replica idles holding 1, so its gate sits at its source, where this device leaks about 0.7 uA for each 2 um at ff_hot. The cell avoids this by putting M3's source on FBVDD, which sleeps 0.4 to 0.5 V below VDD. The control now takes FBVDD as a port, and the copy's M3 sits on it as the cells' do.
