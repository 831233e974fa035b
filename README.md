# vorsa

vorsa draws, checks and characterises a small library of upset-hardened 3.3 V cells on the thick-oxide
devices (sg13_hv_nmos, sg13_hv_pmos) of IHP SG13G2. The cells are meant for self-timed dual-rail control
logic in a detector front end that sits in a high-radiation area. Every layout is drawn by klayout.db
scripts from one rule table (rules/sg13g2_hv.toml) on a ringed row template, and every schematic is a
hand-written CDL in the cell's folder under cells/.

## 1. Set-up

Two commands set up a fresh machine and run everything. The first runs the main job: it installs the
package in build/venv, draws every cell and its views, characterises them at tt and ss, places and routes
the block of central cells, and runs the sign-off. The second runs the unit tests, rebuilds every cell and
runs the whole sign-off, failing when it fails.

    make all
    make test

CI runs `.ci/run`, which installs what it needs and then calls `make test`.

### 1.1 Cores

JOBS sets the cores that one run of make may take, and it defaults to every core of the machine. It limits
every pool of ngspice runs (`vorsa lib`, `vorsa strike`, `vorsa pair`, `vorsa glitch`) and the flow (NUM_CORES of OpenROAD-flow-scripts).
The Makefile hands it to the vorsa commands as VORSA_JOBS, which also lowers a larger `--jobs`.

    make all JOBS=4

### 1.2 Verdict

The last two lines of `make all` repeat the verdict of `signoff run signoff/vorsa.toml` and count the rows
of signoff/pending. The verdicts are listed in the following table.

| Verdict | Meaning | Exit status |
|---|---|---|
| SIGNOFF PASS | Every check passed. Only this verdict signs the library off | 0 |
| SIGNOFF OPEN | Checks failed, but every one of them stands on signoff/pending with its reason | 0 |
| SIGNOFF FAIL | A check failed that is not on signoff/pending, or a check could not run | 1 |
| SIGNOFF ERROR | signoff/vorsa.toml could not be read | 2 |

signoff/pending lists every figure not met yet and every part not built yet. A row keyed `brief:` is a
part not built, and every other row is a check that fails. SIGNOFF OPEN is therefore the expected verdict
while the pending list is not empty, and the library is not signed off.

### 1.3 Command and Results

The `vorsa` command is installed in build/venv/bin, which `make all` does not put on PATH. It is reached as
`build/venv/bin/vorsa`, or as `vorsa` after `source build/venv/bin/activate`.

The results of the main job are placed as given in the following table. Everything under build/ is made
again by `make all` and is never committed.

