# vorsa Reset Glitch Bench

c2h_x1 and rbit_x1 take two reset pins, RN0 and RN1, which come from separate reset nets. RN0 resets the
half of yb0 in c2h_x1 and of qb0 and rb0 in rbit_x1, and RN1 the other half. A 200 fC strike holds a
cell's output past VDD/2 for up to 0.81 ns (doc/strike.md, Section 6.2), so a struck last driver of one
net sends a glitch of that length to one pin of every hardened cell on the block at once. `vorsa glitch`
(vorsa/glitch.py) drives each reset pin of one cell through its own inv_x1 with the load of a block's
reset net, glitches one pin at a time, and compares every run with the same run without the glitch.

A glitch must leave the stored code and must move no output past VDD/2 that does not move without it.
Both cells met this at every one of their 864 points on the schematic netlists at tt and ss, with the
block load of 400 fF and with a light load of 20 fF, and c2h_x1 met it again on the netlist of `signoff
extract` (Section 3.1). Inside a set or a write the glitch holds one half back, so the output moves once
but up to 1.58 ns late. With 400 fF the inv_x1 pulls the pin only to 1.14 to 1.22 V in a 1 ns glitch,
which at ss does not reset even a c2h_x1 whose two halves share one reset (Section 4.2). The light load
takes the pin to full rail in a 1 ns glitch, and then the shared reset fails at tt and ss.

## 1. Bench

The cell under test is the netlist of `signoff extract`, or with `--schematic` a netlist made from its
CDL. Its data inputs are ideal sources with 0.1 ns edges, and each output carries 10 fF, as in the strike
study. Each reset pin is driven by its own inv_x1 whose input is held low, so the pin is high, and each
pin's net carries the load of Section 1.1. The elements of the bench are listed in the following table.

| Element | Value |
|---|---|
| Driver of RN0 and of RN1 | inv_x1 each, netlist of `signoff extract` or with `--schematic` of its CDL |
| Load on each reset net | 400 fF to VSS besides the cell's own pin (`--load`) |
| Load on each output | 10 fF |
| Data inputs | ideal, entry vector from 0 ns, hold vector from 1 ns, edge of a set or clear at 7 ns |
| Glitch | on one pin at a time, centred at 7 ns in a holding state |
| Models | cornerMOShv.lib at the corner, or the header of signoff in the bench |
| Transient | gear, reltol 1e-4, trtol 1, steps of at most 50 ps |

### 1.1 Load

The load is that of one reset net of the demonstrator, which is planned as two pipeline copies of three
stages. The copy with rbit_x1 registers holds 6 rbit_x1, and each stage of both copies is taken to hold
one indicator and one phase C-element of c2h_x1, which gives 12 c2h_x1. Each hardened cell puts one reset
pin on each of the two nets. The parts of the load are given in the following table.

| Part | Count | Each | Total (fF) |
|---|---|---|---|
| Reset pin of c2h_x1 | 12 | 10.4 fF | 124 |
| Reset pin of rbit_x1 | 6 | 41.5 fF | 249 |
| Metal2 wire | 400 um | 0.093 fF/um | 37 |
| Sum | | | 410 |

The pin of c2h_x1 gates one NMOS and one PMOS, so it is taken as half the 20.7 fF of the single RN pin of
c2h_x1 in lib/vorsa_tt_3p30V_25C.lib. RN0 of rbit_x1 gates four NMOS and four PMOS of the same sizes
(MN8, MN11, MN26, MN29, MP8, MP16, MP26 and MP34), so it is taken as four times that. The wire
capacitance is the area and both edges of a 0.20 um Metal2 wire after the kit's technology LEF (0.0181
fF/um² and 0.0447 fF/um). The demonstrator is not routed yet, so the 400 um of wire is an estimate. The
bench places 400 fF on each net, and the cell's own pin comes on top.

A lighter load gives faster edges and a deeper pulse at the pin, and a strike moves the net further.
Every study of Section 3 was therefore run again with `--load 20f`, which stands for a short branch of
one or two cells.

