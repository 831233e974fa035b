# vorsa CI Budget

CI must end within 60 minutes on a machine with 2 cores, so its stages are counted in core-minutes and
the total must stay below 100 (design review R1). Every issue measures the stages that it builds again
and records them here. `.ci/run` prints the wall and CPU time of each stage, and the CPU time counts
every child process.

## 1. Measured Stages

The following table gives the stages of `.ci/run` as measured on a clean clone of main with an empty
HOME, on an 8-core machine, in the run that closed issue 10 (commit 4dbd298, 399 s of wall time). The lib
stage holds one ngspice run for each case, load and slew (641 a corner, with 26 probes) and the
between-point check (169 runs a corner). The signoff stage holds the strike bench strike_c2h_x1 at tt and
ss, the planted fault c2h_uncoupled, whose copy runs the bench again, and the benches pin_access and
lib_between, which read figures and take seconds.

| Stage | Content | Wall (s) | CPU (s) | Core-minutes |
|---|---|---|---|---|
| install | venv and `pip install -e .[test]` | 24.4 | 24.0 | 0.4 |
| unit-tests | pytest, 508 tests | 24.9 | 28.5 | 0.5 |
| build | `vorsa build --all`, 5 cells with tie and pin-access measurement | 1.9 | 2.9 | 0.1 |
| lib | `vorsa lib --corner tt --corner ss`, 1,672 ngspice runs | 187.2 | 1442.7 | 24.0 |
| block | `make -C flow central`, from an empty work area | 59.5 | 67.6 | 1.1 |
| signoff | `signoff run signoff/vorsa.toml`, whole | 98.4 | 493.6 | 8.2 |
| Total | | 399 | 2059 | 34.3 |

On 2 cores the CPU time is spread over two workers, so the run takes about 18 minutes of wall time. The
lib stage grew from 9.8 core-minutes at commit e60f1eb, because every slew now has its own run (about
17.5 core-minutes for the tables) and the between-point check adds about 5.7 core-minutes.

## 2. Plan

The following table sets the measured stages beside the budget of the vorsa architecture (Section 12),
which counts eleven cells where five are drawn today.

| Stage | Budget (core-minutes) | Measured (core-minutes) |
|---|---|---|
| Install and build all cells | 1 | 0.5 for 5 cells |
| Characterise tt and ss | 23 | about 18 for 5 cells |
| Between-point check | 6 | about 6 for 5 cells |
| Place and route the block | 2 | 1.1 |
| Own tests | 1 | 0.5 |
| signoff drawn, logic, liberty, arcs, routed, with the strike bench of c2h_x1 and its fault copy | 17 | 8.2 |
| Pair benches and pair_too_close | 1 | not built |
| Pipe bench | 22 | not built |
| Total | 73 | 34.3 |

The characterisation of five cells already takes most of its line, because one run a slew costs about
twice the runs of the plan's count of 0.27 CPU-s a point. With eleven cells at the same cost a point, the
two lib lines would come to about 50 core-minutes against 29, so the issues that add cells must measure
this stage again and may have to share a run between slews of cells without floating stack nodes.
