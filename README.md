# arbor-hold

arbor-hold is a 256-bit (16 words of 16 bits) refresh-free gain-cell eDRAM macro in SKY130 for the
lane controller of an optical-link transceiver. It keeps each lane's equalizer and clock-recovery
settings through link power-down with no refresh engine and no retention clock, on a supply of
1.62 to 1.98 V from -40 to 85 C.

Each bit is held on the gate of the read device of a pseudo-static gain cell. A sensing inverter
turns on a long pull-down while the node holds 0, so the leakage of the write device is sunk rather
than integrated, and a write-assist line on that inverter finishes every written 0. The inverter's
pull-up runs from a feedback supply (FBVDD) that drops about 0.5 V below VDD in standby, which cuts
the leakage of every stored 1 to picoamperes. A replica column gives the calibration logic a 1 and
a 0 to read, so that the sense reference can be set at start-up.

```
            ADDR  WE RE DIN[15:0]  CLK  SLEEP  RST_N REF[4:0] CAL_BYPASS
              |    |  |     |        |     |       |     |        |
          +---v----v--v-----v--------v-----v--+  +-v-----v--------v---+
          |  control                           |  |  calibration       |
          |  latches, pulse and strobe timing  |<-|  (not built yet)   |
          +---+-----------+-------+-------+----+  +------+------+------+
              |           |       |       |              | code | READY
     write row decoder  read row  |   write data         |      |
     WWL and WAL rows   decoder   |       |       +------v------v-----+
              |           | RWL   |  PRE_N, SAE   | res_high_po ladder|
              v           v       v       v       | 5-bit TG selector |
          +---------------------------------+     | VREF, MIM decap   |
          | 16 data columns + 1 replica     |<----+-------------------+
          | column: 16 cells, precharge,    |
          | write driver, StrongARM         |
          +---------------+-----------------+
                 ^        | DOUT[15:0]
                 | FBVDD
          +------+----------+
          | feedback supply |<-- SLEEP
          +-----------------+
```

## Results

The data column (16 cells, precharge, write driver and amplifier) is drawn, and every bench that
holds it simulates its extracted netlist (capacitance only): macro, write, hold, read, margin and
standby, marked *extracted* below. The rest of the macro (control, decoders, ladder, selector,
feedback supply) is schematic with junction areas and estimated wire loads, as are the keeper
bench's cells and the strobe bench's amplifiers (*schematic*). The sign-off's table calls every
row of `signoff/arbor_hold.toml` "schematic", because those parts are. Corners: tt; ss_cold ss
1.62 V -40 C; ff_hot ff 1.98 V 85 C; sf_cold sf 1.62 V -40 C; fs_hot fs 1.98 V 85 C; sf is the
kit's section with fast NMOS and slow PMOS. Rows with mismatch take 16 fixed seeds, and the keeper
row 48 cells at each of two seeds. A negative drop is a 1 that ends above VDD. Where calibration
is bypassed, the REF pins carry code 19.

The figures come from one run of `.ci/run` on a clean clone of commit 835f74f, with an empty HOME.
Every row was met but standby_wake_read (112 of 128 bits), which is now open in `signoff/pending`
with its cause, and tcltest passed 97 of 97. That run ended SIGNOFF FAIL for arbor_hold, because
the row was not yet on the pending list, and SIGNOFF PASS for the column.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| function_typical, function_corners (bits) | 512 | 512 | 512 | 512 | 512 | 512 | extracted | met |
| read_access (ns) | 8 | 2.50 | 4.03 | 1.91 | 3.65 | 2.20 | extracted | met |
| write_zero (mV) | 100 | 0.27 | -0.99 | 0.26 | 15.4 | 0.74 | extracted | met |
| write_one (mV, drop) | 150 | -85 | -6.5 | -90 | 83 | -80 | extracted | met |
| hold_zero (mV, worst of 16) | 150 | 0.0009 | 0.00002 | 0.20 | 0.00001 | 0.27 | extracted | met |
| hold_one (mV, drop, worst of 16) | 200 | -11 | -73 | 0.59 | -70 | 0.12 | extracted | met |
| read_margin (mV, worst of 16) | 100 | | 215 | | | | extracted | met |
| read_margin_precal (mV, reported) | | | 255 at code 8 | | | | extracted | reported |
| active_power (uW) | 500 | 388 | | | | | extracted | met |
| standby_current (uA) | 2 | | | 0.87 | | | extracted | met |
| function_100mhz (bits, stretch) | 512 | 512 | | | | | extracted | met |
| hold_zero_1ms, hold_one_1ms (mV, stretch) | 150, 200 | | | 0.13, 0.35 | | | extracted | met |
| column_rw (bits, `signoff/column.toml`) | 32 | 32 | 32 | 32 | 32 | 32 | extracted | met |
| ready, model and logic rows | | | | | | | | not built |

