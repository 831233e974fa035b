# vorsa Pair Study

c2h_x1 keeps its state under any single strike up to 1 pC (doc/strike.md). Its weakness, as in every
DICE cell, is one particle whose charge is collected by two storage nodes at once. `vorsa pair`
(vorsa/pair.py) strikes every pair of the four storage nodes yb0, y1, yb2 and y3 together, in every
holding state of the strike study, and finds the charge and the share of charge at which the cell
flips. `python3 -m vorsa.spacing` (vorsa/spacing.py) measures the drawn spacing of each pair on the
built GDS. The two are set side by side in Section 3.

Every pair flips c2h_x1 in at least one stored state. With equal charge on both nodes, the least
critical charge is 96.9 to 99.9 fC at tt and 69.7 to 72.7 fC at ss (yb0 and y1, state 01 Y1). A
200 fC strike on yb0 flips the cell when y1 collects 8.4 to 9.3 % of it at ss. With charge sharing
that falls as exp(−d/lambda) and lambda = 1 um, that is a critical distance of 2.37 to 2.48 um.
Every pair is drawn further apart than its critical distance, and the least margin over the rule is
0.434 um. The rule node_spacing_um was raised from 2.0 um to 2.5 um on these figures (Section 3.2).

## 1. Double Strikes

Both nodes of a pair are struck at the same time with the current pulse of the single-node study
(doc/strike.md, Section 1: tau_f = 200 ps, tau_r = 50 ps, k = 1) on the netlist of `signoff extract`.
Each node is struck through the junction that collects at its level just before the strike: through
its NMOS drains into VSS when it lies above VDD/2, and through its PMOS drains from VDD when it lies
at or below. The bench, the 10 fF load on every output and the read of the state once every storage
node and output has held a rail for 1 ns are those of the single-node study (doc/strike.md, Section 2).

Two searches are made at each corner. Their settings are given in the following table.

| Search | Charges | Steps | Option |
|---|---|---|---|
| Equal charge | Q on both nodes, 8 points geometric from 5 to 200 fC | 4 bisections inside the first failing interval | `--q LOW:HIGH`, `--charges` for a plain list |
| Share | 200 fC on one node and r·200 fC on the other | a run at r = 0.001, then 6 bisections of ln r between 0.001 and 1 | both orders of the two nodes |

Before the searches, `vorsa pair` runs every holding state of the cell without a strike, also the
states that `--state` leaves out, and checks that every pair of the rule table holds the values that its
node_pairs entry marks. It ends with an error when a pair that flips the cell is missing from
node_pairs. The marks are given in the following table.

| Mark | Meaning | Check on the unstruck levels |
|---|---|---|
| `"same"` | The nodes hold the same value in every holding state | Same side of VDD/2 in every state |
| `"opposite"` | The nodes hold opposite values in every holding state | Opposite sides in every state |
| `"both"` | The relation depends on the holding state | Each relation in at least one state |
| Table of holding state = `"same"` or `"opposite"` | The relation in each holding state | The table names every state of the cell and no other, and each state holds its relation |

The relation of a pair of c2h_x1 is the same in every state. In rbit_x1 it can depend on the stored code,
so qb0 and rb0 hold opposite values while a one or a zero is held and the same value while the spacer is
held, and such a pair is marked as both or by a table such as `{"one E" = "opposite", ..., "spacer R" =
"same"}`. Every grid point and search step goes to
build/pair/CELL_CORNER.csv with its charges, result and read time, and every bracket to
CELL_CORNER_searches.csv.

The equal-charge search gives each pair a critical charge per holding state, and the least over the
states. The share search runs in every state where equal 200 fC flips the cell. It gives the least
share r that flips the cell, as a bracket whose upper end flips and whose lower end holds. The
bisection runs on ln r, so each step halves the bracket of the critical distance.

Charge sharing is taken to fall as exp(−d/lambda) with the distance d between the junctions. A pair
at distance d then collects the share r = exp(−d/lambda), and its critical distance is

    d_c = lambda · ln(1/r)

