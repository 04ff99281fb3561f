# Scoreboard cases

The waveform files here are written by `generate.tcl` in this folder (`tclsh generate.tcl`), which
holds each case as a table of sample rows. Edit the tables there and run it again, rather than
editing the files.
