# arbor-hold

arbor-hold is a 256-bit (16 words of 16 bits) refresh-free gain-cell eDRAM macro in SKY130 for the
lane controller of an optical-link transceiver. It keeps each lane's equalizer and clock-recovery
settings through link power-down with no refresh engine and no retention clock, on a supply of
1.62 to 1.98 V from -40 to 85 C.

Each bit is held on the gate of the read device of a pseudo-static gain cell. A sensing inverter
turns on a long pull-down while the node holds 0, so the leakage of the write device is sunk rather
than integrated, and a write-assist line on that inverter finishes every written 0. A replica column
gives the calibration logic a 1 and a 0 to read, so that the sense reference can be set at start-up.

```
            ADDR  WE RE DIN[15:0]  CLK  SLEEP  RST_N REF[4:0] CAL_BYPASS
              |    |  |     |        |     |       |     |        |
          +---v----v--v-----v--------v-----v--+  +-v-----v--------v---+
          |  control (kit cells)               |  |  calibration       |
          |  registers, pulse and strobe chains|<-|  (not built yet)   |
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
                          | DOUT[15:0]
```

## Results

All figures are from the schematic (no layout is drawn yet), with junction areas and estimated
wire loads, at the corners of the specification (tt; ss_cold ss 1.62 V -40 C; ff_hot ff 1.98 V
85 C; sf_cold sf 1.62 V -40 C; fs_hot fs 1.98 V 85 C). They come from the run of `.ci/run` on a
clean clone of commit 3006946, whose circuits and benches are those described here. Rows with
mismatch took 16 fixed seeds.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical | 512 bits | 512 bits | tt | met |
| function_corners | 512 bits | 432 bits | sf_cold (512 at the other four) | open |
| read_access | 8 ns | 3.62 ns | ss_cold | met |
| write_zero | 0.1 V | 1.1 mV | ff_hot | met |
| write_one | 0.15 V | -33 mV (the 1 ends above VDD) | ss_cold | met |
| hold_zero | 0.15 V | 1.8 mV | ff_hot | met |
| hold_one | 0.2 V | 0.9 mV | ff_hot | met |
| hold_one_sf_hot (own) | 0.2 V | 28 mV | sf, 85 C, 1.98 V | met |
| hold_one_settled (own) | 0.2 V | 7.8 mV | tt | met |
| hold_one_settled_sf_hot (own) | 0.2 V | 64 mV | sf, 85 C, 1.98 V | met |
| read_margin | 100 mV | 253 mV | ss_cold | met |
| read_margin_fs_cold (own) | 100 mV | 198 mV | fs, -40 C, 1.62 V | met |
| read_margin_precal (reported) | none | 115 mV at code 8 | ss_cold | reported |
| active_power | 500 uW | 304 uW | tt | met |
| function_100mhz (stretch) | 512 bits | 512 bits | tt | met |
| hold_zero_1ms, hold_one_1ms (stretch) | 0.15 V, 0.2 V | 1.1 mV, 0.6 mV | ff_hot | met |
| standby_current | 2 uA | 175 uA (all ones; 25 uA all zeros) | ff_hot | open |
| standby_wake_read (own) | 128 bits | 128 bits | ff_hot | met |
| ready, model and logic rows | | not built | | open |

Other figures of that run: the margin at the end of the decision, before the amplifier's reset,
falls to 38 mV at ss_cold, and the 0 trip of the search lies between codes 19 and 31 there.
The macro holds 3,489 MOSFETs, 95 res_high_po segments and one MIM capacitor, about 16% over the
3,000 planned. One macro bench run took 23 to 24 minutes at tt, ss_cold, ff_hot and fs_hot and
36 minutes at sf_cold, seven runs at once on 8 cores, with about 2.7 to 3.1 GB of resident memory
each (read from ps during the runs). The simulations of the whole run took 48 minutes.
`signoff/pending` gives the reason for every open row.

## Use

The macro bench at the typical corner, the main job:

    make netlist && signoff sim signoff/arbor_hold.toml macro --corner tt

The tests:

    make test

`make signoff` runs the whole sign-off, as CI does. The project needs the `signoff` command on the
machine, which holds every figure to the specification. Only a run whose last line reads
SIGNOFF PASS is signed off. Until then `signoff/pending` lists what is still open, and CI prints it.

Other tools the build and the benches use, as installed on the machine: ngspice, xschem, the
sky130A kit under `PDK_ROOT`, and tclsh with tcltest.
