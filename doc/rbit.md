# vorsa Register Bit rbit_x1

rbit_x1 is the hardened register bit of vorsa: a single-stage RS latch with write enable E, whose input
(R, S) and output (Q, QB) are dual-rail with a zero spacer. R = S = 1 is not a legal input. With E high S
writes a one and R a zero, with E low and the input at spacer both outputs return to 0, and every other
legal input holds. The indicator I is Q | QB. Every NMOS is sg13_hv_nmos at W/L = 1.2/0.6 um and every
PMOS is sg13_hv_pmos at W/L = 2.4/0.5 um, in 94 transistors.

Q is stored on four nodes in the manner of the DICE cell: qb0 and qb2 hold !Q and q1 and q3 hold Q. QB
is stored the same way on rb0, rb2, r1 and r3. Each qb node is a complex gate whose pull-down sets Q on
E·S and whose pull-up clears it on E = R = S = 0. Its NMOS keeper is gated by one q node and its PMOS
keeper by the other, so a single struck node is restored by the three it does not drive. The clear of Q
by a write of zero is taken from the QB store: the pull-up of qb0 conducts through rb0 while S is low,
so no inverted input is needed. rb0 and rb2 are built the same way with R and S exchanged. Q and QB are
guard gates on the two nodes of their store, and I is a NOR of Q and QB followed by an inverter, so no
output is driven while the two halves of a store disagree.

The schematic is cells/rbit_x1/rbit_x1.cdl and its facts are cells/rbit_x1/rbit_x1.toml. The cell has
no layout yet (Section 8), so every figure below comes from its schematic with the kit's device models
and no layout parasitics.

## 1. Pins

The cell has the pins in the following table.

| Pin | Direction | Function |
|---|---|---|
| E | Input | Write enable |
| R, S | Input | Dual-rail data, zero spacer; S writes a one, R a zero |
| RN0 | Input | Reset of the half of qb0 and rb0, active low |
| RN1 | Input | Reset of the half of qb2 and rb2, active low |
| Q, QB | Output | Dual-rail code, 00 is the spacer |
| I | Output | Q \| QB, high while a code word is held |
| VDD, VSS | Supply | 3.3 V nominal and ground |

## 2. Function

The next code with both reset pins high is given in the following table (architecture Section 4.3).

| E | R | S | Q next | QB next | Phase |
|---|---|---|---|---|---|
| 1 | 0 | 1 | 1 | 0 | Write a one |
| 1 | 1 | 0 | 0 | 1 | Write a zero |
| 1 | 0 | 0 | Q | QB | Hold |
| 0 | 0 | 0 | 0 | 0 | Return to spacer |
| 0 | 0 | 1 | Q | QB | Hold until the input returns to spacer |
| 0 | 1 | 0 | Q | QB | Hold until the input returns to spacer |

The reset pins act as given in the following table. A write needs both pins high, because the set
branch of each half is gated by the other half's pin. One pin low alone therefore holds the code in the
other half and blocks every write, while the return to spacer still clears.

| Reset pins | Inputs | Q next | QB next |
|---|---|---|---|
| RN0 = RN1 = 0 | any | 0 | 0 |
| one pin low | E = R = S = 0 | 0 | 0 |
| one pin low | any other legal input | Q | QB |

The statetable of the Liberty, the primitive vorsa_rbit of verilog/vorsa_udp.v and the holding states of
the strike study are written from the same set and clear expressions of the facts file.

## 3. Reset

A reset net is shared by every storage cell of a block, and a 200 fC strike on its driver can hold the
net at the other rail for about 0.8 ns (doc/strike.md, Section 6.2). The two pins come from separate
nets, so a glitch reaches one half of each cell, which the other half restores. Reset therefore needs
both pins low together for the minimum width plus the worst skew between the two reset trees, and the
block must bound that skew (doc/design_review.rst, V10).

While one pin is low with a code stored, one node of the store that holds the code (q3 or q1, or r3 or r1
for a zero) sits at about 1.1 V between a conducting NMOS and PMOS, and the cell draws 425 uA at tt and
247 uA at ss (review run R12-4 of doc/design_review.rst). The outputs float at their levels for that time.
Only one half is hardened in that state, so the time that one pin may be low alone is that of a glitch or
of the skew, never a mode of operation.

