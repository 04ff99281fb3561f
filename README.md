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
a 0 to read, and a small state machine sets the sense reference from them after reset and tells
the user through READY when the macro may be accessed.

```
            ADDR  WE RE DIN[15:0]  CLK  SLEEP  RST_N REF[4:0] CAL_BYPASS
              |    |  |     |        |     |       |     |        |
          +---v----v--v-----v--------v-----v--+  +-v-----v--------v---+
          |  control                           |  |  calibration       |
          |  latches, pulse and strobe timing  |<-|  search and READY  |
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
holds it simulates its extracted netlist (capacitance only): macro, startup, write, hold, read,
margin and standby, marked *extracted* below. The rest of the macro (control, decoders, write
assist, ladder, selector, feedback supply) is schematic with junction areas and estimated wire
loads, as are the keeper bench's cells and the strobe bench's amplifiers. The kit's standard
cells in them, and the kit cells that load the benches' outputs, are simulated from the kit's
layouts as extracted (junctions and wiring, capacitance only) in every bench and in the model's
block decks. The calibration logic
runs as RTL in Icarus inside the transistor benches, so active power is the macro's supply current
alone and the logic's own switching is not included, and its standby leakage is taken from its
routed netlist. The sign-off's table calls every row of `signoff/arbor_hold.toml` "schematic",
because those parts are. Corners: tt; ss_cold ss 1.62 V -40 C; ff_hot ff 1.98 V 85 C; sf_cold sf
1.62 V -40 C; fs_hot fs 1.98 V 85 C; sf is the kit's section with fast NMOS and slow PMOS. Rows
with mismatch take 16 fixed seeds, and the keeper row 48 cells at each of two seeds. A negative
drop is a 1 that ends above VDD. Where calibration is bypassed, the REF pins carry code 19.

The figures come from one run of `.ci/run` on a clean clone of commit 0b62503, with an empty HOME.
It ended SIGNOFF PASS for arbor_hold, with `signoff/pending` empty and both planted faults of the
configuration caught, and SIGNOFF PASS for the column, and tcltest passed 258 of 258. A clean clone
of 941a02a, which changes only documents, plots, a recipe of the records and a bench's comment,
ended the same way with the same sign-off figures. The model_agreement figures at the corners other
than tt come from `make -j5 model-params` on ddc46c3, which has the same circuits.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| function_typical, function_corners (bits) | 512 | 512 | 512 | 512 | 512 | 512 | extracted | met |
| read_access (ns) | 8 | 2.87 | 4.74 | 2.15 | 4.25 | 2.52 | extracted | met |
| write_zero (mV) | 100 | 0.49 | -12.4 | 0.30 | 36.6 | 0.91 | extracted | met |
| write_one (mV, drop) | 150 | -84 | 45 | -87 | 8.5 | -81 | extracted | met |
| hold_zero (mV, worst of 16) | 150 | 0.00 | 0.00 | 0.20 | 0.00 | 0.27 | extracted | met |
| hold_one (mV, drop, worst of 16) | 200 | -11 | -73 | 0.59 | -70 | 0.12 | extracted | met |
| read_margin (mV, worst of 16) | 100 | | 217 | | | | extracted | met |
| read_margin_precal (mV, reported) | | | 257 at code 8 | | | | extracted | reported |
| ready (cycles from RST_N rising) | 64 | 42 | 42 | 42 | 42 | 42 | extracted, logic as RTL | met |
| active_power (uW) | 500 | 438 | | | | | extracted | met |
| standby_current (uA, macro plus logic) | 2 | | | 1.966 | | | extracted, logic from Liberty | met |
| logic_reset (unknown outputs) | 0 | 0 | | | | | RTL in Icarus | met |
| flow_routing (violations) | 0 | 0 | | | | | routed logic | met |
| flow_setup, flow_hold (ns, worst of slow and fast) | 0 | 1.92, 0.21 | | | | | routed logic | met |
| function_100mhz (bits, stretch) | 512 | 512 | | | | | extracted | met |
| hold_zero_1ms, hold_one_1ms (mV, stretch) | 150, 200 | | | 0.13, 0.35 | | | extracted | met |
| column_rw (bits, `signoff/column.toml`) | 32 | 32 | 32 | 32 | 32 | 32 | extracted | met |
| model_agreement (%, read access, model against transistors) | 20 | 7.8 | 8.1 | 7.8 | 8.5 | 7.7 | model, transistor read extracted | met |
| logic_bench (failures) | 0 | 0 | | | | | model, logic as RTL | met |

Own rows, added where the specification's corners do not reach the worst case or where a mode
change needs a figure of its own:

| Row | Limit | Figure | Where |
|---|---|---|---|
| keeper_sigmas_sf_hot | at least 5 sigma | 5.26 (sf, 85 C, 1.98 V, seed 2), schematic cells | sf, 85 C, 1.62 V and 1.98 V, 48 cells at each of 2 seeds |
| hold_one_sf_hot | 200 mV drop | 14.5 mV | sf, 85 C, 1.62 V and 1.98 V, 16 seeds |
| hold_one_settled | 200 mV, drop plus its fall over another ms | 0.59 mV (ff_hot) | every corner, 16 seeds |
| hold_one_settled_sf_hot | 200 mV | 139 mV | sf, 85 C, both supplies, 16 seeds |
| write_zero_wake | 100 mV, a 0 written at the first edge allowed after SLEEP falls | -12.3 mV at ss_cold, 36.1 mV at sf_cold | ss_cold, sf_cold |
| sae_edge | 0.25 ns, SAE rise at the farthest of 17 amplifiers | 0.19 ns (ss_cold), 0.18 ns at sf_cold, schematic amplifiers | every corner |
| read_dip | half the margin at the strobe, RBL's dip during a decision | 0.21 of the margin (sf_cold) | every corner |
| read_margin_fs_cold | 100 mV | 264 | fs, -40 C, 1.62 V, 16 seeds |
| read_decisions, read_decisions_fs_cold | 10 of 10 right after calibration | 10 of 10 at every seed | ss_cold and fs, -40 C, 1.62 V, 16 seeds |
| startup_read_back | 32 bits, two rows written and read after READY at the calibrated code | 32 at every corner | every corner, from a supply ramp |
| startup_vref_to_one, startup_vref_to_zero | 100 mV, VREF at the final code against the replica's bitline at the strobe | 401 mV (fs_hot) and 235 mV (sf_cold) | every corner |
| standby_wake_read | 128 bits read back from the first edge with READY high after each wake-up | 128 | ff_hot |
| standby_ready_zeros, standby_ready_ones | READY low through each sleep | low in both | ff_hot |
| control_wake | 4 reads started after a 200 us sleep, control alone | 4 at every corner | every corner |
| array_clear | 100 ns from RST_N falling to every storage node below 0.1 V | 30.8 ns (ss_cold), 22.8 ns (sf_cold) | ss_cold, sf_cold |
| model_committed_agreement | 20%, the committed tt parameter package's read against the transistors | 7.8% | tt |

The write rows ran at every corner, and the write bench times the assist from copies of the cell.
The WAL pulse lasts 9.0 and 10.8 ns against FP's rise of 3.7 and 5.6 ns at ss_cold and sf_cold,
and a write ends 14.6 and 16.4 ns after the clock edge there, inside a 50 MHz cycle, and 5.9 ns
after it at tt, which the 100 MHz stretch row needs. The address and data latches stay shut while an access is under way.

The startup figures take the replica's bitline at SAE's 50% point at the far end of its wire, as
the margin bench does. The bitline of a 1 is still falling there, below the level that the
amplifier sampled, so vref_to_one runs larger than the margin that the search found on that side
(at tt the margin bench finds the 1's reads flipping at code 7, against a final code of 18).

VREF stood up to 7.9 mV from its settled level at the read bench's strobes at ff_hot (7.8 at
fs_hot), against a budget of 5 mV, because the amplifiers' sampling switches inject charge as SAE
rises.

The bench runs at the corners that the locked ones leave out (fast and fs at 85 C and 1.62 V, sf
at 85 C at both supplies, res_high_po and the MIM at the section opposite the devices) are in
doc/crossings.rst. Every row met there too, on the circuits of ddc46c3 with the column and the
kit cells extracted. The crossing benches hold no calibration logic.

### Model and logic bench

The real-number model (`model/arbor_hold.sv`) has the macro's pins and READY, and instantiates
`rtl/calibration.sv` as it is, so it runs the same search as the transistors. It reads like its
equations: the read bitline falls at the cell's read current into the bitline's capacitance
once RWL falls, the amplifiers sample it and decide against VREF with their offsets in a time
that grows with the log of the shrinking input, VREF steps between evenly spaced taps with the
selector's time constant, the control's delays come from a deck of the control with the read
decoder, and written levels, the hold of a 0 and a 1 and the standby current by pattern are
levels and time constants. The `model` bench runs ten short block decks through the sign-off's
header and netlist at the corner (control, cell, bitline, sampled level, amplifier delay, offset
over eight fixed seeds, ladder and selector, write, hold, standby), writes the parameter package,
runs the model through the read bench's sequence in Icarus, runs the read bench's circuit, and
prints access_error_pct. No parameter is carried over from an earlier run. `make model-params`
writes the packages of all five corners into `model/params/`, which the logic bench reads. The
same bench runs the model on the committed package of its corner against the same transistor
read and prints committed_error_pct, which the own row model_committed_agreement holds at tt, so
a package made before a change of the circuit or of its simulated views fails there. The tt
figures in the tables are from the clean-clone run of 0b62503; the other corners are from
`make -j5 model-params` (build/model_params) on ddc46c3, which wrote the committed packages. Only
tt is a locked row.

The model's read is 7.7 to 8.5% fast at the five corners, mostly because its control deck loads
SAE with a lumped wire. Its trips do not match the transistors as closely: the model finds the
1's trip at codes 0 to 6 across the corners where the margin bench finds 7 to 10 (nominal
device), and the 0's at 31 where the transistors give 30, so the model's calibration lands one or
two codes lower and its
margin on the 1's side is wider than the macro's (doc/failures/model-one-below-ladder.rst). The
model has no write timing, so its shmoo cannot show a write that outlasts its cycle.

The logic bench (`tb/calibration_bench.sv`, run by `scripts/logic_bench.tcl` with the reset test)
runs 13 self-checking cases in the model once with each corner's parameters: the normal search
at the model's trips, checked against the midpoint and 42 cycles, with a checkerboard and its
inverse through the pins; trips at code 0 and 31; crossed, equal and narrow windows (READY stays
low after exactly one retry, 4 writes and 20 reads) and a window of exactly 10 codes, which is
taken; SLEEP high at reset release; SLEEP with the clock stopped, during a search and with READY
high (READY falls with no clock edge, and the search restarts after the wake-up count); CAL_BYPASS
and REF changed with READY high (code and VREF stay); a bypassed reset; pin accesses while READY
is low (no write lands, DOUT does not follow). Two planted faults guard them: SLEEP that clears
the logic only on a clock edge (`tests/faults/logic_sleep_on_clock.patch`, caught by the logic
bench and not by the reset test) and a SAE wire drawn in poly (`tests/faults/sae_wire_poly.patch`,
which slows the transistor read to 4.11 ns at tt while every block deck stays put, 35.6% against
the model).

The datasheet (`doc/datasheet.rst`) and the records made with the model (`doc/model_records.rst`:
a shmoo of supply, temperature and clock, and the calibration over 1,000 offset draws) come from
runs outside CI that each names.

### Calibration and READY

The calibration logic (`rtl/calibration.sv`) runs on the falling edge of CLK, so every access it
asks for is taken by the control on the next rising edge and the replica's result is back before
the falling edge after that. After RST_N rises it writes a 1 into replica row 0 and a 0 into
replica row 1 (every data column of those rows takes the same value), then finds by binary search
the highest code at which each row still reads 0. Each of the ten reads follows two cycles in which
VREF settles from the last code step. The code is set midway between the two trips, VREF is given
four more cycles, and READY rises, 42 cycles after RST_N at every corner (startup bench). A window of fewer than 10 codes between the 1's trip and the
0's is refused: the writes and searches run once more, and READY then stays low until the next
reset.

| Register | Bits | Cleared by |
|---|---|---|
| state (READY is its top bit) | 3 | RST_N low or SLEEP high |
| cycle count (wake-up, settling) | 2 | RST_N low or SLEEP high |
| search step | 3 | RST_N low or SLEEP high |
| row under search, retry | 2 | RST_N low or SLEEP high |
| trial code, found, refused | 7 | RST_N low |
| 1's trip | 5 | written before use |
| CAL_BYPASS and REF, latches open while RST_N is low | 6 | |

While READY is low the control ignores WE, RE, ADDR and DIN and takes the logic's own access lines
instead. SLEEP clears READY and the wake-up count with no clock, and READY rises again on the
fourth falling edge after SLEEP falls, once FBVDD and VREF are back. A search that SLEEP
interrupts starts again from its writes after that count. With CAL_BYPASS high at reset the code
comes from REF and READY rises on the fourth falling edge after RST_N rises.

The logic is simulated in Icarus inside the transistor macro through ngspice's d_cosim. Its inputs
come through kit buffers (CAL_BYPASS, REF and the replica's output) and bridges that switch at half
the supply, and each output drives a kit buffer before any analog block. It goes through the kit's
stock OpenROAD flow (`make flow`, sky130hd, slow and fast Liberty corners with a 5% derate), and
its routed netlist, fill and tap cells included, gives the Liberty leakage that the standby figure
adds.

Rules for the pins, as the benches drive them:

- RST_N is low while the supply ramps and for at least 100 ns after VDD is in range. While it is
  low every WAL row is raised with WWL high, which clears every cell that the ramp left at a mid
  level to 0 (30.8 ns at ss_cold in the clear bench). The access registers are held cleared too.
- RST_N, SLEEP, CAL_BYPASS and REF change from 2 ns after a falling edge of CLK up to the next
  rising edge, the window in which the flow times their setup, hold, recovery and removal. SLEEP
  changes only while CLK is low, and the benches release RST_N at a rising edge.
- CAL_BYPASS and REF are taken while RST_N is low and held until the next reset.
- The first access comes on a rising edge after READY is high. The scoreboard of every bench that
  holds the logic fails an access made while READY is low.

### Standby

The standby bench powers the macro up from a supply ramp with no initial conditions, releases RST_N
with CAL_BYPASS high, and raises SLEEP straight after READY with no write of its own, so the first
sleep holds the zeros that the reset left. It then writes ones into every row and sleeps again. Each
pattern is held 200 us with the clock stopped, at ff_hot in the clean-clone run of 0b62503. The runs
of 66eeeb0 and 3a71a9d, with the kit cells' netlists, gave the same figures to the digits shown.

| Pattern | Macro | Cells | Periphery | FBVDD | Logic (Liberty) | Total |
|---|---|---|---|---|---|---|
| all zeros (272) | 0.931 uA | 0.822 uA | 0.109 uA | 1.685 V | 1.036 uA | 1.966 uA |
| ones (256) and the replica's zeros (16) | 0.094 uA | 0.050 uA | 0.044 uA | 1.454 V | 1.036 uA | 1.129 uA |

A stored 0 takes about 3.0 nA from its write bitline through M1, which sets the macro's share. The
cells' share comes from two groups of 16 cells held beside the macro on supplies of their own, and
the periphery's is the rest. The logic's share is the ff_100C_1v95 Liberty leakage of its routed
netlist (2,019 nW over the Liberty's 1.95 V, 215 cells and 382 fill and tap cells), which is 0.34
uA over the 0.7 uA set aside for it (arbor-hold architecture, Budgets) and leaves 34 nA to the
limit. Its 17 flip-flops,
5 enable flip-flops and 6 latches take 920 nW of it. FBVDD falls slowly with all zeros, because only
junctions pull it down, and a DC operating point of the whole array put its resting level 0.54 V
below VDD at ff_hot.

READY stayed low through both sleeps, and the first read, on the first rising edge after READY
rose, came 100 ns after SLEEP fell and read its word right. VREF was within 0.03 mV of its
settled level at that read. FBVDD is within 10 mV of VDD at most 0.48 ns after SLEEP falls (write
bench, sf_cold).

The standby and control_wake decks take reltol=3e-4. At the default tolerance ngspice stepped
across the first clock edges after a sleep faster than a kit flop resolves them, and the read they
should have started never began (doc/failures/standby-first-read-after-zeros.rst). No other deck
crosses a long quiet interval, and no other deck takes the setting, so no other figure moved.

No block of the macro is a feedback amplifier or self-biased: FBVDD is set by a diode clamp, not a
loop, so the specification's stability and start-up checks have nothing to show here.

### Size and run times

Against the 3,092 MOSFETs of the macro before the logic, the control gained 20 gates and a latch for
the pin gating and the replica's data (about 180 MOSFETs), the top 17 kit buffers at the logic's
boundary (about 90), and the write assist 17 devices and a gate for the array clear. The whole of
`.ci/run` on a clean clone of 941a02a took 107 minutes (6,423 s) on 8 cores with 7 runs at once and
nothing else on the machine, and that of 0b62503 104 minutes (6,241 s), with two margin runs of the
crossing record sharing the machine for its first 20 minutes. That is over the 80 minutes that CI
must stay within, though under the 120 at which a run is cut off. The build (netlists, layout, logic
and the stock flow) and the tests took about 3 minutes, the sign-off of arbor_hold 99 (96 for the
rows and 3 for the faults), and the column's configuration about 2. Run times are from each run's
deck and log file times in the run of 0b62503, and memory is the largest resident size that `ps`
showed once a minute:

| Bench | Runs | Minutes a run | Core-minutes | Memory a run |
|---|---|---|---|---|
| macro (5 corners and 100 MHz) | 6 | 32 to 46 (sf_cold) | 217 | 3.0 GB |
| margin | 37 | 4.4 to 8.4 | 197 | 1.6 GB |
| startup | 5 | 16 to 22 (sf_cold) | 88 | 3.0 GB |
| standby | 1 | 53 | 53 | 3.1 GB |
| hold | 113 | 0.1 to 0.2 | 17 | 0.2 GB |
| control_wake | 5 | 3.0 to 3.7 | 16 | 0.5 GB |
| strobe, read, write | 15 | 1.6 to 2.8 | 31 | 1.2 GB |
| model (block decks, model, transistor reads) | 1 | 3.8 | 4 | 1.2 GB |
| clear, keeper, logic, flow figures | 8 | under 2.3 | 5 | 1.1 GB |
| faults (model and logic rows again) | 2 | | 3 | 1.2 GB |
| column configuration (DRC, LVS, column bench, faults) | | | about 3 | |

That is about 630 core-minutes, against about 450 in the clean-clone run of 3a71a9d (72 minutes),
which simulated the kit cells from the kit's netlists. The kit cells' junctions and wiring cost
about a fifth more time a run with few runs on the machine (the read bench at tt, three runs side by
side: 84 s against 69 s, with 1,805 time points against 1,867 and 22% more time spent loading the
devices), and more with seven runs sharing the machine. The standby run is queued behind the startup
runs, starts about 46 minutes into the sign-off and ends last. A machine with 2 cores would need
five hours or more. The runs at once are taken from the cores and memory that `.ci/run` finds (3 GB
a run).

The margin bench gives ngspice the macro's step limit (a print step of tclk/80 and a maximum step
of tclk/20) where it had none and stayed at its 200 ps print step. On the same seeds, the old and
the new deck gave (runs of the margin bench at each setting, on the control as it stood before
the pin gating):

| Run | margin_mv old, new | precal_margin_mv old, new | VREF error (mV) old, new | Seconds old, new |
|---|---|---|---|---|
| ss_cold seed 1 | 248.3, 247.9 | 258.1, 258.1 | 14.8, 14.6 | 266, 211 |
| ss_cold seed 2 | 218.0, 217.8 | 259.9, 259.6 | 14.3, 14.3 | 262, 190 |
| ss_cold seed 3 | 230.8, 230.7 | 262.8, 262.8 | 14.6, 14.6 | 243, 191 |
| fs, -40 C, 1.62 V, seed 1 | 283.5, 283.5 | 327.3, 331.4 | 10.1, 10.1 | 221, 174 |

dip_to_margin and decisions_correct were the same in every pair, and so were the codes. The gain
is only about 1.25 times, because most of the time goes into evaluating the devices.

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

    make netlist layout cosim && signoff sim signoff/arbor_hold.toml macro --corner tt

The calibration logic through the stock flow, which the standby bench's leakage figure reads:

    make flow

The drawn column alone (DRC, LVS, extraction, the column bench and its two faults):

    make netlist layout && signoff run signoff/column.toml

The tests, which check every measurement include on small decks of known waveforms:

    make test

The crossing runs of doc/crossings.rst, outside CI:

    make crossings

The model's parameter packages at every corner, then the datasheet's runs, the model's records
and the plots (the five standby corners take 55 to 70 minutes and 3.1 GB each, so run those with
`make -j4 records-standby`; `make plots` installs Debian's gnuplot-nox if it is missing):

    make -j2 model-params
    make records

`make signoff` runs the whole sign-off, as CI does. The project needs the `signoff` command on the
machine, which holds every figure to the specification. Only a run whose last line reads
SIGNOFF PASS is signed off. Until then `signoff/pending` lists what is still open, and CI prints it.

Other tools the build and the benches use, as installed on the machine: ngspice with d_cosim and
Icarus Verilog (the logic inside the transistor benches), OpenROAD-flow-scripts under `FLOW_HOME`
with Yosys and OpenSTA (the flow), xschem, Magic, netgen and KLayout (the layout checks and the
PNG), the sky130A kit under `PDK_ROOT`, and tclsh with tcltest.
