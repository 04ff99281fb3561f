arbor-hold test deck
.include ../spice/array.spice
.control
run
.endc
