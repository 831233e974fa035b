# vorsa Single-Node Strike Study

`vorsa strike` (vorsa/strike.py) injects the ionisation current of a particle strike into one node of a
cell at a time and checks whether the cell keeps its state. Each cell is simulated as the netlist that
`signoff extract` writes from the drawn layout, with the drain and source junction areas of every
device, so the charge is collected by the junctions of the kit's device models (cornerMOShv.lib). These
junctions do not hold a struck node near one diode drop beyond its rail. A storage node of c2h_x1 struck
with 1 pC goes as far as 4.62 V below VSS at tt and 5.37 V below VSS at ss (section 1).

c2h_x1 keeps its state at every sensitive point of the sweep at tt and ss, with every critical charge
above 200 fC, and each of its storage nodes also holds at 500 fC and 1 pC. c2_x1 keeps 92.5 % of its
points at tt and 80.0 % at ss, and its least critical charge is 87.8 to 90.9 fC (yb at ss). inv_x1 and
nand2_x1 always return to their output level, but send pulses of up to 651 ps on Y.

## 1. Strike Current

The current injected at a strike at time t_s is the double exponential below, for t ≥ t_s. It carries
the charge Q·k.

    I(t) = Q·k / (tau_f − tau_r) · (exp(−(t − t_s)/tau_f) − exp(−(t − t_s)/tau_r))

ngspice's source EXP(V1 V2 TD1 TAU1 TD2 TAU2) gives exactly this shape with V1 = 0, V2 = Q·k/(tau_f −
tau_r), TD1 = TD2 = t_s, TAU1 = tau_r and TAU2 = tau_f. The source is placed once in each deck and its
vector is set by `alter` before each transient.

The parameters of the pulse and the charges are given in the following table. Values outside the
range are refused.

| Parameter | Option | Default | Range |
|---|---|---|---|
| tau_f | `--tau-f` | 200 ps | 50 ps to 1 ns |
| tau_r | `--tau-r` | 50 ps | 10 ps to below tau_f |
| k | `--k` | 1 | above 0 |
| Q range | `--q` | 5f:200f | any 0 < LOW < HIGH |
| Charges in place of the grid | `--charges` | none | rising, above 0 (e.g. 500f,1p) |

The source forces its current whatever the level of the struck node. The node is driven past the rail
that the current pulls it towards until the junctions and transistors of the cell carry the current,
and above 200 fC that is far more than one diode drop. A node held high is struck through NMOS
junctions and pulled below VSS, and a node held low is struck through PMOS junctions and pushed above
VDD (section 2.1). The furthest levels reached by the storage nodes of c2h_x1 (yb0, y1, yb2 and y3) are
given in the following table, each range over 8 points (4 nodes in 2 holding states). The 200 fC rows
come from the c2h_x1 command of section 3, run again on 2026-12-20 at commit cd28968 as
`build/venv/bin/python -m vorsa strike c2h_x1 --node all --q 5f:200f --corner tt,ss --jobs 2 --out
build/strike_grid`, which gave the same c2h_x1 figures as sections 4 to 6. The
other rows come from the run of section 8.

| Q (fC) | Corner | Lowest level, NMOS strike (V) | Highest level, PMOS strike (V) |
|---|---|---|---|
| 200 | tt | 0.06 to 0.99 | 1.72 to 3.05 |
| 200 | ss | −1.05 to −0.67 | 3.47 to 3.73 |
| 500 | tt | −2.50 to −1.68 | 4.48 to 5.08 |
| 500 | ss | −3.37 to −1.99 | 4.22 to 5.12 |
| 1000 | tt | −4.62 to −3.24 | 5.10 to 6.47 |
| 1000 | ss | −5.37 to −3.75 | 4.88 to 6.70 |

