# vorsa C-Elements c2_x1 and c2h_x1

c2_x1 and c2h_x1 are the two Muller C-elements of vorsa, with an active-low reset. c2_x1 is the classic
hysteresis C-element, a complex gate yb = !(A·B + Y·(A + B)) followed by an output inverter, in 14
transistors. c2h_x1 stores its state on four interlocked nodes in the manner of the DICE cell, in 32
transistors. Its nodes yb0 and yb2 hold !Y and its nodes y1 and y3 hold Y. In c2_x1 RN low cuts the
pull-down of yb and pulls it high, so Y goes to 0. c2h_x1 has two reset pins from separate nets: RN0
does the same to yb0 and RN1 to yb2, so both low clear Y, and a glitch on one net reaches one half only
(doc/design_review.rst, U2). Every NMOS is sg13_hv_nmos at W/L =
1.2/0.6 um and every PMOS is sg13_hv_pmos at W/L = 2.4/0.5 um.

The output of c2h_x1 is a guard gate on yb0 and yb2. Y is pulled down through two NMOS in series, gated
by yb0 and yb2 and joined at node ny, and pulled up through two PMOS in series, gated by the same two
nodes and joined at node py. Y is driven only while yb0 and yb2 agree. A strike on a single yb node
leaves Y floating on its load for the length of the strike instead of driving a pulse into the next
cell (doc/design_review.rst, case U1).

The figures below come from the hand-written schematics (cells/c2_x1/c2_x1.cdl and cells/c2h_x1/c2h_x1.cdl) with the
kit's device models. No layout parasitics are included.

## 1. Pins

Both cells have the pins in the following table.

| Pin | Direction | Function |
|---|---|---|
| A, B | Input | C-element inputs |
| RN | Input | Reset of c2_x1, active low, forces Y = 0 |
| RN0, RN1 | Input | Reset of c2h_x1, one pin for each half, both low force Y = 0 |
| Y | Output | C(A, B) |
| VDD, VSS | Supply | 3.3 V nominal and ground |

## 2. Function

The next value of Y is given in the following table.

| RN | A | B | Y next |
|---|---|---|---|
| 1 | 0 | 0 | 0 |
| 1 | 1 | 1 | 1 |
| 1 | 0 | 1 | Y |
| 1 | 1 | 0 | Y |
| 0 | x | x | 0 |

For c2h_x1 RN stands for both pins together. One pin low alone holds Y, except that A = B = 0 still
clears it, and a set is blocked until the pin returns (Section 5.1).

## 3. Testbench

The testbench is vorsa/cstate.py. It writes one ngspice deck per cell, corner and run from the cell's
CDL, with every M instance written as an X instance because the kit devices are subcircuits in ngspice.
The models come from cornerMOShv.lib of the kit. Each run has its own folder under
build/cstate/CELL_CORNER_RUN/ with a copy of the kit's .spiceinit and `set num_threads=1`, and ngspice
runs in batch mode on one thread. The deck prints each figure as `name = value` from a .control block.
A missing or unreadable value, a non-zero exit of ngspice, or a run that stops at the step limit before
its end time raises an error and is never judged as a pass.

The corners are given in the following table.

| Corner | Model section | VDD (V) | Temperature (°C) |
|---|---|---|---|
| tt | mos_tt | 3.3 | 25 |
| ss | mos_ss | 3.0 | 125 |

The fixed settings of every run are listed in the following table.

| Setting | Value |
|---|---|
| Load on Y | 10 fF to ground |
| Vector length | 100 ns |
| Input edge | 1 ns, from 0 V to VDD |
| Y read at | 5 ns before the end of each vector |
| Pass band | within 10 % of VDD of the expected rail |
| Transient step, largest step | 0.1 ns, 0.5 ns |
| Step limit | 50,000 time points a run |
| Supply ramp for power-up | 0 V to VDD, linear, in 100 ns or 2 us, then 500 ns held |

Every figure of sections 4 to 7 was produced by one run of the following command, from the repository
root with ngspice-45 and PDK_ROOT=/opt/pdk, on the 32-transistor schematic of c2h_x1. It ended with
`cstate: 80 of 80 steps pass, 0 fail` and exit code 0, after about 52 s on one core. Every judged step
passed at both corners, so no miss is listed. The edge times cited from case U5 in section 4 come from
the review and not from this run.

    python3 -m vorsa cstate

