# vorsa

vorsa draws, checks and characterises a small library of upset-hardened 3.3 V cells on the thick-oxide
devices (sg13_hv_nmos, sg13_hv_pmos) of IHP SG13G2. The cells are meant for self-timed dual-rail control
logic in a detector front end that sits in a high-radiation area. Every layout is drawn by klayout.db
scripts from one rule table (rules/sg13g2_hv.toml) on a ringed row template, and every schematic is a
hand-written CDL in cells/.

## 1. Set-up

Two commands set up a fresh machine and run everything. The first runs the main job: it installs the
package in build/venv, draws every cell and its views, characterises them at tt and ss, places and routes
the block of central cells, and signs the library off. The second runs the
unit tests, rebuilds every cell and runs the whole sign-off, failing when it fails.

    make all
    make test

CI runs `.ci/run`, which installs what it needs and then calls `make test`.

## 2. Tools

The following tools must be on the machine, as they are on the project's machines.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off, configured in signoff/vorsa.toml |
| KLayout, Magic, Netgen, ngspice | Driven by `signoff` for DRC, extraction, LVS and simulation |
| IHP SG13G2 under `$PDK_ROOT` | Rule values, device models and decks |

`signoff run signoff/vorsa.toml` ends with one verdict line. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands on signoff/pending, which lists every figure not
met yet and every part not built yet, each with its reason.

## 3. Commands

The `vorsa` command is installed with the package.

| Command | Result |
|---|---|
| `vorsa build --all` | GDS under build/gds/, LEF under build/lef/, build/vorsa.cdl and build/doc/template.md |
| `vorsa build CELL --update` | The same for one cell, and refreshes the committed lef/ and doc/template.md |
| `vorsa lib --corner tt --corner ss` | build/lib/*.lib from the netlists of `signoff extract`, build/lib/between_CORNER.md with the Liberty error between grid points, and build/verilog/vorsa.v with specify delays from every Liberty in lib/; `--update` refreshes lib/, doc/between_*.md and verilog/vorsa.v |
| `python3 -m vorsa.compare` | doc/compare.md, the vorsa cells beside the kit's, from lib/ |
| `make block` | The routed block of the central cells in build/block/ (flow/README.md) |
| `vorsa cstate --cell c2h_x1 --corner ss` | C-element state table, reset and power-up on the schematic (doc/c_elements.md) |
| `vorsa strike c2h_x1 --node all --q 5f:200f --corner tt,ss` | Single-node strikes on the extracted cell: survival, misses, critical charge per node and output pulses (doc/strike.md) |
| `vorsa check drc lvs` | `signoff run signoff/vorsa.toml --only drc,lvs`, with its output and exit code unchanged |

The committed LEF, Liberty, Verilog, template report and between-point reports must equal the rebuilt
ones, which the sign-off compares. A layout change therefore needs `vorsa build --all --update` and then
`vorsa lib --corner tt --corner ss --update`.