At tt a 200 fC strike leaves every storage node between the rails. At ss it takes a node up to 1.05 V
below VSS or 0.73 V above VDD. With 500 fC a node goes up to 2.50 V past a rail at tt and 3.37 V at ss,
and with 1 pC up to 4.62 V and 5.37 V, in each case below VSS on y1 or y3 in a Y1 state. In the same
grid run at 200 fC, Y reached −1.30 V and 3.96 V at tt and −1.72 V and 4.12 V at ss, and n0, n2, p0
and p2 stayed within 1.0 V past their rail.

## 2. Strike Points

### 2.1 Nodes and Junctions

Every net of the cell is a node, except VDD, VSS and the inputs driven by the testbench (A, B, RN0 and
RN1 of c2h_x1, and E, R, S, RN0 and RN1 of rbit_x1).
Charge is collected only by a reverse-biased junction. The junction that collects is chosen by the
node's level at the strike time in an unstruck run of the same holding state, as in the following table.
A node at a mid level (n0 of c2h_x1 sits at 2.38 V at tt with inputs 10 and Y = 0) is therefore struck
like the storage node that it follows.

| Level before the strike | Junction struck | Current |
|---|---|---|
| Above VDD/2 | NMOS drain or source | Out of the node into VSS |
| At or below VDD/2 | PMOS drain or source | From VDD into the node |

A node that has no junction of the collecting type in a holding state is not struck in that state and
is not counted. In c2h_x1 the nodes foot0, foot2, k0, k2 and ny stay low and have NMOS junctions only,
and m0, m2 and py stay high and have PMOS junctions only. The same holds in c2_x1 for foot and n2 (low,
NMOS only) and p2 (high, PMOS only). None of these nodes is ever struck.

### 2.2 Holding States

Strikes are made in every holding state of each cell, as listed in the following table. The states of a
storing cell are those of its facts file (cells/CELL/CELL.toml), and a state is entered by driving the
inputs through its entry vector first, never by an initial condition. An input that has one level in
every entry and hold vector is tied to it for the whole run, so the reset pins RN0 and RN1 of c2h_x1 and
rbit_x1 are tied high. The outputs held in each state are those that the facts file gives.

| Cell | State | Entered from | Inputs held | Y held |
|---|---|---|---|---|
| c2_x1, c2h_x1 | 01 Y0 | A = B = 0 | A = 0, B = 1 | 0 |
| c2_x1, c2h_x1 | 10 Y0 | A = B = 0 | A = 1, B = 0 | 0 |
| c2_x1, c2h_x1 | 01 Y1 | A = B = 1 | A = 0, B = 1 | 1 |
| c2_x1, c2h_x1 | 10 Y1 | A = B = 1 | A = 1, B = 0 | 1 |
| inv_x1 | 0, 1 | the same vector | A | !A |
| nand2_x1 | 00, 01, 10, 11 | the same vector | A, B | !(A·B) |

The seven holding states of rbit_x1 hold each stored code at every legal input that keeps it. They are
given in the following table, with the inputs in the order E, R, S.

| State | Entered from | Inputs held | Q, QB, I held |
|---|---|---|---|
| one E | 1, 0, 1 | 1, 0, 0 | 1, 0, 1 |
| one S | 1, 0, 1 | 0, 0, 1 | 1, 0, 1 |
| zero E | 1, 1, 0 | 1, 0, 0 | 0, 1, 1 |
| zero R | 1, 1, 0 | 0, 1, 0 | 0, 1, 1 |
| spacer E | 0, 0, 0 | 1, 0, 0 | 0, 0, 0 |
| spacer S | 0, 0, 0 | 0, 0, 1 | 0, 0, 0 |
| spacer R | 0, 0, 0 | 0, 1, 0 | 0, 0, 0 |

### 2.3 Reading the State

The observed nodes are the storage nodes and every output (yb0, y1, yb2, y3 and Y of c2h_x1, yb and Y
of c2_x1, Y alone of inv_x1 and nand2_x1, and the eight storage nodes with Q, QB and I of rbit_x1).
Before the strike each of them must have held a rail for the settle interval, and every output must
hold the value that the holding state gives it, or the run fails. After the strike the state is read at
the first read time at which every observed node has stayed within 10 % of VDD of one rail over the
settle interval before it. The first read time is 10 tau_f plus the settle interval after the strike, and
each later one is a fixed extension further. A point survives when every observed node is read at its
value before the strike. A point that has not settled at the last read time is an unsettled miss.