## 4. State Table

The state table is walked from a start at A = B = 0, and each holding state is entered once with Y = 0
and once with Y = 1. Inputs always pass through 00 or 11 between the two holding states, so that no
vector depends on the order of two edges. RN is high throughout.

The Verilog primitive (vorsa_c2 in verilog/vorsa_udp.v) sees A and B one at a time when both change in
the same time step. A step from 01 to 10 then passes through 11 or 00 and sets or clears Y by the order
of the assignments. The transistors hold Y through simultaneous edges of 0.1, 1 and 5 ns at tt and ss
(doc/design_review.rst, case U5). Vectors and testbench environments must therefore change one input per
time step. The ngspice bench is not bound by this, and step 6 of the reset sequence in section 5 moves A
and B together from 10 to 01 with 1 ns edges, where both cells hold Y = 0 at both corners.

The results for c2_x1 are given in the following table.

| No. | A | B | Case | Expected Y | Y at tt (V) | tt | Y at ss (V) | ss |
|---|---|---|---|---|---|---|---|---|
| 1 | 0 | 0 | Clear | 0 | 0.00000 | pass | 0.00000 | pass |
| 2 | 0 | 1 | Hold 0 | 0 | 0.00000 | pass | 0.00000 | pass |
| 3 | 0 | 0 | Clear | 0 | 0.00000 | pass | 0.00000 | pass |
| 4 | 1 | 0 | Hold 0 | 0 | 0.00000 | pass | 0.00000 | pass |
| 5 | 1 | 1 | Set | 1 | 3.30000 | pass | 2.99999 | pass |
| 6 | 0 | 1 | Hold 1 | 1 | 3.30000 | pass | 3.00000 | pass |
| 7 | 1 | 1 | Set | 1 | 3.30000 | pass | 3.00000 | pass |
| 8 | 1 | 0 | Hold 1 | 1 | 3.30000 | pass | 3.00000 | pass |
| 9 | 0 | 0 | Clear | 0 | 0.00001 | pass | 0.00000 | pass |

The results for c2h_x1 are given in the following table.

| No. | A | B | Case | Expected Y | Y at tt (V) | tt | Y at ss (V) | ss |
|---|---|---|---|---|---|---|---|---|
| 1 | 0 | 0 | Clear | 0 | 0.00000 | pass | 0.00000 | pass |
| 2 | 0 | 1 | Hold 0 | 0 | 0.00000 | pass | 0.00000 | pass |
| 3 | 0 | 0 | Clear | 0 | 0.00000 | pass | 0.00000 | pass |
| 4 | 1 | 0 | Hold 0 | 0 | 0.00000 | pass | 0.00000 | pass |
| 5 | 1 | 1 | Set | 1 | 3.30000 | pass | 2.99999 | pass |
| 6 | 0 | 1 | Hold 1 | 1 | 3.30000 | pass | 3.00000 | pass |
| 7 | 1 | 1 | Set | 1 | 3.30000 | pass | 3.00000 | pass |
| 8 | 1 | 0 | Hold 1 | 1 | 3.30000 | pass | 3.00000 | pass |
| 9 | 0 | 0 | Clear | 0 | 0.00000 | pass | -0.00001 | pass |

## 5. Reset

Y is first set to 1 and RN is then pulled low with A = B = 1 held. The inputs move to A = 1, B = 0
while RN is still low, because releasing RN with A = B = 1 would set Y again. RN then returns high and
the inputs move to the other holding state.

The results for c2_x1 are given in the following table.

| No. | A | B | RN | Case | Expected Y | Y at tt (V) | tt | Y at ss (V) | ss |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0 | 0 | 1 | Clear | 0 | 0.00000 | pass | 0.00000 | pass |
| 2 | 1 | 1 | 1 | Set | 1 | 3.29994 | pass | 2.99997 | pass |
| 3 | 1 | 1 | 0 | Reset against 11 | 0 | -0.00001 | pass | -0.00004 | pass |
| 4 | 1 | 0 | 0 | Reset held | 0 | 0.00000 | pass | 0.00000 | pass |
| 5 | 1 | 0 | 1 | RN released, hold 0 | 0 | 0.00000 | pass | 0.00000 | pass |
| 6 | 0 | 1 | 1 | Hold 0 | 0 | 0.00000 | pass | 0.00000 | pass |