No figure of lambda for SG13G2 was at hand, and none is in the reference documents. The default,
`--lambda 1.0` um, is a round assumption. d_c is a figure and not a pass mark, so the report also
gives ln(1/r), which scales to any other lambda, and the greatest lambda for which the drawn spacing
still exceeds d_c.

## 2. Spacing from the Layout

The spacing is measured on the GDS that `vorsa build` writes. vorsa/spacing.py derives the MOS layers
as the LVS deck of the kit does (N+ and P+ Activ from pSD, gates from GatPoly over Activ, S/D as the
diffusion beside a gate), extracts sg13_hv_nmos and sg13_hv_pmos with klayout.db, connects S/D,
GatPoly, Cont, Metal1, Via1 and Metal2, and compares the extracted circuit with the cell's CDL. Every
layout net is named by that comparison. A storage node with no matched net, a matched net whose label
names another node, or a circuit that does not match ends the measurement with an error.

The junctions of a node are the NMOS and PMOS S/D shapes of its net. The spacing of a pair is the
least distance between the junctions that collect in any holding state (doc/template.md, Section 7).
For nodes that hold the same value these are the NMOS drains of both or the PMOS drains of both, and
for nodes of opposite value the NMOS drains of one and the PMOS drains of the other. A pair marked
both, or by a table that holds both relations, is measured over all four combinations. Note that a
relation does not say which rail a pair holds, so a pair that holds the same value only at one rail
(qb0 and rb0 of rbit_x1 are both high in the spacer) is measured on its PMOS drains too. The distance is
the exact Euclidean distance between polygons. The same spacing taken from the shapes that the
layout script draws is listed in doc/template.md, Section 7, and the two agree within 1 nm for every
pair.

### 2.1 Nets That Follow a Storage Node

A net that is joined to a storage node through transistors that conduct in a holding state, and that
lies on the node's side of VDD/2, follows the node, and its junctions collect charge for the node
(doc/design_review.rst, P9). `vorsa pair` finds these nets in each holding state of the unstruck runs.
From each storage node it passes every transistor whose gate turns it on (an NMOS gate above VDD/2, a
PMOS gate at or below it) to a net on the node's side of VDD/2, and it stops at supplies, ports and the
other storage nodes. A follower counts where it has a junction of the kind that collects at the node's
level. Its junction kinds join those of the node when the node's collecting junction is chosen, while
the strike current is still injected into the storage node itself. The report lists every follower with
its holding states.

The rule table lists the followers of a cell under `[node_followers.CELL]`, each as `[storage node, "n"
or "p", net]`. `vorsa pair` ends with an error when it finds a follower that the list lacks, and the
spacing measures the junctions of a node together with those of its listed followers of the same kind.
A cell without the list is measured on its own nets, and `vorsa pair` marks every follower that it
finds as not spaced. c2h_x1 has no list, because its followers lie further from the other node of each
pair than the node does (3.42 and 3.49 um against 2.934 um, doc/design_review.rst, P9).

### 2.2 Sign-off Bench

The bench pair_c2h_x1 of signoff/vorsa.toml runs `python3 -m vorsa.spacing c2h_x1 --bench` and prints
the least margin over the pairs as spacing_margin_um. The spec row c2h_pair_spacing holds it at 0 or
more. The bench also reads the netlist that signoff extracts from the same GDS ($SIGNOFF_NETLIST) and
requires the NMOS and the PMOS S/D area of every paired node to equal the drain and source areas (ad,
as) of that netlist within 1 % or 0.001 um², so that the spacing belongs to the circuit that signoff
judges. On c2h_x1 the areas agree exactly (yb0 has 0.456 um² of NMOS and 2.088 um² of PMOS S/D in
both). The bench measures geometry only and takes about 0.6 s, so it runs in the fault copy too. The
planted fault pair_too_close (tests/faults/pair_too_close.patch) moves y3 beside y1 at 1.48 um, and
the bench then prints −1.020. The bench pair_rbit_x1 runs the same command for rbit_x1, and the row
rbit_pair_spacing reads it. It also checks the junction areas of the listed followers.