The output pulse of a point is the time that an output spends past VDD/2 away from its held value,
between the strike and the read, and for a cell with several outputs the longest of them. It is recorded
for every point and gates nothing, because a pulse on an output can flip the next cell even when the
struck cell recovers (doc/design_review.rst, case U1). The furthest level of the
struck node from the strike time on (the lowest for an NMOS strike, the highest for a PMOS strike) is
recorded for every point as extreme_V and gates nothing either.

The fixed settings of every run are listed in the following table.

| Setting | Value |
|---|---|
| Load on every output | 10 fF to ground |
| Inputs leave the entry vector | 1 ns, with 0.1 ns edges |
| Strike time t_s | 5 ns |
| Band around a rail | 10 % of VDD |
| Settle interval | 1 ns |
| First read | t_s + 10 tau_f + 1 ns (8 ns with the default tau_f) |
| Extensions | 10 of 2 ns each |
| Options | method=gear reltol=1e-4 trtol=1 |
| Largest time step | tau_f, at most 200 ps |
| Step limit | 20,000 time points a transient |

A run with a largest step of 20 ps gave the same critical charge brackets for every node of c2_x1 at tt
and ss. A node holding only a 100 fF capacitor is recorded at 0.504 V for 50 fC (Q·k/C = 0.500 V) and at
10.08 V for 1 pC (10.0 V), so the injected charge and the recorded level are within 1 %
(tests/test_strike.py). Such a node has no junction, so nothing stops it at 1 pC.

### 2.4 Survival and Critical Charge

The charge grid has 8 points spaced evenly on a logarithmic scale from 5 fC to 200 fC (5.0, 8.5, 14.3,
24.3, 41.2, 69.7, 118.1 and 200.0 fC). A sensitive point is one node, one holding state and one charge of
the grid. The survival figure is the share of all sensitive points that survive. The critical charge of
a node in a state is found by 4 bisection steps inside the grid interval where its first upset appears,
so it is given as a bracket one sixteenth of that interval wide. The critical charge of a node is the
least over its holding states. A node that holds at 200 fC in every state is reported as above 200 fC.

With `--charges` the listed charges replace the grid. The survival figure then counts those charges,
and the bisection works inside the first failing interval of the list. The sign-off bench refuses
`--charges`.

## 3. Runs

Every figure of sections 4 to 6 was produced by the four commands below, run from the repository root
with ngspice-45 and PDK_ROOT=/opt/pdk after `python3 -m vorsa build --all`. Each command extracts its
cell with `signoff extract signoff/vorsa.toml CELL --to build/extracted`, runs both corners and writes
every grid point to build/strike/CELL_CORNER.csv. No run needed an extension of the read window, and no
point was unsettled.

    python3 -m vorsa strike inv_x1 --node all --q 5f:200f --corner tt,ss --jobs 4
    python3 -m vorsa strike nand2_x1 --node all --q 5f:200f --corner tt,ss --jobs 4
    python3 -m vorsa strike c2_x1 --node all --q 5f:200f --corner tt,ss --jobs 4
    python3 -m vorsa strike c2h_x1 --node all --q 5f:200f --corner tt,ss --jobs 4

The corners are those of the locked limits file (tt at 3.3 V and 25 °C, ss at 3.0 V and 125 °C). The
size and run time of each command are given in the following table. Each ngspice run has its own folder
and one thread, and runs are spread over 4 processes in a fixed order.

| Cell | Transients at tt | Transients at ss | Wall (s) | CPU (s) |
|---|---|---|---|---|
| inv_x1 | 18 | 18 | 3.5 | 6.1 |
| nand2_x1 | 44 | 44 | 4.0 | 8.9 |
| c2_x1 | 108 | 124 | 15.4 | 46.4 |
| c2h_x1 | 196 | 196 | 27.9 | 99.6 |