The results for c2h_x1 are given in the following table.

| No. | A | B | RN | Case | Expected Y | Y at tt (V) | tt | Y at ss (V) | ss |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0 | 0 | 1 | Clear | 0 | 0.00000 | pass | 0.00000 | pass |
| 2 | 1 | 1 | 1 | Set | 1 | 3.30002 | pass | 3.00000 | pass |
| 3 | 1 | 1 | 0 | Reset against 11 | 0 | 0.00000 | pass | 0.00001 | pass |
| 4 | 1 | 0 | 0 | Reset held | 0 | 0.00000 | pass | 0.00000 | pass |
| 5 | 1 | 0 | 1 | RN released, hold 0 | 0 | 0.00000 | pass | 0.00000 | pass |
| 6 | 0 | 1 | 1 | Hold 0 | 0 | 0.00000 | pass | 0.00000 | pass |

### 5.1 Split Reset of c2h_x1

The figures above are those of the schematic with one RN, before the reset was split. `vorsa cstate
--cell rbit_x1 --cell c2h_x1 --corner tt --corner ss` on the schematic with two reset pins (commit 5614799,
2026-12-21) walked the statetable of the facts and passed every one
of its 366 steps of c2h_x1 at tt and ss, including the power-up runs of Section 6 with both pins. Its
reset sequence is given in the following table. Steps 2 and 6 hold Y = 1 with one pin low, in which the
output floats above VDD by coupling, and steps 4 and 10 show a set blocked by one pin, with Y floating
near 0 V.

| No. | A | B | RN0 | RN1 | Expected Y | Y at tt (V) | tt | Y at ss (V) | ss |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1 | 1 | 1 | 1 | 1 | 3.30000 | pass | 3.00000 | pass |
| 2 | 1 | 1 | 0 | 1 | 1 | 3.47979 | pass | 3.12347 | pass |
| 3 | 1 | 1 | 0 | 0 | 0 | 0.00000 | pass | 0.00001 | pass |
| 4 | 1 | 1 | 1 | 0 | 0 | 0.06590 | pass | 0.09785 | pass |
| 5 | 1 | 1 | 1 | 1 | 1 | 3.30000 | pass | 3.00000 | pass |
| 6 | 1 | 1 | 1 | 0 | 1 | 3.45123 | pass | 3.11563 | pass |
| 7 | 0 | 1 | 1 | 0 | 1 | 3.45111 | pass | 3.11316 | pass |
| 8 | 0 | 0 | 1 | 0 | 0 | 0.00000 | pass | 0.00000 | pass |
| 9 | 0 | 1 | 1 | 0 | 0 | 0.00000 | pass | 0.00000 | pass |
| 10 | 1 | 1 | 1 | 0 | 0 | 0.02507 | pass | 0.08641 | pass |
| 11 | 1 | 1 | 1 | 1 | 1 | 3.30000 | pass | 2.99999 | pass |

## 6. Power-Up

### 6.1 Inputs at 00

VDD ramps from 0 V in 100 ns, and every input at 1 ramps with it. Every node starts at 0 V. With
A = B = 0, both cells settle at Y = 0 whether RN is high or held low during the ramp, at both corners.
The storage nodes of c2h_x1 settle at a legal state.

The levels 5 ns before the end of each run are given in the following table, in volts.

| Cell | Corner | RN | Y | yb | yb0 | y1 | yb2 | y3 | Y judged |
|---|---|---|---|---|---|---|---|---|---|
| c2_x1 | tt | 1 | 0.0000 | 3.3000 | | | | | pass |
| c2_x1 | tt | 0 | 0.0000 | 3.3000 | | | | | pass |
| c2_x1 | ss | 1 | 0.0000 | 3.0000 | | | | | pass |
| c2_x1 | ss | 0 | 0.0000 | 3.0000 | | | | | pass |
| c2h_x1 | tt | 1 | 0.0000 | | 3.3000 | 0.0000 | 3.3000 | 0.0000 | pass |
| c2h_x1 | tt | 0 | 0.0000 | | 3.3000 | 0.0000 | 3.3000 | 0.0000 | pass |
| c2h_x1 | ss | 1 | 0.0000 | | 3.0000 | 0.0000 | 3.0000 | 0.0000 | pass |
| c2h_x1 | ss | 0 | 0.0000 | | 3.0000 | 0.0000 | 3.0000 | 0.0000 | pass |

