# vorsa CI Budget

CI must end within 60 minutes on a machine with 2 cores, so its stages are counted in core-minutes and
the total must stay below 100 (design review R1). Every issue measures the stages that it builds again
and records them here. `.ci/run` prints the wall and CPU time of each stage, and the CPU time counts
every child process.

## 1. Measured Stages

The following table gives the stages of `.ci/run` as measured on a clean clone of main with an empty
HOME, on an 8-core machine, in the run that closed the strike issue (commit e60f1eb). The signoff stage
holds the strike bench strike_c2h_x1 at tt and ss and the planted fault c2h_uncoupled, whose copy runs
the bench again.

| Stage | Content | Wall (s) | CPU (s) | Core-minutes |
|---|---|---|---|---|
| install | venv and `pip install -e .[test]` | 16.4 | 16.1 | 0.3 |
| unit-tests | pytest, 207 tests | 10.3 | 12.7 | 0.2 |
| build | `vorsa build --all`, 5 cells with tie measurement | 1.9 | 3.0 | 0.1 |
| lib | `vorsa lib --corner tt --corner ss`, 242 ngspice runs | 80.6 | 587.2 | 9.8 |
| block | `make -C flow central`, from an empty work area | 47.1 | 55.3 | 0.9 |
| signoff | `signoff run signoff/vorsa.toml`, whole | 79.2 | 383.8 | 6.4 |
| Total | | 237 | 1058 | 17.6 |

On 2 cores the CPU time is spread over two workers, so the run takes about 10 minutes of wall time.
The strike bench runs two ngspice workers for each corner, so it takes about 60 to 70 CPU seconds a
corner, and the fault copy as much again.

## 2. Plan

The following table sets the measured stages beside the budget of the vorsa architecture (Section 12).

| Stage | Budget (core-minutes) | Measured (core-minutes) |
|---|---|---|
| Install and build all cells | 2 | 0.4 for 5 cells |
| Characterise tt and ss | 20 | 9.8 |
| Place and route the block | 5 | 0.9 |
| Own tests | 8 | 0.2 |
| Fixed pipe list | 12 | not built |
| signoff drawn, logic, arcs, routed, and the strike bench of c2h_x1 with its fault copy | 48 | 6.4 |
| Pair benches and pair_too_close | 5 | not built |
| Total | 100 | 17.6 |