| Stage | Results | Log |
|---|---|---|
| build | build/gds/, build/lef/, build/vorsa.cdl, build/doc/template.md | terminal |
| lib | build/lib/*.lib, build/verilog/vorsa.v | build/lib/runs/CORNER/RUN/ngspice.log |
| block | build/block/6_final.odb, build/block/6_final.gds | build/block/flow.log |
| signoff | build/signoff/vorsa/report.json | build/logs/signoff.log |

Long runs print their progress on stderr, as runs done of runs planned (`lib tt: N of M runs`), about
every tenth of a stage, and the last line of a stage names its run folder. The flow prints only its stage
names and a summary line. Two builds of the same source give byte-identical GDS files, because no timestamps
are written.

A vorsa command ends a known error with one line on stderr and a non-zero exit status (2 for a wrong
argument, 1 otherwise). When the message is longer, the rest is written to build/logs/vorsa_COMMAND.log,
which the line names.

## 2. Tools

The following tools must be on the machine, as they are on the project's machines.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off, configured in signoff/vorsa.toml |
| KLayout, Magic, Netgen, ngspice | Driven by `signoff` for DRC, extraction, LVS and simulation |
| IHP SG13G2 under `$PDK_ROOT` | Rule values, device models and decks |
| OpenROAD-flow-scripts under `$FLOW_HOME` | Placement and routing of the block |

## 3. Commands

The commands are listed in the following table.

| Command | Result |
|---|---|
| `vorsa build --all` | GDS under build/gds/, LEF under build/lef/, build/vorsa.cdl and build/doc/template.md |
| `vorsa build CELL --update` | The same for one cell, and refreshes the committed lef/ and doc/template.md |
| `vorsa lib --corner tt --corner ss` | build/lib/*.lib from the netlists of `signoff extract`, build/lib/between_CORNER.md with the Liberty error between grid points, and build/verilog/vorsa.v with specify delays from every Liberty in lib/; `--update` refreshes lib/, doc/between_*.md and verilog/vorsa.v |
| `python3 -m vorsa.compare` | doc/compare.md, the vorsa cells beside the kit's, from lib/ |
| `make block` | The routed block of the central cells in build/block/ (flow/README.md) |
| `vorsa cstate --cell rbit_x1 --corner ss` | State table from the facts, hand sequences (split reset of c2h_x1, R3 of rbit_x1), reset and power-up of a storage cell on its schematic (doc/c_elements.md) |
| `vorsa strike c2h_x1 --node all --q 5f:200f --corner tt,ss` | Single-node strikes on the extracted cell: survival, misses, critical charge per node and output pulses (doc/strike.md) |
| `vorsa pair c2h_x1 --corner tt,ss` | Double strikes on every pair of storage nodes of the extracted cell: critical charge with equal charge, least share of a 200 fC strike and critical distance (doc/pair.md) |
| `vorsa glitch c2h_x1 --corner tt,ss` | Glitches on one reset pin through an inv_x1 driver with a block load, in every holding state and during a set and a clear, against the run without a glitch (doc/glitch.md) |
| `python3 -m vorsa.spacing c2h_x1` | Spacing of every redundant node pair on the built GDS, with the nets named by a KLayout netlist comparison with the CDL; `--bench` prints spacing_margin_um |
| `vorsa check drc lvs` | `signoff run signoff/vorsa.toml --only drc,lvs`, with its output and exit code unchanged |

`vorsa lib`, `vorsa cstate`, `vorsa strike`, `vorsa pair` and `vorsa glitch` take `--jobs N` (at least 1) for the ngspice runs at once. Charges of
`vorsa strike --q` and `vorsa pair --q` need a unit, f or p, because a bare number would be read as coulombs.

The committed LEF, Liberty, Verilog, template report and between-point reports must equal the rebuilt
ones, which the sign-off compares. A layout change therefore needs `vorsa build --all --update` and then
`vorsa lib --corner tt --corner ss --update`.

## 4. Cell Folders

Every cell has one folder, cells/CELL/, which holds the three files in the following table. Build,
characterisation, the strike study, the storage cell bench and the kit comparison all read the cell from
there. A new cell is therefore a new folder, its name in the cell list of signoff/vorsa.toml (which a
unit test holds equal to the folders that have a layout script) and its Verilog model in verilog/CELL.v,
from which `vorsa lib` writes verilog/vorsa.v. signoff logic then holds the transistors to the function
and the model. A folder without a layout script is a schematic that waits for its layout: `vorsa build
--all` names it and draws the others, `vorsa lib` leaves it out, and it must stand on signoff/pending.

| File | Content |
|---|---|
| CELL.py | Layout script, a function `draw(template)` that returns the drawn cell (absent until the cell is drawn) |
| CELL.cdl | Hand-written schematic, with a *.PININFO line |
| CELL.toml | Facts: pins and directions, function or stored state, storage nodes, holding states, the kit's peer cell |

The keys of the facts file are listed in the following table.

| Key | Meaning |
|---|---|
| about | One line on the cell |
| pins | Every port in the order of the CDL, each input, output, power (VDD) or ground (VSS) |
| function | Liberty expression of the output of a gate in !, & and \| |
| state | For a cell that stores: each state variable with its `set` and `clear` expressions of the inputs; it is 1 while set holds, 0 while clear holds, and kept otherwise |
| outputs | For a cell that stores: each output as an expression of the state variables |
| legal | Expression of the inputs that may be applied (rbit_x1: !(R & S)) |
| storage | Inner nets that hold the state, struck and probed by the studies |
| holding | States in which the cell holds, each with an entry vector that sets the state, a hold vector and the state |
| kit_peer | The kit's cell of the same function, for the area and timing comparison |

A combinational cell holds in every input vector, so it lists no holding states, and its arcs are derived
from its function with one case for every side state that lets an input move the output.