## 3. Results

### 3.1 Pairs

The following table gives, for every pair, the drawn spacing, the rule, the margin and the figures of
both searches. The critical charge is the least over the holding states, with the state in which it
was found. The share and the critical distance are those of the state and order with the least share,
with the node that took the full 200 fC. Spacings come from run spacing-1 and the strike figures from run pair-1
(Section 5).

| Pair | Values | Spacing (um) | Rule (um) | Margin (um) | Corner | Critical charge (fC) | Least share r | Full strike on | ln(1/r) | d_c at 1 um (um) | lambda where d_c reaches the spacing (um) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| yb0, y1 | opposite | 2.934 | 2.5 | 0.434 | tt | 96.9 to 99.9 (01 Y1) | 0.104 to 0.115 | yb0 (01 Y1) | 2.16 to 2.27 | 2.16 to 2.27 | 1.29 |
| | | | | | ss | 69.7 to 72.7 (01 Y1) | 0.084 to 0.093 | yb0 (01 Y1) | 2.37 to 2.48 | 2.37 to 2.48 | 1.18 |
| yb0, yb2 | same | 6.800 | 2.5 | 4.300 | tt | 128.3 to 133.4 (01 Y1) | 0.274 to 0.305 | yb0 (01 Y1) | 1.19 to 1.30 | 1.19 to 1.30 | 5.25 |
| | | | | | ss | 93.9 to 96.9 (01 Y1) | 0.178 to 0.198 | yb0 (01 Y1) | 1.62 to 1.73 | 1.62 to 1.73 | 3.94 |
| yb0, y3 | opposite | 6.011 | 2.5 | 3.510 | tt | 103.0 to 106.0 (10 Y0) | 0.129 to 0.143 | yb0 (10 Y0) | 1.94 to 2.05 | 1.94 to 2.05 | 2.93 |
| | | | | | ss | 75.8 to 78.8 (10 Y0) | 0.115 to 0.129 | yb0 (01 Y0) | 2.05 to 2.16 | 2.05 to 2.16 | 2.78 |
| y1, yb2 | opposite | 6.011 | 2.5 | 3.510 | tt | 103.0 to 106.0 (10 Y0) | 0.129 to 0.143 | yb2 (10 Y0) | 1.94 to 2.05 | 1.94 to 2.05 | 2.93 |
| | | | | | ss | 75.8 to 78.8 (10 Y0) | 0.104 to 0.115 | yb2 (01 Y0) | 2.16 to 2.27 | 2.16 to 2.27 | 2.65 |
| y1, y3 | same | 3.820 | 2.5 | 1.320 | tt | 184.6 to 189.8 (01 Y1) | 0.806 to 0.898 | y1 (01 Y1) | 0.11 to 0.22 | 0.11 to 0.22 | 17.70 |
| | | | | | ss | 133.4 to 138.6 (01 Y1) | 0.422 to 0.470 | y1 (01 Y1) | 0.76 to 0.86 | 0.76 to 0.86 | 4.42 |
| yb2, y3 | opposite | 2.934 | 2.5 | 0.434 | tt | 99.9 to 103.0 (01 Y1) | 0.115 to 0.129 | yb2 (01 Y1) | 2.05 to 2.16 | 2.05 to 2.16 | 1.36 |
| | | | | | ss | 72.7 to 75.8 (01 Y1) | 0.093 to 0.104 | yb2 (01 Y1) | 2.27 to 2.37 | 2.27 to 2.37 | 1.24 |

No pair has a critical distance above its drawn spacing at lambda = 1 um, so no pair stands on the
pending list. The drawn cell keeps that order for any lambda up to 1.18 um. Above it, yb0 and y1 at ss
would be the first pair to reach its spacing. In every pair of a yb node and a y node, the share is
lowest with the full strike on the yb node, so a strike centred on yb0 or yb2 sets the spacing.