The reset glitch bench (doc/glitch.md) drives one reset pin through an inv_x1 with a block load and
glitches it by 0.3 ns and 1 ns and by a 200 fC strike on the driver, in every holding state and at five
offsets around a write of one, a write of zero and a return to spacer. On the schematic the bench found
no failure in 132 points a corner at tt and ss, with 400 fF and with 20 fF on the reset net. A glitch
that overlaps a write holds it back by up to 1.58 ns at ss. A direct overwrite with E high (one to zero
or zero to one) is not in the bench, and there a 1 ns glitch takes Q and QB both low for a moment, so I
falls (finding R12-1, open).

### 3.1 Testbench of the State Table

`vorsa cstate --cell rbit_x1 --cell c2h_x1 --corner tt --corner ss` (vorsa/cstate.py, run on the schematic
at commit 5614799 on 2026-12-21) walks the statetable of the facts
through every legal input and reachable state in ngspice, runs the vector sequence (E, R, S) = (1,1,0),
(1,0,0), (1,0,1) of review case R3, and powers the cell up from mixed node states with both reset pins
low, with the inputs forcing a clear, and with the inputs holding, by fast and slow supply ramps. Every
one of its 2,850 steps of rbit_x1 passed at tt and ss, and the R3 sequence ended at Q = 1, QB = 0 and I = 1
(2.99999 V, 0.00003 V and 3.00000 V at ss). The whole run of both cells took 635 s of wall time and 856
CPU-s with 2 jobs.

## 4. Holding States

The strike study takes its holding states from the facts file. They are listed in the following table,
each entered from any state by its entry vector with both reset pins high.

| State | Entry (E, R, S) | Hold (E, R, S) | Q, QB |
|---|---|---|---|
| one E | 1, 0, 1 | 1, 0, 0 | 1, 0 |
| one S | 1, 0, 1 | 0, 0, 1 | 1, 0 |
| zero E | 1, 1, 0 | 1, 0, 0 | 0, 1 |
| zero R | 1, 1, 0 | 0, 1, 0 | 0, 1 |
| spacer E | 0, 0, 0 | 1, 0, 0 | 0, 0 |
| spacer S | 0, 0, 0 | 0, 0, 1 | 0, 0 |
| spacer R | 0, 0, 0 | 0, 1, 0 | 0, 0 |

A one held at (0, 1, 0) and a zero held at (0, 0, 1) also hold statically, and they are reached only
through a write blocked by one reset pin, or from an unknown power-up state. They are not in the list,
because the entry of the strike bench switches all inputs at once and would pass through the spacer
(finding R12-3, open).

## 5. Single Strikes

`signoff sim` of the bench strike_rbit_x1 on the schematic (`--schematic`, 2 jobs, commit 79dc365,
2026-12-20) gave the figures in the following table. Every net of the cell but the supplies and the
driven inputs is struck, in every holding state of Section 4, through the junction that collects at its
level, at the eight charges of the grid from 5 to 200 fC.

| Corner | Sensitive points | survival_pct | upset_points | Longest output pulse (ps) | Wall (s) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 752 | 100 | 0 | 605 | 327 | 641 |
| ss | 752 | 100 | 0 | 926 | 349 | 659 |

The output pulses come only from strikes on Q, QB, I and the inner nets of the indicator. The review of
the schematic (doc/design_review.rst, R12-7) struck every net at 500 fC and 1 pC at ss as well, and no
strike upset the cell.

## 6. Double Strikes

The pair study of the schematic (doc/pair.md, Section 3.4, run pair-4) flips the cell with every pair
inside the Q store and inside the QB store, and at ss also with qb0 and rb2 and with qb2 and rb0. The
greatest critical distance is 2.37 to 2.48 um at ss (qb0 with q1), below node_spacing_um = 2.5 um. These
14 pairs and the nets that follow their nodes are entered in rules/sg13g2_hv.toml, and the bench
pair_rbit_x1 measures them once the cell is drawn.

## 7. Transistor Count

Section 3.2 of the reference paper (Improving the Soft-Error Tolerance of Self-Timed Circuits) gives 44
transistors for its single-stage RS bit with enable and 30 for the bit of two C-elements, which it rates
at 93.62 % and 58.59 % tolerance to single upsets in the register. rbit_x1 takes 94, of which 8 reset a
half of its storage and 8 block a write while the other half is reset. The bit of two C-elements built
from this library takes 34 (doc/template.md, Section 6). The counts are compared and not gated.

## 8. Status

The layout of rbit_x1 is not drawn yet. Until it is, the cell stands on signoff/pending, it is not in
library.cells, and it has no LEF, no Liberty and no entry in verilog/vorsa.v, so signoff's drawn, logic,
liberty and arcs checks and the benches strike_rbit_x1, pair_rbit_x1 and glitch_rbit_x1 do not run on it.
