# vorsa CI Budget

CI must end within 60 minutes on a machine with 2 cores, so its stages are counted in core-minutes and
the total must stay below 100 (design review R1). Every issue measures the stages that it builds again
and records them here. `.ci/run` prints the wall and CPU time of each stage, and the CPU time counts
every child process.

## 1. Measured Stages

The following table gives the stages of `.ci/run` as measured on a clean clone of main with an empty
HOME, on an 8-core machine, in the run of issue 12 at commit 86f78c8 (858 s of wall time, exit 0). The
lib stage holds one ngspice run for each case, load and slew of the five drawn cells (1,363 a corner
with the leakage states, and 54 probes) and the between-point check (351 runs a corner). The signoff
stage holds the strike bench strike_c2h_x1 and the glitch bench glitch_c2h_x1 at tt and ss, the planted
faults c2h_uncoupled and pair_too_close, and the benches pin_access, lib_between and pair_c2h_x1, which
take seconds. rbit_x1 has no layout yet, so none of its benches runs.

| Stage | Content | Wall (s) | CPU (s) | Core-minutes |
|---|---|---|---|---|
| install | venv and `pip install -e .[test]` | 19.3 | 18.9 | 0.3 |
| unit-tests | pytest, 900 tests and 4 listed misses | 75.2 | 80.1 | 1.3 |
| build | `vorsa build --all`, 5 cells with tie, pin-access and pair-spacing measurement | 2.2 | 2.8 | 0.0 |
| lib | `vorsa lib --corner tt --corner ss`, 3,536 ngspice runs | 506.9 | 2413.8 | 40.2 |
| block | `make -C flow central`, from an empty work area | 76.7 | 191.6 | 3.2 |
| signoff | `signoff run signoff/vorsa.toml`, whole | 177.6 | 794.9 | 13.2 |
| Total | | 858 | 3502 | 58.4 |

On 2 cores the CPU time is spread over two workers, so the run takes about 30 minutes of wall time.
The lib stage doubled against the run that closed issue 11 (20.1 core-minutes at commit ede17cf),
because the arcs of the storing cells are now derived from their reachable states. c2h_x1 with two
reset pins has 16 cases where the hand-written C-element tables gave 5, and c2_x1 has 8, so the five
cells have 27 cases against 13. The signoff stage grew by 5.3 core-minutes, which is the glitch bench of
c2h_x1 in the spec check and again in the clean run that the faults check makes first.

### 1.1 Pair Bench and Fault

The bench pair_c2h_x1 and the fault pair_too_close were measured on their own on 2026-12-20 at commit
ede17cf. `signoff sim signoff/vorsa.toml pair_c2h_x1` took 2.9 s of wall time and 4.3 CPU-s, with the
extraction of c2h_x1 that hands the bench its netlist. In the fault copy signoff runs the fault's build
(`vorsa build --all`, 2.8 CPU-s in the build stage above) and the row c2h_pair_spacing alone, which took
1 s. The clean run of the specification that the faults check makes first is shared with c2h_uncoupled
and was there before. Together they come to about 0.2 core-minutes, and the signoff stage did not grow
measurably (493.6 CPU-s at commit 4dbd298, 474.8 CPU-s now). A run of the faults check with
pair_too_close as its only fault took 152 CPU-s, almost all of it in that clean run, whose strike bench
simulates c2h_x1 at both corners.

### 1.2 Strike Bench of rbit_x1

rbit_x1 has no layout yet, so its bench strike_rbit_x1 was measured on the schematic netlist that
signoff writes from the CDL, with no junction areas and no wiring. It was run on 2026-12-20 with the code
of commit 79dc365 as `signoff sim CONFIG strike_rbit_x1 --corner tt --schematic` and `--corner ss`,
where CONFIG is signoff/vorsa.toml with rbit_x1 added to the cell list, while other work loaded the
8-core machine. The bench runs 7 reference transients and 752 grid points a corner,
which are 94 pairs of a struck node and a holding state, on 2 processes. The times are given in the
following table.

| Corner | Transients | Wall (s) | CPU (s) | Core-minutes |
|---|---|---|---|---|
| tt | 759 | 327 | 641 | 10.7 |
| ss | 759 | 349 | 659 | 11.0 |

Both corners together take 21.7 core-minutes, which is more than the 9 core-minutes that the plan gives
the strike benches of c2h_x1 and rbit_x1 with the fault copy. The bench must be measured again on the
extracted netlist once the layout of rbit_x1 is built, and the plan's line must then be raised or the
cost of a strike point cut.

## 2. Plan

The following table sets the measured stages beside the budget of the vorsa architecture (Section 12),
which counts eleven cells where five are drawn today.

| Stage | Budget (core-minutes) | Measured (core-minutes) |
|---|---|---|
| Install and build all cells | 1 | 0.3 for 5 cells |
| Characterise tt and ss, and the between-point check | 29 | 40.2 for 5 cells |
| Place and route the block | 2 | 3.2 |
| Own tests | 1 | 1.3 |
| signoff drawn, logic, liberty, arcs, routed, with the strike and glitch benches of c2h_x1 and the fault copies | 17 | 13.2 |
| Pair benches and pair_too_close | 1 | about 0.2 (pair_c2h_x1 only) |
| Pipe bench | 22 | not built |
| Total | 73 | 58.4 |

The characterisation is over its line with five cells. rbit_x1 alone derives 54 cases from its reachable
states, twice the 27 of the five drawn cells, so at today's cost of a case it would add about 80
core-minutes, and its strike bench about 22 on the schematic (Section 1.2), twice over in signoff. The
library cannot take rbit_x1 within the 100 core-minutes of Section 12 until the cost of a case or the
count of cases comes down, for example by measuring every slew of a case in one run where no stack node
floats, or by sharing the runs of cases that differ only in
a side input that the arc does not read. This stands as finding V3 of doc/design_review.rst.