### 6.2 Holding State A = 1, B = 0

With A = 1, B = 0 and RN high, the state table leaves Y undefined, so the run is judged only on Y
reaching a rail. Both cells land at Y = 0 at both corners and with both ramps of 100 ns and 2 us. In
c2h_x1 all four storage nodes land at the legal state for Y = 0 (yb0 = yb2 = VDD, y1 = y3 = 0 V).

The landing is decided by the circuit and not by numerical noise. The storage nodes have already moved
apart in the direction of the final state while VDD is still low, and a repeat of the 100 ns ramp with a
tenth of both time steps (0.01 ns, 0.05 ns) lands on the same rail and reproduces every sampled level to
within 0.3 mV. The splits are given in the following table, in millivolts, at 10 % and 25 % of the ramp
(VDD = 0.33 V and 0.825 V at tt, 0.30 V and 0.75 V at ss). For c2_x1 the split is yb − Y, and for c2h_x1
it is yb0 − y1 and yb2 − y3.

| Cell | Corner | Ramp | At 10 % | At 25 % | Y landed (V) |
|---|---|---|---|---|---|
| c2_x1 | tt | 100 ns | 131.4 | 371.3 | 0.0000 |
| c2_x1 | tt | 100 ns, step / 10 | 131.3 | 371.0 | 0.0000 |
| c2_x1 | tt | 2 us | 131.4 | 824.0 | 0.0000 |
| c2_x1 | ss | 100 ns | 119.9 | 367.3 | 0.0000 |
| c2_x1 | ss | 100 ns, step / 10 | 119.8 | 366.8 | 0.0000 |
| c2_x1 | ss | 2 us | 120.4 | 748.7 | 0.0000 |
| c2h_x1 | tt | 100 ns | 3.5 and 10.5 | 28.4 and 39.4 | 0.0000 |
| c2h_x1 | tt | 100 ns, step / 10 | 3.5 and 10.5 | 28.3 and 39.3 | 0.0000 |
| c2h_x1 | tt | 2 us | 3.4 and 10.4 | 134.4 and 99.4 | 0.0000 |
| c2h_x1 | ss | 100 ns | 4.3 and 10.0 | 30.5 and 39.8 | 0.0000 |
| c2h_x1 | ss | 100 ns, step / 10 | 4.2 and 10.0 | 30.5 and 39.8 | 0.0000 |
| c2h_x1 | ss | 2 us | 3.2 and 8.8 | 532.3 and 497.9 | 0.0000 |

The margin of c2h_x1 is small. At 10 % of the ramp yb0 leads y1 by only 3 to 4 mV and yb2 leads y3 by
9 to 11 mV. The runs use the nominal corner models without mismatch, so this landing must not be
relied on in silicon. A design that needs a known state after power-up must hold RN low during the
ramp.

## 7. Hand Check

In a holding state with Y = 1, the pull-up of the output stage is on and its pull-down is off, and the
only current out of Y is leakage of the order of picoamperes. The pull-up is one on PMOS of a few
kilohms in c2_x1 and two in series in c2h_x1. Either drops well below 1 uV at that current, so Y must
equal VDD within 1 mV. The bench reads Y = 3.30000 V at tt and 3.00000 V at ss in both holding steps
with Y = 1 (steps 6 and 8 of section 4) of both cells. The difference from VDD is therefore below
10 uV, which agrees with the hand calculation. The holding steps with Y = 0 (steps 2 and 4) read
0.00000 V in the same way.

## 8. Scope

The results hold for the schematics only. The layout, its parasitics, device mismatch, strikes and the
ff corner were not simulated, and power-up with RN held low was run only with A = B = 0.
