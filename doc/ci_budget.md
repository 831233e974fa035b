# vorsa CI Budget

CI must end within 60 minutes on a machine with 2 cores, so its stages are counted in core-minutes and
the total must stay below 100 (design review R1). Every issue measures the stages that it builds again
and records them here. `.ci/run` prints the wall and CPU time of each stage, and the CPU time counts
every child process.

## 1. Measured Stages

The following table gives the stages of `.ci/run` as measured on a clean clone of main with an empty
HOME, on an 8-core machine that was also running another engineer's strike simulations, in the run that
closed the characterisation and routed-block issues (commit dde9246).

| Stage | Content | Wall (s) | CPU (s) | Core-minutes |
|---|---|---|---|---|
| install | venv and `pip install -e .[test]` | 19.3 | 18.2 | 0.3 |
| unit-tests | pytest, 166 tests | 5.2 | 7.4 | 0.1 |
| build | `vorsa build --all`, 5 cells with tie measurement | 2.5 | 3.2 | 0.1 |
| lib | `vorsa lib --corner tt --corner ss`, 242 ngspice runs | 101.0 | 531.5 | 8.9 |
| block | `make -C flow central`, from an empty work area | 43.9 | 51.7 | 0.9 |
| signoff | `signoff run signoff/vorsa.toml`, whole | 28.7 | 168.3 | 2.8 |
| Total | | 203 | 780 | 13.1 |

On 2 cores the CPU time is spread over two workers, so the run takes about 7 minutes of wall time.

## 2. Plan

The following table sets the measured stages beside the budget of the vorsa architecture (Section 12).

| Stage | Budget (core-minutes) | Measured (core-minutes) |
|---|---|---|
| Install and build all cells | 2 | 0.4 for 5 cells |
| Characterise tt and ss | 20 | 8.9 |
| Place and route the block | 5 | 0.9 |
| Own tests | 8 | 0.1 |
| Fixed pipe list | 12 | not built |
| signoff drawn, logic, arcs, routed | 20 | 2.8 |
| Strike benches at 2 corners, with the fault copy | 28 | not built |
| Pair benches and pair_too_close | 5 | not built |
| Total | 100 | 13.1 |
