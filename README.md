make all
make test

# bolide

`make all` creates `.venv`, pip-installs bolide with klayout from PyPI and builds every
cell into `build/cells` (`bolide build`); `make test` runs the whole test suite
(`pytest -n 2`, kit DRC/LVS included).

Hardened latches (HPST, FERST, DICE, TMR) and their supporting cells for the open IHP
SG13G2 kit, drawn in Python on `klayout.db`. Cells sit in the 3.78 um rows of
`sg13g2_stdcell` (0.48 um CoreSite, Metal1 rails and pins, own ties) and abut its cells.

## Dependencies and how they are installed

| what | why | how |
|---|---|---|
| Python 3.11 with venv/pip | everything | system (Debian) |
| `klayout==0.30.8` (PyPI wheel) | drawing, GDS/LEF, PCells, report reading | `make install` into `.venv` |
| pytest, pytest-xdist | tests, 2 workers | `make install` (`.[test]` extra) |
| IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` | layers, rules, site, rails, DRC/LVS decks, models, kit cells | present on the machine (default `/opt/pdk`) |
| `$PYTHON_EXE` (`/opt/eda/bin/python3`, has klayout) | runs the kit's `run_drc.py` / `run_lvs.py` | present on the machine |
| ngspice, iverilog, yosys | pre-layout simulation and model tests | on `PATH` |

Nothing else. No kit file is copied into the repository; run-time copies go to `build/`.

## Layout of the repository

    bolide/tech.py            kit layers (.lyp), rule values (.json), CoreSite and rail read from kit files; Row template
    bolide/kit.py             checked paths into the kit ($PDK_ROOT, $PYTHON_EXE, stdcell GDS/LEF/CDL, decks)
    bolide/devices.py         drawing primitives: box, cont_column, poly_contact, via1, mos, tie, rail
    bolide/pcells.py          KLayout PCell library "BOLIDE" (nmos, pmos, contact, via1, subtie, welltie, rail); place()
    bolide/cellgen.py         row-cell generator: hand-placed two-row plan -> devices, ties, rails; rip-up router (Metal1-3)
    bolide/extract.py         Magic extraction with parasitics (ext2spice cthresh 0) into build/
    bolide/checks/kit_xor.py  XOR of Activ/GatPoly/Metal1 against every kit cell of the same size
    bolide/checks/lefcheck.py LEF pins on the Metal1 carrying their own label; SIZE = prBoundary
    bolide/reports/area.py    reports/area.md (`bolide area`): widths beside sg13g2_dlhq_1
    bolide/sizing.py          device widths from the paper's Table I ratios
    bolide/cells/NAME.py      one placement plan (CellPlan) per cell; NAMES lists the library
    bolide/cli.py             `bolide cell NAME --out DIR`, `bolide build --out DIR [--lib lib/lef]`, `bolide area`, `bolide list`
    lib/lef/NAME.lef          committed LEF of each cell (CI regenerates and compares)
    bolide/views/lef.py       LEF macro of a generated cell (shape of the kit's stdcell LEF)
    bolide/checks/drc.py      run_drc: the kit's run_drc.py, --no_density only, verdict from the .lyrdb
    bolide/checks/lvs.py      run_lvs: the kit's run_lvs.py, verdict from KLayout's log
    bolide/structures/abutment.py  build_abutment_array: 3 flipped rows, cell beside itself, its mirror, kit cells
    bolide/structures/access.py    pin access from above (Via3 point + pads) from the cell geometry and kit rules
    bolide/structures/rows.py      rows of cells, Metal4/Metal5 routing, rails joined; GDS
    bolide/structures/netlists.py  CDL and structural Verilog from the structure description
    bolide/structures/chain.py, ring.py  `bolide chain` / `bolide ring` descriptions
    bolide/structures/bench.py     post-layout benches (chain shift, ring/divider periods), iverilog shift
    bolide/structures/render_png.py  KLayout PNG of a GDS (`make pictures`)
    tests/test_structures.py  chain and ring: DRC, LVS, post-layout shift / ring periods, iverilog
    bolide/corners.py         tt / ss / ff corners (model section, supply, temperature)
    bolide/sim/spice.py       ngspice vector benches on a CDL with the kit models
    bolide/sim/verilog.py     iverilog testbench from the vectors
    bolide/sim/vectors.py     .vec file reader
    bolide/sim/clkspl.py      CLK/CLKF skew of clkspl_1
    bolide/errors.py          BolideError (one-line message, CLI exit 2)
    schematics/NAME.cdl       hand-written CDL of each cell (the LVS reference)
    verilog/NAME.v            behavioural model of each cell
    docs/cells.md             circuits, sizing, design choices; docs/hpst_netlist.md: HPST vs the paper
    tests/cases/              inputs written by this project (vectors, PCell CDL); tests/fixtures/: taken from elsewhere
    tests/test_models.py      Verilog and ngspice (hand CDL) against the vectors
    tests/test_checks_infra.py  DRC/LVS runners and abutment builder on kit cells
    tests/test_pcells.py      PCell grid: kit DRC; LVS of two variants against hand CDL
    tests/test_cells.py       every cell: build, kit DRC alone, LVS, abutment-array DRC, geometry vs kit LEF, LEF view
    tests/test_postlayout.py  every cell: Magic extraction, ngspice vectors at tt and ss
    tests/test_views.py       committed LEF = regenerated; LEF pins vs GDS; a moved pin is caught
    tests/test_kit_xor.py     no cell equals a kit cell; a copied kit cell is caught
    tests/test_dividers_gate.py  tspc_div2r_1 chain from reset (RESET_B tied off must fail); dmp23_1 2/3
    bolide/seu.py             `bolide seu`: strike bench, Qcrit bisection, reports/seu.md, Q-vs-charge PNG
    bolide/seu_layout.py      klayout.db LayoutToNetlist of a cell: storage-node drain spacing; HPST N3 cut
    bolide/sim/benches/seu.spice  the SEU bench template
    tests/test_seu.py         SEU pass marks at tt, damaged HPST (N3 cut, N1/N2 merged), CLI errors, JSON

## Row template and sizing

Template (`tech.Row`, values derived from kit rules; outline identical to sg13g2_stdcell):
height 3.78 um and site 0.48 um read from the kit LEF (`SITE CoreSite`); Metal1 rails
0.44 um (width of sg13g2_inv_1's rail in the kit LEF) centred on y = 0 (VSS) and y = 3.78
(VDD); tie strips centred on the cell edge under both rails (p+ substrate tie under pSD,
n+ well tie in NWell), one contact per site; NWell from y 1.75 to above the row,
overhanging the cell by 0.24 um; NMOS Activ starts at y 0.48, PMOS Activ ends at 3.30;
device columns on a 0.26 um diffusion-to-gate pitch (0.38 um in dense cells); routing rows
from y 0.52 on a 0.26 um pitch; cell width rounded up to whole sites.

Sizing (`bolide/sizing.py`, docs/cells.md): L = 0.13 um; W = Table I W/L ratio x 0.21 um:
transmission gates P/N 0.42/0.42 um, inverters and C-elements P 0.84 / N 0.42 um; gates not
in Table I use the inverter rule; no stack up-sizing. Exception: clkspl_1 INV3 PMOS 0.50 um.

## Cells

| cell | function | pins | storage nodes |
|---|---|---|---|
| celem2_1 | static inverting C-element (4T stack + conditional keeper), 12 T | A B -> Y | Y (YK its complement) |
| celem2clk_1 | clocked C-element, the paper's CE3 form, 6 T | A B CLK CLKF -> Y | Y (dynamic when not driven) |
| maj3_1 | majority X = AB+BC+CA (mirror gate + inverter), 12 T | A B C -> X | none (XN internal) |
| clkspl_1 | CLK/CLKF splitter (two inverters / always-on TG + inverter), 8 T | A -> CLK CLKF | none |
| hpst_latch_1 | HPST latch (Huang DATE 2014 Fig. 7), 28 T | D CLK CLKF -> Q | N1 N2 N3 N4 |
| ferst_latch_1 | FERST latch (reconstruction, see below), 24 T | D CLK CLKF -> Q | N1 N2 N3 N4 |
| dice_latch_1 | DICE latch with four access TGs, 20 T | D CLK CLKF -> Q | X1 X2 X3 X4 |
| tmr_latch_1 | three static latches + majority voter, 36 T | D CLK CLKF -> Q | L1 L2 L3, L1B L2B L3B |
| tspc_dff_1 | TSPC D flip-flop (9T + output inverter), 11 T | D CLK -> Q | S1 S2 QB (dynamic) |
| tspc_div2_1 | TSPC divide-by-2 (QB fed back), 11 T | CLK -> Q | S1 S2 QB |
| tspc_div2r_1 | TSPC divide-by-2, async RESET_B low -> Q=0, 15 T | CLK RESET_B -> Q | S1 S2 QB |
| dmp23_1 | dual-modulus 2/3 prescaler (NOR/AND gate + two TSPC flip-flops + buffer), 32 T | CLK MC -> Q | S11 S12 QB1 S21 S22 QB2 |

All cells also have VDD and VSS. Latches are transparent while CLK=0, CLKF=1 and latch
while CLK=1, CLKF=0.

## Choices made where the request was silent (docs/cells.md)

- Routing inside cells: Metal1 first, Metal2 where Metal1 cannot pass. The four latches
  (two clocks each, many crossing nets) and dmp23_1 also use Metal3: one full-width Metal3 trunk per
  clock (CLK over the PMOS row, CLKF over the NMOS row) and Metal3 tracks across. The LEF
  declares that metal as OBS; pins are Metal1 only (the labelled Metal1 piece of the net).
- Extraction default: Magic (on the machine, 0.3 s a cell, no extra venv). Magic reads a
  label on a non-rectangular pin as a plain label, so `bolide/extract.py` makes the CDL's
  pins ports (`port make`) before extracting; geometry is untouched. klayout-pex is not
  wired in yet.

- celem2_1 holds Y with a contention-free conditional keeper of minimum devices; the
  weak inverter-pair keeper needed L >= 1 um and depended on the corner.
- The clock convention above; TGs ON while transparent have NMOS on CLKF, PMOS on CLK.
- clkspl_1 matches CLK and CLKF delays with an always-on TG and a 0.50 um INV3 PMOS
  (skew 4.9 % of the cell delay at tt, pre-layout).
- DICE writes all four nodes through four TGs (input inverter gives DN); Q from X2.
- TMR: the voter is written flat in the same CDL (no subcircuit calls, which the kit LVS
  cannot read).
- FERST has no weak keeper on Q (a guessed one stopped CE3 from pulling Q high).
- HPST node names N1-N4 as in the paper's text; netlist reasoning in docs/hpst_netlist.md.

**FERST is a reconstruction.** The DSN 2007 paper (Fazeli et al.) and its figure were
not available; ferst_latch_1 follows the description of FERST in the HPST paper
(section II-B): HPST's base structure without TG3 and with an unclocked CE3. It must be
checked against the DSN 2007 figure before tape-out.

## PCells

`from bolide.pcells import place; c = place(layout, "nmos", w=1.0, l=0.13, nf=2)`.
W is per finger; the kit's LVS merges the fingers into one device of total width
W x nf, so a CDL for that cell says `w=2.00u ... ng=2`. Each MOS carries its own tie
(DRC-clean alone, latch-up rules included); `labels=True` adds Metal1 texts G D S B.

## Area (reports/area.md, `bolide area`)

| cell | sites | x dlhq_1 | target |
|---|---:|---:|---|
| hpst_latch_1 | 30 | 1.76 | <= 1.8, met |
| ferst_latch_1 | 25 | 1.47 | <= 1.8, met |
| dice_latch_1 | 21 | 1.24 | <= 1.2, missed: four access TGs + input inverter (20 T) need 10 gate columns; the router needs one spare column pair each side |
| tmr_latch_1 | 38 | 2.24 | <= 2.6, met |

## SEU (reports/seu.md, `bolide seu`)

    bolide seu --cell hpst_latch_1 --node N1 --corner tt   # Qcrit table (node, state, Qcrit, spacing)
    bolide seu --cell dice_latch_1 --node all --json       # one JSON object per node and stored value
    bolide seu --cell dice_latch_1 --node X1+X3            # a node pair struck together
    bolide seu --report                                    # reports/seu.md (4 latches x tt/ss/ff), 2 jobs

The extracted cell (Magic, parasitic C) is simulated in ngspice; a double-exponential
current (50 ps / 200 ps) goes into a labelled storage node during the latching phase only,
for both stored values, pushing the node to the opposite value; Qcrit is bisected up to
--qmax (1000 fC). Upset = Q wrong 2 ns after the strike or at the end of the latching phase.
Spacing = smallest distance between the node's drain diffusion and any other storage
node's, from a klayout.db LayoutToNetlist of the GDS. PNG: build/seu/q_vs_charge_tt.png.

Results (reports/seu.md): HPST, FERST and TMR show no upset up to 1000 fC on any storage
node at tt, ss and ff (every strike does drive its node past VDD/2). **DICE does not meet
its mark**: no single-node strike up to 1000 fC upsets it at any corner (the interlock
restores the node), so the paper's finite DICE Qcrit is not reproduced; the test for it is a
strict xfail, and the nearest check that holds is a two-node strike (X1+X3: about 52 fC at tt).
Every latch upsets under a two-node strike of a few tens of fC on its redundant pair.
HPST with N3 cut from INV1 (damage (a)) does not flip Q under the N1 sweep, as the seu issue
expected: CE2/CE3 mask it; INV1's floating input drives N1 off the data instead (N1 wrong
at the end of the latching phase for D=1). N1 and N2 merged (damage (b)) flips Q (about 65-85 fC).

## Damage that CI makes and must catch (so far)

Each damaged copy is made by code at test time (bolide/checks/damage.py); the intact cell
passes the same check in the same run.


| damage | caught by |
|---|---|
| Metal1 shape moved below M1.b on sg13g2_dlhq_1 | kit DRC (tests/test_checks_infra.py) |
| Metal1 polygon moved to 0.10 um of its neighbour in celem2clk_1 and hpst_latch_1 | kit DRC reports M1.b (tests/test_damage.py) |
| the only contact of a gate removed in celem2_1 and dice_latch_1 | kit LVS mismatch (tests/test_damage.py) |
| D and CLK labels swapped on hpst_latch_1; A and CLK on celem2clk_1 | kit LVS mismatch, and the extracted copy fails its vectors at tt (tests/test_damage.py) |
| only gate contact of dlhq_1 removed | kit LVS (tests/test_checks_infra.py) |
| a PCell CDL with the wrong width | kit LVS (tests/test_pcells.py) |
| CLK and CLKF exchanged on HPST | ngspice vectors (tests/test_models.py) |
| RESET_B of tspc_div2r_1 tied off | iverilog chain test (tests/test_dividers_gate.py) |
| LEF pin rectangle moved off its shape | LEF-vs-GDS check (tests/test_views.py) |
| a kit cell dropped in as ours | Activ/GatPoly/Metal1 XOR (tests/test_kit_xor.py) |
| HPST: CE1's output N3 cut from INV1 (Via1 removed in a GDS copy) | kit LVS; N1 sweep: N1 no longer ends the latching phase at D (Q does not flip, see SEU) (tests/test_seu.py) |
| HPST: N1 and N2 merged (extracted netlist) | N1 SEU sweep flips Q (tests/test_seu.py) |

## Structures: `bolide chain` and `bolide ring` (issue 6)

    bolide chain --cell dice_latch_1 --stages 64 [--row-stages 8] [--buffer sg13g2_buf_4] [--out DIR]
    bolide ring --stages 31 --divide 6 [--out DIR]
    make pictures        # build/pictures/chain_hpst_8.png, build/pictures/ring_div_31_6.png

![8-stage HPST chain in 4 flipped rows (after `make pictures`)](build/pictures/chain_hpst_8.png)
![ring 31 / divide 6 (after `make pictures`)](build/pictures/ring_div_31_6.png)

(The PNGs are generated, 40-140 kB, and not committed.)

Each writes into `build/structures/NAME_N[_K]/` (or `--out`): `NAME.gds`, `NAME.cdl` (instances
of the hand CDL and of the kit CDL subcircuits, generated from the structure description),
`NAME.v` (structural Verilog) and `bench/*_tb.spice` (the ngspice bench, here on the CDL; the
tests run the same bench on the Magic extraction). Missing bolide cells are built into
`build/cells` first. Top cells: `chain_hpst`, `chain_ferst`, `chain_dice`, `chain_tmr`,
`chain_dlhq` (kit reference), `ring_div`; ports `D CK -> Q` / `EN -> OUT`, plus the
structure's own `VDD VSS` (Metal2 straps, labelled, one pair per structure).

- Rows: 3.78 um, flipped alternately (shared rails), cells abut at their prBoundary; short
  rows are filled with kit `sg13g2_fill_*`; Metal1 rails are joined at both row ends by a
  VSS and a VDD Metal2 strap.
- Chain: stage i = `clkspl_1` + master + slave (master CLK=ck/CLKF=ckf, slave swapped: Q
  takes D at the rising edge of CK; dlhq: GATE=ckf / GATE=ck). One splitter per stage:
  a splitter per row of 16 latches gave post-layout CLK/CLKF edges of ~1 ns that never
  reached the rails at a 2 ns period. Data runs left to right in every row; the next row
  is reached through a Metal4 column on the right. 8 stages per row by default.
- Ring: `sg13g2_nand2_1` (A=EN) + N-1 `sg13g2_inv_1`, then K `tspc_div2_1` in series and
  `sg13g2_buf_8` to `OUT` (pad side); the ring node and divider outputs carry labels
  `RING`, `DIV1..K` for the measurements.
- Routing never enters the cells' Metal1-3: `bolide/structures/access.py` finds for each
  pin a Via3 point (on the net's Metal3, or Metal2/Metal3 pads with Via1/Via2 where the
  kit spacing/enclosure rules leave room, computed from the cell geometry), a Metal4 stub
  runs through it and each net of a row takes a Metal5 track (`bolide/structures/rows.py`).

Measured here (8 cores shared with other jobs, so times are pessimistic):

| check | instance | result | time |
|---|---|---|---|
| kit DRC --no_density (deep) | chain dice 64 | 0 errors | 34 s |
| kit DRC | ring 31/6; 4-stage chains of hpst, tmr, dice, dice+buf_4, dlhq | 0 errors each | 24-29 s each |
| kit DRC / LVS | chain tmr 256 stages (32 rows, 768 cells, 353 x 121 um) | 0 errors / match | 64 s / 11 s |
| kit LVS (deep) | dice 64, ring, the 4-stage chains | match | 3-6 s each |
| iverilog, 2N bits | 4-stage chains, dice 64 | shifts | < 1 s each |
| ngspice on Magic extraction, 8 bits | 4-stage hpst, tmr, dlhq, dice+buf_4 at tt (2 ns clock) and ss (4 ns clock) | all bits right | 10-57 s tt, 12-130 s ss |
| ngspice on Magic extraction | ring 31/6 at tt | ring 405.7 MHz (2.465 ns), DIV6/OUT 6.339 MHz, ratio 1.0000 | 11 min |
| ngspice on Magic extraction | ring 31/6 at ss (nightly) | ring 254.3 MHz (3.932 ns), DIV6/OUT 3.974 MHz, ratio 1.0000 | 15 min |
| ngspice on Magic extraction | dice+buf_4 64 stages, 128 bits (nightly) | not finished: stopped after 78 min at tt (the 11 ns sample ran 22 s per 2 ns clock) | > 78 min tt here, ss about twice that |

Ring check: the divided period (mean of DIV6 rising edges after the first) over ring period
(mean of RING rising edges after 3) x 2^6 must be within 1 % of 1 (OUT likewise); the ring
period must lie in 0.2-20 ns. Chain check: bit j of a 7-bit LFSR pattern is set half a
period before rising edge j and read just before edge j+N (> 0.8 VDD or < 0.2 VDD).
Clock period: hpst_latch_1 chains lose 0s at ss with a 2 ns (5 of 8 bits wrong) and a 3 ns
clock (3 of 8) and shift at 4 ns, so the bench clocks ss at 4 ns; tt shifts at 2 ns.

CI cost of tests/test_structures.py, measured here with one worker on the shared machine:
33 passed, 3 skipped (nightly), 1 expected failure in 26 min 51 s; the ring at tt alone is
14 min (837 s), the 14 DRC/LVS runs 6 min, the 8 small-chain simulations 8 min, iverilog
< 1 s. `BOLIDE_NIGHTLY=1` adds the ring at ss (15 min) and the 64-stage shift at tt and ss.

**Known failures (kept as strict expected failures in tests/test_structures.py):**
- `dice_latch_1` cannot drive another `dice_latch_1`: Q is the storage node X2 with no
  output stage, and the next latch's core wins through its access TGs (pre-layout tt: writing
  0 into a slave that holds 1 pulls the master's Q to 0.43 V, the slave keeps 1). Even a kit
  `sg13g2_buf_1` between the latches is overpowered (0.80 V for a 1); `sg13g2_buf_4` shifts.
  So the plain DICE chain builds, is DRC/LVS clean and shifts in Verilog, but not in
  ngspice; `--buffer sg13g2_buf_4` is the nearest chain that does. The cell needs an output
  (or input) buffer: a cell decision for the library.
- `ferst_latch_1`: its D pin is a 0.16 um Metal1 strip between Metal2 wires 0.32 um apart and
  under both Metal3 clock trunks; no DRC-clean Via1/Via2 stack reaches it, so
  `bolide chain --cell ferst_latch_1` stops with a one-line error. The cell needs a reachable
  D (e.g. a wider Metal1 landing clear of Metal2).
- The 64-stage post-layout shift (192 clock periods, ~4500 transistors plus parasitics) takes
  hours of ngspice: it runs only with `BOLIDE_NIGHTLY=1` (on the buffered DICE chain).

## Status

Built, kit-DRC clean alone and in the abutment array, LVS-matched to the hand CDL, and
passing their vectors after Magic extraction at tt and ss: celem2_1, celem2clk_1, maj3_1,
clkspl_1, hpst_latch_1, ferst_latch_1, dice_latch_1, tmr_latch_1, tspc_dff_1,
tspc_div2_1, tspc_div2r_1, dmp23_1. Not started: Liberty/characterization, compare.md, OpenROAD block,
structures (chain, ring), leak, chip.

`make test` on this machine (8 cores, pytest -n 2): 270 tests, 8 min 55 s.
