# Relay-Shift

A double-height SKY130 library of level shifters and isolation cells that abuts `sky130_fd_sc_hd`,
for sensor logic running subthreshold (VDDL = 0.3 to 0.5 V) that hands clock and data to 1.8 V hd
logic (VDDH) and gets results back.

## Two commands (a fresh machine with the kit at `PDK_ROOT`, default `/opt/pdk`)

    make          # builds the library: every view of every cell from source, into build/
    make test     # installs what the tests use, runs every gate in parallel, then pytest reads the reports

`make test` ends by printing the CPU seconds each cell cost per gate (`tech/timed.sh` logs every recipe line,
`tech/cpu_report.tcl` adds them up, sets them beside the cost targets and projects the library of the requirements,
18 cells with logic and the well taps, onto two cores) and `tests/UNMET.tsv`, the one list of what is not yet met: every id of
the requirements (`tests/fixtures/requirements.tsv`, a copy of `../shared/requirements.tsv`) not yet built and proven, and every
figure target a cell's spec sets that the build misses. `tests/met.tsv` names the test(s) proving each met id.
`.ci/run` calls `make test`. `make views` copies the rebuilt LEF/Liberty/Verilog into `views/` and the datasheets
into `cells/<family>/` for a release (the tests compare them with a fresh build; they never copy).