### 3.2 The Rule

node_spacing_um was a round 2.0 um, set before any double strike was simulated. The critical distance
of yb0 and y1 at ss reaches 2.48 um at lambda = 1 um, so a pair drawn at 2.0 um would flip under a
200 fC strike that the drawn cell survives. The rule was raised to 2.5 um (rules/sg13g2_hv.toml), the
next round figure above every critical distance of Section 3.1. c2h_x1 meets it unchanged with a least
margin of 0.434 um, because every NMOS diffusion lies 2.72 um from every PMOS diffusion and every pair
of opposite value collects through one of each.

The rule holds for the charge range of the strike studies, up to 200 fC, and for lambda up to about
1 um. In review runs at commit ba068df (`vorsa pair c2h_x1 --pair yb0,y1 --state "01 Y1" --corner ss`
with `--q 5f:500f` and `--q 5f:1p`), the critical distance of yb0 and y1 at ss grew to 3.35 to 3.45 um
for a full strike of 500 fC and 3.99 to 4.10 um for 1 pC, since the charge on y1 that flips the cell
stays between 15.8 and 18.6 fC. The drawn cell would then flip at its 2.934 um. A larger claimed charge
or a larger lambda would call for a larger rule and a wider cell. doc/design_review.rst lists the
raised rule as finding P1 and the limit of its range as finding P3.

### 3.3 Holding States

The following table gives the critical charge of every pair in each holding state, in fC. "Above 200"
means that the cell holds with 200 fC on both nodes in that state (run pair-1).

| Pair | Corner | 01 Y0 | 10 Y0 | 01 Y1 | 10 Y1 |
|---|---|---|---|---|---|
| yb0, y1 | tt | above 200 | above 200 | 96.9 to 99.9 | 99.9 to 103.0 |
| | ss | above 200 | above 200 | 69.7 to 72.7 | 72.7 to 75.8 |
| yb0, yb2 | tt | 143.7 to 148.8 | 133.4 to 138.6 | 128.3 to 133.4 | 133.4 to 138.6 |
| | ss | 106.0 to 109.0 | 96.9 to 99.9 | 93.9 to 96.9 | 99.9 to 103.0 |
| yb0, y3 | tt | 112.0 to 115.1 | 103.0 to 106.0 | above 200 | above 200 |
| | ss | 81.8 to 84.8 | 75.8 to 78.8 | above 200 | above 200 |
| y1, yb2 | tt | 112.0 to 115.1 | 103.0 to 106.0 | above 200 | above 200 |
| | ss | 78.8 to 81.8 | 75.8 to 78.8 | above 200 | above 200 |
| y1, y3 | tt | above 200 | above 200 | 184.6 to 189.8 | 189.8 to 194.9 |
| | ss | 153.9 to 159.0 | 148.8 to 153.9 | 133.4 to 138.6 | 133.4 to 138.6 |
| yb2, y3 | tt | above 200 | above 200 | 99.9 to 103.0 | 103.0 to 106.0 |
| | ss | above 200 | above 200 | 72.7 to 75.8 | 75.8 to 78.8 |

A pair of opposite value flips the cell in one stored value only: yb0 with y1 and yb2 with y3 when
Y = 1, yb0 with y3 and y1 with yb2 when Y = 0. The pairs of the same value flip it in both. No grid
point or search step of run pair-1 ended unsettled.

### 3.4 rbit_x1 on its Schematic

rbit_x1 has no layout yet, so `vorsa pair` was run on its schematic netlist, which has no junction
areas and no wiring (run pair-4, Section 5). Its figures stand for the schematic only, and no spacing
was measured. Of the 28 pairs of the eight storage nodes, the six pairs inside the Q store (qb0, q1,
qb2 and q3) and the six inside the QB store (rb0, r1, rb2 and r3) flip the cell at tt and at ss. At ss
qb0 with rb2 and qb2 with rb0 flip it too. The other 14 pairs hold with 200 fC on both nodes in every
holding state at both corners.

