make all
make test

# bolide

`make all` creates `.venv`, pip-installs bolide with klayout from PyPI and builds every
cell into `build/cells` (`bolide build`); `make test` runs the whole test suite
(`pytest -n 2`, kit DRC/LVS included), then prints the unmet figures (reports/unmet.md) and
the test counts as its last line. CI runs `.ci/run`: the Debian packages of
`.ci/debian-packages` (`apt-get update` once, then `apt-get install`), then exactly `make test`.
It passes on a clean clone with an empty HOME (`HOME=$(mktemp -d) CI=true bash .ci/run`).

## Unmet figures (reports/unmet.md)

One list holds every target the library does not meet today, one row each: target, measured
value, command that measures it. `make test` prints it after the test summary (`bolide
unmet` prints it any time); `make release` refuses while it holds a row (a release is the
views and the GDS built from source in the kit's shape: lef/ lib/ cdl/ verilog/ gds/, as
build/release/bolide-VERSION.tar.gz). A check beside a measured target
(`bolide.unmet.problem`) fails both when its target is met and the row is still there
(stale) and when the target is missed without a row. Checks that do not fit CI's 60-minute
budget are not in the suite: their make targets measure them (`make chain64`, `make
ring-ss`, `make chip-hv`, `make chip-density`, `make io-lvs`) and their figures are rows.
Nothing in the suite is skipped or expected to fail; a missing tool is a failure with a
one-line reason. Every cell, command and fault the request names is listed in
tests/cases/request_items.csv; one not built yet has a row of its own id (dmp45_1 today,
with the command that will build it), and
tests/test_unmet.py fails when a built item keeps its row or an unbuilt one has none.

Hardened latches (HPST, FERST, DICE, TMR, Quatro and its common-centroid twin) and their supporting cells for the open IHP
SG13G2 kit, drawn in Python on `klayout.db`. Cells sit in the 3.78 um rows of
`sg13g2_stdcell` (0.48 um CoreSite, Metal1 rails and pins, own ties) and abut its cells.

## Dependencies and how they are installed