Two release steps are not part of `make test`, because they are long and their inputs rarely change; each writes a
committed report stamped with the sha256 of everything it read and wrote, and `make test` fails when a stamp is stale
(`tech/stamp.tcl`): `make sizing` (each family's sizing sweep: `cells/<family>/sizing.rpt` and the sizes) and
`make acceptance` (the one ngspice session beside the kit's cells: `reports/acceptance.md` and its measurements
`reports/acceptance/<device>.meas.tsv`). Run them, and commit what they wrote, after a change to what they read (a
cell's layout, its sizes, the decks, the stimulus, the models). `make lsclk-study` (not part of `make test` either) runs the clock
up-shifter's study of forms in schematic and writes `build/study/lsclk/study.md`, committed as `cells/lsclk/study.md`.

## Where things are

| folder | what |
| --- | --- |
| `tech/` | `template.tcl` (the cell architecture and the rule numbers it relies on, one named number each; group `region`: the VDDL region rule), `corners.tcl` (operating spec: PVT corners with device speeds, RC pairs, SDC, derates, Liberty limits and thresholds), tool set-up |
| `cells/library.tcl` | the library: the one list of cells every gate runs for (`tclsh cells/library.tcl cells`), with its subsets `logic` (cells with logic: timing views, sims), `taps` (well taps: a DC test instead) and `region` (VDDL-region cells) |
| `cells/<family>/` | `spec.tcl` (pins, function, roles, feedback node, damages, figure targets, block role), the Magic Tcl proc that draws each cell (`<family>.tcl`), each drive's hand-written CDL and sizes, the family's sizing sweep (its own search on the shared engine `cells/sizing.tcl`) and report, each drive's datasheet. A new drive is a sizes file, a CDL and a list entry |
| `char/` | ngspice benches, the Liberty and Verilog writers, the VDDL driver chain |
| `reports/` | `acceptance.md`: every cell beside the kit's cells, from one ngspice session, and `acceptance/`: each device's measurements (committed, stamped; `make acceptance` writes them) |
| `signoff/` | DRC (Magic full + the kit's KLayout deck, on the cell and on a KLayout-assembled abutment array), LVS (Magic + netgen), extraction, XOR against every hd cell, damaged copies, sign-off simulation and independent checks |
| `block/` | the routed block (hd divide-by-2 stage and counter whose clock and enable enter through level shifters and whose results return to VDDL through the down-shifter, each chosen by its spec's `block_role`; the VDDL-region cells in a region row) |
| `views/` | committed LEF, Liberty, Verilog |
| `tests/` | thin pytest files that call make targets and read their reports; `cases/` (inputs we write; a family's own cases in `cases/<family>/`), `fixtures/` (inputs taken from elsewhere), `gates/` (the gate audit: per gate and property of the gate rules, the case that shows it or why none does yet; `test_gates.py` finds each named case in its report with its verdict), `UNMET.tsv`, `met.tsv` |

## The library now

| cell | what | views |
| --- | --- | --- |
| `lsup_1` | VDDL -> VDDH up-shifter (X = A): diode-limited cross-coupled latch, five-stage VDDH buffer; 33 sites of our double-height site `relay_dh` (0.46 x 5.44 um) | `views/lsup_1.lef`, `views/relay_shift__tt_027C_1v80_0v50.lib`, `views/relay_shift__ss_027C_1v80_0v30.lib`, `views/relay_shift.v`, `views/relay_shift.tlef` (the site), `cells/lsup/lsup_1.cdl`, `cells/lsup/lsup_1.datasheet.md` |
| `lsclk_1` | VDDL -> VDDH clock up-shifter (X = A) with the lightest VDDL load: Wilson current mirror whose one small lvt input nfet, cascoded, also foots the first VDDH stage, and a cut-path VDDH buffer (no stage conducts through while its input moves slowly; two latches make X's edges), the form picked in `cells/lsclk/study.md`; 49 sites | `views/lsclk_1.lef`, the same Liberty and Verilog files, `cells/lsclk/lsclk_1.cdl`, `cells/lsclk/lsclk_1.datasheet.md` |
| `lsdn_1` | VDDH -> VDDL down-shifter (X = A, 0 .. VDDL), powered by VDDL: two VDDL inverters, the first taking the 1.8 V input; a VDDL-region cell (no taps of its own; body pins VPB/VNB as the kit's cells); 3 sites | `views/lsdn_1.lef`, the same Liberty (`level_shifter_type HL`) and Verilog, `cells/lsdn/lsdn_1.cdl`, `cells/lsdn/lsdn_1.datasheet.md` |
| `tapl_1` | VDDL well tap inside a VDDL region (VDDL ntap, VGND ptaps, no devices; LEF `CLASS CORE WELLTAP`); 1 site | `views/tapl_1.lef`, Liberty (area, pg_pins), Verilog (no signal ports), `cells/tapl/tapl_1.cdl`, `cells/tapl/tapl_1.datasheet.md` |
| `tapledge_1` | VDDL well tap at a region row's end: its outer side holds the region's one well gap, so hd cells and level shifters may abut it; R0 at the left end, MY at the right; 5 sites | `views/tapledge_1.lef`, as `tapl_1` |

Site counts and sizes above are the committed LEFs' (`views/<cell>.lef`, written by `make views`: lsup_1 at e1237f8,
lsclk_1 at c19d284, lsdn_1 at bb1a861, tapl_1 and tapledge_1 at 8c41103; `make test` compares them with a fresh build).
Every other figure of a cell is on its datasheet and in `reports/acceptance.md`, each naming its run.

### The VDDL region (`tech/template.tcl`, group `region`)
VDDL-powered cells (`lsdn` now; `iso0`/`iso1` and the next release's latch, adder and divider) live only in a
region row: abutting region cells on the library's double-height rows (ordinary rails: VGND 0/5.44, VDDH 2.72
crossing unused), all sharing one n-well band tied to VDDL. A row starts with `tapledge_1` and ends with
`tapledge_1` (MY); `tapl_1` inside keeps every diffusion within Magic's latch-up reach of a tap contact of its kind
(`tap_pitch`). Anything else at a row's end is illegal (region cases: `tests/cases/drc_region.tsv`, Magic drc(full)
and the kit KLayout deck; `tests/cases/lvs_region.tsv`, the region LVS; an illegal placement in both has one name):
- closer than the edge gap, a region cell fails nwell.2a in both DRC tools (`x_gap3_hd`; 4 sites, `x_gap4_hd`,
  pass); an in-region tap beside hd cells fails li.3 in both (`tap_at_end`, `tap_beside_hd`);
- abutting, a region cell's well merges with the neighbour's VDDH well: no well rule fails, and the region LVS fails
  every such case (VDDL shorted to VDDH: `x_beside_hd`, `x_beside_ls`, `lsdn_1` against `nand2_1` on either side
  in every orientation). DRC catches only some, in the kit deck alone (Magic's GDS input drops npc): `lsdn_1`'s
  upper npc, 0.135 from its left edge, against the npc band of an hd `inv_1` / `nand2_1` fails npc.2 (`lsdn_1` R0
  or MX with the hd cell on its left, MY or R180 on its right: `x_beside_hd`, `nand2_x`, `nand2_xmx`, `xmy_nand2`,
  `xr180_nand2`, each also with `nand2_1` MY). Its other edge against `nand2_1` (`x_nand2`, `xmx_nand2`,
  `nand2_xmy`, `nand2_xr180`, each also with `nand2_1` MY) and `lsdn_1` against a level shifter (`x_beside_ls`)
  pass both DRC tools: only the LVS catches them.

Each region cell gets VDDL by its own met2 pin.

Read a block's LEFs in this order: the kit's tech LEF, `views/relay_shift.tlef`, the hd LEF, the cell LEFs.

## The gates `make test` runs (each a make target writing a report that ends `RESULT PASS|FAIL`)

- sizing (`cells/sizing.mk`), `vddl-chain`, `speeds`: the committed sizes of each family pass the sweep's own
  verification steps at every sizing condition (both loads, the slowest input edge, one X crossing per edge, X
  transitions, the layout limits; `build/sizing/<family>/check.rpt`, figures equal to the committed report's); the
  committed `cells/<family>/sizing.rpt` carries the sha256 of everything the sweep reads and of the sizes it wrote,
  and a changed input or sizes file fails as stale (`hash.rpt`, damaged copies in `hash_cases.rpt`); the hand CDL
  equals the sizes; the VDDL driver chain switches at every sign-off condition; each model section's device speeds
  are those `tech/corners.tcl` names. The full sweep is `make sizing` (not part of `make test`): it regenerates the
  sizes and the stamped report, which must reproduce the committed sizes; commit its `sizing.rpt` after it.
- `layout`, `drc`, `drc-damage`, `layout-limits`, `layout-reload`, `pinaccess`: Magic drc(full) and the kit's
  KLayout deck on the cell, between kit tap cells and in a KLayout-assembled abutment array; a region cell
  between the region's tap cells (edge taps, in-region taps) and in region rows (stacked, MX, level shifters and
  hd cells at the edges); illegal placements by the region rule and the tap pitch straddling Magic's latch-up
  reach; a spacing cut one grid step below its rule fails both.
- `ext`, `lvs`, `lvs-cases`, `damage`, `tapties`, `xor`, `lefcheck`: Magic extraction; netgen LVS of the netlist
  extracted from the cell's GDS against the hand CDL, plus what netgen does not see: the port order (layout netlist =
  CDL `.SUBCKT` = spec `pins`; the Verilog port list by the kit's convention; the LEF/Liberty pin sets and kinds) and
  every finger's W and L within 1e-4 (cases: two ports swapped on each netlist and view, one finger moved 1.2e-4
  fails and 0.8e-4 passes); damaged copies (a node's only contact, a contact shrunk below its cut that only the GDS
  loses, the VDDL tap's contact, VDDL/VDDH swapped, feedback cut); tap ties by metal (every tap contact reaches its
  rail through li1 and metal, not the well or substrate: a ptap's li tie cut fails, a tie of li.1's width passes);
  XOR against every hd cell, LEF equality, pins on their shapes, VDDL off the rails. Region rows are extracted flat
  and compared with their netlists (the band on VDDL); a well tap's last ntap contact removed fails the row's LVS
  and Magic's nwell.4, one of two removed passes both.
- `liberty`, `verilog`, `char-check`, `libcheck`, `resim`, `datasheet`: Liberty from ngspice on the extraction,
  each cell's entries checked against an independent set of decks, re-simulation of one arc.
- `acceptance-check`, `signoff-sim`, `sim-damage`, `sim-kickback-ref`: the acceptance session (`make acceptance`, a
  release step), ONE ngspice session holding every listed cell's extraction beside the kit's `lpflow_lsbuf_lh_isowell_4`
  (LOWLVPWR = VDDL) and `lpflow_inputiso0p_1` (powered from VDDL) and two kickback references, each behind its
  own 20-inverter driver chain, one bit source, one load (5 fF + hd inv_1), at tt/ss x 27/50 C x VDDL
  0.5/0.3 V. Its committed report `reports/acceptance.md` gives per cell and condition the VDDL-side pin
  capacitance, energy per cycle, delays rise/fall, DCD, delays after a long idle, static current per input state
  (VDDH and VDDL apart), input kickback and the rail-to-rail swing; its first lines name the run that made it.
  `make test` does not run the session: its stamp must equal the sha256 of today's extractions, decks, stimulus,
  kit cells and models and of the committed measurements (damaged copies: one changed byte of each kind, a missing
  stamp line, must fail); the report regenerated from the committed measurements must equal it (1 % per number);
  each cell's part is judged as its sign-off simulation (X follows the Verilog model, swing, settling, meters);
  every figure type is checked against an independent deck on today's extraction (`signoff/sim/accept_indep.tcl`).
  Each cell also gets its own ngspice run on today's extraction at the Liberty corners (tt 0.5 V and ss 0.3 V,
  27 C), every input pattern and edge of the session's function run, judged by the same checker; the
  feedback-cut copy must fail; the datasheets' side-by-side rows come from the committed session.
- `dc-test`: the stated DC tests (`signoff/sim/dc_test.tcl`): a well tap alone and in region rows (`<tap> | lsdn_1 |
  <tap> MY`, flat extraction: every pfet body within 1 mV of VDDL, no supply current past 1 pA; one of the ntap's
  two contacts cut still passes, all cut fails), and a down-shifter with its VDDH side off (A held at 0 V, or
  driven by an unpowered hd inv_1: X defined near 0, VDDL current under 100 pA), each with cases just past its
  limits. A cell with no logic gets this instead of the sign-off simulation.
- `block`, `block-cases`, `block-rtl`: an hd divide-by-2 stage (the divided clock leaves as port `div`) and counter
  (counting every second enabled clock), its RTL checked with the library's Verilog models in iverilog (cases: one count
  off on each side, a copy with the divider taken out), whose clock enters through the listed cell whose spec `block_role` is
  clock (`lsclk_1`), whose enable through the enable cell (`lsup_1`) and whose results q[1:0] return to VDDL
  ports q_l through the result cell (`lsdn_1`), placed and routed by OpenROAD: the level shifters FIRM in one
  double-height column, each VDDL pin under one pdngen met4 VDDL strap; the VDDL-region cells in one region row
  built by the region rule (edge tap R0 | region cells, inner taps | edge tap MY; body pins as their spec ties
  them), under a met3 VDDL strap; `check_power_grid`, STA (arcs and Liberty pin limits per cell with logic),
  merged-GDS Magic DRC, KLayout DRC and LVS with the real cells.

Every gate has cases just past its limit on each side (in `tests/cases/`) that must fail, and just inside
that must pass.

Outputs go to `build/` (never committed, nor are GDS, .mag, extraction, waveforms or routed results).
