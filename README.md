# Relay-Shift

A double-height SKY130 library of level shifters and isolation cells that abuts `sky130_fd_sc_hd`,
for sensor logic running subthreshold (VDDL = 0.3 to 0.5 V) that hands clock and data to 1.8 V hd
logic (VDDH) and gets results back.

## Two commands (a fresh machine with the kit at `PDK_ROOT`, default `/opt/pdk`)

    make          # builds the library: every view of every cell from source, into build/
    make test     # installs what the tests use, runs every gate in parallel, then pytest reads the reports

`make test` ends by printing `tests/UNMET.tsv`, the one list of figures not yet met.
`.ci/run` calls `make test`. `make views` copies the rebuilt LEF/Liberty/Verilog into `views/` for a
release (the tests compare `views/` with a fresh build; they never copy).

## Where things are

| folder | what |
| --- | --- |
| `tech/` | `template.tcl` (the cell architecture and the rule numbers it relies on, one named number each), `corners.tcl` (operating spec: PVT corners with device speeds, RC pairs, SDC, derates, Liberty limits and thresholds), tool set-up |
| `cells/<family>/` | the Magic Tcl proc that draws each cell, its hand-written CDL, its sizes and sizing sweep, its datasheet |
| `char/` | ngspice benches, the Liberty and Verilog writers, the VDDL driver chain |
| `signoff/` | DRC (Magic full + the kit's KLayout deck, on the cell and on a KLayout-assembled abutment array), LVS (Magic + netgen), extraction, XOR against every hd cell, damaged copies, sign-off simulation and independent checks |
| `block/` | the routed block (hd counter whose clock and enable enter through level shifters) |
| `views/` | committed LEF, Liberty, Verilog |
| `tests/` | thin pytest files that call make targets and read their reports; `cases/` (inputs we write), `fixtures/` (inputs taken from elsewhere), `UNMET.tsv` |

Outputs go to `build/` (never committed, nor are GDS, .mag, extraction, waveforms or routed results).