### 1.2 Glitches

Three glitches are applied to each pin. They are listed in the following table.

| Glitch | Stimulus |
|---|---|
| 0.3 ns | Full-rail pulse at the input of the pin's inv_x1, with 0.1 ns edges, wide enough that the pin stays below VDD/2 for 0.3 ns |
| 1 ns | The same, with 1 ns below VDD/2 at the pin |
| 200 fC | The current pulse of `vorsa strike` (tau_f 200 ps, tau_r 50 ps, k 1) drawn from the pin's net into VSS, with the driver's input low |

The input width of each pulse is found for each pin and corner before the runs, in the cell's first
holding state. The widths are stepped until they bracket the asked width at the pin and then refined by
false position, and the search ends when the pin's width lies within 1 % of the asked one or fails after
16 runs. The same search gives the delay from the input to the centre of the pin's pulse, so the pulse
can be centred where Section 1.3 asks. Every glitched run measures the pin's width below VDD/2 again and
fails when it lies more than 5 % from the asked width. A strike is placed by its start time.

### 1.3 Scenarios

Every holding state of the cell's facts file is glitched once, with the glitch centred at 7 ns. Each set
and clear below is glitched at five offsets of the glitch's centre from the input edge (−0.6, −0.3, 0,
+0.3 and +0.6 ns). The strike starts at the same offsets. The sets and clears are given in the following
table, with every reset pin high.

| Cell | Name | Entry from 0 ns | Hold from 1 ns | Edge at 7 ns | Code before | Code after |
|---|---|---|---|---|---|---|
| c2h_x1 | set | A = B = 0 | A = B = 0 | A = B = 1 | Y = 0 | Y = 1 |
| c2h_x1 | clear | A = B = 1 | A = B = 1 | A = B = 0 | Y = 1 | Y = 0 |
| rbit_x1 | write one | E = R = S = 0 | E = 1 | E = S = 1 | spacer | Q = 1 |
| rbit_x1 | write zero | E = R = S = 0 | E = 1 | E = R = 1 | spacer | QB = 1 |
| rbit_x1 | spacer | E = S = 1 | S = 1 | E = R = S = 0 | Q = 1 | spacer |

Both codes of each row are worked out by facts.step and facts.output_levels, and a row whose edge does
not change the code is refused. c2h_x1 thus has 4 holding states and 2 sets or clears, and rbit_x1 has 7
and 3. With 2 pins and 3 glitches that makes 84 points a corner for c2h_x1 and 132 for rbit_x1.

### 1.4 Judging

Each scenario is first run without a glitch. Its outputs must hold the levels that the facts give before
the edge and after it, or the study ends with an error. Every glitched run observes the storage nodes and
every output, and it must equal the run without a glitch over the 1 ns before 3 ns, where no glitch has
begun. The state is read, as in the strike study, once every observed node has held within 10 % of a rail
for 1 ns, at 11.1 ns or at one of three later reads 2 ns apart. A point fails as given in the following
table.

| Result | Condition |
|---|---|
| upset | A storage node or an output is read on another rail than without the glitch |
| pulse | An output crosses VDD/2 more often from 3 ns to the read than without the glitch |
| unsettled | No read finds every observed node on a rail |
| holds | None of the above |

An output that moves in the run without a glitch may therefore move late, but not more often. For each
point the study also records the least distance from VDD/2 of every output that does not move without the
glitch, and the delay of the last crossing of every output that does.

## 2. Pulses at the Pin

The input widths found by the search and the pin's lowest level over all runs are given in the following
table. RN0 and RN1 gave the same widths within 1 ps. The delay is that from the start of the input pulse
to the centre of the pin's pulse.

