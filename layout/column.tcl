set here [file dirname [file normalize [info script]]]
foreach part {floorplan bitcell precharge write_driver sense_amp periphery} {
    source [file join $here $part.tcl]
}
drc off

# BLOCKS
draw_bitcell
draw_cell_stack
draw_precharge
draw_write_driver
draw_sense_amp
draw_periphery

# COLUMN
# The cell stack rises from y = 0 and the periphery hangs below it, so their bitlines and straps
# meet end to end. The cell is made in memory first, so that load reads no older column.mag.
cellname create column
load column
box 0um 0um 0um 0um
getcell cell_stack child 0 0 parent 0 0
identify stack
getcell periphery child 0 0 parent 0 0
identify periphery

# PORTS
# Each port is labelled again on a patch of its own layer in the top cell, over the block's pin,
# since both blocks sit at the origin.
set ports {}
for {set row 0} {$row < 16} {incr row} {
    lappend ports cell_stack WWL$row metal3 cell_stack WAL$row metal3 cell_stack RWL$row metal3
}
lappend ports cell_stack FBVDD metal4 cell_stack VDD metal4 cell_stack VSS metal4
lappend ports periphery D metal2 periphery WEN metal1 periphery PRE_N metal1
lappend ports periphery SAE metal1 periphery VREF metal1 periphery Q metal2

set places {}
foreach {block name layer} $ports {
    load $block
    box 0um 0um 0um 0um
    findlabel $name
    lappend places $name $layer [box values]
}
load column
foreach {name layer area} $places {
    box values {*}$area
    paint $layer
    label $name c $layer
    port make
}

# OUTPUT
select top cell
writeall force
gds write column.gds
quit -noprompt