## 4. Survival

The survival of each cell is given in the following table.

| Cell | Corner | Sensitive points | Survive | Misses | Survival (%) |
|---|---|---|---|---|---|
| c2h_x1 | tt | 192 | 192 | 0 | 100.0 |
| c2h_x1 | ss | 192 | 192 | 0 | 100.0 |
| c2_x1 | tt | 80 | 74 | 6 | 92.5 |
| c2_x1 | ss | 80 | 64 | 16 | 80.0 |
| inv_x1 | tt | 16 | 16 | 0 | 100.0 |
| inv_x1 | ss | 16 | 16 | 0 | 100.0 |
| nand2_x1 | tt | 40 | 40 | 0 | 100.0 |
| nand2_x1 | ss | 40 | 40 | 0 | 100.0 |

Note that the unhardened c2_x1 stays above the 90 % of the specification row c2h_single_survival at tt.
On this grid the row tells a hardened from an unhardened storage cell only at ss.

## 5. Critical Charge

### 5.1 c2h_x1

Every node of c2h_x1 that is struck holds at 200 fC in every holding state, at tt and at ss. The nodes
and the states in which they are struck are listed in the following table.

| Node | States struck | Critical charge at tt (fC) | Critical charge at ss (fC) |
|---|---|---|---|
| yb0, y1, yb2, y3 | all four | above 200 | above 200 |
| Y | all four | above 200 | above 200 |
| n0, n2 | 10 Y0 | above 200 | above 200 |
| p0, p2 | 01 Y1 | above 200 | above 200 |

### 5.2 c2_x1

The critical charges of c2_x1 are given in the following table, each with the holding state in which it
is least.

| Node | States struck | Critical charge at tt (fC) | Critical charge at ss (fC) |
|---|---|---|---|
| yb | all four | 123.2 to 128.3 (10 Y0) | 87.8 to 90.9 (01 Y1) |
| Y | all four | above 200 | 153.9 to 159.0 (01 Y1) |
| n1 | 10 Y0 | 123.2 to 128.3 (10 Y0) | 90.9 to 93.9 (10 Y0) |
| p1 | 01 Y1 | 123.2 to 128.3 (01 Y1) | 87.8 to 90.9 (01 Y1) |

### 5.3 inv_x1 and nand2_x1

The state of a gate is its output, which always returns, so every node of inv_x1 and nand2_x1 is above
200 fC at both corners. Y of inv_x1 is struck in both states, Y of nand2_x1 in all four and n1 of
nand2_x1 in state 01, where it follows Y through the B transistor.

## 6. Misses and Output Pulses

### 6.1 Misses

The misses of c2_x1 are listed in the following table. In every miss both yb and Y flipped, and Y
stayed past VDD/2 from the strike to the read (2.60 to 2.90 ns). No other cell has a miss.

| Corner | State | Node | Junction | Q (fC) |
|---|---|---|---|---|
| tt | 01 Y0 | yb | NMOS | 200.0 |
| tt | 10 Y0 | yb | NMOS | 200.0 |
| tt | 10 Y0 | n1 | NMOS | 200.0 |
| tt | 01 Y1 | yb | PMOS | 200.0 |
| tt | 01 Y1 | p1 | PMOS | 200.0 |
| tt | 10 Y1 | yb | PMOS | 200.0 |
| ss | 01 Y0 | yb | NMOS | 118.1, 200.0 |
| ss | 01 Y0 | Y | PMOS | 200.0 |
| ss | 10 Y0 | yb | NMOS | 118.1, 200.0 |
| ss | 10 Y0 | Y | PMOS | 200.0 |
| ss | 10 Y0 | n1 | NMOS | 118.1, 200.0 |
| ss | 01 Y1 | yb | PMOS | 118.1, 200.0 |
| ss | 01 Y1 | Y | NMOS | 200.0 |
| ss | 01 Y1 | p1 | PMOS | 118.1, 200.0 |
| ss | 10 Y1 | yb | PMOS | 118.1, 200.0 |
| ss | 10 Y1 | Y | NMOS | 200.0 |