Own rows, added where the specification's corners do not reach the worst case:

| Row | Limit | Figure | Where |
|---|---|---|---|
| keeper_sigmas_sf_hot | at least 5 sigma | 5.26 (sf, 85 C, 1.98 V, seed 2), schematic cells | sf, 85 C, 1.62 V and 1.98 V, 48 cells at each of 2 seeds |
| hold_one_sf_hot | 200 mV drop | 14.5 mV | sf, 85 C, 1.62 V and 1.98 V, 16 seeds |
| hold_one_settled | 200 mV, drop plus its fall over another ms | 0.59 mV (ff_hot) | every corner, 16 seeds |
| hold_one_settled_sf_hot | 200 mV | 139 mV | sf, 85 C, both supplies, 16 seeds |
| write_zero_wake | 100 mV, a 0 written at the first edge allowed after SLEEP falls | -0.74 mV at ss_cold, 15.3 mV at sf_cold | ss_cold, sf_cold |
| sae_edge | 0.25 ns, SAE rise at the farthest of 17 amplifiers | 0.18 ns (ss_cold), 0.17 ns at sf_cold, schematic amplifiers | every corner |
| read_dip | half the margin at the strobe, RBL's dip during a decision | 0.13 of the margin (sf_cold) | every corner |
| read_margin_fs_cold | 100 mV | 266 | fs, -40 C, 1.62 V, 16 seeds |
| read_decisions, read_decisions_fs_cold | 10 of 10 right after calibration | 10 of 10 at every seed | ss_cold and fs, -40 C, 1.62 V, 16 seeds |
| standby_wake_read | 128 bits read back after each wake-up | 112, not met (the first read after the all-zeros sleep gave all ones) | ff_hot |

The write rows ran at every corner, and the write bench times the assist from copies of the cell:
the WAL pulse lasts at least 2.7 times FP's rise and the gap to WWL rising at least 2.4 times FP's
fall at ss_cold and sf_cold (8.2 and 10.1 ns of pulse against 2.7 and 3.7 ns of rise). A write
therefore ends 12.8 and 14.4 ns after the clock edge at ss_cold and sf_cold, inside a 50 MHz
cycle, and 4.8 ns after it at tt, which the 100 MHz stretch row needs. The address and data latches stay
shut while an access is under way.

VREF stood up to 8.1 mV from its settled level at the read bench's strobes at fs_hot (7.8 at ff_hot),
against a budget of 5 mV, because the amplifiers' sampling switches inject charge as SAE rises.
1 ns before the strobe it was within 0.2 mV (a run of the fs_hot deck with one more measure).

The bench runs at the corners that the locked ones leave out (fast and fs at 85 C and 1.62 V, sf
at 85 C at both supplies, res_high_po and the MIM at the section opposite the devices) are in
doc/crossings.rst. Every row met there too, on the schematic column, before the layout; they
have not been rerun on the extracted column.

### Standby

Standby at ff_hot, after each pattern has been held 200 us with SLEEP high and the clock stopped
(clean-clone run):

| Pattern | Macro | Cells | Periphery | FBVDD |
|---|---|---|---|---|
| all zeros | 0.874 uA | 0.775 uA | 0.099 uA | 1.574 V |
| all ones | 0.037 uA | 0.001 uA | 0.035 uA | 1.453 V |

A stored 0 takes about 3 nA from its write bitline through M1, which sets the figure. The cells'
share comes from two groups of 16 cells held beside the macro on supplies of their own, and the
periphery's is the rest. The figure holds the transistor macro alone: the calibration logic, whose
library leakage at ff_100C_1v95 has a budget of 0.7 uA, is not built yet. FBVDD falls slowly with
all zeros, because only junctions pull it down, and a DC operating point of the whole array put its
resting level 0.54 V below VDD at ff_hot.

The first access after SLEEP falls, a write or a read, must wait 80 ns (4 cycles at 50 MHz). FBVDD
is within 10 mV of VDD at most 0.45 ns after SLEEP falls (write bench, sf_cold), and VREF was within 0.3 mV of its settled
level at the first read after each wake-up at ff_hot.

No block of the macro is a feedback amplifier or self-biased: FBVDD is set by a diode clamp, not a
loop, so the specification's stability and start-up checks have nothing to show here.

### Size and run times

