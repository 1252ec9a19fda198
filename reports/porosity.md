# Porosity and pin access

What each cell leaves the block router, read from the committed LEF (lib/lef) as the router reads it (`bolide porosity`; counting rules in bolide/checks/porosity.py). Tracks are the ihp-sg13g2 platform's: Metal2 vertical on 0.42 um, Metal3 horizontal on 0.48 um; a cell meets them at 7 (8) offsets and each count is the worst of them. Landings: Via1 positions on the pin, one cut pitch (0.41 um) apart, clear of every other net; access tracks: Metal2 tracks that reach the pin by such a Via1 or by the pin's own Metal2, at the worst offset (the router jogs to a landing off its track). A pin's access points are the larger of the two; the target is two on every pin (6 of 42 signal pins short today).

## Today (lib/lef)

| cell | width um | Metal2 um2 | Metal3 um2 | Metal2 tracks blocked | Metal3 tracks blocked | fewest access points | pin landings/access tracks |
|---|---:|---:|---:|---:|---:|---:|---|
| celem2_1 | 4.80 | 2.27 | 0.00 | 10/11 | 0/7 | 5 | A 5/4, B 5/4, Y 8/3 |
| celem2clk_1 | 2.40 | 1.18 | 0.00 | 5/5 | 0/7 | 1 | A 2/0, B 2/1, CLK 1/1, CLKF 1/1, Y 9/1 |
| maj3_1 | 4.80 | 1.89 | 0.00 | 9/11 | 0/7 | 1 | A 7/6, B 1/1, C 1/1, X 7/1 |
| clkspl_1 | 5.28 | 1.83 | 0.00 | 9/12 | 0/7 | 7 | A 9/3, CLK 8/1, CLKF 7/0 |
| hpst_latch_1 | 14.40 | 6.18 | 11.26 | 33/34 | 7/7 | 2 | D 9/2, CLK 9/6, CLKF 9/7, Q 2/2 |
| ferst_latch_1 | 12.96 | 7.25 | 4.78 | 30/31 | 4/7 | 1 | D 1/1, CLK 9/4, CLKF 9/4, Q 7/0 |
| dice_latch_1 | 10.56 | 5.96 | 7.39 | 24/25 | 7/7 | 2 | D 2/1, CLK 9/4, CLKF 9/3, Q 6/0 |
| tmr_latch_1 | 18.24 | 6.39 | 12.49 | 40/43 | 7/7 | 6 | D 9/2, CLK 9/6, CLKF 9/6, Q 6/0 |
| tspc_dff_1 | 5.76 | 3.00 | 0.00 | 12/13 | 0/7 | 1 | D 1/1, CLK 7/4, Q 7/0 |
| tspc_div2_1 | 5.76 | 2.63 | 0.00 | 12/13 | 0/7 | 7 | CLK 8/4, Q 7/0 |
| tspc_div2r_1 | 6.24 | 4.04 | 0.00 | 14/15 | 0/7 | 4 | CLK 5/4, RESET_B 9/7, Q 4/0 |
| dmp23_1 | 19.20 | 4.85 | 8.62 | 33/45 | 7/7 | 2 | CLK 9/9, MC 2/1, Q 6/0 |

## Kit reference (sg13g2_stdcell LEF)

| cell | width um | Metal2 um2 | Metal3 um2 | Metal2 tracks blocked | Metal3 tracks blocked | fewest access points | pin landings/access tracks |
|---|---:|---:|---:|---:|---:|---:|---|
| sg13g2_dlhq_1 | 8.16 | 0.00 | 0.00 | 0/19 | 0/7 | 1 | D 2/0, GATE 1/0, Q 6/0 |
| sg13g2_dfrbp_1 | 13.92 | 0.00 | 0.00 | 0/33 | 0/7 | 2 | RESET_B 2/1, D 2/0, Q 6/1, Q_N 6/1, CLK 2/1 |

## Before (main_19584c1: each pin one labelled Metal1 piece, the rest OBS)