| Cell | Corner | Load (fF) | 0.3 ns: input (ps) | 0.3 ns: delay (ps) | 0.3 ns: lowest (V) | 1 ns: input (ps) | 1 ns: delay (ps) | 1 ns: lowest (V) | 200 fC: lowest (V) | 200 fC: below VDD/2 (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| c2h_x1 | tt | 400 | 1491 | 1564 | 1.51 | 1826 | 1916 | 1.14 | 2.97 | 0 |
| c2h_x1 | ss | 400 | 2231 | 2308 | 1.42 | 2559 | 2658 | 1.21 | 2.63 | 0 |
| rbit_x1 | tt | 400 | 1572 | 1645 | 1.52 | 1906 | 1995 | 1.18 | 2.98 | 0 |
| rbit_x1 | ss | 400 | 2351 | 2427 | 1.42 | 2684 | 2782 | 1.22 | 2.65 | 0 |
| c2h_x1 | tt | 20 | 286 | 331 | 0.07 | 977 | 683 | −0.11 | 1.62 | 66 |
| c2h_x1 | ss | 20 | 334 | 398 | 0.40 | 968 | 747 | −0.11 | 0.32 | 497 |
| rbit_x1 | tt | 20 | 350 | 412 | 0.68 | 957 | 762 | −0.06 | 2.08 | 0 |
| rbit_x1 | ss | 20 | 447 | 515 | 0.89 | 952 | 863 | −0.02 | 1.31 | 265 |

With 400 fF the inv_x1 needs an input pulse of 1.5 to 2.7 ns, and the pin falls only to 1.14 to 1.52 V.
The 200 fC strike moves the loaded net by 0.3 to 0.4 V and never reaches VDD/2. With 20 fF the 1 ns
glitch reaches VSS, the 0.3 ns glitch reaches 0.07 to 0.89 V, and the strike holds the pin below VDD/2
for up to 497 ps. The pin's width below VDD/2 stayed within 285.7 to 307.0 ps and 989.7 to 1011.8 ps over
every run.

## 3. Results

The results of each cell on the schematic netlists are given in the following table. The closest held
output is the least distance from VDD/2 of an output that does not move without the glitch, so a larger
figure is better. The lag is the largest delay of an output that moves in a set, clear or write.

| Cell | Corner | Load (fF) | Points | Failures | Closest held output (V) | Largest lag, 0.3 ns (ps) | Largest lag, 1 ns (ps) | Largest lag, 200 fC (ps) |
|---|---|---|---|---|---|---|---|---|
| c2h_x1 | tt | 400 | 84 | 0 | 1.562 | 646 | 1172 | 9 |
| c2h_x1 | ss | 400 | 84 | 0 | 1.455 | 958 | 1333 | 23 |
| rbit_x1 | tt | 400 | 132 | 0 | 1.606 | 868 | 1344 | 12 |
| rbit_x1 | ss | 400 | 132 | 0 | 1.473 | 1168 | 1581 | 30 |
| c2h_x1 | tt | 20 | 84 | 0 | 1.500 | 410 | 1039 | 169 |
| c2h_x1 | ss | 20 | 84 | 0 | 1.372 | 525 | 1014 | 779 |
| rbit_x1 | tt | 20 | 132 | 0 | 1.552 | 592 | 1159 | 107 |
| rbit_x1 | ss | 20 | 132 | 0 | 1.417 | 601 | 1188 | 543 |

No point was upset, pulsed or unsettled. Every held output stayed within 0.13 V of its rail at ss and
within 0.15 V at tt. The closest approach came in every case with the 1 ns glitch on RN0 in a holding
state with Y = 1 (c2h_x1) or with a stored one or zero (rbit_x1). There one half is held at spacer, so
the output's guard gate drives it no more and it floats. Seven points of rbit_x1 at ss with 400 fF were
read at the second read time (13.1 ns), all of them 1 ns glitches during a write, and every other point
was read at the first.

### 3.1 c2h_x1 Extracted

The layout of c2h_x1 with two reset pins was run as well, on the netlists of `signoff extract` for c2h_x1
and inv_x1 (Section 5). Its results are given in the following table, in the form of the table above.

| Cell | Corner | Load (fF) | Points | Failures | Closest held output (V) | Largest lag, 0.3 ns (ps) | Largest lag, 1 ns (ps) | Largest lag, 200 fC (ps) |
|---|---|---|---|---|---|---|---|---|
| c2h_x1 | tt | 400 | 84 | 0 | 1.579 | 633 | 1211 | 10 |
| c2h_x1 | ss | 400 | 84 | 0 | 1.464 | 990 | 1390 | 25 |
| c2h_x1 | tt | 20 | 84 | 0 | 1.532 | 404 | 1070 | 177 |
| c2h_x1 | ss | 20 | 84 | 0 | 1.399 | 536 | 1059 | 815 |

The input widths differ from those of the schematic by at most 3 ps, and the pin's lowest levels by at
most 0.03 V. Every point was read at the first read time.

### 3.2 Lag

A glitch that overlaps a set or a write holds one half of the storage at spacer until the pin returns,
and the output moves once when both halves agree. The lag grows with the glitch's width and its offset,
and it is largest for the 1 ns glitch centred 0.6 ns after the edge (1.58 ns for a write of rbit_x1 at ss
with 400 fF). A return to spacer or a clear is not delayed, because the glitch resets the same way. The
lag is a delay of the handshake and not a change of the code, and the timing of the block must allow for
it.

## 4. Sign-off Bench

### 4.1 Rows

The benches glitch_c2h_x1 and glitch_rbit_x1 run `python3 -m vorsa.glitch CELL --bench --jobs 2` once for
each corner on signoff's netlist and header, with the schematic inv_x1 as the driver and the 400 fF load.
They refuse `--netlist`, `--driver`, `--schematic` and `--load`. Each prints a summary of its points, a
line for every failing point and the figures below, which the rows glitch_c2h_x1 and glitch_rbit_x1 of
signoff/vorsa.toml hold at most 0. A missing or garbled netlist or trace, a failed calibration, a pin
pulse outside its spread and an unsettled run end the bench with a non-zero exit and no figure.

| Figure | Meaning |
|---|---|
| glitch_failures | Points that are upset or pulse |
| glitch_points | Points run at the corner |

`signoff sim signoff/vorsa.toml glitch_c2h_x1 --schematic`, run at commit f0e0907, gave glitch_failures =
0 and glitch_points = 84 at tt and ss, the same points as Section 3, in 70 s of wall time and 164 CPU-s
for both corners. On the netlist of `signoff extract`, after the layout with two reset pins was merged,
`signoff sim signoff/vorsa.toml glitch_c2h_x1` at commit ba2f56a gave the same two figures in 105 s of
wall time and 215 CPU-s. The row glitch_rbit_x1 cannot run until rbit_x1 has a layout and stands in
library.cells, and it is listed on signoff/pending. On the schematics a corner of rbit_x1 took 194 to 213
s of wall time with 2 jobs (Section 5), so the benches state `minutes = 10` for c2h_x1 and 20 for
rbit_x1.

### 4.2 Strength of the Bench

tests/cases/glitch/c2h_shared.spice is the schematic of c2h_x1 with the gates of MN11 and MP11 moved from
RN1 to RN0, so that RN0 resets both halves as the single RN did before the reset was split. Its results
with the same bench are given in the following table.

| Corner | Load (fF) | Failures | Failing points |
|---|---|---|---|
| tt | 400 | 2 of 84 | 1 ns on RN0 in 01 Y1 and 10 Y1 |
| ss | 400 | 0 of 84 | none |
| tt | 20 | 4 of 84 | 0.3 ns and 1 ns on RN0 in 01 Y1 and 10 Y1 |
| ss | 20 | 2 of 84 | 1 ns on RN0 in 01 Y1 and 10 Y1 |

Every failing point is an upset, with all four storage nodes and Y on the other rail. At ss with 400 fF
the pin falls only to 1.20 V in the 1 ns glitch, and the shared copy holds. The bench with the block load
therefore tells the split reset from a shared one at tt only, and tests/test_glitch.py keeps the case at
ss as a listed miss. A stronger driver, such as buf_x4 once it exists, would bring the block-loaded pin
nearer full rail.

## 5. Runs

The figures of Section 2 and of Section 3 outside 3.1 come from the commands below, run from the
repository root on 2026-12-21 at commit f0e0907 with ngspice-45 and PDK_ROOT=/opt/pdk, once for each cell
and corner. Each run wrote its points to build/glitch_block/CELL_CORNER.csv or
build/glitch_light/CELL_CORNER.csv.

    build/venv/bin/python -m vorsa glitch CELL --schematic --corner CORNER --jobs 2 --out build/glitch_block
    build/venv/bin/python -m vorsa glitch CELL --schematic --corner CORNER --jobs 2 --load 20f --out build/glitch_light

The size and run time of each run are given in the following table. The transients count the steps of the
width search, one run without a glitch for each scenario and one run for each point, and the CPU time
counts every child process.

| Cell | Corner | Load (fF) | Transients | Wall (s) | CPU (s) |
|---|---|---|---|---|---|
| c2h_x1 | tt | 400 | 118 | 44.0 | 76.1 |
| c2h_x1 | ss | 400 | 124 | 51.7 | 86.1 |
| rbit_x1 | tt | 400 | 168 | 213.1 | 365.1 |
| rbit_x1 | ss | 400 | 168 | 194.1 | 342.1 |
| c2h_x1 | tt | 20 | 98 | 32.4 | 61.0 |
| c2h_x1 | ss | 20 | 100 | 31.9 | 59.6 |
| rbit_x1 | tt | 20 | 158 | 189.0 | 362.9 |
| rbit_x1 | ss | 20 | 156 | 168.4 | 309.7 |

The runs of Section 4.2 were made on the same date at commit 10d3011, which adds the shared copy and lets
`--netlist` stand with `--schematic`, with the commands below. They took 32 to 43 s of wall time and 49
to 66 CPU-s for each corner.

    build/venv/bin/python -m vorsa glitch c2h_x1 --netlist tests/cases/glitch/c2h_shared.spice --schematic --corner CORNER --jobs 2 --out build/glitch_shared_block
    build/venv/bin/python -m vorsa glitch c2h_x1 --netlist tests/cases/glitch/c2h_shared.spice --schematic --corner CORNER --jobs 2 --load 20f --out build/glitch_shared_light

The runs of Section 3.1 were made on the same date at commit ba2f56a, which merges the layout of c2h_x1
with two reset pins from main, after `vorsa build c2h_x1 inv_x1`. Each command extracts c2h_x1 and inv_x1
with `signoff extract signoff/vorsa.toml CELL --to build/extracted`. The commands and their run times are
given below.

    build/venv/bin/python -m vorsa glitch c2h_x1 --corner CORNER --jobs 2 --out build/glitch_extracted_block
    build/venv/bin/python -m vorsa glitch c2h_x1 --corner CORNER --jobs 2 --load 20f --out build/glitch_extracted_light

| Cell | Corner | Load (fF) | Transients | Wall (s) | CPU (s) |
|---|---|---|---|---|---|
| c2h_x1 | tt | 400 | 120 | 64.4 | 94.4 |
| c2h_x1 | ss | 400 | 124 | 50.4 | 73.6 |
| c2h_x1 | tt | 20 | 98 | 46.4 | 68.3 |
| c2h_x1 | ss | 20 | 100 | 41.7 | 77.3 |

## 6. Scope

rbit_x1 was run on its schematic netlist only, because its layout is not drawn yet, and its runs must be
repeated on the netlist of `signoff extract`. c2h_x1 was run on both. The driver is inv_x1 and the net is
one lumped capacitor, with no wire resistance. The other pin's driver was never glitched, and a glitch on
both nets at once was not run, because that is a reset. Device mismatch, the ff corner and output loads
other than 10 fF were not simulated.