| what | why | how |
|---|---|---|
| Python 3.11 with venv/pip | everything | on the machine (`python3`) |
| `klayout==0.30.8` (PyPI wheel) | drawing, GDS/LEF, PCells, report reading; **and the Python that runs the kit's `run_drc.py` / `run_lvs.py`** | `make install` into `.venv` |
| matplotlib (PyPI) | plots of sweeps | `make install` |
| pytest, pytest-xdist | tests, 2 workers | `make install` (`.[test]` extra) |
| klayout-pex (PyPI, Python 3.12) | the extraction cross-check | created on first use in `build/kpex-venv` from the machine's pyenv Python 3.12.1 |
| IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` | layers, rules, site, rails, DRC/LVS decks, models, kit cells | on the machine (default `/opt/pdk`) |
| klayout, magic, netgen, ngspice, openroad, sta, yosys, iverilog, ORFS (`$FLOW_HOME`) | DRC/LVS decks, extraction, simulation, STA, the block | on the machine (`PATH`, /usr/local and /opt) |
| make, git, util-linux, tar, gzip, sed; Tcl/Tk 8.6, tcllib, libgomp1, libpython3.13, python3-yaml | the Makefile and tests; libraries the EDA tools load; ORFS's defaults.py | Debian: `.ci/run` installs `.ci/debian-packages` |

Nothing else. No kit file is copied into the repository; run-time copies go to `build/`.
The kit decks run with the project's own interpreter (`.venv/bin/python`, klayout from
PyPI), never with the machine's `$PYTHON_EXE`, which on a fresh machine may lack klayout;
`BOLIDE_DECK_PYTHON` names another. Before the first deck runs, bolide checks that this
Python imports `klayout.db`; if not, one line names the interpreter and the fix.

## Layout of the repository

    bolide/tech.py            kit layers (.lyp), rule values (.json), CoreSite and rail read from kit files; Row template
    bolide/kit.py             checked paths into the kit ($PDK_ROOT, stdcell GDS/LEF/CDL, decks) and the deck Python
    bolide/devices.py         drawing primitives: box, cont_column, poly_contact, via1, mos, tie, rail
    bolide/pcells.py          KLayout PCell library "BOLIDE" (nmos, pmos, contact, via1, subtie, welltie, rail); place()
    bolide/cellgen.py         row-cell generator: hand-placed two-row plan -> devices, ties, rails; rip-up router (Metal1-3)
    bolide/extract.py         Magic extraction with parasitics (ext2spice cthresh 0) into build/
    bolide/checks/kit_xor.py  XOR of Activ/GatPoly/Metal1 against every kit cell of the same size
    bolide/checks/lefcheck.py LEF pins on their own net's metal (traced from the label); PORT + OBS = GDS; SIZE
    bolide/reports/area.py    reports/area.md (`bolide area`): widths beside sg13g2_dlhq_1
    bolide/reports/compare.py reports/compare.md (`bolide compare`): latches and dividers beside the kit
    bolide/reports/barplot.py grouped bar charts as PNG on klayout.db / klayout.lay
    bolide/sizing.py          device widths from the paper's Table I ratios
    bolide/cells/NAME.py      one placement plan (CellPlan) per cell; NAMES lists the library
    bolide/cli.py             `bolide cell NAME --out DIR`, `bolide build --out DIR [--lib lib/lef]`, `bolide area`, `bolide compare`, `bolide extract`, `bolide list`
    bolide/block/             the OpenROAD blocks: flow run and checks (flow.py), Verilog->CDL (cdl.py)
    bolide/checks/porosity.py metal, blocked tracks and pin landings read from a LEF (reports/porosity.md)
    flow/block_dense/, flow/block/, flow/block_dense_platform/  ORFS designs: CI's dense block, the one-lane
                              base config it includes, the dense block on the platform's tracks
    bolide/cli.py             `bolide cell NAME --out DIR`, `bolide build --out DIR [--lib lib/lef]`, `bolide area`, `bolide list`
    lib/lef/NAME.lef          committed LEF of each cell (CI regenerates and compares)
    bolide/views/lef.py       LEF macro of a generated cell (shape of the kit's stdcell LEF)
    bolide/checks/drc.py      run_drc: the kit's run_drc.py, --no_density unless density=True, verdict from the .lyrdb
                              run_drc_batch: many small layouts 40 um apart in one run, markers given back by position
    bolide/checks/density.py  the kit's filler.py on the die, then the kit DRC with density (make chip-density)
    bolide/checks/lvs.py      run_lvs: the kit's run_lvs.py, verdict from KLayout's log
    bolide/structures/abutment.py  build_abutment_array: 3 flipped rows, cell beside itself, its mirror, kit cells
    bolide/structures/header.py    header_hv: thick-oxide sg13_hv_pmos standby header (schematics/header_hv.cdl)
    bolide/structures/chip.py      the padded die: sg13g2_io ring, kit bond pads and seal ring, core, core CDL, pads.md
    bolide/structures/metal.py     metal stacks and via arrays for structure wiring
    bolide/checks/supply.py        separate-supply check of the die (metal connectivity)
    bolide/checks/io_lvs.py        kit LVS of the kit IO cells vs a syntax-converted copy of the kit IO CDL (make io-lvs)
    bolide/leak_header.py          `bolide leak` section 4: standby behind the header held off (hv, thin-oxide lv)
    bolide/reports/picture.py      PNG of a GDS through KLayout (make chip-picture)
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
    docs/quatro.md            the Quatro pair: circuit reading, sizing study, layouts, SEU and charge-sharing model
    tests/cases/              inputs written by this project (vectors, PCell CDL); tests/fixtures/: taken from elsewhere
    tests/test_models.py      Verilog and ngspice (hand CDL) against the vectors
    tests/test_checks_infra.py  DRC/LVS runners and abutment builder on kit cells
    tests/test_pcells.py      PCell grid: kit DRC; LVS of two variants against hand CDL
    tests/test_cells.py       every cell: build, kit DRC alone, LVS, abutment-array DRC, geometry vs kit LEF, LEF view
    tests/test_postlayout.py  every cell: Magic extraction, ngspice vectors at tt and ss
    tests/test_views.py       committed LEF = regenerated; LEF pins vs GDS; a moved pin is caught
    tests/test_kit_xor.py     no cell equals a kit cell; a copied kit cell is caught
    tests/test_dividers_gate.py  tspc_div2r_1 chain from reset (RESET_B tied off must fail); dmp23_1 2/3
    tests/test_compare.py     HPST beside dlhq_1 (kit Liberty as reference), divider fmax, Magic vs kpex
    bolide/seu.py             `bolide seu`: strike bench, Qcrit bisection, reports/seu.md, Q-vs-charge PNG
    bolide/seu_layout.py      klayout.db LayoutToNetlist of a cell: storage-node drain spacing, inverter inputs
    bolide/sim/benches/seu.spice  the SEU bench template
    tests/test_seu.py         SEU pass marks at tt, HPST faults (N3 cut, N1/N2 merged, planted from tests/faults), CLI errors, JSON
    tests/test_chip.py        header DRC/LVS (wrong-W CDL caught), full die: ring closes, supplies, M2 short caught, pads.md, core CDL holds the structures, core LVS (D/CLK swap caught), die DRC (plain die; header die: `make chip-hv`), kit IO CDL converted copy is read
    bolide/liberty/           characterization after extraction and Liberty writer (`bolide lib`, section Liberty); diff.py the entry-by-entry comparison (`bolide libdiff`, `bolide resolution`)
    lib/liberty/*.lib         committed Liberty, one per corner
    studies/char_cost.py      benchmark: characterization cost with and without the saved prefix state, same run
    tests/test_synth.py       ORFS synthesis (abc, abc_new) with each committed Liberty keeps every cell; every output has a function
    tests/test_liberty.py     Liberty: regenerated = committed (entry by entry), one arc per cell and corner re-simulated (tests/cases/spot_arcs.csv; halved, +-11 % caught, +-9 % passes), sta, pin lists
    tests/test_liberty_diff.py  the regeneration comparison on damaged copies: each kind just past / inside its tolerance, groups, garbled lines, x1.05 everywhere, the faults of tests/cases/liberty_faults.csv
    tests/test_lvs_gate.py    the cell LVS gate at its limits: W/L 1.2e-6 off fails, 0.8e-6 passes; two ports swapped fails; views hold the one pin order
    tests/test_faults.py      every planted fault under tests/faults/ says so in its first lines and is used; the package holds no fault-maker
    tests/faults/             planted faults: unified diffs of committed files (*.patch) and layout/netlist edits (*.py), applied to copies by tests/faultkit.py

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
| dice_latch_1 | DICE latch, input inverters D->DN->DP and four access TGs, 26 T | D CLK CLKF -> Q | X1 X2 X3 X4 |
| tmr_latch_1 | three static latches + majority voter, 36 T | D CLK CLKF -> Q | L1 L2 L3, L1B L2B L3B |
| tspc_dff_1 | TSPC D flip-flop (9T + output inverter), 11 T | D CLK -> Q | S1 S2 QB (dynamic) |
| tspc_div2_1 | TSPC divide-by-2 (QB fed back), 11 T | CLK -> Q | S1 S2 QB |
| tspc_div2r_1 | TSPC divide-by-2, async RESET_B low -> Q=0, 15 T | CLK RESET_B -> Q | S1 S2 QB |
| dmp23_1 | dual-modulus 2/3 prescaler (NOR/AND gate + two TSPC flip-flops + buffer), 32 T | CLK MC -> Q | S11 S12 QB1 S21 S22 QB2 |
| quatro_latch_1 | Quatro latch (docs/quatro.md), input inverters D->DB->DT, four access TGs, regular layout, 30 T | D CLK CLKF -> Q | A B C DD |
| quatro_cc_latch_1 | the same circuit, its B/C pair laid out common-centroid, 30 T | D CLK CLKF -> Q | A B C DD |

All cells also have VDD and VSS. Latches are transparent while CLK=0, CLKF=1 and latch
while CLK=1, CLKF=0.

## Choices made where the request was silent (docs/cells.md)

- Routing inside cells: Metal1 first, Metal2 where Metal1 cannot pass. The four latches
  (two clocks each, many crossing nets) and dmp23_1 also use Metal3: one full-width Metal3 trunk per
  clock (CLK over the PMOS row, CLKF over the NMOS row) and Metal3 tracks across. The LEF
  declares that metal as OBS; pins are Metal1 only (the labelled Metal1 piece of the net).
- Extraction default: Magic (on the machine, 0.3 s a cell, no extra venv). Magic reads a
  label on a non-rectangular pin as a plain label, so `bolide/extract.py` makes the CDL's
  pins ports (`port make`) before extracting; geometry is untouched. Magic stays the
  default because it needs nothing beyond the machine, is 15x faster than kpex (0.3 s vs
  5 s a cell) and is what the post-layout vector tests use. klayout-pex (2.5D engine, CC
  mode) is kept runnable as the cross-check: `bolide extract --engine kpex CELL`
  (`--install-kpex` creates `build/kpex-venv` from the pyenv Python 3.12.1 and pip-installs
  klayout-pex there); tests/test_compare.py holds HPST's D->Q under both within 15 %.

- celem2_1 holds Y with a contention-free conditional keeper of minimum devices; the
  weak inverter-pair keeper needed L >= 1 um and depended on the corner.
- The clock convention above; TGs ON while transparent have NMOS on CLKF, PMOS on CLK.
- clkspl_1 matches CLK and CLKF delays with an always-on TG and a 0.50 um INV3 PMOS
  (skew 4.9 % of the cell delay at tt, pre-layout).
- DICE writes all four nodes through four TGs fed by two-finger inverters D -> DN -> DP, so
  D drives only gates (any kit buffer writes it); Q = !X2 through the output inverter.
- TMR: the voter is written flat in the same CDL (no subcircuit calls, which the kit LVS
  cannot read).
- FERST has no weak keeper on Q (a guessed one stopped CE3 from pulling Q high).
- HPST node names N1-N4 as in the paper's text; netlist reasoning in docs/hpst_netlist.md.
- Quatro (docs/quatro.md): the circuit is one reading of section 2 of the Quatro
  common-centroid paper (its Fig. 2 did not survive and the original Quatro publication was
  not available): N1, N3 (pull-downs of A, C) gated by B; N2, N4 (B, DD) by C; P1, P3 (A, C)
  by DD; P2, P4 (B, DD) by A. The paper's node D is DD (D is the data pin). N2 and N3 are
  1.68 um (4x the N rule, two fingers of 0.84 um): with them only B and C have a finite Qcrit,
  as the paper says; at 0.42 um every node upsets near 50 fC, at 0.84 um A and DD still do
  (pre-layout sweep in docs/quatro.md). All four nodes are written (B and C alone do not flip
  the cell), through TGs from two-finger inverters D -> DB -> DT, as DICE; Q = !B. The
  common-centroid twin places P2 | P3 P3 | P2 (N2 | N3 N3 | N2) in its rows; the paper's
  placement figure did not survive either.

**FERST is a reconstruction.** The DSN 2007 paper (Fazeli et al.) and its figure were
not available; ferst_latch_1 follows the description of FERST in the HPST paper
(section II-B): HPST's base structure without TG3 and with an unclocked CE3. It must be
checked against the DSN 2007 figure before tape-out.

## Liberty (`bolide lib`, lib/liberty/)

    bolide lib [--corner tt|ss|ff|all] [--cells ...] [--jobs N] [--out lib/liberty]

Each cell of `bolide.cells.NAMES` is extracted with Magic (`build/cells/NAME.gds` ->
`build/run/<worker>/char/extract/`, cells are built first when missing) and characterized on the
extracted netlist with ngspice and the kit models; one library per corner:

| file | kit model section | VDD | temperature |
|---|---|---|---|
| lib/liberty/bolide_tt_1p20V_25C.lib | mos_tt | 1.20 V | 25 C (kit's typ name; the vector tests use 27 C) |
| lib/liberty/bolide_ss_1p08V_125C.lib | mos_ss | 1.08 V | 125 C |
| lib/liberty/bolide_ff_1p32V_m40C.lib | mos_ff | 1.32 V | -40 C |

Shape of the kit's sg13g2_stdcell libraries: ns, pF, pW, V, uA; 50 % delay and 20/80 %
slew thresholds; the kit's own templates and axes, read from the kit Liberty file
(7x7 delay/transition/power: slew 0.0186-2.5074 ns x load 0.001-0.3 pF; 4x4
constraints; 4-point min pulse width). An input of slew s is a linear ramp of s/0.6.

How (bolide/liberty/: specs.py what is measured, bench.py deck writer, char.py driver,
writer.py, parse.py reader, check.py spot check; templates
bolide/sim/benches/char_tran.spice and arc_check.spice):
- Delay, transition and internal energy: one deck per input slew holding 7 DUT copies
  (one per load), each with its own supply source; the input sequence of the cell's
  bench is applied and every output edge after a related-pin edge is measured with
  `.meas`. Internal energy = supply energy in the step minus C_load*VDD^2 for a rising
  output (STA adds the load's share itself).
- Pin capacitance: charge drawn from the input's source over its edge / VDD (fastest
  slew, smallest load), rise and fall.
- Leakage: every reachable state (inputs and, for cells with state, the output) is
  reached by a short transient (30 ns hold); then a DC op of that state, with the outputs
  and the cell's labelled internal nodes held through 10 Mohm at the voltages the
  transient left (clamped to the rails), gives the supply current. The hold keeps a
  floating node (celem2clk_1's Y when not driven, TSPC dynamic nodes) in its state while
  hardly loading a driven one; the current a floating node leaks away is its own
  discharge, not the supply's. Only legal clock phases (CLK != CLKF) are listed.
- Setup/hold (D of the latches and tspc_dff_1; MC of dmp23_1): the D edge is swept around the clock
  edge, a 5-point grid over -3..2 ns then bisection (value = bracket midpoint), copies in
  decks of 6. A bracket is halved until it is at most 4 % of the entry it gives and at
  most 39 ps, or down to 0.61 ps (1.25 ns / 2^11) for an entry below 15 ps: one bracket is
  what a sweep point classified the other way moves an entry by, so the regeneration
  check (below) sees a change of 5 % on every entry above 12 ps. Only the fastest data and
  clock slew point is swept over the whole range; the other points start from a 0.625 ns
  window around the value predicted from their neighbours (previous slew, or a straight
  line through the previous two) and are halved the same way; a boundary outside the
  window is still found (the bracket then reaches the range end and is halved from there);
  with the former fixed 39 ps brackets this seeding took hpst_latch_1 tt from 180 copies to
  133, its min pulse width from 56 to 35. These pass/fail decks run
  at reltol 1e-5, trtol 0.5: a latch near its decision point follows the integration
  error (hpst_latch_1 tt, 2.5 ns D edge: setup 0.75 ns at reltol 1e-3, 0.85-0.90 ns at
  1e-4, 0.90-0.95 ns at 1e-5 and with 20 ps steps / trtol 0.1). The pass mark is the output
  firmly (80 % / 20 % of VDD) at the new value (setup) or still at the old value (hold)
  12.7 ns later. With this pass/fail mark the two boundaries fall in the same bracket,
  so hold = -setup to within one bracket. Run time: the 4x4 tables are simulated at slews
  0.0186, 1.263 and 2.5074 ns (3x3) and the 0.51636 ns row/column is interpolated
  linearly (on hpst_latch_1 at tt the interpolated row differs from a simulated one by
  at most 60 ps). dmp23_1 has no reset: a phase-finding run (MC held at its old value,
  8 clock edges) finds the first edge whose state is Q1=0, Q2=1, the edge where MC decides
  the next Q1 (MC=1 keeps Q1=0, MC=0 sets it); MC switches around that edge.
- Saved prefix state (setup/hold and min pulse width): every copy of these benches first
  waits or clocks the cell into the tested state (a flip-flop's or divider's bench: up to
  four clock periods; dmp23_1: until the edge where MC decides), and that part is the same
  for all copies of a bench. It is simulated once, one copy up to a split time before the
  earliest start of any tested edge (0.5 ns margin), and every cell node's voltage there
  (and Q at any reference time before it) is kept; each copy then runs from the split on,
  its nodes set with `.ic`, its later edges shifted (char._q_at). A split through an edge
  is an error. One copy of tspc_div2_1 run both ways shows the same Q within 1 mV
  (tests/test_liberty.py -k saved_prefix). Cost at tt, both methods in one run of
  `taskset -c K .venv/bin/python studies/char_cost.py CELL` (one core per cell, four cells
  at a time, then dmp23_1 alone; commit 2a94375; CPU seconds of ngspice, time points summed
  over the decks):

  | cell | CPU s, full prefix | saved state | ratio | time points ratio | tables |
  |---|---:|---:|---:|---:|---|
  | celem2_1 | 16.0 | 17.5 | 1.09 | 1.00 | agree (no constraint bench: the ratio is noise) |
  | hpst_latch_1 | 90.3 | 81.3 | 0.90 | 0.89 | agree |
  | tspc_dff_1 | 91.8 | 55.2 | 0.60 | 0.43 | one pulse width 12.84 -> 13.67 ps |
  | tspc_div2_1 | 38.2 | 23.9 | 0.63 | 0.41 | agree |
  | dmp23_1 | 251.9 | 138.5 | 0.55 | 0.44 | agree |

- A cell that does not work with the slowest table slews gets `max_transition` on that
  pin = the last slew that works. "Works" is checked per slew row: every copy must switch
  its outputs at the same steps of the bench as the fastest-slew, smallest-load copy
  (tspc_div2_1 at tt does not toggle with a 2.5 ns clock edge; dmp23_1 at ff stops
  dividing with a 1.26 ns edge and toggles on both edges with 2.5 ns, which earlier
  versions measured as delays). The rows beyond the limit repeat the last working row so
  the table stays 7x7 (STA flags such a clock instead of timing it); a linear
  extrapolation used before gave negative delays.
- Decks run with gear integration; a deck that stops with "timestep too small" (seen
  once, dice_latch_1 with both clocks switching) is rerun with trapezoidal integration.
- The netlist ngspice reads is the Magic netlist with its elements sorted by content
  and renamed in that order (bench.canonical_order): Magic writes the same parasitics in a
  different order and numbering on every extraction, and ngspice's results follow the
  element order (tables regenerated from two extractions differed by up to 0.34 %, and
  the change to the canonical order itself moved transitions and energies by up to 0.97 %),
  so two extractions of one layout now give one deck and one table.
- Min pulse width: the shortest clock pulse (50 %-50 %) after which Q is right: a latch's
  transparent pulse must carry D=1 to Q; a flip-flop's or divider's tested edge (the
  rising edge that starts a high pulse, or ends a low pulse) must change Q (Q just before
  that edge against Q one phase after it; for tspc_dff_1 D is set so that the tested edge
  loads the opposite value). A pulse narrower than its ramps is a triangle that peaks
  short of the rail (both ramps keep the table slew), so its 50 % width is still w. Sweep
  0-6 ns (9-point grid, then bisection to 4 % of the entry and at most 23 ps, or down to
  0.37 ps = 0.75 ns / 2^11 for an entry below 9 ps); a slew at which no width up to 6 ns works
  is an error, except beyond the clock's max_transition, where the value repeats the last
  working slew. A value of 0 means a pulse that only just reaches 50 % already works.
- Parallel: a process pool over (cell, corner), `--jobs` (default 2, capped at the CPU
  count), one ngspice thread per job (`set num_threads=1` in the run's .spiceinit copy;
  ngspice otherwise evaluates on 2 OpenMP threads: 6.92 s CPU against 5.78 s on one); progress line per finished cell/corner; cache in
  build/char/cache keyed by a hash of the extracted netlist, the bench template, the
  characterizer sources, the corner and the axes (an unchanged cell is not re-simulated).

Cost: the whole library at three corners, fresh cache, `taskset -c 0-3 bolide lib --corner all
--jobs 4` (commit 2a94375, saved prefix states): **598 s wall on 4 cores, 2567 s summed**
(commit 86da6fc, without saved states, `--jobs 3` on 3 cores: 1194 s wall, 3551 s summed); in
the CI run of commit d531ce9 (CI stage times) tests/test_liberty.py took 3004 s summed, about
25 min of the 2 cores, 2.5x the 10-minute target (row char_time).
Per cell and corner in the 4-core run: dmp23_1 134-156 s, tmr_latch_1 114-121,
quatro_cc_latch_1 90-95, hpst_latch_1 75-106, quatro_latch_1 86-90, ferst_latch_1 79-83,
dice_latch_1 73-77, tspc_dff_1 44-53, tspc_div2r_1 37-40, tspc_div2_1 23-26. Before the constraint brackets were
refined (fixed 39 ps / 23 ps), the same cells cost, one corner at tt on one core each, three
at a time: hpst_latch_1 82 s, tspc_dff_1 59 s, dmp23_1 199 s; with brackets of 4 % or 2.44 ps
(no 39 ps cap) 87, 92 and 320 s. Profile of one
corner (tt, one core, quiet, before the redraw of four cells): hpst_latch_1 108 s = delay 39 +
setup/hold 52 (133 copies) + mpw 15 + leakage 2; dmp23_1 327 s = delay 55 + setup/hold 152 (116
copies of a bench that first clocks the prescaler into the state where MC decides) + mpw 117
+ phase finding 4; each ngspice start reads the kit's model library (0.13 s of a 0.24 s
start; about 1750 decks for the library). The cost is the PSP model: the decks are already
split where that is cheapest (one deck per slew row: merging the 7 rows into one deck cost
2.3x the device evaluations; one copy per deck saved 20 % of them and lost it again in
per-deck start-up), the delay decks were made cheaper (1 ns step cap, trtol 0.5: 538
instead of 984 points) and the constraint sweeps need 26-43 % fewer copies (seeded from
neighbouring slews), but the pass/fail decks had to become tighter (reltol 1e-5, see
setup/hold above), which took most of that back. Files: 221-222 kB each.

Known problems (found by the checks, not fixed yet):
- Delay-bench time step (fixed): the decks ran with a 0.2 ns step cap, which
  put most time points on settled outputs and still left 20/80 % slews of fast edges up
  to 26 % off (dmp23_1 ss CLK->Q fall transition, 0.0186 ns, 1 fF: 44 ps against 35 ps
  on a 20 ps-step, reltol 1e-5 reference deck; hpst_latch_1 tt worst 7.9 % slew, 7.1 %
  energy). They now run with a 1 ns step cap and truncation-error tolerance trtol 0.5:
  538 time points instead of 984 on the hpst_latch_1 tt CLK deck, within 0.5 % (delay,
  slew) and 3.1 % (energy) of the reference (dmp23_1: 1.1 % / 0.75 %). Regenerating
  changed the median table entry by 0.5 %, the small-load transitions by up to 24 %.
  The spot check now agrees within 0.8 % on 13 seeds (it was up to 3.6 %).
- Delay-bench numerics (fixed): with reltol 1e-3 short delays came out low
  (hpst_latch_1 CLKF->Q fall, ff, 0.174 ns, 1 fF: 43 ps against 58 ps on the one-DUT
  10 ps-step bench; CI's spot check failed on it). The table decks now run at reltol
  1e-4 (56 ps there; 1.13x the run time). The spot check re-simulates a table point
  (random arc, corner, slew index 0-3, load index 0-4), not a point between them:
  bilinear interpolation between exactly simulated grid values is itself 11 % below the
  simulation at (0.2196 ns, 10.9 fF) on that arc, so an off-grid point measures the
  kit's axes, not our table. 24 seeds here: largest difference 3.6 %.
- Leakage of states with a floating or dynamic node (fixed): averaging the transient
  gave celem2clk_1 a negative cell_leakage_power (-259 pW at tt; -3.65 nA in the state
  A=B=1, Y floating high) and hpst_latch_1 2.2 nA in a holding state where nodes had not
  settled. With the held DC op every state is positive (celem2clk_1 0.01-74 pW at tt,
  hpst_latch_1 104-281 pW, beside 160-190 pA from reports/compare.md's own DC bench).
  tspc_div2_1 with CLK low and Q = 0 keeps 7.2 nA at tt: the transient leaves its dynamic
  QB at 1.02 V, so the output and S1 inverters conduct a little; that is the state.

- Min pulse width (fixed): the tables were 0 at every slew but the fastest
  (latches) and 2.49 ns at some slews for the dividers. Two bench faults: a pulse shorter
  than its ramp was drawn as a full-swing pulse as wide as the ramp (the PWL pushed the
  second ramp after the first), and the dividers' low-pulse mark compared Q across two
  rising edges (a divide-by-2 toggled twice: never "changed"). Now (tt): hpst_latch_1
  0.18 / 0.46 / 0.69 / 0.95 ns over the four slews; tspc_div2_1 high 0.11 / 0.32 / 0.48 /
  0.72 ns, low 0.04 / 0.08 / 0 / 0 ns.
- Characterization time: about 22 min of CI's 2 cores for the library (above), 2.2x the
  10-minute target. CI pays it on every landing, since it regenerates every cell at every
  corner.

Model per cell type:

| cell | Liberty model |
|---|---|
| celem2_1 | `statetable ("A B", "IQ")` (L L -> H, H H -> L, otherwise IQ holds) and `internal_node : "IQ"` on Y: the Verilog model; A->Y and B->Y negative_unate combinational arcs, measured with the other input already at the new value; leakage per (A, B, Y) state |
| celem2clk_1 | `function "!A"`, `three_state "((!CLK+CLKF)+(A^B))"` = the Verilog model (Y driven only when CLK=1, CLKF=0 and A=B); A/B arcs while driven; CLK (positive_unate) and CLKF (negative_unate) `three_state_enable` arcs; disable arcs are not characterized |
| maj3_1 | combinational, X = AB+BC+CA; each input measured with the other two differing |
| clkspl_1 | combinational CLK = A, CLKF = !A |
| hpst/ferst/dice/tmr_latch_1 | `latch` with enable `CLKF*!CLK`, data_in D; D->Q combinational (transparent); CLK falling_edge / CLKF rising_edge opening arcs (both switched together, as clkspl_1 drives them); setup/hold of D to CLK rising and CLKF falling (same numbers); min pulse width of the transparent phase (CLK low / CLKF high) |
| tspc_dff_1 | `ff` clocked_on CLK, next_state D; CLK->Q rising_edge; setup/hold; min pulse width high and low |
| tspc_div2_1, tspc_div2r_1 | `ff` next_state IQN (+ clear `!RESET_B`, RESET_B->Q clear arc); min pulse width high and low; recovery/removal of RESET_B not characterized |
| dmp23_1 | `ff (Q2,Q2N)` next_state `"Q"`, then `ff (Q1,Q1N)` next_state `"!(Q1+(Q2*MC))"`, Q = Q1: the Verilog model (OpenSTA resolves a next_state only through the cell's ports and earlier groups, so Q2 reads Q1 through the output Q); CLK->Q measured with MC=0; setup/hold of MC on the edge where MC decides Q1 (state Q1=0, Q2=1) |

Every output of every cell has a `function`, or an `internal_node` of a statetable: ORFS
reads each Liberty twice (`read_liberty -lib`, then `-unit_delay -wb -ignore_miss_func`),
and a cell whose output has neither stays an abc9 box without timing, on which ORFS's
abc_new path (`SWAP_ARITH_OPERATORS=1`) stops ("Module 'celem2_1' with (* abc9_box *) has
no timing"). tests/test_synth.py runs ORFS's own synthesis of tests/cases/synth_top.v
(every cell instantiated among RTL logic) with each committed Liberty through abc and
abc_new and requires every cell to come out as its own instance; it also checks that
every output has its function (a copy with one removed fails).

Tests (tests/test_liberty.py): every cell at every corner is extracted and characterized
afresh and compared with the committed library entry by entry (42 tests, one per cell and
corner, heaviest first, so CI's two workers share them without oversubscribing; the cache
in build/char/cache is empty on CI's fresh checkout, so CI simulates everything; `make
lib-check` runs only these). The comparison (bolide/liberty/diff.py, also `bolide libdiff
OLD NEW [--cell C]`, which prints the largest change per kind) covers every group and
attribute: the library header and templates, each cell's area and leakage per `when`, each
pin's direction, function, clock, capacitances and limits, each timing group (keyed by
related_pin, timing_type and when; timing_sense and every other attribute compared), each
internal_power group, every table's template, index values and values row by row, and the
latch / ff / statetable groups; a group or entry on one side only is a difference, and so
is a garbled line (a one-line parse error). Tolerances per kind are the characterizer's
resolution, checked against two regenerations on clean clones (reports/liberty_reproduction.md):

| kind | tolerance | largest change in the reproduction |
|---|---|---|
| delay (cell_rise/fall) | 0.5 % | 0.22 % |
| transition | 2.5 % | 1.02 % (a 47 ps transition at the slowest slew) |
| energy (internal_power) | 2 % | 0.91 % |
| pin capacitance | 1 % | 0.50 % |
| leakage | 0.002 % | 0.0005 % |
| setup/hold | one final sweep bracket: 4 % of the entry or 0.61 ps, at most 39 ps | 0 |
| min pulse width | one final sweep bracket: 4 % of the entry or 0.37 ps, at most 23 ps | one bracket (0.73 ps) |
| index values, area, max_transition, max/min_capacitance, all text | exact | 0 |

A regeneration on this machine is bit-identical to the committed files; the changes come
from a clean-clone regeneration with glibc's baseline x86-64 maths (another machine of
this kind) and from another element order of the netlist (reports/liberty_reproduction.md,
commit 86da6fc, `bolide lib --corner all` and `bolide libdiff`).

Every entry of every kind therefore changes visibly when multiplied by 1.05, except the
setup/hold and pulse-width entries within 20 floor brackets of zero (and zeros), which
`bolide resolution` lists in reports/liberty_resolution.md (row liberty_resolution).
tests/test_liberty_diff.py plants damaged copies of the committed libraries (see "Faults
that CI plants"). The spot check: one delay arc per cell, from
the fixed list tests/cases/spot_arcs.csv (clock -> Q for clocked cells, first input -> main
output otherwise, at the table point slew 0.3294 ns, load 0.0648 pF), re-simulated at every
corner on a single-DUT deck of its own (arc_check.spice, reltol 1e-4, 10 ps steps) must be
within 10 % of the table entry (42 cases; the largest difference is 0.87 %, quatro_cc_latch_1
at ff, in `pytest -s -p no:xdist tests/test_liberty.py -k spot` on the tree of commit 1d270df); in the same case, copies of the library with that one entry halved or
set 11 % above or below the simulation must fail, 9 % above or below must pass; `sta` reads
every library without a warning and reports a path through every cell of
tests/cases/sta_top.v (kit dfrbp_1 flops and ports around each cell); the pin lists of
Liberty, CDL (minus VDD/VSS), Verilog and LEF are equal.

## PCells

`from bolide.pcells import place; c = place(layout, "nmos", w=1.0, l=0.13, nf=2)`.
W is per finger; the kit's LVS merges the fingers into one device of total width
W x nf, so a CDL for that cell says `w=2.00u ... ng=2`. Each MOS carries its own tie
(DRC-clean alone, latch-up rules included); `labels=True` adds Metal1 texts G D S B.

## Area (reports/area.md, `bolide area`)

| cell | sites | x dlhq_1 | target |
|---|---:|---:|---|
| hpst_latch_1 | 30 | 1.76 | <= 1.8, met |
| ferst_latch_1 | 27 | 1.59 | <= 1.8, met (25 before a free column pair beside D gave the block router access) |
| dice_latch_1 | 22 | 1.29 | <= 1.2, missed: four access TGs, two two-finger input inverters and the core (26 T) need 13 gate columns (21 sites, 1.24x, before DP was added; that cell could not be written by a kit buf_1) |
| tmr_latch_1 | 38 | 2.24 | <= 2.6, met |
| quatro_latch_1 | 30 | 1.76 | no target (the request and the paper set none) |
| quatro_cc_latch_1 | 32 | 1.88 | no target; two diffusion breaks more than quatro_latch_1 |

## Beside the kit (reports/compare.md, `bolide compare`)

`bolide compare [--corner tt ss] [--jobs 2] [--engine magic|kpex]` extracts each latch,
divider and the kit references (sg13g2_dlhq_1, sg13g2_dfrbp_1 from the kit GDS) the same way,
runs the same ngspice benches (`bolide/reports/benches/compare_*.spice`, D driven by a kit
sg13g2_buf_1, 5 fF load) and writes reports/compare.md plus a bar chart
`build/compare/compare.png` (drawn with klayout.db and rendered by klayout.lay: no plotting
package needed). Method, criteria and the phase mapping (ours transparent at CLK=0/CLKF=1,
dlhq_1 at GATE=1) are stated in the report. 92 tasks, 482-1068 s with 2 jobs on this
shared machine (load 10-20 from other jobs); numbers identical between runs of the same cells.

| target | measured (Magic, after extraction) | verdict |
|---|---|---|
| HPST D->Q <= 0.6x dlhq_1 (tt, buf_1, 5 fF) | 71/68 ps vs 235/202 ps: 0.30x | met |
| HPST leakage at ss <= 3x dlhq_1 | 0.95 nA vs 1.47 nA: 0.65x | met |
| tspc_div2_1 fmax >= 2x dfrbp_1 divide-by-2 (tt) | 4.43 GHz vs 2.66 GHz: 1.66x (ss 1.65x) | missed |
| ... at <= 0.6x its area | 21.8 vs 52.6 um2: 0.41x | met |

Findings kept as evidence (circuits and benches not tuned):
- dice_latch_1 used to be unwritable by a kit sg13g2_buf_1 (its TG1/TG3 took D straight
  into the core: D pin stuck at 0.80 V tt / 0.77 V ss). Since D drives only the gates of
  its input inverter (D -> DN -> DP, two fingers each) a buf_1 writes it: D->Q 318/394 ps
  tt, 529/610 ps ss (1.68x / 1.64x dlhq_1), CLK->Q 197/230 ps tt, setup 340 ps, hold
  -261 ps, leakage 0.34/0.29 nA tt (1.09x dlhq_1), 1.29x its area (reports/compare.md as
  regenerated with the Quatro cells; the D-pin landings given to dice_latch_1 and
  ferst_latch_1 for the block router had moved their delays by 3-5 % since the run before).
  The price of the fix: one more stage on D->Q (pre-layout from an ideal source 219/277 ps
  against 160/129 ps before), twice the D pin gate area (0.33 um2) and one site.
- quatro_latch_1 / quatro_cc_latch_1 (tt): D->Q 435/906 and 439/922 ps (3.86x / 3.93x
  dlhq_1), CLK->Q 314/576 and 314/583 ps, setup 833 / 842 ps, leakage 0.41/0.36 nA (1.35x),
  area 1.76x / 1.88x. Q falls when B rises, which has to win against the 1.68 um N2 until C
  falls: the price of making A and DD insensitive (docs/quatro.md).
- tspc_div2_1 (QB fed back inside the cell) is slower than tspc_dff_1 toggled through a kit
  inv_1 (4.78 GHz) and tspc_div2r_1 (4.81 GHz) at tt.

## SEU (reports/seu.md, `bolide seu`)

    bolide seu --cell hpst_latch_1 --node N1 --corner tt   # Qcrit table (node, state, Qcrit, spacing)
    bolide seu --cell dice_latch_1 --node all --json       # one JSON object per node and stored value
    bolide seu --cell dice_latch_1 --node X1+X3            # a node pair struck together
    bolide seu --report                                    # reports/seu.md (6 latches x tt/ss/ff, Quatro charge sharing), 2 jobs

The extracted cell (Magic, parasitic C) is simulated in ngspice; a double-exponential
current (50 ps / 200 ps) goes into a labelled storage node during the latching phase only,
for both stored values, pushing the node to the opposite value; Qcrit is bisected up to
--qmax (1000 fC). Upset = Q wrong 2 ns after the strike or at the end of the latching phase.
Spacing = smallest distance between the node's drain diffusion and any other storage
node's, from a klayout.db LayoutToNetlist of the GDS. PNG: build/seu/q_vs_charge_tt.png.

Results (reports/seu.md): HPST, FERST and TMR show no upset up to 1000 fC on any storage
node at tt, ss and ff (every strike does drive its node past VDD/2). **DICE does not meet
its mark**: no single-node strike up to 1000 fC upsets it at any corner (the interlock
restores the node), so the paper's finite DICE Qcrit is not reproduced; reports/unmet.md holds
it as row dice_qcrit (the test fails if a finite Qcrit appears and the row stays), and the nearest check that holds is a two-node strike (X1+X3: about 54 fC at tt; 52 fC before the DICE input inverter DP was added).
Every latch upsets under a two-node strike of a few tens of fC on its redundant pair.
The request's fault "CE1's output cut from its feedback" (HPST, N3 cut from INV1, planted by
tests/faults/hpst_n3_cut_from_inv1.py) does not flip Q under the N1 sweep, which the request
asks for: CE2/CE3 mask it; INV1's floating input drives N1 off the data instead (N1 wrong at
the end of the latching phase for D=1), and kit LVS catches the cut. Row ce1_cut_flips_q of
the unmet list holds it. N1 and N2 merged (tests/faults/hpst_n1_n2_merged.py) flips Q (about
65-85 fC). Both run in tests/test_seu.py, not in the report.

Quatro (docs/quatro.md, reports/seu.md): in both layouts only B stored 0 and C stored 0 have
a finite Qcrit (tt 195-199 fC, ss 115-119 fC, ff 293-297 fC), as section 2 of the Quatro
common-centroid paper says; A and DD hold up to 1000 fC. Charge sharing is modelled, not
simulated: SPICE moves no charge between diffusions, so the bench adds phi * Q into the
struck node's partner (the PMOS pair P2/P3 of the one NWell; phi imposed: 0, 0.05, 0.1, 0.3),
and a stated model (the 130 nm figures the paper quotes in its section 1, with its well-contact
law borrowed as a decay in the drain spacing) gives each measured B-C drain island its phi.
Qcrit rises with phi (tt, B struck, regular: 196.9, 221.6, 251.2, 427.9 fC); without sharing
the two layouts have the same worst Qcrit (195.0 / 196.9 fC); at the modelled phi their worst
case (the transmission gate's far drain) stays the same within 2 %, as the paper's abstract
reports (the same LET threshold), while the twin puts 67 % of B's p+ drain area 0.46 um from
a C drain against 42 % in the regular cell. tests/test_seu.py asserts the three marks at tt.

## Faults that CI plants and must catch

The installed package makes no fault: every planted fault is a file under tests/faults/ whose
first line says it is a deliberate test bug, applied by a test to a copy (tests/faultkit.py),
and the intact original passes the same check in the same run. A `*.patch` is a unified diff
of committed text files (CDL today), applied with `patch -p1` to copies in a scratch folder;
a `*.py` is an edit of a built GDS or an extracted netlist (neither is committed, so these
cannot be diffs), run as `python tests/faults/NAME.py IN OUT ARGS`. tests/test_faults.py
checks the header of each, that a test uses each, and that no file under bolide/ holds a
fault-maker.

The cell LVS gate (`run_cell_lvs`, tests/test_cells.py) is the kit's KLayout deck plus the
.SUBCKT port order. Tolerance on W and L: the kit deck gives sg13_lv_nmos/pmos no
`tolerance` (only its inductor and diode classes have one), so KLayout's default for a MOS
device class holds: W and L equal within 1e-6 relative. Port order: the deck matches pins by
name, and structures, blocks and benches instantiate by position, so the gate also requires
each CDL's .SUBCKT line to read the cell's one pin order (inputs, outputs, VDD, VSS as the
cell's plan lists them; the Verilog model lists outputs, then inputs, as sg13g2_stdcell.v
does; tests/test_lvs_gate.py holds all three).


| fault | caught by |
|---|---|
| Metal1 shape moved below M1.b on sg13g2_dlhq_1 | kit DRC (tests/test_checks_infra.py) |
| Metal1 polygon moved to 0.10 um of its neighbour in celem2clk_1 and hpst_latch_1 | kit DRC reports M1.b on each damaged copy and nothing on the intact copies, all four in one batch run as the cells' own DRC (tests/test_damage.py) |
| the only contact of a gate removed in celem2_1 and dice_latch_1 | kit LVS mismatch (tests/test_damage.py) |
| D and CLK labels swapped on hpst_latch_1; A and CLK on celem2clk_1 | kit LVS mismatch, and the extracted copy fails its vectors at tt (tests/test_damage.py) |
| only gate contact of dlhq_1 removed | kit LVS (tests/test_checks_infra.py) |
| a PCell CDL with the wrong width | kit LVS (tests/test_pcells.py) |
| celem2_1 MP1 W or L written 1.2e-6 (relative) above or below the drawn value, each of the four | cell LVS gate fails; the same moved 0.8e-6 matches (tests/test_lvs_gate.py) |
| D and CLK exchanged in tspc_dff_1's .SUBCKT line | the kit deck alone matches (pins by name); the cell LVS gate fails on the port order (tests/test_lvs_gate.py) |
| CLK and CLKF exchanged on HPST | ngspice vectors (tests/test_models.py) |
| RESET_B of tspc_div2r_1 tied off | iverilog chain test (tests/test_dividers_gate.py) |
| LEF pin rectangle moved off its shape | LEF-vs-GDS check (tests/test_views.py) |
| a kit cell dropped in as ours | Activ/GatPoly/Metal1 XOR (tests/test_kit_xor.py) |
| HPST: CE1's output N3 cut from INV1 (Via1 removed in a GDS copy) | kit LVS; N1 sweep: N1 no longer ends the latching phase at D (Q does not flip, see SEU; row ce1_cut_flips_q) (tests/test_seu.py) |
| HPST: N1 and N2 merged (extracted netlist) | N1 SEU sweep flips Q (tests/test_seu.py) |
| two structures' VDD joined by a Metal2 bar on the die | separate-supply check (tests/test_chip.py) |
| D and CLK exchanged at the HPST chain in the die's core CDL | kit LVS of the die's core (tests/test_chip.py) |
| header_hv CDL with W 36 um instead of 40 um | kit LVS (tests/test_chip.py) |
| the spot-checked table entry of each cell at each corner halved, or set 11 % above or below the simulation (9 % passes) | arc re-simulated on its own bench (tests/test_liberty.py, 36 cases) |
| the 4-stage HPST chain clocked at 2 ns at ss (too fast: 3 of 8 bits wrong with the chain bench's 100 ps step cap, 5 of 8 with the former 10 ps cap) | post-layout chain bench (tests/test_structures.py) |
| in copies of the committed Liberty: each kind of number just past its tolerance, up and down (just inside passes); x1.05 on every entry of a kind; a text attribute changed (timing_sense, function, direction, clock, timing_type, related_pin, when, template); a group removed or added; a table row or column deleted, an index axis x2; five garbled lines; one corner's single entry of each cell; the faults of tests/cases/liberty_faults.csv (an internal_power entry halved, a timing_sense flipped, a hold entry x1.05, a setup entry +39 ps, cell area x2, ...) | the comparison the full Liberty regeneration uses (bolide/liberty/diff.py; tests/test_liberty_diff.py) |
| CLK and CLKF swapped on one HPST latch in the block netlist | kit LVS of the routed block (tests/test_block.py) |
| one OBS rectangle of hpst_latch_1's LEF dropped, or one added over empty space | PORT + OBS = GDS check (tests/test_views.py) |
| the block SDC's uncertainty, late derate, fanout limit, driving cell or output delay moved off the spec | SDC-vs-spec comparison (tests/test_block.py) |
| a router log whose last DRT-0199 count is 1 | the block's router verdict (tests/test_block.py) |
| a pin between two other nets 0.56 um apart (0.57 needed); a pin under an OBS Metal2 plate | the landing counter, and TritonRoute's own pin access (tests/test_porosity.py) |

## Test die (`bolide chip`, `make chip`, `make chip-density`, `make chip-picture`)

    bolide chip [--out build/chip] [--header hv] [--no-checks] [--picture PNG] [--stages N]

builds `build/chip/bolide_die.gds` (top `bolide_die`, core `bolide_die_core`), the core CDL,
`reports/pads.md`, then runs the separate-supply check, the kit DRC (`--no_density`, deep
mode) of the whole die and the kit LVS (deep) of the core. `make chip-picture` renders
`build/chip/bolide_die.png` with KLayout (not committed). `--stages N` builds shorter chains
(quick looks only; the die, `make chip` and CI use the request's 64).

Structures in the core (`STRUCTURES` in bolide/structures/chip.py; table in reports/pads.md),
each built by the same code as `bolide chain` / `bolide ring` (bolide/structures/rows.py,
written to build/chip/structures/NAME/) and placed once as its own cell:

| supply pad | structure (top cell) | rows | size um | ports |
|---|---|---:|---|---|
| VDD_HPST | 64-stage chain of hpst_latch_1 (chain_hpst) | 64 | 66.8 x 242.4 | D, CK=CLK -> Q_HPST |
| VDD_FERST | 64-stage chain of ferst_latch_1 (chain_ferst) | 64 | 63.9 x 242.4 | D, CK=CLK -> Q_FERST |
| VDD_DICE | 64-stage chain of dice_latch_1 (chain_dice) | 64 | 59.1 x 242.4 | D, CK=CLK -> Q_DICE |
| VDD_TMR | 64-stage chain of tmr_latch_1 (chain_tmr) | 64 | 74.5 x 242.4 | D, CK=CLK -> Q_TMR |
| VDD_DLHQ | 64-stage chain of the kit's sg13g2_dlhq_1 (chain_dlhq) | 64 | 54.3 x 242.4 | D, CK=CLK -> Q_DLHQ |
| VDD_RING | ring 31 stages / 6 tspc_div2_1 / sg13g2_buf_8 (ring_div, 12 cells per row) | 4 | 46.4 x 15.6 | EN -> RING_OUT |
| VDD_DIV | tspc_div2r_1 -> dmp23_1 -> sg13g2_buf_8 (dividers) | 1 | 38.4 x 4.4 | CLK, RESET_B, MC -> DIV_OUT |

- Chains: one stage per row (`--row-stages 1`): a stage with the row's port columns and
  supply straps is 54-75 um wide, so every chain fits over its own 80 um pad column; two
  stages per row would be 62-103 um wide and 121 um high. The DICE chain is the plain one
  (DICE drives DICE since its input inverters); the die had a buffered DICE chain
  (`--buffer sg13g2_buf_4`) before.
- Dividers: tspc_div2r_1 (CLK, RESET_B) halves CLK, dmp23_1 divides that by 2 (MC = 0) or 3
  (MC = 1), a kit sg13g2_buf_8 drives DIV_OUT (as the ring's OUT).
- Placement: each structure centred over its supply pad, pushed apart to 3 um where the
  columns are too narrow (TMR), rows start 40 um above the VSS trunk (room for the headers).
- Supply of each structure: its right VDD strap (Metal2, inside the structure) continues 1 um
  below the rows onto a Metal2/Metal3 landing; a Metal3 lane from its IOPadAnalog port
  (with `--header hv`: from the header's drain bus) runs up to it. VSS: its right VSS strap
  continues to a Metal2-Metal5 landing, Metal5 down to the common Metal5 trunk (VSS_CORE).
- Inputs: each port column (Metal4) gets a Via3 at its end, a 0.2 um Metal3 run out left of
  the structure and a Metal3 lane up to the input pad's Metal4 bus. Output: the same to the
  right, up to its own Metal4 channel above all structures, across to a Metal3 lane on the
  core's left (chains) or right (ring, dividers) edge, and a Metal4/Metal3 stub onto the
  output pad's c2p strip. The routing never enters the structures; the header's SLEEP gate
  goes up on TopMetal1 over its structure.

- Die 1201 x 1121 um: 25 pads, 7 on bottom and top, 6 on left and right (the fewest per
  side for 25), 180 um kit corners, 140.5 um from the die edge to the pad cells (seal ring
  36.4 um + Pad.dR 25 um + 70 um bond pad + 10.5 um neck, see below).
- Pad ring: sg13g2_io cells placed by reference from the kit GDS; fillers close the IO
  supply rings on the short sides. IOPadIOVdd is put last on its side, beside the corner:
  its contacts come 0.085 um from its edge, and beside another pad that breaks Cnt.b.
- Bond pads: the kit's `bondpad` PCell (70 x 70 um square, made by the kit's
  `tech/scripts/bondpad.py`), joined to each pad cell's port by a 10.5 um neck on Metal3 to
  TopMetal2 (Pad.fR exit length 7 um; Pad.d1R 11.2 um from the pad opening to the pad
  cells' Activ).
- Seal ring: the kit's `sealring` PCell (the kit's `tech/scripts/sealring.py`, run with the
  `klayout` binary), not our own generator.
- A supply pad per structure: **sg13g2_IOPadAnalog, not sg13g2_IOPadVdd.** The pad of an
  IOPadVdd *is* the ring's core-supply net `vdd` (kit CDL), and that ring runs through every
  IO cell, so all IOPadVdd of a closed ring are one net. An IOPadAnalog takes its pad
  straight to a Metal2/Metal3 port on the core edge (clamps to iovdd/iovss only), so each
  structure's supply stays its own net. One IOPadVdd/IOPadVss pair powers the IO cells'
  core side; the structures' common ground is the analog pad VSS_CORE.
- Supplies enter each structure on Metal3 (pad port -> the structure's VDD landing under
  its VDD strap); the common VSS runs on Metal5; signals on Metal4 buses and channels with
  Metal3 lanes. No Metal1/Metal2 shape joins two structures.
- `--header hv`: `header_hv` (bolide/structures/header.py, schematics/header_hv.cdl) between
  each supply pad (VPAD) and its structure (VDDS): one sg13_hv_pmos, 16 fingers x 2.5 um =
  W 40 um, L 0.40 um (Gat.a4), ThickGateOx with TGO.a/TGO.c, pSD.i1, NW.c1 from the kit
  json (`devices.mos(hv=True)`), NWell tied to VPAD, gate on the SLEEP pad (high = off).
- Separate-supply check (`bolide/checks/supply.py`): KLayout connectivity of Metal1 to
  TopMetal2 and their vias (no diffusion) on the whole die; each structure's VDD net must
  reach its own bond pad only (with a header: no pad, and its VPAD net holds its pad only) and
  no other structure. Two structures' VDD landings joined on Metal2 (tests) are caught.

Measured here (8 shared cores, full die with the 64-stage chains): die build
14 s; separate-supply check 1.3-2.8 s, PASS (each VDD net holds its own pad only; with
`--header hv` each VDDS net holds no pad and each pad net only its own pad); core LVS (deep)
9-11 s plain, 11-13 s with header, match; LVS against a CDL with D/CLK swapped at HPST: no
match (test). Kit DRC of the die, deep, `--no_density`: main deck 0 errors (plain and
header, about 7 min each at 1 thread); the maximal deck found 14 V3.c1 (Via3 at the output
side lanes' pad stubs not covered by the lane's Metal3), fixed in the last commit (a
KLayout check of every Via3's Metal3/Metal4 enclosure and endcap on the fixed die: 0); the
whole deck took 1084-1100 s per die with `--density_thr=1`, two dice at once. Rerun of the fixed
plain die (tests/test_chip.py::test_die_drc, deep, 8 threads, shared machine): **0 errors**
(main and maximal tables), 678 s. One earlier run of the same deck on this die completed
both tables with 0 items and then KLayout segfaulted while freeing memory (exit 11); the
verdict is then read from the completed per-table reports (bolide/checks/drc.py). The
header die (`--header hv`) was rerun after the fix (build/chip_hv, kit run_drc.py
`--no_density --run_mode=deep --mp=2`; the maximal table still took 8 threads, the kit default):
**0 errors**, main and maximal tables, 551 s, exit 0. header_hv alone: DRC 0 errors 13 s, LVS match 4 s.

CI: tests/test_chip.py checks the full die (no smaller instance): 20 tests other than the
die DRC took 137 s on one worker here; the die DRC adds about 18 min at one thread (kit
default: all cores), so test_chip is about 20 min of the suite; the whole suite, 14 min 40 s
here before, is estimated at 35-45 min on 2 cores (not measured on CI). The header die's DRC
would add another 9-18 min: 45-63 min does not fit the 60-minute budget safely, so it is not
in CI. It runs in
`make chip-hv` (`bolide chip --header hv --out build/chip_hv`: build, supplies, DRC, core LVS).

Header (bolide/sim/header_leak.py, ngspice `op`, printed by `bolide chip --header hv`):
off current with the whole supply across it (gate = source), beside a thin-oxide
sg13_lv_pmos of the same W at L 0.13 um; on resistance at 50 mV.

| corner | T | Ioff header_hv | Ioff lv PMOS | Ron header_hv | Ron lv PMOS |
|---|---:|---:|---:|---:|---:|
| tt 1.20 V | 27 C | 0.0025 nA | 1.58 nA | 359 ohm | 51 ohm |
| ss 1.08 V | 125 C | 0.53 nA | 15.2 nA | 565 ohm | 75 ohm |
| ff 1.32 V | 125 C | 4.9 nA | 533 nA | 286 ohm | 40 ohm |

Standby with the header off: `bolide leak` section 4 (see "Leakage").

**IO cells in LVS (investigated, cannot pass with the kit as shipped).** LVS covers the core
cell (structures, headers, their supplies and all signal wiring up to the pad ports) only.
`make io-lvs` (`python -m bolide.checks.io_lvs`, 2.6 min) LVSes every kit IO cell the die uses,
alone from the kit GDS, against a run-time copy of libs.ref/sg13g2_io/cdl/sg13g2_io.cdl in
build/io_lvs that changes syntax only (no device, net or value): `$[res_rppd]` -> `rppd` (the
kit file as shipped stops the deck's reader: "Can't find a value for a R, C or L device ...
sg13g2_io.cdl, line 242", the first `RR29 ... 5.239K $SUB=sub! $[res_rppd]` line; with `rppd`
the deck's own CustomReader rewrites the line), `XRn a b / ptap1` -> `RXRn a b ptap1` (the
deck reads ptap1 as an R element, rule_decks/globals.lvs), `.GLOBAL sub!`. The copy is read
(test: tests/test_chip.py::test_io_cdl_conversion_is_read), and **none of the 11 cells
matches** (IOPadIn, IOPadOut4mA, IOPadAnalog, IOPadVdd, IOPadVss, IOPadIOVdd, IOPadIOVss,
Corner, Filler2000/4000/10000), for reasons inside the kit:
1. The rppd resistors of sg13g2_SecondaryProtection (in IOPadIn, IOPadAnalog) and of
   sg13g2_RCClampResistor (in IOPadVdd, IOPadIOVdd) are drawn without the PolyRes 128/0
   marker (only SalBlock 28/0 and EXTBlock 111/0; the deck's `rppd_res` needs
   `polyres_drw.and(extblock_drw)`): no resistor is extracted and the poly joins its ends,
   e.g. IOPadIn: pad and LevelDown's net4 become one net (schematic `I1.I0.R0 PAD NET4 rppd
   w=1u l=2u` unmatched); IOPadVdd: the clamp's RC node joins vdd (schematic `rppd w=1u
   l=520u` unmatched, the clamp NMOS gates then mismatch). Known upstream:
   https://github.com/IHP-GmbH/IHP-Open-PDK/issues/1218 (open).
2. ptap1: the CDL gives each tie a square of the same area (`w=l=sqrt(A)`, `Perim=4w`); the
   deck measures the drawn tie, and its CustomTap class compares A and P. Areas agree, perimeters
   do not: Filler2000 `vss` tie A 2.856 / 2.85 um2, P 6.76 / 19.6 um (CDL / layout); its
   iovss tie is one CDL device (A 695.1, P 105.5) against three drawn ties (A 228.6 + 233.2 +
   233.3 = 695.1, P 67.1 + 68.1 + 68.1). All cells but IOPadOut4mA list unpaired ptap1
   (Corner and the fillers nothing else). Upstream discussion: https://github.com/IHP-GmbH/IHP-Open-PDK/issues/955 (an
   option not to extract taps).
3. Consequences in the other devices: ESD diodes and clamp MOS on nets joined by 1. IOPadOut4mA
   lists no tap or resistor but three sg13_hv_pmos of each of its two level shifters (the
   cross-coupled W 0.3 um pair and the W 3.9 um device) unpaired; its layout joins the labels
   gate, o and pgate on one net (schematic NET1). Not analysed further.
Making them match would need a changed kit layout (a PolyRes marker), rewritten ptap1 values
taken from our own extraction, or the deck's tap compare switched off: editing kit files,
copying numbers from the checked layout into its reference, or loosening a rule, none of
which is allowed here. So a whole-die LVS (pads included) cannot match with this kit; the core
LVS stays the die's LVS.

**Density (`make chip-density`, outside CI).** `make chip-density` rebuilds the die
(`bolide chip --no-checks`) and runs `python -m bolide.checks.density --gds
build/chip/bolide_die.gds --out build/chip_density --threads 3`: the kit's own
`tech/scripts/filler.py`, run where it lies (`klayout -n sg13g2 -zz -r .../filler.py -rd
output_file=build/chip_density/bolide_die_filled.gds build/chip/bolide_die.gds`, with
`PDK=ihp-sg13g2`: its macros are found through `$PDK_ROOT/$PDK`), then the kit DRC of the
filled die, deep, every default table plus density (no `--no_density`), `--density_thr=3`
(the kit's thread count for every table). Exit 0 only with 0 errors. Measured here
(shared 8-core machine, plain die):

| step | result | time (two runs) |
|---|---|---:|
| kit filler (one thread) | Activ/GatPoly, Metal1-5, TopMetal1/2 fill inside the seal ring, 49 MB GDS | 184 / 207 s |
| kit DRC, main table (filled die) | 0 errors | 197 / 244 s |
| kit DRC, density table | 0 errors | 21 / 27 s |
| kit DRC, maximal table | 0 errors | about 480 / 450 s |
| whole DRC run | **0 errors** | 705 / 731 s |
| filler + DRC (`python -m bolide.checks.density`) | exit 0 | 938 s (2nd run) |

In the second run KLayout again segfaulted (exit 11) after the maximal table had completed;
the verdict then comes from the completed main, density and maximal reports
(bolide/checks/drc.py), as for the `--no_density` die DRC.

Global densities (kit deck, chip area = seal ring boundary 39/4, 1 346 321 um2), unfilled ->
filled, kit limits in brackets: Activ 24.0 -> 47.6 % [35-55], GatPoly 0.9 -> 15.2 % [min 15],
Metal1 23.8 -> 48.7 %, Metal2 6.0 -> 41.0 %, Metal3 35.4 -> 52.7 %, Metal4 35.0 -> 52.8 %,
Metal5 36.2 -> 53.8 % [35-60], TopMetal1 34.7 -> 52.5 %, TopMetal2 32.9 -> 52.0 % [25-70].
The unfilled die fails the density table (AFil.g 1, AFil.g2 6, GFil.g 1, M1.j 1, M2.j 1,
M1Fil.h 6, M2Fil.h 6; `--density_only`, 20 s), the filled one passes with no layout change
on our side. GatPoly has the least margin (15.18 % against 15 %): 14.25 points of it are the filler's
pattern, so a layout change that takes area from the fill (the filler keeps 1.1 um from drawn
Activ, GatPoly, Cont, pSD) can push it under 15 %: rerun `make chip-density` after such
changes. Filler plus DRC: 15-16 min at 3 threads (the `--no_density` die DRC alone is 11-18
min). As a separate CI step that is about 15 min more; the density part itself is small
(filler 3-3.5 min + density table 20-27 s), so if CI ran its die DRC on the filled die
instead of the unfilled one, the cost would be about 4 min more than today (estimate: the
filled die's main + maximal tables, 680-700 s at 3 threads, took about as long as the
unfilled die's 678 s at 8 threads; the fill added no main/maximal errors here). Not decided
here: it is not in the test run; `make chip-density` measures it (filler + DRC with density
must give 0 errors; the kit's global AFil.g/AFil.g1/GFil.g limits from its rule json, applied
to our own klayout.db area measurement, must fail the unfilled die's Activ and hold on the
filled die; passed here in 974 s with the die build).

**Not done yet.** Density of the `--header hv` die (not run). No post-layout simulation of the
die (a 64-stage chain alone takes 40-55 min, see Structures).

## The OpenROAD blocks (`make block-dense`, `make block-dense-platform`, `make block`)

Every block takes flow/block/bolide_block.v and flow/block/constraint.sdc through
OpenROAD-flow-scripts (`$FLOW_HOME`, platform ihp-sg13g2), then runs the kit DRC
(`--no_density`, deep) and the kit LVS (deep) on `6_final.gds` against the flow's netlist
converted to CDL (`bolide/block/cdl.py`: our hand CDL + the kit's stdcell CDL; fill cells have
no devices and are left out), and reads the detailed router's own last violation count
(`flow.router_violations`, the last DRT-0199 line of 5_2_route.log: ORFS exits 0 with
violations left). `python -m bolide.block.flow --design block_dense|block_dense_platform|block`
prints one table: flow, router, DRC, LVS, ss setup, CLK/CLKF skew, latches under the stripes.

| design | what | make target | in CI |
|---|---|---|---|
| flow/block_dense (`bolide_dense`) | eight lanes: 8 master-slave pairs of every latch (six latches), 48 clkspl_1, every other bolide cell, kit logic and the flow's buffers (601 instances, 181 of them bolide cells); 165 x 165 um die, 125 um core, placement density 0.72 (64 % of the core is cells after placement); the kit's routing tracks | `make block-dense` | yes (tests/test_block.py) |
| flow/block_dense_platform | the same block on the installed platform's own tracks | `make block-dense-platform` | no (about 20 min on 2 cores) |
| flow/block (`bolide_block`) | one lane and the dividers at density 0.30, the base config the others include | `make block` | its config only |

- The circuit: a lane shifts its input through a master-slave pair of every latch (HPST ->
  FERST -> DICE -> Quatro -> Quatro common-centroid -> TMR), each pair clocked from its own clkspl_1 (so CTS sees two latch loads
  per clock phase), combines the stages in maj3_1, celem2_1, celem2clk_1 and tspc_dff_1, and
  captures them in kit flops on the falling edge (the slaves move after the rising edge, so
  the capture has half a period of hold by construction: with rising-edge capture the flow's
  CTS hold repair crashed, ODB-0445). Beside the lanes: tspc_div2r_1 -> tspc_div2_1 ->
  tspc_div2_1 and two dmp23_1. The platform's TopMetal1 power stripes cross latches
  (`flow.stripes_over_latches`; CI requires at least one latch under a VDD and one under a
  VSS stripe).
- Tracks: flow/block and flow/block_dense lay the kit's own routing tracks
  (flow/block/kit_tracks.tcl reads the kit's libs.tech/librelane/sg13g2_stdcell/tracks.info,
  named by bolide/tech.py): vertical layers on 0.48 um, the site pitch, horizontal layers on
  0.42 um, a ninth of the 3.78 um row, as the kit's tech LEF gives them; every placement of a
  cell in an N row then meets the tracks alike, and in an FS row too, so TritonRoute computes
  pin access for about 40 unique instances. The ORFS platform's make_tracks.tcl lays Metal2 on
  0.42 um and Metal1/Metal3 on 0.48 um, so each placement meets the tracks at one of 7 x 8
  offsets (about 320 unique instances). A test compares the routed DEF's tracks with the
  kit's file; flow/block_dense_platform empties MAKE_TRACKS, so ORFS sources the platform's
  script (a test checks it is otherwise the dense block).

Measured: the kit's tracks at commit 02ebfb4 (`NPROC=4 taskset -c 4,5,6,7 make
block-dense`, the dense block with both Quatro cells, 165 um die); the platform's tracks at
commit 9502bf6 (`make block-dense-platform`, `NPROC=2`, 2 pinned cores, the block before the
Quatro pair was added, 150 um die; not re-run with it):

| tracks | flow s | unique instances | router violations after each pass | at the end | kit DRC | kit LVS | ss setup WNS | CLK/CLKF skew at ss | latches under VDD / VSS stripes |
|---|---:|---:|---|---:|---|---|---:|---:|---:|
| the kit's (with Quatro) | 239 (4 cores) | 44 | 482, 134, 98, 0 | 0 | 0 errors (43 s) | match (8 s) | -0.914 ns | 0.431 ns (tmr_latch_1) | 8 / 18 |
| the platform's (make_tracks.tcl), before Quatro | 1052 (2 cores) | 327 | 709, 150, 129, 4, 3, 3, 1, 0 | 0 | 0 errors (106 s) | match (13 s) | -0.922 ns | 0.520 ns (tmr_latch_1) | 9 / 16 |

Pin access took 0:55 + 0:57 min (wall on 4 threads, global + detailed route) on the kit's
tracks with the Quatro pair (reports/porosity.md) and 6:28 + 7:07 min (2 threads) on the
platform's before it. Before the pin-access redraw
(commit ea36bf1, `make block-dense-platform`, 2 pinned cores beside other jobs) the platform-track run was
clean too, in 1464 s (0 violations, DRC 0, LVS match). So a user who keeps the installed
platform's tracks routes the dense block clean, at 3.6x the flow time; the flow and the
tests lay the kit's.

In CI (a fresh clone of commit ea36bf1, before the pin-access redraw of celem2clk_1, maj3_1,
ferst_latch_1 and dice_latch_1, `HOME=$(mktemp -d) CI=true taskset -c 6,7 bash .ci/run`) the
same block took 593 s to route (7 passes: 585, 136, 98, 5, 2, 2, 0 violations) and 171 s for
DRC and LVS; the redrawn cells cut detailed routing from 7 min 17 s to 2 min 46 s.

- Views: every config reads the committed lib/lef/*.lef and lib/liberty/*.lib (a test checks
  the paths); no private LEF exists. Each pin's PORT holds all of the pin's own metal
  (Metal1, and the Metal2/Metal3 of its net where the cell routes it there, e.g. the latches'
  clock trunks), VDD/VSS hold their rail and the Metal1 joined to it (as the kit LEF writes
  them), OBS holds every other net's metal and the cell's Via1/Via2 cuts.
  `bolide/checks/lefcheck.py` traces each pin in the GDS from its label through the vias and
  checks every PORT rectangle against it, and that PORTs plus OBS are exactly the GDS metal.
- The SDC carries the spec's values (docs/spec/block_timing.json, a copy of
  ../shared/spec/block_timing.json that a test keeps equal): 5 ns clock, 0.25 ns
  uncertainty, 0.15 ns clock transition, I/O delays 20 % of the period, sg13g2_buf_4/X
  driving, 6 fF load, derates 0.95/1.05, max fanout 10, max transition 0.5 ns, max
  capacitance 0.3 pF. `tests/test_block.py::test_sdc_matches_spec` compares them, and an SDC
  moved off any of five of them is caught. The corner-RC pairs of the spec are not yet
  compared with the flow's.
- Slow corner and clock skew (`flow.clock_report`, bolide/block/clock_report.tcl, printed
  by every block target): the routed block's ODB and SPEF with the kit's slow
  Liberty and bolide's ss Liberty, clocks propagated. CTS buffers each pair's CLK net and not
  its CLKF net (the clkspl_1 output CLK is a non-inverted clock to the tool), so CLK and
  CLKF of a latch switch apart; with one clkspl_1 per pair each phase has two latch loads.
  The dense block's figures are in the table above (the flow's own typ timing closes); both
  are in a row of reports/unmet.md (block_ss_setup), tested beside it.

## Porosity and pin access (`bolide porosity`, reports/porosity.md)

`bolide porosity [--before LEF] [--block-logs DIR] [--before-logs DIR] [--pin-access JOBS]`
reads lib/lef as the router reads it (bolide/checks/porosity.py) and writes per cell:
Metal2/Metal3 area, Metal2 and Metal3 tracks blocked (on the kit's tracks, as the block lays
them), and per pin its landings (Via1 positions one cut pitch apart whose Metal1 enclosure,
Metal2 landing and cut keep the spacings to every other net) and access tracks (Metal2
tracks that reach such a landing, or the pin's own Metal2); the kit's sg13g2_dlhq_1 and
sg13g2_dfrbp_1 as reference; the router's pin-access steps in a block run. The choice: a
pin's access points are the larger of its landings and its access tracks, and the target is
two on every pin (the kit's dlhq_1 GATE has one). Landings count a Via1 on the pin's Metal1
and a Via2 (Via3) on its own Metal2 (Metal3). Every one of the 50 signal pins has at least
two (the count takes the larger of landings and tracks, so it holds on the platform's
tracks too, whose Metal2 pitch only changes the track count); a test requires it
(tests/test_porosity.py, which also checks the counter on hand-built macros: a pad under
another net's Metal2 has no landing; a strip between two nets 0.57 um apart has one, 0.56
none; a pad reaches one or two 0.48 um tracks by its length). Cell Metal2 still reaches
0.42 um from a rail: a row of reports/unmet.md (cell_metal), tested beside it.

How the short pins got their second access point (bolide/cellgen.py, two CellPlan options;
no width changed, the other eight cells are drawn exactly as before):
- `grow=(pins)`: after routing, a pin's own Metal2 pad is lengthened until the porosity
  counter finds two landings and two access tracks on it, keeping Metal2 spacing from other
  nets, 0.42 um from the cell sides and 0.65 um from both rails (`Row.M2_PIN_BAND`): the
  clocks of celem2clk_1, B and C of maj3_1.
- `landings={pin: [(slot, row), ...]}`: Via1 landings on a Metal1-only pin are kept free
  before routing, with everything the block router's via stack needs above them: a Metal2
  column for a minimum-area patch (M2.d at minimum width) and a Via2 with its Metal3 patch on
  the nearest Metal3 track. The D pins of dice_latch_1 and ferst_latch_1 (x 7.48 um, routing
  rows 3 and 5, all of it between 0.65 and 3.13 um). ferst_latch_1's internal nets N1, N2
  and N4, which crossed D's column on Metal2, now cross on Metal3 (`metal3=True`; its Metal2
  4.11 um2 instead of 7.25, Metal3 9.29 um2 instead of 4.78), and its D has no Metal2 of its
  own any more: before, its only access was a Metal2 pad 0.515 um from the VDD edge, where
  a VDD stripe's via stack left the router's jog 0.175 um from the stripe's Metal2 (M2.b is
  0.21). D's Metal1 still reaches y 3.20, so a landing near the rail is still offered beside
  the two in the middle.

`bolide porosity --pin-access JOBS` also times TritonRoute's `pin_access` per cell, one
thread, the cell placed 7 times in an N and 7 times in an FS row on the kit's tracks
(bolide/block/pin_access.tcl; a test checks that it tells a free pin from one under an OBS
plate); reports/porosity.md holds the figures of its last run beside the kit's dlhq_1 and
dfrbp_1, and the dense block's pin-access steps on both track sets. ferst_latch_1 with
its Metal3 crossings takes about 1.4-1.7x the pin-access time of the former layout (16.7-26.9 s
against 11.6-15.8 s, the two timed one after the other). What costs is the cells'
Metal2/Metal3: hpst_latch_1's LEF with every Metal2/Metal3 shape and cut removed took 30 s
against about 150 s (platform tracks), while removing only the OBS, moving the pins' Metal2
into OBS or writing polygons changed little.

Redraws tried and not landed:
- Metal2 confined to routing rows 1-9, 0.65 um from both rails (Row.M2_EDGE_KEEPOUT,
  the cell_metal target: Metal2 spacing plus a rail's width), Via1/Via2 Metal2 pads turned sideways in row
  1, dice_latch_1's D given its Metal2 access (branch `railkeepout`): all twelve cells kit
  DRC clean alone and abutted, LVS match, widths unchanged, cell_metal's rail clearance met,
  Liberty regenerated (largest change: tspc_dff_1 CLK->Q rise 4 ps faster). But in the block
  the detailed router, on 4 threads, still had 38 violations after 11 iterations (517 after
  the first, where the cells of that time reached 0 after 7), so it is not landed.
- The same with a Via1 landing reserved on every signal pin: 2 of 42 pins short,
  but pin access 1.8x slower and 4 router violations after 35 iterations (platform tracks).
- Metal1 only: cellgen's router connects only celem2clk_1; its maze has no poly layer to
  cross Metal1 on, which the kit's cells use.
- No signal Metal3 (`metal3=False`): tmr_latch_1 and dmp23_1 route, with 1.6x and 2.2x the
  Metal2; hpst_latch_1 and dice_latch_1 do not route. Metal3 traded for Metal2 takes the
  layer the router needs most, so it was not kept.

## Structures: `bolide chain` and `bolide ring`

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
`chain_quatro`, `chain_quatro_cc`, `chain_dlhq` (kit reference), `ring_div`; ports `D CK -> Q` / `EN -> OUT`, plus the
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
| ngspice on Magic extraction, 8 bits | 4-stage hpst, tmr, ferst, dice, dice+buf_4, dlhq at tt (2 ns clock) and ss (4 ns clock) | all bits right | 6-10 s tt, 6-11 s ss |
| ngspice on Magic extraction | ring 31/6 at tt | ring 406.1 MHz (2.462 ns), DIV6/OUT 6.346 MHz, ratio 1.0000 | 7.8 min |
| ngspice on Magic extraction | ring 31/6 at ss (`make ring-ss`) | ring 254.0 MHz (3.937 ns), DIV6/OUT 3.969 MHz, ratio 1.0000 | 7.9 min |
| ngspice on Magic extraction | dice 64 stages, 128 bits (`make chain64`) | 128 of 128 bits at tt and at ss (`make chain64`) | 2700 s tt, 2791 s ss |

Ring check: the divided period (mean of DIV6 rising edges after the first) over ring period
(mean of RING rising edges after 3) x 2^6 must be within 1 % of 1 (OUT likewise); the ring
period must lie in 0.2-20 ns. Chain check: bit j of a 7-bit LFSR pattern is set half a
period before rising edge j and read just before edge j+N (> 0.8 VDD or < 0.2 VDD).
Clock period: hpst_latch_1 chains lose 0s at ss with a 2 ns (5 of 8 bits wrong) and a 3 ns
clock (3 of 8) and shift at 4 ns, so the bench clocks ss at 4 ns; tt shifts at 2 ns.

Step settings (`bench.RING_STEPS_PER_PERIOD`, `bench.CHAIN_STEPS`; the benches take `tstep`,
`tmax`, `reltol`, `trtol` as fields; gear, klu). Ring: some stage always switches, so the
step sits at its cap and the cap alone sets the error (reltol 1e-4 / 1e-2 or trtol 1 move it
by < 0.03 %): Gear-2 slows the ring by about 830 (tmax / T)^2 at tt and ss alike, and a step
left to the truncation error (50 ps cap, trtol 0.1: -0.41 %) costs as many points as a 5 ps
cap (-0.35 %). The cap is now T / 600 (T from the short first run): 4.11 ps at tt, 6.56 ps
at ss. Whole runs (228 ring periods, Magic extraction, times with the first run):

| step cap | tt | ss |
|---|---|---|
| 1 ps, reltol 1e-4 (reference) | 407.08 MHz, 589k points, 35 min | 254.63 MHz, 941k points, 53 min |
| 5 ps (before) | 405.65 MHz (-0.35 %), 118k, 7.0 min | 254.29 MHz (-0.13 %), 189k, 10.8 min |
| T / 600 (now) | 406.13 MHz (-0.23 %), 144k, 7.8 min | 254.04 MHz (-0.23 %), 144k, 7.9 min |

Shorter (98 ns) runs against 1 ps: tt 10 ps -1.36 %, 4 ps -0.22 %, 2 ps -0.04 %; ss 10 ps
-0.54 %, 8 ps -0.35 %, 6 ps -0.19 %; 50 ps with reltol 1e-4 -2.0 % (tt) / -2.2 % (ss). The
divided-period ratio is 1.0000 in every run. Within 0.3 % the cap must stay under about
T / 530 (T / 600 leaves a margin), so the ring at tt got 12 % dearer and at ss 27 % cheaper;
at ss it runs outside CI (`make ring-ss`). Chains: activity sits at the clock and data edges, so the step is
left to the truncation error: 100 ps cap, trtol 1 (was a 10 ps cap). The 4-stage chains at
tt and ss against a 2 ps / reltol 1e-4 run: the same 8 bits, Q samples within 2.2 mV, Q
edges within 30 ps; 660-1080 points instead of 2650 (tt) / 5050 (ss); the twelve runs take
93 s instead of 237 s (two at a time). 64-stage DICE chain at tt: 12.7 s per clock (71
points) instead of 26.5 s (212); ss 16.2 s instead of 49.5 s; plus 30-60 s of start (load 5-8).

CI cost of tests/test_structures.py (`pytest -n 2`, shared 8-core machine, load 2-2.5):
38 passed (and 3 then nightly, now outside the suite) in 9 min 45 s; the ring at tt is 7.8
min of one worker, the 16 DRC/LVS runs about 3 min, the 12 small-chain simulations 90 s,
iverilog < 1 s. `make ring-ss` measures the ring at ss (passed alone in 7 min 10 s) and `make
chain64` the 64-stage shift at tt and ss (measured: 128/128 bits, 2700 s tt and
2791 s ss of ngspice); both are rows of
reports/unmet.md. `bolide chain|ring ... --simulate CORNER...` extracts a structure with
Magic and runs its bench.

**Former known failures (now checked as normal tests in tests/test_structures.py):**
- `dice_latch_1` could not drive another `dice_latch_1`: its access TGs TG1/TG3 took D
  straight into the core, and the core won against the previous latch's output inverter
  (pre-layout tt: master Q pulled to 0.43 V) and even against a kit `sg13g2_buf_1` (0.80 V).
  The cell now has two-finger input inverters D -> DN -> DP (docs/cells.md), D drives only
  gates, and the plain 4-stage DICE chain shifts all 8 bits after Magic extraction at tt
  (8 s of ngspice) and ss (13 s); it is DRC clean (0 errors) and LVS matches. The
  `--buffer sg13g2_buf_4` chain also still shifts.
- `ferst_latch_1`'s D was a 0.16 um Metal1 strip boxed in by Metal2 and the clock trunks, so
  no chain could reach it; since its plan got a free column pair beside D (27 sites) the
  4-stage FERST chain builds, is DRC/LVS clean and shifts like the others (tests).
- The 64-stage post-layout shift (192 clock periods, ~4500 transistors plus parasitics) takes
  40-55 min of ngspice (estimate): `make chain64` (plain DICE chain), outside CI.

## Leakage: `bolide leak`

    bolide leak --structure chain_hpst --corner ss --temp 125 [--json]   # one structure
    bolide leak                     # all: reports/leak.md, build/leak/standby_*.png (make leak)

`bolide/leak.py`, benches `bolide/sim/benches/leak_*.spice`, plots with matplotlib (`bolide/plot.py`,
a dependency in pyproject). Work goes to `build/leak/` (`BOLIDE_LEAK_WORK` moves it).

1. Standby current of the structure's own VDD (8-stage chains, ring 31/6; Magic extraction): clock
   stopped low, data all-0 / all-1 / alternating, one DC `op` per temperature with a `.nodeset` on
   every node of every latch; the node values come from a transient of the same extracted latch
   (written, held, held with D flipped). After the op every latch output is checked against its
   intended rail (`state lost`). Ceiling: every device an off device with VDD across it (kit model,
   per um, x extracted widths). ss 125 C, all-0: hpst 25.7 nA, dice 25.5 nA, tmr 31.6 nA, dlhq
   (kit reference) 29.9 nA, chain_ferst 23.5 nA, all latches in their state.
   ring_div draws 7-126 uA: the DC op puts the dynamic S2 of each tspc_div2_1 whose clock is high
   mid-rail. A long transient confirms it (`leak.tspc_stopped`, reports/leak.md section 1): one extracted
   tspc_div2_1 clocked twice, then stopped high, draws 1.4 nA at 1 us, 3.21 uA at 10 us and
   3.20 uA at 10 ms (ss 125 C), the DC op says 3.20 uA; stopped low it stays at 1.14 nA. So a
   stopped TSPC divider chain should be stopped with every clock low (tspc_div2r_1 in reset).
2. HPST Q hold with N3/N4 held apart by sources (clock stopped), load = extracted wire (5.7 fF) + next
   master: Q at 0 rises VDD/2 in 25.9 / 30.4 us at ss 125 C (the two splits) and 1.74 us at ff
   125 C; kit sg13g2_ebufn_2 disabled with the same load: 17.6 us and 1.12 us. A stored 1 stays
   above VDD/2 for the 10 ms run in every case. (Regenerated on header2 with the
   current cells; the report before had one ss split ending at 0.47 V without crossing, and some
   TSPC-stop and 27 C rows differ too: those benches were not changed, the cells were rebuilt.)
3. Lowest clock of the TSPC dividers by bisection (Q sampled before each edge must alternate): ss
   125 C: tspc_div2_1 26.0 us period (38.4 kHz), tspc_div2r_1 13.6 us, dmp23_1 6.77 us, tspc_dff_1
   5.94 us; ff 125 C: 736 / 452 / 185 / 152 ns. Kit sg13g2_dfrbp_1 counts across a 1 ms stopped clock.

4. Standby with the die's header off (`bolide/leak_header.py`, bench
   `leak_header.spice`, reports/leak.md section 4): the same extracted structure behind its header,
   SLEEP = VPAD = VDD, clock stopped low, D = 0 (ring: EN = 0), DC op per temperature; current
   drawn from the pad supply and V(VDDS). Headers: `hv` = Magic extraction of header_hv's GDS
   (Magic extracts the 16 sg13_hv_pmos fingers, W 40 um, L 0.40 um), `lv` = the thin-oxide
   alternative, a hand sg13_lv_pmos of the same W at L 0.13 um (no layout). ss 1.08 V 125 C:

   | structure | no header | hv header off | V(VDDS) | lv header off | V(VDDS) |
   |---|---:|---:|---:|---:|---:|
   | chain_hpst | 25.7 nA | 527 pA | 13 mV | 13.0 nA | 187 mV |
   | chain_ferst | 23.5 nA | 527 pA | 13 mV | 11.2 nA | 356 mV |
   | chain_dice | 25.5 nA | 527 pA | 9 mV | 11.7 nA | 306 mV |
   | chain_tmr | 31.6 nA | 527 pA | 8 mV | 13.0 nA | 183 mV |
   | chain_dlhq | 29.9 nA | 528 pA | 6 mV | 12.2 nA | 254 mV |
   | ring_div | 19.2 uA | 527 pA | 12 mV | 12.1 nA | 264 mV |

   The header alone (bolide/sim/header_leak.py, hand CDL, whole supply across it) leaks 528 pA
   (hv) and 15.2 nA (lv) there: with the thick-oxide header off, VDDS falls to a few mV and every
   structure draws the header's own off current, 45-60x less than without a header (ring_div:
   36000x, its stopped-TSPC crowbar is cut off); the thin-oxide header of the same W passes 21-25x
   more than the thick-oxide one and cuts the chains' standby only 2-2.5x. At tt 27 C: 2.5 pA hv,
   0.9-1.3 nA lv, 4.1-5.7 nA without. The header's NWell diode (VPAD to VSS) is in neither
   netlist. `bolide leak --structure S` prints the hv and lv rows too.

tests/test_leak.py (ss 125 C, physics bounds, stopped-clock transient = DC op, header off below
no header and within 0.5-1.1x the header's own off current, bad input): 10 tests, 52 s here
on cached cells. Full `bolide leak`: 14 min 17 s here (section 4 about 4.5 min of it; shared machine).

## CI stage times

`make test` prints this table at the end of every run (tests/conftest.py; also
build/stage_times.md) and the 30 slowest tests: one stage per test module, wall time from
its first to its last test (stages overlap on the workers) and the summed test time.

Run: a fresh `git clone` of commit d531ce9 (fourteen cells; constraint copies started from
saved prefix states; the Liberty compared entry by entry) beside ../shared, then
`HOME=$(mktemp -d) CI=true taskset -c 6,7 bash .ci/run` on this 8-core machine, the other
six cores idle: **pytest 46 min 55 s, the whole run about 48 min 50 s** (apt, venv, every
cell drawn, every cell characterized at three corners, the dense block routed; 799 passed,
0 failed, nothing skipped; summed test time 5615 s). The characterization
(tests/test_liberty.py, 3004 s summed) is the row char_time.

| stage (test module) | tests | wall s | summed s |
|---|---:|---:|---:|
| tests/test_liberty.py | 97 | 2068 | 3004 |
| tests/test_block.py | 26 | 638 | 638 |
| tests/test_chip.py | 22 | 624 | 624 |
| tests/test_structures.py | 51 | 604 | 604 |
| tests/test_postlayout.py | 28 | 121 | 121 |
| tests/test_seu.py | 28 | 116 | 116 |
| tests/test_compare.py | 15 | 95 | 95 |
| tests/test_cells.py | 85 | 588 | 81 |
| tests/test_models.py | 64 | 57 | 57 |
| tests/test_leak.py | 10 | 57 | 57 |
| tests/test_checks_infra.py | 20 | 53 | 53 |
| tests/test_damage.py | 6 | 53 | 53 |
| tests/test_lvs_gate.py | 24 | 45 | 45 |
| tests/test_pcells.py | 54 | 20 | 20 |
| tests/test_synth.py | 13 | 20 | 20 |
| tests/test_liberty_diff.py | 159 | 746 | 14 |
| tests/test_dividers_gate.py | 4 | 10 | 10 |
| tests/test_porosity.py | 9 | 2 | 2 |
| tests/test_unmet.py | 21 | 2 | 2 |
| tests/test_faults.py | 18 | 0 | 0 |
| tests/test_kit_xor.py | 15 | 0 | 0 |
| tests/test_views.py | 30 | 0 | 0 |
| whole run | 799 | 2815 | 5615 |

Slowest: die DRC 544 s, ring 31/6 at tt 316 s, dmp23_1 characterization 122-176 s per
corner, tmr_latch_1 and quatro_cc_latch_1 up to 164 s, the dense block's DRC + LVS 139 s.
The machine's speed varies a lot between runs: the run of commit 1d270df (constraint
brackets of 4 %, copies simulated from t = 0) took 57 min 16 s of pytest (summed 6799 s,
tests/test_liberty.py 3601 s), with stages whose code did not change at 1.3-1.6x their time
in the run of commit be26ff2 (41 min 16 s, summed 4939 s, tests/test_liberty.py 2658 s with
fixed 39 ps brackets); commit 4ad2ca7 took 39 min 13 s idle and 60 min 4 s while the other
six cores ran characterization and SEU sweeps.

## Status

All fourteen cells: kit DRC clean alone and in the abutment array, LVS-matched to the hand
CDL, passing their vectors after Magic extraction at tt and ss, Liberty at tt/ss/ff with a
function on every output (lib/liberty; known problems in "Liberty"), every signal pin with
two access points, placed and routed in the dense OpenROAD block in CI (router 0
violations, DRC 0, LVS match) and on the platform's own tracks outside CI. `bolide chain`,
`bolide ring`, `bolide seu`, `bolide compare`, `bolide leak`, `bolide lib`, `bolide chip`
work; their open points are in their sections. Every target not met today, and every cell
of the request not built yet (the 4/5 prescaler), is a row of
reports/unmet.md, which `make test` prints last.

dice_latch_1 has input inverters D -> DN -> DP: a kit sg13g2_buf_1 and another
dice_latch_1 write it (reports/compare.md, tests/test_structures.py); 22 sites, 1.29x
sg13g2_dlhq_1 (the 1.2x width target is missed: row dice_width).