The figures of a QB store pair equal those of the Q store pair with rb, r, zero and spacer R in place of
qb, q, one and spacer S, so the following table gives the Q store and the two pairs across the stores.

| Pair | Values | Corner | Critical charge (fC) | Least share r | Full strike on | d_c at 1 um (um) |
|---|---|---|---|---|---|---|
| qb0, q1 | opposite | tt | 99.9 to 103.0 (one E) | 0.115 to 0.129 | qb0 (one E) | 2.05 to 2.16 |
| | | ss | 72.7 to 75.8 (one E) | 0.084 to 0.093 | qb0 (one E) | 2.37 to 2.48 |
| qb0, qb2 | same | tt | 128.3 to 133.4 (one E) | 0.305 to 0.340 | qb0 (one E) | 1.08 to 1.19 |
| | | ss | 99.9 to 103.0 (one E) | 0.198 to 0.221 | qb0 (one E) | 1.51 to 1.62 |
| qb0, q3 | opposite | tt | 112.0 to 115.1 (spacer S) | 0.129 to 0.143 | qb0 (spacer S) | 1.94 to 2.05 |
| | | ss | 78.8 to 81.8 (spacer S) | 0.093 to 0.104 | qb0 (spacer S) | 2.27 to 2.37 |
| q1, qb2 | opposite | tt | 115.1 to 118.1 (spacer S) | 0.143 to 0.160 | qb2 (spacer S) | 1.83 to 1.94 |
| | | ss | 81.8 to 84.8 (spacer S) | 0.093 to 0.104 | qb2 (spacer S) | 2.27 to 2.37 |
| q1, q3 | same | tt | 189.8 to 194.9 (one E) | 0.898 to 1.000 | q1 (one E) | 0.00 to 0.11 |
| | | ss | 128.3 to 133.4 (one E) | 0.470 to 0.523 | q1 (one E) | 0.65 to 0.76 |
| qb2, q3 | opposite | tt | 103.0 to 106.0 (one E) | 0.115 to 0.129 | qb2 (one E) | 2.05 to 2.16 |
| | | ss | 75.8 to 78.8 (one E) | 0.084 to 0.093 | qb2 (one E) | 2.37 to 2.48 |
| qb0, rb2 | both | tt | above 200 | holds at r = 1 | | |
| | | ss | 184.6 to 189.8 (zero E) | 0.723 to 0.806 | rb2 (one E) | 0.22 to 0.32 |
| qb2, rb0 | both | tt | above 200 | holds at r = 1 | | |
| | | ss | 184.6 to 189.8 (one E) | 0.723 to 0.806 | rb0 (one E) | 0.22 to 0.32 |

The greatest critical distance, 2.37 to 2.48 um at ss (qb0 with q1 and qb2 with q3), is that of yb0
and y1 of c2h_x1 (Section 3.1), so a node_spacing_um of 2.5 um holds for every pair of the schematic at
lambda = 1 um. qb0 and rb2, like qb2 and rb0, hold opposite values while a code word is held and the
same value while the spacer is held, so their node_pairs entries need the mark both or a table of
holding states. At their 200 fC grid points at ss the store of the held code flips to its spacer value
(the Q store in one E, so Q and I fall, and the QB store in zero E), while the other store holds.

Every other upset of the grid flips one store. In a one or zero state that store holds the code, so
the cell falls to the spacer, and in a spacer state either store can flip, so the cell reads a code word
with I high. At ss, qb0 with qb2 in zero E, and rb0 with rb2 in one E, flip both stores at 200 fC (and at
189.8 fC in their bisection), so the cell moves from one code word to the other without passing the
spacer.

