Netlists, Liberty files and standby logs for the leakage scripts, written by hand. small.lib gives
inv_1 7.5 nW, dfrtp_1 35 nW and nand2_1 4 nW at a nominal 2 V, and each cell also has a
state-dependent leakage_power group of 90 or 500 nW that must not be counted. small.v holds two
inv_1, one dfrtp_1, a tap and three fill cells, so its sum is 50 nW, or 0.025 uA. picowatts.lib is
small.lib in pW. The other files each break one thing: a master missing from the Liberty, a
netlist cut short or without a semicolon, a module with no instance or only fill, a Liberty
without nom_voltage or without a cell's cell_leakage_power, and standby logs that lack
standby_macro_ua, print it as nan or print two different values.
