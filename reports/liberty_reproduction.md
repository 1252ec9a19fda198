# Reproduction of the Liberty views

What the regeneration check's tolerances (bolide/liberty/diff.py, `KINDS`) rest on: the
committed libraries regenerated twice on clean clones, and each number compared with the
committed one (`bolide libdiff lib/liberty/FILE build/repro/FILE`, all three corners).

- lib: lib/liberty as committed at 86da6fc, made by `taskset -c 0-2 bolide lib --corner
  all --jobs 3` with the characterizer of commit a1aafb3 (the same as at 86da6fc).
- A: a clean clone of a1aafb3, `make install`, then `taskset -c 3-5 bolide lib --corner
  all --jobs 3 --out build/repro`, on the same machine.
- B: a second clean clone of a1aafb3, the same command with
  `GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA,-AVX`: glibc then runs the baseline
  x86-64 code of its maths functions (exp, log, pow and the like), as on a
  machine of this kind without those units. On one delay deck this alone moved 5 of 171
  measurements in their 7th digit.
- Other element order: the libraries committed before the simulated netlist was put in
  canonical order (commit 7a8ade4) against lib, for the kinds that the delay, leakage and
  capacitance benches give (their benches did not change; the constraint sweeps did).

| kind | numbers (3 corners) | A: changed | B: changed | B: largest change | other element order: largest change | beyond tolerance (A, B) | tolerance |
|---|---:|---:|---:|---:|---:|---:|---|
| delay | 9849 | 0 | 279 | 0.13 % | 0.223 % | 0 | 0.5 % |
| transition | 9849 | 0 | 333 | 1.02 % | 0.97 % | 0 | 2.5 % |
| energy | 9849 | 0 | 365 | 0.356 % | 0.908 % | 0 | 2 % |
| capacitance | 315 | 0 | 15 | 0.181 % | 0.498 % | 0 | 1 % |
| leakage | 315 | 0 | 1 | 0.000471 % | 0.00021 % | 0 | 0.002 % |
| setup/hold | 2688 | 0 | 0 | 0 | - | 0 | 4 % or 0.61 ps, at most 39.1 ps |
| pulse width | 240 | 0 | 1 | 0.732 ps (2.74 %) | - | 0 | 4 % or 0.366 ps, at most 23.4 ps |
| index | 10146 | 0 | 0 | 0 | 0 | 0 | exact |
| area | 42 | 0 | 0 | 0 | 0 | 0 | exact |
| limit | 195 | 0 | 0 | 0 | 0 | 0 | exact |

A is bit-identical to lib: on one machine the characterizer gives the same numbers
(ngspice is deterministic, and the netlist it reads no longer depends on Magic's order).
B and the other element order show how far a last-bit perturbation carries: the delay
decks' adaptive time step turns it into up to 1.02 % on a small transition (dice_latch_1,
ss, CLK falling_edge fall_transition at the slowest slew and smallest load, 0.0473 ns
against 0.0468 ns) and 0.91 % on an energy. The tolerance of each of these kinds is
about twice the largest change seen in either; every one is below 4.76 %, so x1.05 on any
non-zero entry is a difference. A setup/hold or pulse-width number moves by whole sweep
brackets when a sweep point is classified the other way: B moved one pulse-width entry by
one bracket (tspc_div2r_1 ff, 0.73 ps on 26.7 ps); the tolerance is one final bracket.
Index values, area and limits come from the kit's axes, the LEF and the cell's working
slews and are compared exactly.

## With saved prefix states

The characterizer of commit cdaf406 starts every setup/hold and min-pulse-width copy from
a saved prefix state (`.ic` at a split time). The library it made (commit 2a94375, `taskset
-c 0-3 bolide lib --corner all --jobs 4`) differs from the one above only in constraint
entries: 48 setup/hold entries at tt (up to 10.1 ps, 2.0 %) and 62 at ff (up to 27.8 ps,
2.9 %), each within one bracket, and one pulse width by 0.83 ps (tspc_dff_1 tt, 12.84 ps to
13.67 ps, one bracket there being at most 0.51 ps). B was run again on a clean clone of
cdaf406 (`GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA,-AVX taskset -c 4-7 bolide lib
--corner all --jobs 4`): against that library it changed no setup/hold or pulse-width
entry, and the other kinds exactly as in the table above (their benches did not change).
A was not run again for this characterizer.
