# COLUMN FLOORPLAN
# Lengths in um. The cell tiles stack upward from y = 0 and the periphery stacks downward from it.
# Every block spans x = 0 to pitch, so 17 columns abut into the array.

set pitch 10.0                  ;# column width

# BITLINES
# Vertical on met2, 0.14 wide, through every block.
set wbl_x 2.0
set rbl_x 8.0

# STRAPS
# Vertical on met4, 1.0 wide, through every block, tied to each block's horizontal rails.
set vdd_x 3.5
set vss_x 6.5

# BLOCK EDGES
# Only the bitlines and straps cross y = 0. Everything else stays this far inside its block.
set edge_keepout 0.7