### 6.2 Output Pulses

Every point that survives with a charge of 69.7 fC or less leaves Y on its side of VDD/2. The longest
output pulses of the surviving points are given in the following table, in picoseconds, over the holding
states. A struck yb node of c2h_x1 leaves Y floating and sends no pulse, so its pulses come from strikes
on Y itself.

| Cell | Struck node | tt, 118.1 fC | tt, 200.0 fC | ss, 118.1 fC | ss, 200.0 fC |
|---|---|---|---|---|---|
| c2h_x1 | Y | 220 | 587 | 620 | 809 |
| c2_x1 | Y | 0 | 155 | 0 | upset |
| inv_x1 | Y | 0 | 258 | 216 | 509 |
| nand2_x1 | Y | 0 | 431 | 438 | 651 |
| nand2_x1 | n1 | 0 | 253 | 202 | 477 |

Strikes on every other node leave Y on its side of VDD/2 at every surviving point.

## 7. Sign-off Bench and Planted Fault

The bench strike_c2h_x1 runs `python3 -m vorsa.strike c2h_x1 --bench --jobs 2` once for each corner on
signoff's own extracted netlist and model header. It runs the grid of section 2.4 without bisection and
prints survival_pct and upset_points, which the rows c2h_single_survival and c2h_single_upsets read.

The bench strike_rbit_x1 runs `python3 -m vorsa.strike rbit_x1 --bench --jobs 2` in the same way and
prints the same figures, which the rows rbit_single_survival and rbit_single_upsets read. It observes
the eight storage nodes and the outputs Q, QB and I. rbit_x1 has no layout yet, so the bench was run
on the schematic netlist that signoff writes from the CDL, which has no junction areas and no wiring,
with `signoff sim CONFIG strike_rbit_x1 --schematic` at each corner on 2026-12-20 with the code of commit
79dc365 (CONFIG is signoff/vorsa.toml with rbit_x1 in the cell list). Its figures are given in the
following table. They stand for the schematic only, and the bench must be run again on the extracted
netlist.

| Cell | Corner | Sensitive points | survival_pct | upset_points | Longest output pulse (ps) |
|---|---|---|---|---|---|
| rbit_x1, schematic | tt | 752 | 100 | 0 | 605 |
| rbit_x1, schematic | ss | 752 | 100 | 0 | 926 |

The longest pulses at ss came from 200 fC strikes on Q in the spacer states and on QB in zero R and the
spacer states.

The fault c2h_uncoupled (tests/faults/c2h_uncoupled.patch) gates both keepers of each yb stage from its
own y node and makes each y node an inverter of its own yb node, in the CDL and in the layout script, so
c2h_x1 becomes two separate hysteresis C-elements and still passes LVS. The bench figures of the drawn
cell and of a copy with the patch applied are given in the following table, from `signoff sim
signoff/vorsa.toml strike_c2h_x1 --corner tt` and `--corner ss`.

| Cell | Corner | survival_pct | upset_points | Wall (s) | CPU (s) |
|---|---|---|---|---|---|
| c2h_x1 | tt | 100 | 0 | 32.0 | 60.5 |
| c2h_x1 | ss | 100 | 0 | 33.9 | 65.2 |
| c2h_x1 with c2h_uncoupled | tt | 91.67 | 16 | 31.3 | 61.1 |
| c2h_x1 with c2h_uncoupled | ss | 83.33 | 32 | 36.6 | 70.3 |

The fault is therefore caught at ss only. With bisection on the patched copy (the c2h_x1 command of
section 3 run in that copy), yb0 upsets from 123.2 to 128.3 fC at tt and from 90.9 to 93.9 fC at ss, and
y1 from 184.6 to 189.8 fC at tt and from 128.3 to 133.4 fC at ss.

## 8. Strikes Above the Grid