At ss, 26 of the 2,432 points ended unsettled: the 200 fC grid points, and bisection and share steps
near them, of qb0 with q3 and q1 with qb2 in zero E, and of rb0 with r3 and r1 with rb2 in one E. In the
grid point of qb0 and q3 in zero E the cell sits, from 8 ns to the end of the run at 28 ns, with qb0 low
and qb2 high, q1 and r3 at 1.05 V and rb0 flipped high, while Q, QB and I keep their levels. Such a point
counts as a miss. The nets that follow a storage node (Section 2.1) are listed in the following table,
the same at tt and ss.

| Storage node | Follower | Junction | Holding state |
|---|---|---|---|
| qb0, qb2 | b0, b2 | PMOS | one E |
| rb0, rb2 | e0, e2 | PMOS | zero E |
| qb0, qb2 | a0, a2 | NMOS | spacer S |
| rb0, rb2 | d0, d2 | NMOS | spacer R |

## 4. Comparison with a Linear Sweep

The bisection was compared with plain sweeps of equal charge on yb0 and y1 in state 01 Y1 at ss, the
least critical charge of Section 3.1. A sweep from 5 to 200 fC in 5 fC steps (run pair-2) holds up to
70 fC and flips from 75 fC on, with no flip below. A sweep from 66 to 76 fC in 0.5 fC steps (run pair-3)
holds up to 71.0 fC and flips from 71.5 fC on. The threshold lies inside the bisection's bracket of
69.7 to 72.7 fC. The spacing measurement was compared with test layouts of known spacing in
tests/test_spacing.py, which also holds the measured spacings of c2h_x1 equal to the layout script's.

## 5. Runs

The figures of this document come from the runs in the following table, made on 2026-12-20 on the
extracted netlist of `signoff extract` at commit fec952e. The charge lists of pair-2 and pair-3 were
written out in full on the command line. The same three runs at commit bf1a048, before the review
changes of doc/design_review.rst (P4 to P8), gave the same figures.

| Run | Command | Transients | Time | Result |
|---|---|---|---|---|
| pair-1 | `vorsa pair c2h_x1 --jobs 4` | 448 at tt, 484 at ss | 115 s of wall time, 424 CPU-s | Sections 3.1 and 3.3 |
| pair-2 | `vorsa pair c2h_x1 --pair yb0,y1 --state "01 Y1" --corner ss --charges 5f,10f,...,200f` | 40 | about 10 s | Section 4 |
| pair-3 | `vorsa pair c2h_x1 --pair yb0,y1 --state "01 Y1" --corner ss --charges 66f,66.5f,...,76f` | 21 | about 10 s | Section 4 |
| spacing-1 | `python3 -m vorsa.spacing c2h_x1 --bench --netlist build/pair/c2h_x1.spice` after `vorsa build --all` | none | 0.65 s | Sections 2 and 3.1 |

Run pair-4 was made on 2026-12-20 with the code of commit 79dc365, on the schematic netlist of rbit_x1
that `vorsa.cstate.subcircuit` writes from cells/rbit_x1/rbit_x1.cdl (as tests/netlists.py does), while
other work loaded the 8-core machine. It ended with exit status 1 and the list of the 14 flipping pairs,
because the rule table has no node_pairs for rbit_x1.

| Run | Command | Transients | Time | Result |
|---|---|---|---|---|
| pair-4 | `vorsa pair rbit_x1 --netlist build/schem/rbit_x1.spice --jobs 3 --out build/pair_schem` | 2,151 at tt, 2,439 at ss | 36 min 43 s of wall time, 4,794 CPU-s | Section 3.4 |

## 6. Scope

c2h_x1 was studied on its extracted netlist and rbit_x1 on its schematic only, with the default pulse,
both strikes starting at the same instant and a 10 fF load on every output. A pair was struck with
equal charges or with a full 200 fC strike and a share of it, and no other split of charge was run. Charges above 200 fC, device mismatch and the ff corner
were not simulated. The charge-sharing law and its lambda are assumptions and were not compared with
any measurement or device simulation of SG13G2.