| cell | width um | Metal2 um2 | Metal3 um2 | Metal2 tracks blocked | Metal3 tracks blocked | fewest access points | pin landings/access tracks |
|---|---:|---:|---:|---:|---:|---:|---|
| celem2_1 | 4.80 | 2.27 | 0.00 | 10/11 | 0/7 | 0 | A 0/0, B 0/0, Y 3/1 |
| celem2clk_1 | 2.40 | 1.18 | 0.00 | 5/5 | 0/7 | 0 | A 0/0, B 0/0, CLK 0/0, CLKF 0/0, Y 1/0 |
| maj3_1 | 4.80 | 1.89 | 0.00 | 9/11 | 0/7 | 0 | A 0/0, B 0/0, C 0/0, X 7/1 |
| clkspl_1 | 5.28 | 2.14 | 0.00 | 9/12 | 0/7 | 0 | A 3/1, CLK 8/1, CLKF 0/0 |
| hpst_latch_1 | 14.40 | 6.18 | 11.26 | 33/34 | 7/7 | 0 | D 2/0, CLK 0/0, CLKF 0/0, Q 2/0 |
| ferst_latch_1 | 12.96 | 7.25 | 4.78 | 30/31 | 4/7 | 0 | D 1/1, CLK 0/0, CLKF 0/0, Q 7/0 |
| dice_latch_1 | 10.56 | 5.96 | 7.39 | 24/25 | 7/7 | 0 | D 2/1, CLK 0/0, CLKF 0/0, Q 6/0 |
| tmr_latch_1 | 18.24 | 6.39 | 12.49 | 40/43 | 7/7 | 0 | D 3/0, CLK 0/0, CLKF 0/0, Q 6/0 |
| tspc_dff_1 | 5.76 | 3.00 | 0.00 | 12/13 | 0/7 | 0 | D 0/0, CLK 0/0, Q 7/0 |
| tspc_div2_1 | 5.76 | 2.63 | 0.00 | 12/13 | 0/7 | 1 | CLK 1/0, Q 7/0 |
| tspc_div2r_1 | 6.24 | 4.04 | 0.00 | 14/15 | 0/7 | 0 | CLK 0/0, RESET_B 0/0, Q 4/0 |
| dmp23_1 | 19.20 | 4.85 | 8.62 | 33/45 | 7/7 | 0 | CLK 1/0, MC 0/0, Q 6/0 |

## Router on the dense block, build/dense_old_logs (`make block-dense`, committed views, 4 threads)

| step | unique instances | pin access CPU | pin access wall | violations at end |
|---|---:|---:|---:|---:|
| global route | 323 | 00:13:33 | 00:03:39 |  |
| detailed route | 330 | 00:13:04 | 00:03:30 | 0 |

## Router on the dense block, the same cells with the former private block LEF (4 threads)

| step | unique instances | pin access CPU | pin access wall | violations at end |
|---|---:|---:|---:|---:|
| global route | 323 | 00:13:36 | 00:03:37 |  |
| detailed route | 330 | 00:13:40 | 00:04:20 | 0 |

## Pin access per cell (`bolide porosity --pin-access N`)

TritonRoute's `pin_access` on one thread, the cell placed at the 7 Metal2-track offsets in N and FS rows (14 instances, bolide/block/pin_access.tcl); seconds.

| cell | pin access s, today | before |
|---|---:|---:|
| celem2_1 | 2.9 | no access |
| celem2clk_1 | 3.0 | no access |
| maj3_1 | 4.6 | no access |
| clkspl_1 | 2.4 | no access |
| hpst_latch_1 | 155.9 | no access |
| ferst_latch_1 | 75.8 | no access |
| dice_latch_1 | 85.4 | no access |
| tmr_latch_1 | 252.4 | no access |
| tspc_dff_1 | 4.9 | no access |
| tspc_div2_1 | 1.9 | no access |
| tspc_div2r_1 | 12.5 | no access |
| dmp23_1 | 51.8 | no access |
| sg13g2_dlhq_1 | 7.5 |  |
| sg13g2_dfrbp_1 | 15.7 |  |
