# Unmet figures

Every target the library does not meet today, one row each: the target, the value measured,
and the command that measures it. `make test` (CI) prints this list after the test summary;
`make release` refuses while it holds a row. A test fails when a row's check now passes
(stale row) and when a target's check fails without a row (`bolide/unmet.py`). Rows whose
check cannot run within CI's budget name the make target that measures them.

| id | target | measured | command |
|---|---|---|---|
| char_time | characterizing the library (14 cells x tt/ss/ff, Magic extraction) takes <= 10 min on 2 cores | 3004 s summed in tests/test_liberty.py (42 cell-corner regenerations, 42 spot checks, STA and pin checks) of a cold 2-core `.ci/run` of commit d531ce9, about 25 min of the 2 cores; `taskset -c 0-3 bolide lib --corner all --jobs 4`: 598 s wall, 2567 s summed (commit 2a94375) | `make lib-check` (stage table at the end) |
| tspc_div2_fmax | tspc_div2_1 fmax >= 2x the sg13g2_dfrbp_1 divide-by-2 at tt | 1.66x (4.41 GHz against 2.65 GHz, bisection to 2 %) | `bolide compare --corner tt`; `pytest tests/test_compare.py -k fmax` |
| dice_width | dice_latch_1 width <= 1.2x sg13g2_dlhq_1 | 1.29x (10.56 um, 22 sites, against 8.16 um) | `bolide area`; `pytest tests/test_compare.py -k width` |
| dice_qcrit | dice_latch_1 shows a finite Qcrit on a single storage node (the request's DICE mark) | no upset up to 1000 fC on any of X1-X4 at tt (upsets only for a node pair, X1+X3) | `bolide seu --cell dice_latch_1 --node all --corner tt`; `pytest tests/test_seu.py -k dice` |
| leak_reference | `bolide leak --structure S` prints a sg13g2_stdcell reference beside the standby current | no kit-cell line in its output (the reference rows exist only in reports/leak.md) | `bolide leak --structure chain_hpst --corner ss --temp 125`; `pytest tests/test_leak.py -k cli` |
| cell_metal | cells keep Metal2 at least 0.65 um (Metal2 spacing + a rail's via landing) from both rails and draw no Metal3 | Metal2 reaches 0.42 um from a rail edge (dice_latch_1, tspc_div2r_1) and 0.635 um on most cells; the four latches and dmp23_1 draw Metal3 (reports/porosity.md) | `bolide porosity` |
| chain64_in_ci | the 64-stage extracted DICE chain shifts all bits at tt and ss within CI | outside CI: `make chain64` shifted 128 of 128 bits at tt (2700 s of ngspice) and at ss (2791 s), one core each: too long for CI beside the rest | `make chain64` |
| ring_ss_in_ci | the extracted ring 31 / 6 dividers divides correctly at ss within CI | outside CI: `make ring-ss`: ring 254.0 MHz, DIV6 ratio 1.0000, PASS in 348 s of ngspice (367 s with build and extraction); tt runs in CI | `make ring-ss` |
| header_die_drc_in_ci | the kit DRC of the die with hv headers runs in CI | outside CI: 551 s, 0 errors | `make chip-hv` |
| die_density_in_ci | the kit DRC with density of the filled die runs in CI | outside CI: 954 s, 0 errors | `make chip-density` |
| die_io_lvs | the die's LVS includes the kit IO cells | the kit's own IO layouts fail the kit LVS against the kit's IO CDL, so the die's LVS is the core's | `make io-lvs` |
| block_ss_setup | CI's block closes setup at 200 MHz at the slow corner (spec: every corner) | WNS -0.914 ns, TNS -5.694 ns at ss 1.08 V 125 C on the dense block with the Quatro pair (kit slow + bolide ss Liberty, the flow's SPEF; the flow's own typ timing closes), `make block-dense` at commit 02ebfb4; CLK and CLKF of a latch switch up to 0.431 ns apart (tmr_latch_1): CTS buffers each pair's CLK net, not its CLKF net | `make block-dense` (ss and skew lines); `pytest tests/test_block.py -k ss_setup` |
| liberty_resolution | the regeneration check sees x1.05 on every Liberty entry | 35 entries at the three corners are below the characterizer's resolution: 12 setup/hold entries of 1.6-11.3 ps (one 0.61 ps floor bracket is more than 5 % of them) and 23 min pulse widths of 0 (x1.05 of 0 is 0); each is listed in reports/liberty_resolution.md | `bolide resolution`; `pytest tests/test_liberty_diff.py -k unresolved` |
| liberty_independent | every Liberty entry type agrees with an independent bench | a leakage state 900x off, optimistic interpolated constraints, pin capacitances up to 2x, found by a bench outside the repository | none in the repository yet: an independent bench is still to be written |
| ce1_cut_flips_q | with CE1's output cut from its feedback (HPST: N3 cut from INV1), the SEU sweep on N1 flips Q (the request, faults that must be caught) | Q holds for D=0 and D=1 up to 1000 fC at tt: CE2 and CE3 mask the strike; the cut is caught instead by kit LVS and by N1 ending the latching phase off D | `pytest tests/test_seu.py -k n3_cut` |
| dmp45_1 | the 4/5 dual-modulus prescaler of the request's third release, measured beside sg13g2_dfrbp_1 | not built: `bolide cell dmp45_1` answers "unknown cell" | `bolide cell dmp45_1 --out build/cells` |
