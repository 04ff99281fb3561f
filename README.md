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

All figures are from the schematic (no layout is drawn yet), with junction areas and estimated
wire loads, at the corners of the specification (tt; ss_cold ss 1.62 V -40 C; ff_hot ff 1.98 V
85 C; sf_cold sf 1.62 V -40 C; fs_hot fs 1.98 V 85 C; sf is the kit's section with fast NMOS and
slow PMOS). Rows with mismatch take 16 fixed seeds, and the keeper row 48 cells at each of two
seeds. A negative drop is a 1 that ends above VDD. The figures come from one run of `.ci/run` on a
clean clone of commit 482dfb6, with an empty HOME, which ended SIGNOFF OPEN: every row was met or
is open in `signoff/pending`, and tcltest passed 94 of 94. Its circuits and benches are those of
commit 83b5286, whose clean-clone run gave the same figures. The one change since is that the
sign-off now judges hold_one_settled at every corner, where it judged it at tt alone.


| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|---|
| function_typical, function_corners (bits) | 512 | 512 | 512 | 512 | 512 | 512 | met |
| read_access (ns) | 8 | 2.35 | 3.81 | 1.79 | 3.49 | 2.06 | met |
| write_zero (mV) | 100 | 0.06 | -1.4 | 0.15 | 0.43 | 0.26 | met |
| write_one (mV, drop) | 150 | -95 | -7.6 | -97 | 50 | -88 | met |
| hold_zero (mV, worst of 16) | 150 | 0.001 | 0.00002 | 0.20 | 0.00001 | 0.22 | met |
| hold_one (mV, drop, worst of 16) | 200 | -6.0 | -79 | 0.69 | -75 | 0.17 | met |
| read_margin (mV, worst of 16) | 100 | | 244 | | | | met |
| read_margin_precal (mV, reported) | | | 275 at code 8 | | | | reported |
| active_power (uW) | 500 | 312 | | | | | met |
| standby_current (uA) | 2 | | | 0.81 | | | met |
| function_100mhz (bits, stretch) | 512 | 512 | | | | | met |
| hold_zero_1ms, hold_one_1ms (mV, stretch) | 150, 200 | | | 0.12, 0.39 | | | met |
| ready, model and logic rows | | | | | | | not built |

Own rows, added where the specification's corners do not reach the worst case:

| Row | Limit | Figure | Where |
|---|---|---|---|
| keeper_sigmas_sf_hot | at least 5 sigma | 5.26 (sf, 85 C, 1.98 V, seed 2) | sf, 85 C, 1.62 V and 1.98 V, 48 cells at each of 2 seeds |
| hold_one_sf_hot | 200 mV drop | 15.7 mV | sf, 85 C, 1.62 V and 1.98 V, 16 seeds |
| hold_one_settled | 200 mV, drop plus its fall over another ms | 0.69 mV (ff_hot) | every corner, 16 seeds |
| hold_one_settled_sf_hot | 200 mV | 61 mV | sf, 85 C, both supplies, 16 seeds |
| write_zero_wake | 100 mV, a 0 written at the first edge allowed after SLEEP falls | -1.3 mV at ss_cold, 0.43 mV at sf_cold | ss_cold, sf_cold |
| sae_edge | 0.25 ns, SAE rise at the farthest of 17 amplifiers | 0.18 ns (ss_cold), 0.17 ns at sf_cold | every corner |
| read_dip | half the margin at the strobe, RBL's dip during a decision | 0.29 of the margin (sf_cold) | every corner |
| read_margin_fs_cold | 100 mV | 299 | fs, -40 C, 1.62 V, 16 seeds |
| read_decisions, read_decisions_fs_cold | 10 of 10 right after calibration | 10 of 10 at every seed | ss_cold and fs, -40 C, 1.62 V, 16 seeds |
| standby_wake_read | 128 bits read back after each wake-up | 128 | ff_hot |

The write rows ran at every corner, and the write bench times the assist from copies of the cell:
the WAL pulse lasts at least 2.7 times FP's rise and the gap to WWL rising at least 2.4 times FP's
fall at ss_cold and sf_cold (8.2 and 10.1 ns of pulse against 2.7 and 3.7 ns of rise). A write
therefore ends 12.8 and 14.4 ns after the clock edge at ss_cold and sf_cold, inside a 50 MHz
cycle, and 4.8 ns after it at tt, which the 100 MHz stretch row needs. The address and data latches stay
shut while an access is under way.

VREF stood up to 7.1 mV from its settled level at the read bench's strobes at ff_hot and fs_hot,
against a budget of 5 mV, because the amplifiers' sampling switches inject charge as SAE rises.
1 ns before the strobe it was within 0.2 mV (a run of the fs_hot deck with one more measure).

The bench runs at the corners that the locked ones leave out (fast and fs at 85 C and 1.62 V, sf
at 85 C at both supplies, res_high_po and the MIM at the section opposite the devices) are in
doc/crossings.rst. Every row met there too.

### Standby

Standby at ff_hot, after each pattern has been held 200 us with SLEEP high and the clock stopped
(clean-clone run):

| Pattern | Macro | Cells | Periphery | FBVDD |
|---|---|---|---|---|
| all zeros | 0.808 uA | 0.774 uA | 0.034 uA | 1.567 V |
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

The macro holds 3,092 MOSFETs, 95 res_high_po segments and 35 MIM capacitors (3,489 MOSFETs in the
first cut). In the clean-clone run of 482dfb6, with nothing else on the machine, the five macro runs
at 50 MHz ran at once and took 20 to 21 minutes each, 28 at sf_cold; the 100 MHz run took 21
minutes. Each held 2.2 GB of resident memory (read from `ps` every 20 s during the run). The whole
of `.ci/run` took 54 minutes (3,256 s) on 8 cores, inside the 75 minutes that leave room for the
startup bench and the extracted column, though over the 30 that CI aims at. An earlier clean-clone
run of 7af7fca took 3,457 s, and the landing run of CI for that commit 3,552 s. The margin bench
runs 37 times (16 seeds at two corners and every corner once) at about 5 minutes a run, and is the
next thing to shorten.

`signoff/pending` gives the reason for every open row and part.

## Use

The macro bench at the typical corner, the main job:

    make netlist && signoff sim signoff/arbor_hold.toml macro --corner tt

The tests, which check every measurement include on small decks of known waveforms:

    make test

The crossing runs of doc/crossings.rst, outside CI:

    make crossings

`make signoff` runs the whole sign-off, as CI does. The project needs the `signoff` command on the
machine, which holds every figure to the specification. Only a run whose last line reads
SIGNOFF PASS is signed off. Until then `signoff/pending` lists what is still open, and CI prints it.

Other tools the build and the benches use, as installed on the machine: ngspice, xschem, the
sky130A kit under `PDK_ROOT`, and tclsh with tcltest.
