arbor-hold test deck
.include ../spice/array.spice
.tran 1n 10n
.control
run
.endc
.include measures/read.inc
.end
