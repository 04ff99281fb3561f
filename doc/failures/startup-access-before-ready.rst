Startup bench accessed the macro before READY
=============================================

Once the logic judged the search window in a cycle of its own, READY rose at the 42nd rising edge
after reset release instead of the 40th, while the startup bench still wrote its first word on
the 41st. The scoreboard scored that write as made before READY, and 16 of 32 bits came back
(a run of the startup bench at ss_cold). The bench now starts its accesses on the 45th edge, and
a later READY would again show as an access made too early.
