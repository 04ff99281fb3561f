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

RESULTS_TABLE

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
