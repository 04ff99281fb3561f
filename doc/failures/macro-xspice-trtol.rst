Macro run time doubled by the logic's bridges
=============================================

The first macro run at tt with the calibration logic in d_cosim took 53 minutes against about
30 before. ngspice printed "Reducing trtol to 1 for xspice 'A' devices": with any XSPICE device in
the circuit it lowers the truncation-error factor from 7 to 1 for the whole circuit, so every
transistor of the macro is stepped more finely. The macro and startup decks now set the control
variable xtrtol to 7, which keeps the factor every transistor bench has run at, and in the
clean-clone run of 66eeeb0 the macro runs took 19 to 31 minutes and the startup runs 9 to 13.
The standby deck keeps the lowered factor together with its reltol of 3e-4, the setting with
which it read every bit after both sleeps.
