# vorsa CI Budget

CI must end within 60 minutes on a machine with 2 cores, so its stages are counted in core-minutes and
the total must stay below 100 (design review R1). Every issue measures the stages that it builds again
and records them here. `.ci/run` prints the wall and CPU time of each stage, and the CPU time counts
every child process.

## 1. Measured Stages

The following table gives the stages of `.ci/run` as measured on a clean clone of main with an empty
HOME, on an 8-core machine, in the run that closed issue 11 (commit ede17cf, 356 s of wall time). The lib
stage holds one ngspice run for each case, load and slew (641 a corner, with 26 probes) and the
between-point check (169 runs a corner). The signoff stage holds the strike bench strike_c2h_x1 at tt and
ss, the planted faults c2h_uncoupled and pair_too_close, and the benches pin_access, lib_between and
pair_c2h_x1, which take seconds.

| Stage | Content | Wall (s) | CPU (s) | Core-minutes |
|---|---|---|---|---|
| install | venv and `pip install -e .[test]` | 22.0 | 21.2 | 0.4 |
| unit-tests | pytest, 620 tests and 1 listed miss | 28.1 | 31.2 | 0.5 |
| build | `vorsa build --all`, 5 cells with tie, pin-access and pair-spacing measurement | 1.9 | 2.8 | 0.1 |
| lib | `vorsa lib --corner tt --corner ss`, 1,672 ngspice runs | 156.1 | 1203.0 | 20.1 |
| block | `make -C flow central`, from an empty work area | 56.4 | 64.8 | 1.1 |
| signoff | `signoff run signoff/vorsa.toml`, whole | 90.9 | 474.8 | 7.9 |
| Total | | 356 | 1798 | 30.0 |

On 2 cores the CPU time is spread over two workers, so the run takes about 15 minutes of wall time. The
lib stage took 24.0 core-minutes in the run that closed issue 10 (commit 4dbd298) and 21.9 core-minutes in
a first clean run of this issue (commit 46639f4) with the same runs, so it varies by about 15 % with the
load of the machine.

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
| Install and build all cells | 1 | 0.5 for 5 cells |
| Characterise tt and ss | 23 | about 15 for 5 cells |
| Between-point check | 6 | about 5 for 5 cells |
| Place and route the block | 2 | 1.1 |
| Own tests | 1 | 0.5 |
| signoff drawn, logic, liberty, arcs, routed, with the strike bench of c2h_x1 and its fault copy | 17 | 7.7 |
| Pair benches and pair_too_close | 1 | about 0.2 (pair_c2h_x1 only) |
| Pipe bench | 22 | not built |
| Total | 73 | 30.0 |

The lib stage is split between its two lines in the proportion that issue 10 estimated (18 to 6). The characterisation of five cells already takes most of its line, because one run a slew costs about
twice the runs of the plan's count of 0.27 CPU-s a point. With eleven cells at the same cost a point, the
two lib lines would come to about 50 core-minutes against 29, so the issues that add cells must measure
this stage again and may have to share a run between slews of cells without floating stack nodes.
