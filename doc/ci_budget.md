# vorsa CI Budget

CI must end within 60 minutes on a machine with 2 cores, so its stages are counted in core-minutes and
the total must stay below 100 (design review R1). Every issue measures the stages that it builds again
and records them here. `.ci/run` prints the wall and CPU time of each stage, and the CPU time counts
every child process.

## 1. Measured Stages

The following table gives the stages of `.ci/run` as measured on a clean clone of main with an empty
HOME, on an 8-core machine, in the run of the first issue (row template, inv_x1, nand2_x1 and tap).

| Stage | Content | Wall (s) | CPU (s) | Core-minutes |
|---|---|---|---|---|
| install | venv and `pip install -e .[test]` | 17.9 | 17.5 | 0.3 |
| unit-tests | pytest, 33 tests | 1.2 | 1.3 | 0.0 |
| build | `vorsa build --all`, 3 cells | 0.4 | 0.5 | 0.0 |
| signoff | `signoff run signoff/vorsa.toml`, whole | 19.6 | 71.5 | 1.2 |
| Total | | 40 | 91 | 1.5 |

## 2. Plan

The following table sets the measured total beside the budget of the vorsa architecture (Section 12)
for the stages not built yet.

| Stage | Budget (core-minutes) | Measured (core-minutes) |
|---|---|---|
| Install and build all cells | 2 | 0.3 for 3 cells |
| Characterise tt and ss | 20 | not built |
| Place and route the block | 5 | not built |
| Own tests | 8 | 0.0 |
| Fixed pipe list | 12 | not built |
| signoff drawn, logic, arcs, routed | 20 | 1.2 (drawn checks only) |
| Strike benches at 2 corners, with the fault copy | 28 | not built |
| Pair benches and pair_too_close | 5 | not built |
| Total | 100 | 1.5 |
