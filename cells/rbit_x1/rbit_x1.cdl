* ==============================================================================
* rbit_x1.cdl  Hardened dual-rail register bit with enable and split reset
* ==============================================================================

* Q is stored on qb0, q1, qb2, q3 and QB on rb0, r1, rb2, r3, each set in the
* manner of the DICE cell: qb0 and qb2 hold !Q, q1 and q3 hold Q. Each qb node
* is a complex gate whose NMOS keeper is gated by one q node and whose PMOS
* keeper by the other.
*
* Q is set by E.S and cleared by E.R or by E = R = S = 0. The clear by E.R is
* taken from the QB store (rb low with S low), so that no inverted input is
* needed. RN0 forces the half of qb0 and rb0 to spacer and RN1 that of qb2
* and rb2. A write needs both pins high, so that one pin low alone holds the
* code in the other half, except that the return to spacer clears it.
* Q and QB are guard gates on both halves, and I = Q | QB follows them, so no
* output moves while the halves disagree.
.SUBCKT rbit_x1 E R S RN0 RN1 Q QB I VDD VSS
*.PININFO E:I R:I S:I RN0:I RN1:I Q:O QB:O I:O VDD:B VSS:B

* qb0: set E.S, keepers q1 and q3, cross term rb0, foot RN0
MN0 qb0 S a0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN1 a0 E w0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN2 w0 RN1 f0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN3 qb0 q1 k0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN4 k0 S f0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN5 k0 rb0 j0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN6 j0 E f0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN7 j0 R f0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN8 f0 RN0 VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP0 qb0 S b0 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP1 b0 rb0 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP2 b0 E c0 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP3 c0 R VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP4 qb0 q3 m0 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP5 m0 E VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP6 m0 S VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP7 m0 RN1 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP8 qb0 RN0 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1

* qb2: keepers q3 and q1, cross term rb2, foot RN1
MN9 qb2 S a2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN10 a2 E w2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN11 w2 RN0 f2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN12 qb2 q3 k2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN13 k2 S f2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN14 k2 rb2 j2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN15 j2 E f2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN16 j2 R f2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN17 f2 RN1 VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP9 qb2 S b2 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP10 b2 rb2 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP11 b2 E c2 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP12 c2 R VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP13 qb2 q1 m2 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP14 m2 E VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP15 m2 S VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP16 m2 RN0 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP17 qb2 RN1 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1

* rb0: set E.R, keepers r1 and r3, cross term qb0, foot RN0
MN18 rb0 R d0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN19 d0 E v0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN20 v0 RN1 g0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN21 rb0 r1 h0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN22 h0 R g0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN23 h0 qb0 i0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN24 i0 E g0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN25 i0 S g0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN26 g0 RN0 VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP18 rb0 R e0 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP19 e0 qb0 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP20 e0 E t0 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP21 t0 S VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP22 rb0 r3 n0 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP23 n0 E VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP24 n0 R VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP25 n0 RN1 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP26 rb0 RN0 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1

* rb2: keepers r3 and r1, cross term qb2, foot RN1
MN27 rb2 R d2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN28 d2 E v2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN29 v2 RN0 g2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN30 rb2 r3 h2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN31 h2 R g2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN32 h2 qb2 i2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN33 i2 E g2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN34 i2 S g2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN35 g2 RN1 VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP27 rb2 R e2 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP28 e2 qb2 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP29 e2 E t2 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP30 t2 S VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP31 rb2 r1 n2 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP32 n2 E VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP33 n2 R VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP34 n2 RN0 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP35 rb2 RN1 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1

* q1, q3, r1, r3
MN36 q1 qb2 VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP36 q1 qb0 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MN37 q3 qb0 VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP37 q3 qb2 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MN38 r1 rb2 VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP38 r1 rb0 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MN39 r3 rb0 VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP39 r3 rb2 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1

* output guard gates
MN40 Q qb0 nq VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN41 nq qb2 VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP40 Q qb0 pq VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP41 pq qb2 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MN42 QB rb0 nr VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN43 nr rb2 VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP42 QB rb0 pr VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP43 pr rb2 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1

* indicator I = Q | QB
MN44 ib Q VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN45 ib QB VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP44 ib Q pi VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP45 pi QB VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MN46 I ib VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP46 I ib VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
.ENDS rbit_x1