c2h_x1 was struck with 500 fC and 1 pC on each storage node (yb0, y1, yb2 and y3) in each of its four
holding states, at tt and ss, with the default pulse. The command below was run from the repository root
on 2026-12-20 at commit cd28968, with ngspice-45 and PDK_ROOT=/opt/pdk after `make install build`. It
extracted the cell with `signoff extract`, wrote build/strike_above/c2h_x1_tt.csv and c2h_x1_ss.csv, ran
36 transients a corner and took 17 s of wall time and 31 s of CPU time.

    build/venv/bin/python -m vorsa strike c2h_x1 --node yb0,y1,yb2,y3 --charges 500f,1p --corner tt,ss --jobs 2 --out build/strike_above

Every one of the 64 points holds. Each was read at the first read time (8 ns), no observed node changed,
and Y never crossed VDD/2, so the output pulse is 0 at every point and no bisection was run. The outcome
and the furthest level of the struck node (extreme_V, in volts) of each point are given in the following
table.

| Node | State | Junction | tt, 500 fC | tt, 1 pC | ss, 500 fC | ss, 1 pC |
|---|---|---|---|---|---|---|
| yb0 | 01 Y0 | NMOS | holds, −1.79 | holds, −3.38 | holds, −2.15 | holds, −3.94 |
| yb0 | 10 Y0 | NMOS | holds, −1.72 | holds, −3.27 | holds, −2.04 | holds, −3.80 |
| yb0 | 01 Y1 | PMOS | holds, 4.49 | holds, 5.11 | holds, 4.23 | holds, 4.89 |
| yb0 | 10 Y1 | PMOS | holds, 4.53 | holds, 5.16 | holds, 4.26 | holds, 4.93 |
| y1 | 01 Y0 | PMOS | holds, 5.08 | holds, 6.47 | holds, 5.12 | holds, 6.70 |
| y1 | 10 Y0 | PMOS | holds, 5.05 | holds, 6.45 | holds, 5.09 | holds, 6.68 |
| y1 | 01 Y1 | NMOS | holds, −2.44 | holds, −4.61 | holds, −3.33 | holds, −5.36 |
| y1 | 10 Y1 | NMOS | holds, −2.50 | holds, −4.62 | holds, −3.37 | holds, −5.37 |
| yb2 | 01 Y0 | NMOS | holds, −1.75 | holds, −3.34 | holds, −2.10 | holds, −3.90 |
| yb2 | 10 Y0 | NMOS | holds, −1.68 | holds, −3.24 | holds, −1.99 | holds, −3.75 |
| yb2 | 01 Y1 | PMOS | holds, 4.48 | holds, 5.10 | holds, 4.22 | holds, 4.88 |
| yb2 | 10 Y1 | PMOS | holds, 4.51 | holds, 5.15 | holds, 4.25 | holds, 4.93 |
| y3 | 01 Y0 | PMOS | holds, 5.06 | holds, 6.46 | holds, 5.10 | holds, 6.69 |
| y3 | 10 Y0 | PMOS | holds, 5.02 | holds, 6.43 | holds, 5.08 | holds, 6.67 |
| y3 | 01 Y1 | NMOS | holds, −2.39 | holds, −4.61 | holds, −3.30 | holds, −5.35 |
| y3 | 10 Y1 | NMOS | holds, −2.45 | holds, −4.62 | holds, −3.34 | holds, −5.36 |

Y and the inner nodes n0, n2, p0 and p2 were not struck above 200 fC, and no other cell was run above
the grid. Charges between 200 fC and 500 fC and above 1 pC were not run, so the critical charge of each
storage node of c2h_x1 is known only to lie above 1 pC for this pulse and load.

## 9. Scope

The results hold for the netlists of `signoff extract` at tt and ss with the default pulse. Device
mismatch, the ff corner and strikes on two nodes at once (the pair study) were not simulated, and the
load on Y was 10 fF in every run. Levels far past a rail, such as the −5.37 V of section 8, are those
that the kit's models give, and they were not compared with any measurement.