The macro holds 3,092 MOSFETs, 95 res_high_po segments and 35 MIM capacitors. In the clean-clone
run of 835f74f, with nothing else on the machine, the five macro runs at 50 MHz ran at once and
took 29 to 31 minutes each and 42 at sf_cold, and the 100 MHz run 27 minutes (from the run
folders' file times), each with 2.8 GB resident (read from `ps` during the run). The extracted
columns made them about 45% longer than on the schematic. The whole of `.ci/run` took 71 minutes (4,240 s) on 8 cores, under the 90
that CI must stay within, though over the 30 that it aims at. The margin bench runs 37 times at
about 5.5 minutes a run, and is the next thing to shorten.

`signoff/pending` gives the reason for every open row and part.

## Layout

One data column is drawn: 16 cells, the precharge, the write driver and the sense amplifier, 10 um
wide and 143.5 um tall (1,435 um2). `make layout` runs `layout/column.tcl` in Magic, which places
the kit's generated devices block by block (one file a block under `layout/`) and writes
`build/layout/column.gds` with a `.mag` for each block. Seventeen columns abut into the array.

![The drawn column, turned on its side: cells 0 to 15 from the left, then the precharge, the write driver and the sense amplifier](doc/column.png)

The picture is made by `scripts/layout_png.py` (`make png`).

| Block | Size (um) | Devices | Extracted wiring |
|---|---|---|---|
| cell tile, 16 in the column | 10 x 6.85 | 5 | 20.5 fF |
| precharge | 10 x 4.9 | 1 and a dummy | 7.3 fF |
| write driver | 10 x 8.7 | 10 (the output stage in two fingers) | 16.7 fF |
| sense amplifier | 10 x 20.3 | 21, 2 MIM, dummies | 53.1 fF |
| column | 10 x 143.5 | 114 | 419 fF |

| Layer | Carries |
|---|---|
| met1 | VDD and VSS rails, PRE_N, WEN, SAE and VREF across the column |
| met2 | WBL (x = 2) and RBL (x = 8) down the column, D and Q to its foot |
| met3 | WWL, WAL, RWL and FBVDD across each cell |
| met4 | VDD and VSS straps down the column (x = 3.5 and 6.5), FBVDD strap over the cells |

The amplifier's input pair and both cross-coupled pairs are drawn as two fingers each,
interdigitated ABBA with dummies at the row ends, and the two halves mirror each other about the
column's axis. In the extraction of the layout of df98c2f, which 835f74f keeps, the sampled nodes couple 321 and
293 aF to SAE, and RBL and VREF 31 and 32 aF.
The extracted bitlines carry about 22 fF (RBL) and 29 fF (WBL) of wire (`signoff extract` of the
column before the amplifier's tracks were reordered), about three times the 8 fF that
the schematic estimated, because the tile keeps its devices 0.75 um inside both edges so that any
tile edge can end the stack.

`signoff/column.toml` judges the drawn column on its own: zero DRC errors in the kit's KLayout deck
and in Magic's full rules, an LVS match with netgen for the column and each of its blocks against
`spice/column.spice` and the xschem schematics, and the column bench, which writes each of the 16
cells with 0 and 1 and reads each back through its own precharge, write driver and amplifier. Two
planted faults, patches in `tests/faults/` that the sign-off applies to a copy, must be caught:

| Fault | Caught by |
|---|---|
| M3 drawn as a regular-Vt pfet (the generator name without `_lvt`) | LVS of the column |
| M2's source on VSS in schematic and layout alike, where the cell reads through RWL | the column bench (16 of 32 bits) |

Every bench of `signoff/arbor_hold.toml` that holds the column (macro, write, hold, read, margin,
standby) simulates its extracted netlist (capacitance only) in place of the schematic. The read
bench's sixteen load columns, the strobe bench's amplifiers and the keeper bench's cells stay
schematic.

## Use

The macro bench at the typical corner, the main job:

    make netlist layout && signoff sim signoff/arbor_hold.toml macro --corner tt

The drawn column alone (DRC, LVS, extraction, the column bench and its two faults):

    make netlist layout && signoff run signoff/column.toml

The tests, which check every measurement include on small decks of known waveforms:

    make test

The crossing runs of doc/crossings.rst, outside CI:

    make crossings

`make signoff` runs the whole sign-off, as CI does. The project needs the `signoff` command on the
machine, which holds every figure to the specification. Only a run whose last line reads
SIGNOFF PASS is signed off. Until then `signoff/pending` lists what is still open, and CI prints it.

Other tools the build and the benches use, as installed on the machine: ngspice, xschem, Magic,
netgen and KLayout (the layout checks and the PNG), the sky130A kit under `PDK_ROOT`, and tclsh with tcltest.
