Write pulse ending after 5 ns at ss_cold
========================================

The first write chain held every WAL_EN margin but WEN fell 5.19 ns after CLK at ss_cold. The access registers shared one clock gate with the 16 data registers, WEN came from buf_2 into 101 fF, and the step from WWL_EN to WAL_EN used two full delay stages. The six access registers now have their own clock gate, WEN is driven by buf_4 and one delay stage of that step is a clkdlybuf4s15_1, so WEN falls at 4.83 ns.
