=============================
vorsa Design Review Findings
=============================

This document keeps the faults found in the plan and the work of the library, each entered with the test or
run that covers it. Findings R1 to R10 come from a review of the vorsa architecture before any design work.
Cases S1 to S3 come from a second reading of the vorsa architecture and the specification, in which nothing
was simulated. Findings T1 to T8 come from a review of the drawn row template (rule table, inv_x1, nand2_x1
and tap), made by a helper with no part in it after the gate lengths and the ring policy had moved away from
the plan. Findings U1 to U5 come from a review of the drawn C-elements by another helper with no part in them,
which ran short strike simulations on the extracted netlists of the version with an inverter output. Findings
W1 to W3 were met while the block of central cells was placed and routed. Findings Y1 to Y5 come from a review
of the characterisation, the strike study and the flow by a helper with no part in them. Findings Z1 to Z13
are the points of issue 10, a review of the landed library at commit 832032b whose figures came from its own
ngspice benches, a block of its own and bad inputs. Findings V2 to V5 are those of Section 3 of the vorsa
design review that concern the same work. Findings Q1 to Q12 come from a review of the landed issue 10 work
(cell folders, pin access, errors) by a helper with no part in it, which added a scratch cell folder and tried
bad facts files, pin shapes and command lines. Finding P1 comes from the pair study of issue 11, and findings
P2 to P11 from a review of that study by a helper with no part in it, which reran the worst pair, worked pairs
at the rule and tried the fault and bad inputs. Findings V6 to V10 are those of Section 4 of the vorsa design
review, on the split reset. Findings R12-1 to R12-7 come from a review of the rbit_x1 schematic and of the split
reset of rbit_x1 and c2h_x1, made by a helper with no part in them with about 6,000 ngspice runs of the
schematics at tt and ss, before any layout of rbit_x1 existed. Findings C1 to C4 are weaknesses that the helper
which derived the arcs of the storing cells reported in its own work. A row whose test is not built yet names the row of the pending
list (signoff/pending) that stands for it. Section numbers in the table refer to the vorsa architecture unless
another document is named.

The library now holds the row template and the central cells inv_x1, nand2_x1, c2_x1, c2h_x1 and tap, with two
reset pins on c2h_x1. rbit_x1 has its schematic, facts, Verilog model and studies on the schematic, and no
layout yet. Every other cell, study and fault is held on the pending list.


1. Findings
===========

The findings and their coverage are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 34 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The stage times were counted on 8 cores. On the 2-core machine that CI may get, the same run counts
       take about 72 to 170 min, and the strike benches alone came to about 194 core-minutes.
     - high
     - The budget is counted in core-minutes with a total below 100 (Section 12). The spec benches use a
       fixed 8-point grid, bisection takes 4 steps inside the first failing interval, and each issue measures
       the stage it builds again.
     - doc/ci_budget.md, measured by every issue; .ci/run prints the wall and CPU time of each stage
   * - R2
     - Strikes that pushed a node towards the rail it already held were counted as survivals. An unhardened
       c2_x1 then scored above the 90 % mark, so cutting the cross-coupling of c2h_x1 went unnoticed.
     - high
     - Only reverse-biased junctions are struck, NMOS on a high node and PMOS on a low node (Section 8).
       The benches also print upset_points for the stretch rows.
     - ``vorsa strike`` on c2_x1 at tt and ss (doc/strike.md) and [[fault]] c2h_uncoupled, which signoff's
       faults check catches. With only reverse-biased junctions struck, c2_x1 keeps 92.5 % of its points at
       tt and 80.0 % at ss, and the uncoupled c2h_x1 keeps 91.67 % at tt and 83.33 % at ss, so the 90 %
       mark separates a hardened from an unhardened cell at ss only (row X1).
   * - R3
     - With E = 1, the legal sequence (R, S) = (1,0), (0,0), (0,1) ends at Q = 1, QB = 0 in the rbit_x1
       table and at Q = QB = 1 in the two-C-element form. The statetable, the UDP and the transistors
       cannot all agree in signoff logic.
     - high
     - rbit_x1 is an RS latch in which S with E sets Q and clears QB (Section 4.3). The two-C-element bit
       matches it only along the handshake and is used only inside the demonstrator.
     - Test of that vector sequence on the statetable, the UDP and ngspice, and signoff logic on rbit_x1.
       Pending row ``brief:rbit_x1``.
   * - R4
     - The state was read a fixed number of tau_f after the strike. At ss a thick-oxide DICE node can still
       be recovering at that time, so the outcome was undecided or not monotonic in charge.
     - medium
     - The state is read only after every storage node and output has stayed within 10 % of a rail for a
       settle interval. The window grows by a counted number of steps, and a run that never settles is
       listed as a miss (Section 8).
     - tests/test_strike.py: the settle rule at ss with the shortest documented tau, and unsettled, stopped
       and slow runs from tests/cases/strike. No point of the study was unsettled (doc/strike.md).
   * - R5
     - The demonstrator had no power-up state. The DICE operating point sits near mid-rail, so the unstruck
       reference run was set by numerical noise, and a start from .ic with uic failed at ss.
     - medium
     - Every pipe run starts from the all-spacer state set on every named storage node. The unstruck run
       must deliver exactly the tokens sent, or the campaign fails (Section 10.2).
     - Unstruck pipe run at tt and ss in CI. Pending row ``brief:pipe``.
   * - R6
     - The outcome classes overlapped and left gaps. A late last token counted as deadlock, a partial code
       latched after the last token counted as masked, and an early token had no class.
     - medium
     - A drain interval and a probe token end every run. The classes are ranked deadlock, corrupted,
       stall-and-recover and masked, and masked requires every value correct and no token late
       (Section 10.2).
     - One fixed trace for each class in tests/cases. Pending row ``brief:pipe``.
   * - R7
     - The rule table loader rejected every hardening value below its kit rule, which is wrong for a
       maximum rule. A tap distance of 5 um against the 20 um latch-up bound stopped ``vorsa build``.
     - medium
     - Each hardening entry names the kit rule it refines and the sense of that rule. The loader rejects
       only values looser than the kit in that sense (Section 3).
     - tests/test_rules.py: a hardening value just past a min rule (ring width against Act_a) and just
       past a max rule (tap distance against LU_b) both fail to load, and both load at the kit value
   * - R8
     - verilog/vorsa.v took its delays from whichever corner ``vorsa lib`` ran last. The tt and ss delays
       differ by 30 to 40 %, so the rebuilt view differed from the committed one.
     - medium
     - Specify delays are min:typ:max triplets written from every Liberty file in lib/, at one stated table
       point (Section 7).
     - ``vorsa lib`` writes verilog/vorsa.v from every Liberty file in lib/ whichever corner it ran, and
       [[rebuilt]] holds the committed file to the rebuilt one. tests/test_verilog_lib.py reads every specify
       delay back from the committed Liberty at index_1[2] and index_2[2], and checks that the order of the
       files does not change the result.
   * - R9
     - Contacted ring sides on the cell edges are 0.30 um wide. Two sides one site apart leave a 0.18 um
       Activ notch against Act.b = 0.21 um, so a one-site fill or an unfilled one-site gap fails DRC.
     - medium
     - Option one of Section 2.3 is taken. Vertical ring sides carry no contacts and are 0.25 um wide (rule
       table entry ring_side_width_um), so two sides one site apart leave 0.23 um against Act.b = 0.21 um.
       The fill cell is one site wide, and until it exists the one-site tap cell fills gaps.
     - The signoff abutment check on inv_x1, nand2_x1 and tap, in every pair and flip. The fill and routed-block part
       is held by pending rows ``brief:fill`` and ``vorsa:routed``.
   * - R10
     - The pipe campaign had no cost. About 1,400 strikes on a block of about 940 transistors take about
       80 core-hours, while CI has 8 min for its list.
     - medium
     - One pipeline copy is simulated at a time. The full campaign runs on a process pool or a Dask cluster
       as a documented run, and CI runs a fixed list sized to its budget (Section 10.2).
     - Documented full campaign run and the fixed CI list. Pending row ``brief:pipe``.
   * - S1
     - No storage cell has a reset. At power-up a phase C-element and a register bit can each come up
       holding 1, so the next stage takes a token that was never sent. The campaign forces the all-spacer
       state, which silicon cannot do, so it never shows this hazard.
     - high
     - Fixed in c2_x1 and c2h_x1, which have an active-low reset RN that cuts the pull-down of every yb node
       and pulls it high, so Y = 0 whatever A and B are. rbit_x1 and the demonstrator are not built yet, and
       their pending rows carry the rule that rbit_x1 gets the same reset, that it is wired through the
       demonstrator, and that campaign runs start from mixed node states followed by reset.
     - vorsa cstate (doc/c_elements.md): reset from Y = 1 with A = B = 1 held, on both schematics at tt and
       ss; signoff logic on c2_x1 and c2h_x1 against the UDP with RN. Pending rows ``brief:rbit_x1`` and
       ``brief:pipe``.
   * - S2
     - Every device was drawn at a gate length of 0.45 um, below the length that the process rates for
       VGS = 3.3 V. No check models wear-out, so every row would pass while the parts degrade in service.
     - high
     - Fixed. The rule table draws sg13_hv_nmos at 0.60 um and sg13_hv_pmos at 0.50 um (entries
       gate_length_nmos_um refining Gat_a3 and gate_length_pmos_um refining Gat_a4, both of sense min),
       after SG13G2 Process Specification, Sections 2.4 and 2.5. The loader rejects shorter values.
     - tests/test_rules.py (a gate length just below its rated value fails to load) and signoff lvs on every
       cell (device sizes).
   * - S3
     - A strike that moves two neighbouring DICE nodes of opposite value turns on the devices that drive
       the other two nodes, and the cell flips. Only the two redundant pairs are spaced and struck, so the
       four neighbouring pairs can lie closer than node_spacing_um without notice.
     - high
     - Fixed for c2h_x1. ``vorsa pair`` strikes all six pairs of the four storage nodes in all four
       holding states, both stored values, each node through the junction that collects at its level.
       Every pair flips the cell in at least one stored value, and all six are in node_pairs. Their
       spacing is measured on the built GDS with the nets named by a KLayout netlist comparison with the
       CDL. The least margin is 0.434 um over the raised rule of 2.5 um (finding P1). rbit_x1 is treated in
       the same way when it is drawn.
     - doc/pair.md (run pair-1); bench pair_c2h_x1 with spec row c2h_pair_spacing and fault
       pair_too_close in signoff; tests/test_pair.py and tests/test_spacing.py. Pending row
       ``brief:rbit_x1`` for rbit_x1.
   * - T1
     - An empty gap of one to four sites between ringed cells is not clean: pSD legs 0.17 um apart (pSD.b),
       ThickGateOx 0.17 and 0.65 um apart (TGO.e), NWell 0.43 um apart (NW.b). The ring policy claimed every
       gap clean. A one-site fill drawn with the ringed frame fails pSD.b by itself.
     - high
     - The policy now says that every gap of a placed row must be filled, with the one-site tap until the
       fill cell exists, and the fill's pending row asks for solid pSD over its P+ half. Gaps filled with 1 to
       4 taps were measured clean in that review.
     - Pending rows ``brief:fill`` and ``vorsa:routed`` (routed block DRC after filler placement).
   * - T2
     - nand2_x1 left a point of its N+ ring 3.33 um from any contact, past ring_contact_pitch_um = 3.0, and
       no code measured the tie rules. The larger C-elements leave longer uncontacted runs on their inner
       ring sides.
     - medium
     - nand2_x1 gets a contact and strap on each inner ring side near its right edge, and c2_x1 and c2h_x1
       get straps at their supply columns and over bare diffusion between gates. vorsa build now measures
       the tie rules on every built GDS (the distance along tie Activ to the nearest contact, counted in
       10 nm steps, and the straight distance from every MOS diffusion to a tie contact of its well) and
       fails past either rule. The largest figure is 3.00 um, on the N+ ring of c2_x1.
     - vorsa/ties.py and tests/test_ties.py; the figures of every cell in doc/template.md.
   * - T3
     - nand2_x1's B pin (x = 2.76 um) held no Via1 on a Metal2 track, and Y offered a narrow via window.
     - medium
     - nand2_x1 is 8 sites wide with B on the track at x = 3.12 um, and the Y jog is 0.28 um tall with the
       track at x = 2.16 um inside it.
     - Pin access of the routed central-cell block, pending row ``vorsa:routed``.
   * - T4
     - Metal1 bars 0.20 um wide cannot enclose a Via1 (V1.c needs 0.21 um across).
     - medium
     - Pins and inner bars are 0.22 um wide (rule table entries pin_width_um and wire_width_um).
     - signoff drc on every cell, including the Metal2 joins of c2_x1 and c2h_x1.
   * - T5
     - The rule table could hold neither node_pairs nor node_spacing_um.
     - medium
     - node_spacing_um = 2.0 um and node_pairs of c2h_x1 are in the rule table. The loader reads the pairs,
       and vorsa build checks that every pair names nets of the cell's schematic.
     - tests/test_rules.py (a pair of one net and a pair naming one net twice fail), tests/test_layout.py (an
       unknown net and an undrawn cell fail).
   * - T6
     - A DICE C-element with reset might not route on the template, which had no crossing layer but poly in
       the gate-contact rows.
     - medium
     - Inner joins of the complex cells run on short horizontal Metal2 (policy inner_metal2), and the strip
       builder places the NMOS and PMOS gates of one input in one column. c2_x1 and c2h_x1 are drawn.
     - signoff drc, lvs, lef and abutment on c2_x1 and c2h_x1.
   * - T7
     - The process rates VGS = 3.3 V at 27 °C. The ss corner at 125 °C lies outside that condition, and the
       planned ff corner at 3.6 V exceeds the rated VGS at any gate length.
     - low
     - Stated in doc/template.md. The ff corner's pending row says it is a stress corner and that the
       datasheets must say so.
     - Pending rows ``brief:corner:ff`` and ``brief:datasheets``.
   * - T8
     - tap_distance_um refined only LU.b although its reason covered both wells, ring_contact_pitch_um
       refined the NWell tie rule alone, and doc/template.md cited a case missing from the plan's review.
     - low
     - The tap distance is two entries (tap_distance_pwell_um on LU_b, tap_distance_nwell_um on LU_a). The
       ring contact entry names LU.d and says that the P+ ring is held to it too, because the kit's rule
       values do not list LU.d1. The report cites this document for S2 and T7.
     - tests/test_rules.py loads the project table.
   * - U1
     - c2h_x1 drove Y from yb0 alone. A strike on yb0 never upset the cell, but at 148 to 154 fC (tt) and 104
       to 114 fC (ss) it sent a full pulse of 0.55 to 1.17 ns out on Y, and two chained c2h_x1 showed the
       second cell flipped for good. The strike bench judges only the end state, so it would count these
       points as survivals.
     - high
     - Fixed. The output is a guard gate, with yb0 and yb2 in series in both the pull-up and the pull-down,
       so one struck yb node leaves Y floating for the length of the strike. c2h_x1 has 32 transistors.
     - vorsa cstate on the new schematic (doc/c_elements.md); signoff lvs and logic on c2h_x1. The strike
       study reports the output pulse of every point: strikes on the yb nodes of c2h_x1 give none, and a
       strike on Y itself gives 587 ps (tt) and 809 ps (ss) at 200 fC (doc/strike.md).
   * - U2
     - RN drove both yb nodes. A low pulse on RN of 200 ps (tt) or 300 ps (ss) reset c2h_x1 from Y = 1,
       exactly as it reset c2_x1, and a 200 fC strike on the output of an inv_x1 driving RN reset it at ss.
       One strike in a shared reset tree reset every cell on its branch.
     - high
     - Fixed by two reset pins. RN0 resets the half of yb0 (of qb0 and rb0 in rbit_x1) and RN1 the other half,
       and the block feeds them from separate nets, so a glitch on one net reaches one half of each cell,
       which the other half restores. A filter on one pin was not chosen: its delay must exceed 1 ns at the
       fastest corner while the reset pulse grows by the same delay at ss, and its output is a single node
       that a strike turns into a reset of the half it drives, so each half needs its own filter and the
       cells grow by about 20 transistors each. The cost of two pins is one more pin on each hardened cell, two
       reset trees in a block (V8, V10), a function for one pin low alone (V9) and a crowbar current while the
       halves are split (425 uA at tt and 247 uA at ss in rbit_x1, R12-4).
     - Benches glitch_c2h_x1 and glitch_rbit_x1 with their rows of signoff/vorsa.toml (doc/glitch.md).
   * - U3
     - The bare internal nodes n0, p0, n2 and p2 sit at mid levels in some holding states (n0 at 2.40 V at
       tt when Y = 0 at input 10) and act as their yb node when struck. A strike study that picks the
       struck junction by a 10 % band around the rails would skip them.
     - medium
     - The strike study chooses the struck junction by comparing the node's unstruck level with VDD/2, so
       n0 (2.38 V at tt) is struck like yb0. The layout script records the bare diffusions under their net
       names.
     - tests/test_strike.py (a node held high, one held low, and mid-level nodes above and below VDD/2);
       doc/strike.md, Section 2.1.
   * - U4
     - Double strikes flip c2h_x1 on every pair of its four storage nodes in one stored state or the other,
       at 100 to 200 fC each, which confirms S3 with numbers.
     - medium
     - All six pairs are in node_pairs, each marked as holding the same or opposite values. The pair study
       gives the least critical charge with equal charge on both nodes as 96.9 to 99.9 fC at tt and 69.7 to
       72.7 fC at ss (yb0 and y1, state 01 Y1), and every pair has a bracket per holding state. The
       bisection was compared with a linear sweep in 0.5 fC steps, whose threshold of 71.0 to 71.5 fC lies
       inside the bracket.
     - doc/pair.md, Sections 3 and 4 (runs pair-1 to pair-3); tests/test_layout.py and
       tests/test_spacing.py (pair spacing by hand, from the script and from the netlist comparison).
   * - U5
     - The Verilog primitive sees A and B one at a time when both change in one time step, so a step from 01
       to 10 sets or clears Y by the order of the assignments. The transistors hold through simultaneous
       edges of 0.1, 1 and 5 ns at tt and ss.
     - low
     - No fix in the model, because a level-sensitive primitive cannot see both changes. Vectors and
       testbench environments must change one input per time step, which doc/c_elements.md states.
     - Pending row ``brief:pipe`` (the d_cosim environment changes one input per step).
   * - W1
     - The pins of c2_x1 and c2h_x1 sit where the strip builder puts their gate columns, 0.12 to 0.24 um off
       the Metal2 tracks at x = 0.24 + k * 0.48 um, against the template's pin rule. Only inv_x1 and
       nand2_x1 hold every pin on a track.
     - low
     - Each signal pin of the two cells is now a Metal1 landing beside its gate or drain bar, centred on a
       Metal2 track, with its Via1 on a horizontal track, so neither cell grows. The LEF still lists every
       Metal1 of a pin net in the pin, so the router may also land on the off-track bars.
     - ``vorsa build`` measures the access of every pin (doc/template.md, Section 9); bench pin_access with
       spec row pin_access in signoff/vorsa.toml (0 pins without access); tests/test_access.py.
   * - W2
     - The inner Metal2 joins of c2_x1 and c2h_x1 (y = 0.85 to 6.15 um) block vertical Metal2 across the
       cells, so routes cross them on Metal4.
     - low
     - Every join that crosses a pin track lies above the pin's landing (k0 of c2h_x1 rises into the band for
       this), so each pin leaves its cell on Metal2. The joins still block vertical Metal2 across the rest
       of the cells, and that cost will show in larger blocks.
     - Bench pin_access (each pin's Metal2 exit to a cell edge); the check routed on the central block, and
       the demonstrator's block (pending row ``brief:pipe``).
   * - W3
     - The library has no buffer, so the flow's floorplan and clock-tree steps stop (RSZ-0022, RSZ-0110).
     - medium
     - flow/platform/keep_netlist.tcl replaces those steps, so the netlist is routed exactly as written.
       It is to be removed once buf_x4 and tie exist.
     - Pending rows ``brief:buf_x4`` and ``brief:tie``.
   * - X1
     - On the strike grid of the plan, the classic c2_x1 keeps 92.5 % of its sensitive points at tt, above
       the 90 % of the specification row, and the planted c2h_uncoupled keeps 91.67 %. Only the ss corner
       (80.0 % and 83.33 %) shows the difference, so the row would pass an unhardened cell at tt.
     - medium
     - No change to the row, which is locked, nor to the grid. The row holds at every corner, so the fault
       is still caught. The stretch row c2h_single_upsets (16 upset points of the uncoupled cell at tt, 0 of
       c2h_x1) tells the two apart at both corners and is printed.
     - signoff faults (c2h_uncoupled caught by spec:c2h_single_survival at ss); doc/strike.md.
   * - Y1
     - verilog/vorsa.v gave RN an unconditional path with the clear delay on both edges beside a path under
       A & B with the set delay, so a simulator took the smaller one: RN release to Y ran 0.439 ns at typ
       against 0.587 ns in Liberty for c2_x1.
     - medium
     - Fixed. Each input gets one path whose rise and fall delays come from the arcs that move Y up and
       down, the slowest at tt where two arcs give one edge.
     - tests/test_verilog_lib.py simulates A, B and RN to Y on both edges of both C-elements in Icarus at
       typ and max and compares each delay with the table point.
   * - Y2
     - flow/README.md said that Yosys reads the Liberty, which it does not, and a missing FLOW_HOME gave an
       unclear make error.
     - low
     - Fixed in the README, and flow/Makefile stops at once with a plain message when FLOW_HOME is unset.
     - ``env -u FLOW_HOME make -C flow central`` prints the message.
   * - Y3
     - The Verilog writer visited only the arcs found at tt, so an arc at ss alone was dropped, and two
       Liberty files of one corner replaced each other silently.
     - low
     - Fixed. The writer fails on arc sets that differ between corners and on a repeated corner.
     - tests/test_verilog_lib.py (an arc renamed at ss, a second tt file).
   * - Y4
     - The strike bench printed the temperature that signoff names but took the deck's temperature from
       signoff's header alone, so a header without .temp would have run the ss bench at 27 °C.
     - low
     - Fixed. The bench requires exactly one .temp line in the header, equal to SIGNOFF_TEMP.
     - tests/test_strike.py (no, two, unequal and non-numeric .temp lines fail).
   * - Y5
     - No run checks that the strike current was injected: the source starts at zero and takes its charge
       from alter, so an ignored alter would read as 100 % survival.
     - low
     - Not fixed. The capacitor test (a node of 100 fF moves by Q·k/C within 1 %) and the c2_x1 bisection
       test show that the charge arrives today. A guard that integrates the source current of every run is
       listed here as open.
     - tests/test_strike.py, capacitor and bisection cases.
   * - Z1
     - inv_x1, arc A to Y at tt, slew 0.0966 ns and 10 fF: Liberty gave a cell_fall of 75.3 ps against
       81.5 ps in ngspice (8.2 % off) and a rise_transition 5.0 ps off, while the grid points agreed within
       0.4 %. Over every arc of the old tables, the midpoints missed 47 times at tt and 37 times at ss, all
       in the first load interval (1 fF to about 20 fF) or the first slew interval at 1 fF, the worst at
       3.41 times its allowance. Separately, one run over all seven slews let a floating stack node of
       c2h_x1 carry each edge into the next, so the clear arc's fall_transition read up to 5.5 % high.
     - high
     - Fixed. The slew index keeps the kit's ends with denser points at the fast end (0.0186, 0.05, 0.1,
       0.22, 0.6, 1.35, 2.5074 ns), a fixed list chosen on the cells of today. The load index is a
       geometric series from 4 fF, about half the least input capacitance of the library, to the largest
       load sized from the drive at ss. Loads below 4 fF are extrapolated by a timing tool and are not
       checked. Every case, load and slew is its own ngspice run, so each edge starts settled, and a run
       that fails on its last time step at the stop time is repeated once with the stop 2 ps later.
       ``vorsa lib`` then simulates the middle of every load interval at the slowest slew and of every slew
       interval at the lightest load, and the point of doc/compare.md, for every arc at every corner, and
       writes doc/between_tt.md and doc/between_ss.md. The bench lib_between prints worst_share (error
       over the greater of 5 % of ngspice and 2 ps) and a row of signoff/vorsa.toml holds it at 1. Points
       off both the slew and the load grid lines are not simulated, and a clear soon after a set can be up
       to about 5 % slower than the settled tables.
     - Bench lib_between and row lib_between_share; [[rebuilt]] of doc/between_*.md; tests/test_between.py
       (bilinear value against a hand calculation, a point just past each limit fails and one at it
       passes, the worst picked in both orders, missing and garbled reports and tables fail, the inv_x1
       point of the old Liberty is a miss).
   * - Z2
     - The signal pins of c2_x1 and c2h_x1 lay 0.115 to 0.235 um off the Metal2 tracks, so every Via1 that
       the router dropped on those two cells in a routed block landed off-track, and no check measured pin
       access.
     - medium
     - Fixed for access, as in W1 and W2. Every signal pin of every cell offers at least one Via1 on a Metal2
       track inside its own Metal1 with V1.c and V1.c1 enclosure, from which a Metal2 wire of least width
       leaves the cell by the top or bottom edge clear of the cell's other Metal2. ``vorsa build`` measures
       it from the built GDS, writes it in doc/template.md (Section 9) and in build/access.json, and never
       fails on a miss. In the central block, counted from the routed GDS, the on-track share of Via1 on
       c2_x1 went from 0 of 26 to 21 of 24 and on c2h_x1 from 0 of 29 to 20 of 25. The rest land on
       off-track bars of the same nets, which the LEF offers as pin shapes. Listing only the landings as
       pin shapes left inv_x1 and nand2_x1 with no access point in the router, so it was not kept, and
       this remains open. Every C-element pin has one exit direction only.
     - Bench pin_access and its row in signoff/vorsa.toml (pins_without_access at most 0; a missing,
       garbled or stale figures file fails the bench); tests/test_access.py (a pin just off a track counts,
       one on a track does not, a track blocked by another net's Metal2, enclosure at and just short of
       its limit).
   * - Z3
     - The Metal2 heights of c2h_x1 were literal nanometres and its slots were addressed by bare indices
       that followed a comment numbering, so a change of height_um could leave them stale.
     - low
     - Fixed. The slots of c2h_x1 have names, and the join and landing heights are derived by the template
       from the rule table (track_pitch_um = 0.42 um places the landings on horizontal tracks).
     - tests/test_layout.py (join floor and landing height by hand, a join past the contact columns
       fails); signoff drc, lvs and abutment of c2h_x1.
   * - Z4
     - A cell's facts sat in four registries (vorsa/cells/__init__.py, strike.py, lib.py, cstate.py), with
       the storage nodes written twice, its CDL in cells/ and its script in vorsa/cells/. Adding a cell
       touched five files.
     - medium
     - Fixed. Every cell has one folder cells/CELL/ with its layout script, its CDL and a facts file
       (pins and directions, function, clear pin, storage nodes, holding states, the kit's peer cell), read
       through vorsa/facts.py by build, lib, strike, cstate and compare. The arcs and cases of a
       combinational cell are derived from its function, with one case for every side state that lets an
       input move the output, so an arc without ``when`` takes the slowest of them. The planted fault
       c2h_uncoupled moved with the files.
     - tests/test_facts.py (the cell list of signoff/vorsa.toml equals the folders, garbled and incomplete
       facts files fail, a holding state that does not hold fails, an AND-OR-invert case with three side
       states, a binate function fails); signoff faults applies the moved patch.
   * - Z5
     - ``strike.bisect()`` was tested, while ``study()`` bisected with a loop of its own.
     - low
     - Fixed. ``study()`` hands every failing node and state to ``bisect()``. The c2h_x1 and c2_x1 runs of
       ``vorsa strike`` gave the same summaries and records before and after.
     - tests/test_strike.py (brackets of ``study()`` come from ``bisect()`` with a threshold model in
       place of ngspice, in both node orders; bisection against a fine linear sweep on c2_x1).
   * - Z6
     - Three classes were named Cell: the layout builder, the characterisation view and the strike view.
     - low
     - Renamed CellLayout (vorsa/layout.py), TimingModel (vorsa/lib.py) and StrikeTarget
       (vorsa/strike.py).
     - Unit tests import each by its new name.
   * - Z7
     - A template entry below its kit rule (wire_width_um = 0.10 against M1_a = 0.16) built silently, and
       DRC found it 137 s later, because the loader checked only the hardening entries.
     - medium
     - Fixed. Template entries that stand on a kit rule name it (``refines``) with its sense, and the
       loader checks them as it checks hardening entries. rail_width_um, pin_width_um and wire_width_um
       stand on M1_a, metal2_width_um on Mn_a, and nmos_width_um and pmos_width_um on Act_a.
       metal2_endcap_um stands on Mn.c1, which the kit's rule values do not list, and site_width_um is a
       pitch with no kit key, so neither is checked.
     - tests/test_rules.py (a template entry at the kit minimum loads, one just below fails, one just above
       a kit maximum fails, half a kit rule fails, the project template names its six kit rules, and a
       build with wire_width_um = 0.10 ends in one line).
   * - Z8
     - A CDL without .ENDS built silently, with the next cell nested inside it.
     - medium
     - Fixed. ``views.read_subcircuit`` requires every subcircuit to close before the next begins, with its
       own name, and build reads every cell's CDL before it draws anything. ``vorsa cstate`` reads its
       subcircuit through the same reader.
     - tests/test_layout.py (four unclosed or misnamed cases through both readers, a nested cell, the
       library CDL with an unclosed cell, a build that ends in one line); tests/test_cstate.py (a nested
       cell fails).
   * - Z9
     - With PDK_ROOT naming an empty folder, cstate and strike crashed on the kit's .spiceinit without
       naming PDK_ROOT.
     - low
     - Fixed. ``spice.kit_root`` checks that the kit's .spiceinit is there and names PDK_ROOT, and
       ``vorsa lib`` checks the kit before it extracts or removes any run folder.
     - tests/test_spice.py and tests/test_lib.py (an empty kit folder ends in one line before any run).
   * - Z10
     - ``--q 5:200`` was read as coulombs and ngspice failed 16 s later with an unrelated message.
       ``vorsa lib --jobs -1`` gave a traceback after the runs folder was removed, and ``--jobs 0``
       silently meant every core.
     - medium
     - Fixed. Charges need a unit, f or p. ``--jobs`` must be at least 1 and is checked while the
       arguments are read, in lib and strike, and VORSA_JOBS (set from the Makefile's JOBS) caps it.
     - tests/test_strike.py and tests/test_lib.py (charges with and without units, --jobs below 1,
       VORSA_JOBS garbled or at 0).
   * - Z11
     - RuleError, SimulationError and OSError raised in lib and build escaped as tracebacks.
     - low
     - Fixed. Every vorsa command ends a known error with one line on stderr and exit status 1 (2 for a
       wrong argument), and keeps a longer message in build/logs/vorsa_COMMAND.log. A ValueError counts
       as known, because build and layout raise it for bad input, so a fault of vorsa that raises it also
       ends in one line.
     - tests/test_lib.py, tests/test_layout.py and tests/test_strike.py (one line, no traceback, long
       message kept in the log).
   * - Z12
     - ``make all`` exited 0 on SIGNOFF OPEN while the README said it signs the library off, ``vorsa`` was
       not on PATH, nothing limited the cores, long runs showed no progress, the flow flooded the terminal,
       and two builds gave GDS files that differed in their timestamps.
     - low
     - Fixed. The README explains the verdicts and how to reach build/venv/bin/vorsa. The last lines of
       ``make all`` repeat the verdict and count the pending rows. JOBS limits every pool and the flow.
       Long runs print runs done of runs planned and name their run folder. The flow log goes to
       build/block/flow.log. GDS is written without timestamps. The routed block's GDS, which ORFS writes,
       was not compared byte for byte.
     - tests/test_layout.py (two builds are byte-identical), tests/test_lib.py and tests/test_strike.py
       (progress keeps job order and counts runs); ``make all JOBS=4``.
   * - Z13
     - doc/strike.md said that the kit's models clamp a struck node near one diode drop beyond its rail, and
       no run supported it. At ss a storage node of c2h_x1 reaches -1.05 V at 200 fC, -3.37 V at 500 fC and
       -5.37 V at 1 pC (y1, state 10 Y1), and yb0 reaches 4.23 V and 4.89 V (state 01 Y1).
     - low
     - Fixed. doc/strike.md gives the measured levels, and every strike point records the furthest level of
       the struck node (``extreme_V``). No survival figure or critical charge changes. Every storage node of
       c2h_x1 holds at 500 fC and 1 pC at tt and ss (64 points).
     - doc/strike.md, Sections 1 and 8 (``vorsa strike c2h_x1 --node yb0,y1,yb2,y3 --charges 500f,1p
       --corner tt,ss`` at commit cd28968); tests/test_strike.py (a node holding only a capacitor reaches
       Q/C at 50 fC and 1 pC).
   * - Q1
     - A misspelt key in any facts file, a garbled facts file, a missing layout script or a stray pin shape
       ended every vorsa command in a traceback, and some wrong value types in a facts file raised
       AttributeError or TypeError.
     - high
     - Fixed. FactsError and AccessError are known errors of every command, ``vorsa strike`` reads its
       facts inside its error handling, and the facts reader checks the type of every value and the keys of
       every holding state.
     - tests/test_facts.py (a misspelt key ends build, strike and cstate in one line and stops the
       characterisation models; fifteen bad edits of one base case fail with their own message).
   * - Q2
     - A C-element whose pins were listed RN, A, B got a statetable header in that order over rows written
       for A, B, RN, so the Liberty meant another cell. Other spellings of C(A, B) passed the facts reader
       and failed only when vorsa.lib was imported.
     - medium
     - Fixed. A C-element must be written function = "C(A, B)" with clear = "RN", inputs A, B, RN in that
       order and output Y, because the state table, cases, arcs and the C-element bench name those pins.
     - tests/test_facts.py (pin order RN, A, B; C(A,B); C(B, A); no clear).
   * - Q3
     - Two holding states of one name, or of names that differ in case or in a space against an
       underscore, shared one run folder and mislabelled the strike misses.
     - medium
     - Fixed. Every holding state needs a name, unique after the run folder's own spelling.
     - tests/test_facts.py (01 Y0 twice, 01 Y0 beside 01_y0, no name).
   * - Q4
     - Storage nodes were checked against the schematic only for cells in node_pairs, so a misspelt node
       failed later in ngspice with an unrelated message, and storage = "yb" was read as two nodes.
     - medium
     - Fixed. Storage is a list of distinct names that are no ports, and every one must be a net of the
       cell's CDL, for every folder on every build.
     - tests/test_facts.py (a string, a repeated name, a port name, a net that is not in the CDL).
   * - Q5
     - A gate with a clear pin could contradict its own function, and a hold vector that itself sets the
       output was taken as a holding state, so a strike there never tested the stored value.
     - medium
     - Fixed. clear is accepted on C-elements only, and a hold vector must leave the output to its state.
     - tests/test_facts.py (A|!B with clear B; a hold vector of 00).
   * - Q6
     - ``make block JOBS=abc`` exited 0 and OpenROAD ran on one thread with 18 warnings.
     - medium
     - Fixed. Both Makefiles stop with one line unless JOBS is a whole number of at least 1.
     - tests/test_setup.py (abc, 0, -1, 2.5 and an empty value fail in both Makefiles; 1 is taken).
   * - Q7
     - ``vorsa strike --charges 5,6`` was read as coulombs, and 1u was accepted.
     - low
     - Fixed. Explicit charges need a unit, f or p, as ``--q`` does.
     - tests/test_strike.py (5,6 and 0 need a unit; 1a and 1u are refused).
   * - Q8
     - Two labelled pins that touch, overlap or meet at a corner on Metal1 were both counted with access.
     - low
     - Fixed. Two labelled pins on one net fail the measurement. LVS finds the same short.
     - tests/test_access.py (touching, overlapping and corner cases; two pins apart pass).
   * - Q9
     - Pin access ignores Metal2 and Via1 of the pin's own net and the wide-metal spacing Mn.e, although
       the kit's spacing rules hold regardless of net and the LEF writes own-net Metal2 as an obstruction.
       No built cell has a reported exit within those limits today.
     - low
     - Not fixed. Listed as open, because no drawn cell is affected. A cell whose exit passes its own
       Metal2 or a wide shape would be counted with access that the router cannot use.
     - None yet; the routed check of each block finds an unroutable pin.
   * - Q10
     - ``vorsa build --update`` copied back the LEF that a removed cell folder had left in build/lef, and
       the flow takes its cell list from lef/. ``vorsa build CELL`` checked only the named cell's pins.
     - low
     - Fixed. Only the LEF written by the run and the site LEF are copied, and every folder's pins,
       directions and storage nodes are checked on every build.
     - tests/test_facts.py (a leftover LEF stays out of lef/; a build of inv_x1 fails on a pin order of
       nand2_x1).
   * - Q11
     - With PDK_ROOT unset, build said that the kit was not installed under ".", and the access command
       ended in a traceback.
     - low
     - Fixed. The loader says that PDK_ROOT is not set, and the access command ends a rule error in one line.
     - tests/test_rules.py (PDK_ROOT unset).
   * - Q12
     - The README's steps for a new cell left out its Verilog model, the template report named c2_x1,
       inv_x1 and nor2_x1 in fixed text, a function string went into Liberty with its spaces and newline,
       and a folder with a misnamed facts file was called an unknown cell.
     - low
     - Fixed. The README names verilog/CELL.v, the report counts the two-C-element bit from the cells that
       exist, the function is stripped, and the folder is named with the facts file it lacks. A new gate's
       function is held to its transistors by signoff logic and not before.
     - tests/test_facts.py (stripped function, misnamed facts file, a script without draw).
   * - V2
     - The pair bench was to print the double-strike figures, so it would run the whole study (288
       equal-charge and 192 share transients a corner, about 8 core-minutes at two corners and 16 with the
       fault copy) against a 5 core-minute line.
     - high
     - Fixed. The bench pair_c2h_x1 measures geometry only, from the KLayout comparison of the built GDS,
       in about 0.6 s. The double-strike figures come from the documented run pair-1 of ``vorsa pair``,
       which took 932 transients at two corners and runs outside CI. pair_too_close is caught by the
       spacing.
     - signoff faults (pair_too_close caught by spec:c2h_pair_spacing); doc/ci_budget.md (the bench and
       its fault copy).
   * - V3
     - Eleven cells have about 52 input edges, so characterisation and the between-point check cost more
       than the budget's lines, and ff would add about 40 core-minutes.
     - medium
     - The between-point check takes 13 points an edge a corner (the middle of six load and six slew
       intervals and the compare point). With one run a slew, characterisation of the five central cells
       at tt and ss and its check took 24.0 core-minutes in the clean CI run at commit 4dbd298
       (doc/ci_budget.md). At that cost a point, eleven cells would take about 50 core-minutes against
       the 29 of the budget, so this finding stays open for the issues that add cells. The ff corner is
       not characterised. With the arcs of the storing cells derived from their reachable states and two
       reset pins on c2h_x1, the five cells have 27 cases and the stage took 40.2 core-minutes at commit
       86f78c8, and rbit_x1 derives 54 cases of its own, so the cost of a case must come down before it
       is characterised in CI.
     - doc/ci_budget.md, measured again by each issue that adds a cell or a corner.
   * - V4
     - The between-point check and the pin-access check were to fail ``vorsa lib`` and ``vorsa build``,
       which would stop ``make test`` before ``signoff run``, so a miss could not stand on the pending list.
     - medium
     - Fixed. Both write their figures and exit non-zero only when they cannot run. The benches
       lib_between and pin_access have ``no_corners`` and print the worst share and the count of pins
       without access, and rows of signoff/vorsa.toml bound them at 1 and 0, so a miss fails inside
       signoff. signoff requires a cell on a command bench, so each names one whose netlist it reads, and
       it ran both benches once for each corner, which costs seconds.
     - tests/test_between.py and tests/test_access.py (a point or pin just past each limit, missing and
       garbled inputs fail); a miss written into the built report was reported by ``signoff sim`` as the
       row missed at 1.44.
   * - V5
     - rbit_x1 enters the cell list before the demonstrator, but the stand-in routed block held only the
       central cells, so signoff routed would fail until the demonstrator. Moving the cell files into one
       folder a cell breaks the paths of the c2h_uncoupled patch.
     - medium
     - The patch moved with the files in the same change (cells/c2h_x1/), and it was written again for the
       named slots of c2h_x1 and again for its two reset pins. The stand-in block feeds RN0 and RN1 of every
       c2h_x1 from two ports, and the flow stops when OpenROAD drops an instance pin that its Liberty lacks
       (flow/Makefile, target links). rbit_x1 has no layout yet, so it is not in library.cells and the
       block does not place it; the block must gain rbit_x1 instances in the change that draws it
       (flow/central/central.v is ready for them). Open under ``brief:rbit_x1``.
     - signoff faults (c2h_uncoupled caught by spec:c2h_single_survival on the moved patch) in the CI of
       every step; signoff routed on the central block; tests/test_flow.py (the pin guard).
   * - P1
     - node_spacing_um was a round 2.0 um, set before any double strike was simulated. The pair study gives
       a critical distance of 2.37 to 2.48 um at ss for yb0 and y1 (charge sharing falling as exp(-d/lambda)
       with lambda = 1 um), so a pair drawn at the rule would flip under a 200 fC strike.
     - medium
     - Fixed. The rule is 2.5 um, the next round figure above every critical distance of the study.
       c2h_x1 meets it unchanged with a least margin of 0.434 um. lambda is an assumption with no SG13G2
       source, and the drawn cell keeps every pair beyond its critical distance for lambda up to 1.18 um.
       A larger lambda would need a larger rule and a wider cell.
     - doc/pair.md, Section 3.2 (run pair-1); spec row c2h_pair_spacing through the bench pair_c2h_x1.
   * - P2
     - The bench pair_c2h_x1 never read $SIGNOFF_NETLIST, so signoff took no figure from it. The row
       c2h_pair_spacing was not measured on the clean library or on the pair_too_close copy, failed without
       the fault, and the fault could not count as caught.
     - high
     - Fixed. The bench reads the netlist that signoff extracts from the same GDS and requires the NMOS and
       PMOS S/D area of every paired node to equal its drain and source areas (ad, as) within 1 % or
       0.001 um². On c2h_x1 they agree exactly. A missing netlist, an area off by 1.02 % and a device
       without ad end the bench with an error.
     - tests/test_spacing.py and tests/test_pair_cases.py (netlist absent, areas just inside and just past
       the tolerance, garbled areas); signoff spec and faults at commit 46639f4 (row met at 0.434, fault
       caught at −1.02).
   * - P3
     - The critical distance holds only for a full strike of 200 fC. With lambda = 1 um, yb0 and y1 at ss
       flip the cell at their drawn 2.934 um with 500 fC (d_c 3.35 to 3.45 um) or 1 pC (3.99 to 4.10 um) on
       yb0, and at 200 fC when lambda is 1.25 um. The rule of 2.5 um lies 0.02 um above the worst bracket.
     - medium
     - Open. The pair study runs over the charge range of the strike study, 5 to 200 fC, and its report
       now names the full strike charge. A larger claimed charge or a measured lambda above about 1 um
       needs a larger node_spacing_um and a wider c2h_x1, as doc/pair.md, Section 3.2 says. No source for
       lambda on SG13G2 is at hand.
     - Review runs ``vorsa pair c2h_x1 --pair yb0,y1 --state "01 Y1" --corner ss --q 5f:500f`` and
       ``--q 5f:1p`` at commit ba068df; doc/pair.md, Section 3.2.
   * - P4
     - The same or opposite mark of node_pairs was trusted. With y1 and y3 marked opposite, the patched
       cell of pair_too_close measured 3.121 um across the rows and passed, although the drains that
       collect lay 1.480 um apart. A pair whose relation changes between holding states had no mark.
     - medium
     - Partly fixed. ``vorsa pair`` holds every mark of the cell to the node levels of every holding state
       and ends with an error on a wrong mark, on a pair whose relation changes, and on a pair that flips
       the cell but is not in node_pairs. A unit test holds the marks of c2h_x1 to its reference runs at
       tt and ss on every CI run. The bench itself still trusts the mark.
     - tests/test_pair.py (marks by hand just past VDD/2, c2h_x1 at tt and ss, unmarked pairs in both
       orders); tests/test_pair_cases.py keeps the bench case as a strict xfail.
   * - P5
     - The bench printed the margin to 1 nm, so a pair 0.38 nm below the rule was flagged but printed
       spacing_margin_um = -0.000, which meets min 0.
     - low
     - Fixed. The margin counts whole nanometres of spacing, rounded down, and the flag follows the margin,
       so the pair prints −0.001.
     - tests/test_pair_cases.py (0.38 nm below the rule, at the rule and 4 nm below it).
   * - P6
     - A cell that a full strike upsets alone and one that needs a share of 0.05 % both got the share
       bracket (0, 0.001), reported as a critical distance above 6.91 um.
     - low
     - Fixed. Where the least share upsets, the search runs r = 0, and a single-strike upset is reported in
       words with no distance.
     - tests/test_pair_cases.py; tests/test_pair.py (the search just past the least share).
   * - P7
     - A pair named twice was run twice, and with two jobs both runs shared a folder and ended in "File
       exists".
     - low
     - Fixed. ``--pair`` refuses a pair named twice in either order.
     - tests/test_pair_cases.py (both spellings).
   * - P8
     - Only grid points went to the points file, so an unsettled bisection or share step counted as an
       upset without a record, and the unsettled count covered the grid alone.
     - low
     - Fixed. Every step goes to the points file with its search (grid, bisection or share), charges to
       1 aC, result and read time, and the summary counts unsettled points over all of them.
     - tests/test_pair.py (points file of a result with grid and search steps).
   * - P9
     - Series diffusions that carry a storage node's level (p0 at 1.10 V with yb0 in 01 Y1, n0 at 2.13 V
       in 10 Y0, at ss) collect for it but are neither struck nor measured.
     - low
     - Not fixed for c2h_x1, because they lie further from the other node of each pair (3.42 and 3.49 um
       against 2.934 um) and change no figure. For rbit_x1 the nets that follow a storage node must join
       its junctions in the pair study and the spacing, which the pending row says.
     - Review reference runs with n0, p0, n2 and p2 probed at tt and ss; pending row ``brief:rbit_x1``.
   * - P10
     - The bench measures whatever GDS lies in build/gds. A copy built clean and then patched without a
       new build printed 0.434.
     - low
     - No fix. drc, lvs and the netlist that the bench reads all come from the same file, the sign-off of
       ``make test`` builds first, and the fault entry names its build.
     - Review run of the bench on the stale copy.
   * - P11
     - Every NMOS diffusion lies 2.72 um from every PMOS diffusion, so no pair of opposite value can come
       below 2.5 um, and the rule binds only pairs of the same value, whose critical distance is at most
       1.73 um. pair_too_close puts y1 and y3 at 1.48 um, above their own 0.76 to 0.86 um, so the fault
       shows the rule check and not a layout that the study would flip.
     - low
     - No change. The fault guards the rule, which is what the spec row holds. A rule for each relation
       would state the study's result more closely and can be considered when rbit_x1 is drawn.
     - doc/pair.md (run pair-1); bench on the patched copy.
   * - V6
     - The acceptance run of the split reset put a 200 fC pulse on the reset net. On the cell bench the pin
       is an ideal source, which is never struck, and on a real net 200 fC moves a few hundred fF by tenths
       of a volt, so the run could not fail. The threat is a struck driver whose output goes full rail.
     - high
     - Fixed. The glitch bench (vorsa/glitch.py) drives one reset pin through an inv_x1 with a block load of
       400 fF, with full-rail pulses calibrated to 0.3 and 1 ns at VDD/2 on the pin and a 200 fC strike on the
       driver's output, in every holding state and at five offsets around each set and clear, at tt and ss,
       and judges every storage node and output against the run without a glitch. With 400 fF the inv_x1
       cannot pull the pin past VDD/2 at ss within 1 ns, so a shared-reset copy of c2h_x1 is caught at tt
       only (listed miss in tests/test_glitch.py); the documented runs repeat every case at 20 fF.
     - Benches glitch_c2h_x1 and glitch_rbit_x1 with their rows in signoff/vorsa.toml; doc/glitch.md.
   * - V7
     - A glitch on one net reaches one half of every cell on the branch at once. If I of rbit_x1 followed
       one half, I would drop on every bit together and the stage's indicator would see a false spacer.
     - high
     - Fixed for the handshake. Q and QB are guard gates on both halves and I is a NOR of Q and QB with an
       inverter, so no output is driven while the halves disagree. The glitch bench fails on any output that
       crosses VDD/2 when the run without a glitch does not. During a direct overwrite with E high a glitch
       still drops I (R12-1), which stays open.
     - Benches glitch_c2h_x1 and glitch_rbit_x1; R12-1 for the overwrite.
   * - V8
     - Separate drivers are not separate if both reset trees branch from one port or buffer, or if their last
       drivers lie next to each other.
     - high
     - Open for the demonstrator. The stand-in block of signoff routed has two reset ports (rn0 and rn1) and
       feeds RN0 and RN1 of every hardened cell from them, but the netlist check of the two trees and the
       spacing of their last drivers belong to the demonstrator.
     - Pending row ``brief:pipe`` (the demonstrator's reset netlist check).
   * - V9
     - One reset pin asserted alone is a legal input with its own function, which a statetable that treats
       each pin as a reset, or one that resets only with both pins low, describes wrongly. A split state
       draws a crowbar current.
     - medium
     - Fixed. The facts of c2h_x1 and rbit_x1 give the function of one pin low alone (hold, except that
       A = B = 0 clears c2h_x1 and the return to spacer clears rbit_x1, and every write is blocked), and the
       statetable, the primitives (vorsa_c2h and the rbit primitive in verilog/vorsa_udp.v) and the leakage
       states are written from them, the split states with their crowbar current.
     - signoff logic, liberty and arcs on c2h_x1 and rbit_x1; tests/test_facts.py (one pin alone);
       tests/test_lib_state.py.
   * - V10
     - Reset acts only while both nets are low. Two pulses that do not overlap never reset, so a power-up
       from mixed states is not reset although each pin meets its own width.
     - medium
     - Stated in the datasheets of the hardened cells: reset needs both pins low together for the minimum
       width plus the worst skew between the two trees. The skew bound belongs to the block's constraints and
       is checked on the demonstrator.
     - vorsa cstate (reset of both pins together and skewed release from mixed states, doc/c_elements.md
       and doc/rbit.md); the demonstrator's reset run at ss (pending row ``brief:pipe``).
   * - R12-1
     - A 1 ns glitch on one reset pin during a direct overwrite with E high (one to zero or zero to one)
       takes Q and QB both below VDD/2, and I falls to between −0.07 and 1.11 V before the write
       completes. This happened in 8 runs at tt (glitch starting 0.55 to 0.65 ns after the R or S edge)
       and 12 at ss (0.90 to 1.05 ns), on both pins. The pin stops the new code in the half that it
       resets, while the other half still clears the old code through its cross term (qb2 is pulled up
       through rb2 alone). The outputs then go 10, 00, 01, which a receiver takes as an extra spacer and
       token. The handshake never overwrites directly, but Section 4.3 makes it a legal sequence and the
       requirement names a glitch during a set and a clear.
     - medium
     - Open. The proposed fix takes each cross term from both halves of the other store. The pull-up branch of qb0 and qb2 then
       conducts only while rb0 and rb2 are both low (two PMOS in series), their keeper pull-down conducts
       while either is high (two NMOS in parallel), and rb0 and rb2 are treated the same with qb0 and qb2.
       This adds 8 transistors (102). A review copy of the schematic with this change gave the same
       switch-level table, held every code at every legal input, matched the facts in the random walks
       listed below, kept every code under 200 fC strikes at ss, and showed no extra crossing of I in the
       1,184 runs of the fine sweep at tt and ss. Seven of those runs still failed on an output that
       hovered at VDD/2 (R12-2), and the Q = QB = 1 overlap of a direct overwrite grows (R12-5). Any other
       circuit that clears the old code only after both halves hold the new one would serve as well. The
       change was not made in the schematic of this issue, because the layout of the 94-transistor cell was
       being drawn from it, and it goes in with that layout.
     - Not yet covered: the glitch bench holds writes from spacer and returns to spacer only. A glitch
       bench or test that sweeps the glitch start through both overwrites, both pins, 0.3 and 1 ns, at tt
       and ss, and fails on any crossing of I. Pending row ``brief:rbit_x1``.
   * - R12-2
     - A glitch during any write stops the output that is being written between 0.3 and 0.7 VDD, undriven,
       until the pin returns. With 1 ns glitches the output stays in that band for up to 1.43 ns at tt and
       1.66 ns at ss, against 0.20 and 0.30 ns without a glitch, and in two ss runs (RN0, 1.2 ns after the
       edge) Q hovered at 1.41 to 1.54 V and crossed VDD/2 three times. I is a NOR of Q and QB whose
       threshold lies below VDD/2, so I is high while neither Q nor QB is above 0.7 VDD for up to 1.04 ns
       in a write from spacer and up to 1.22 ns in an overwrite, which never happens without a glitch.
       With 0.3 ns glitches the figures are 0.70 ns in the band and 0.37 ns of I leading. A completion
       detector on I can thus acknowledge while Q is at mid-rail. c2h_x1 shows the same pause, with Y in
       the band for up to 1.24 ns (tt) and 1.40 ns (ss), and no extra crossing in 560 runs.
     - medium
     - Open, and no fix was simulated. I could be a guard gate on the four storage nodes (high while
       qb0 and qb2 are low or rb0 and rb2 are low, low while all four are high, held otherwise), so that
       it cannot lead Q and QB. Otherwise the datasheet and the glitch requirement must allow a write to
       pause for the glitch length with its output undriven at mid-rail. The change of R12-1 leaves this
       as it is (I leads by up to 1.06 ns).
     - Not yet covered: the glitch bench of R12-1 with sets and clears from spacer, printing the time in
       which I is high and neither output is above 0.7 VDD, bounded at 0. Pending row ``brief:rbit_x1``.
   * - R12-3
     - The facts file says that it lists each stored code at every legal input that keeps it, but it
       lists seven holding states. A one held at (E, R, S) = (0, 1, 0) and a zero held at (0, 0, 1), both
       with both pins high, are missing. They are reached by single changes (R rises in "one E" while RN0
       is low, then E falls and RN0 rises) and hold statically for 20 us at 1 nA or less at tt and ss. They are
       the states in which the cross term works through R or S: a 200 fC strike on rb0 pulls qb0 past
       VDD/2 (tt and ss), and one on d0 pulls both qb0 and rb0 past it (ss). The strike study takes its
       holding states from the facts, so it would leave them out. The 30 pairs of input and code that
       hold with one pin low are neither listed nor excluded by a stated rule.
     - medium
     - Open. The strike bench enters a holding state by switching every input at once, which from a one
       to (0, 1, 0) passes through the spacer, so the two states need an ordered entry first. Then add "one R" and "zero S". Add a facts test that compares the holding list with every legal input
       and reachable state that holds, and state in the file that inputs with one pin low are left out
       of the holding states, with the reason (R12-4).
     - Not yet covered: tests/test_facts.py and the strike bench of rbit_x1 over nine holding states at
       tt and ss. Pending row ``brief:rbit_x1``. doc/rbit.md, Section 4, names the two states.
   * - R12-4
     - With one pin low and a code stored, q3 or q1 (r3 or r1 for a zero) sits at 1.12 V (tt) or 1.05 V
       (ss) between a conducting NMOS and PMOS. The cell then draws 425 uA (tt) and 247 uA (ss), and Q or
       QB is undriven (3.42 V at tt after 20 us). The code held for 20 us in all 24 runs and came back on
       release without an output crossing. In this state only one half is hardened: a 200 fC strike at ss
       on the half that is not reset lost the code in 10 of 57 strikes with RN0 low and 10 of 54 with
       RN1 low ("one E", "zero E" and "one S"), and the cell ended at spacer.
     - low
     - No fix in the cell, because the split reset leaves one half alone while one pin is low. The time
       that one pin may be low alone is bounded by the skew of V10 and stated in the datasheet, and the
       one-pin inputs are leakage states in Liberty (V9).
     - Liberty leakage states of c2h_x1 with one pin low (lib/); those of rbit_x1 once it is drawn, and
       the datasheet (pending rows ``brief:rbit_x1`` and ``brief:datasheets``).
   * - R12-5
     - A direct overwrite takes Q and QB both above VDD/2 for 0.31 to 0.35 ns at tt and 0.52 to 0.55 ns
       at ss with 10 fF, and 0.09 to 0.23 ns with 100 fF, because the old code is cleared only after the
       new one is stored. I stays high. A dual-rail receiver with zero spacer sees the illegal code 11.
       The change of R12-1 makes the overlap 0.69 to 0.73 ns (tt) and 1.11 to 1.19 ns (ss) at 10 fF.
     - low
     - No fix, because the handshake never overwrites directly. The datasheet must state that a code change
       without a spacer passes through Q = QB = 1 for about one output delay.
     - Not yet covered: an own test of the direct overwrite in ngspice that measures the overlap and the
       minimum of I. Pending rows ``brief:rbit_x1`` and ``brief:datasheets``.
   * - R12-6
     - Q and QB are guard gates with two devices in series, and I follows them through a NOR and an
       inverter. From the S edge, Q crosses VDD/2 after 0.87 ns (tt, 10 fF) to 3.09 ns (ss, 148 fF) with
       a 20 to 80 % slew of 0.33 to 2.66 ns, and I after 1.06 to 4.35 ns. In the sequence run at ss with
       100 fF, the written output had reached only 2.81 to 2.85 V 4.8 ns after the input edge.
     - low
     - No fix. The Liberty tables and a max_capacitance like that of c2h_x1 (0.148 pF) carry the figures,
       and the datasheet gives the S to I delay, which sets the stage cycle.
     - ``vorsa lib`` arcs of rbit_x1 at tt and ss, once it is drawn (pending row ``brief:rbit_x1``).
   * - R12-7
     - Several series nets carry a storage node's level and act as it when struck: a0 and a2 (S high), d0
       and d2 (R high), b0, c0, b2 and c2 (S low), e0, t0, e2 and t2 (R low). Through the cross term a
       strike can move nodes of both stores. At ss, 36 of 131 strikes at 200 fC move another storage node
       past VDD/2 and 10 of them move two (d0 moves qb0 and rb0 in "one R"). At 1 pC a strike on d0 moves
       qb0, q3, rb0 and r1, and the cell still recovers. No single strike upset rbit_x1 at 200 fC (tt, ss)
       or at 500 fC and 1 pC (ss), 131 strikes each. Double strikes across the two stores therefore need
       the same care as those inside a store.
     - medium
     - Done on the schematic. The pair study of rbit_x1 strikes every pair of the eight storage nodes (28
       pairs), with the nets that follow a node joining its junctions (P9), and node_pairs holds the 14
       pairs that flip the cell in run pair-4 (doc/pair.md, Section 3.4).
       With the change of R12-1 no single strike moves a node of the other store past VDD/2 (18 strikes
       move one other node, none moves two).
     - ``vorsa pair rbit_x1`` and the pair bench; pending rows ``brief:rbit_x1`` and
       ``vorsa:spec:rbit_pair_spacing``.
   * - C1
     - A floating output of a split reset state sits past its rail (Y of c2h_x1 at 3.45 to 3.48 V at tt with
       RN0 or RN1 low alone), which the two-sided settle check of characterisation (within 1 % of VDD of the
       rail) refused, so the cases that lead through a split state to a clear arc could not run.
     - low
     - The check was made one-sided in the change that derived the arcs (e04c7ce): an output counts as
       settled once it lies within 1 % of its rail or past it. This widens an own check. A driven output
       that overshoots its rail at the next edge is no longer flagged, which the settle time before every
       edge makes unlikely but no test shows.
     - tests/test_lib.py (test_settle_band_edges, test_output_coupled_past_its_rail_is_settled); signoff
       arcs on c2h_x1, which re-simulates the tables.
   * - C2
     - In the dc runs of leakage, a floating output is tied to its expected level through 1 GOhm, so a wrong
       inner state that leaves the output floating would not show in the run.
     - low
     - No fix. A wrong inner state that drives the output is still caught, and signoff arcs re-simulates
       three leakage states within a factor of 1.35.
     - tests/test_lib_state.py; signoff arcs.
   * - C3
     - The reset pins of a storing cell are found by their names (RN, or RN with a digit), because the facts
       carry no reset marker, and the mean leakage leaves out the states in which RN0 and RN1 differ by name
       as well.
     - low
     - No fix yet. A reset key in the facts would name them.
     - tests/test_lib.py (test_split_reset_states_are_named).
   * - C4
     - Every output of a cell carries the same load in characterisation, so the delay of I of rbit_x1
       includes the load on Q and QB.
     - low
     - Open until rbit_x1 is characterised; signoff arcs will judge it.
     - Pending row ``brief:rbit_x1``.

The review also worked the following cases and found them sound. Every code at every legal input with both
pins high ends at the code of the facts and holds statically for 20 us, at 1 nA or less, at tt and ss. The
sequence (E, R, S) = (1,1,0), (1,0,0), (1,0,1) ends at Q = 1 and QB = 0 at tt and ss with 10 and 100 fF, as
do the direct overwrites with E high and the handshake order, and I does not dip in an overwrite without a
glitch. From mixed node states (10 fixed seeds, E low or high) both pins together, or either pin released
3 ns before the other, bring the cell to spacer at tt and ss. Pulses on the two pins that do not overlap
leave a code in 5 of 10 seeds with E high, as V10 says, and with E low and the input at spacer the cell
clears without reset. The facts function of one pin alone matches the circuit in 10 random walks of 81
single-pin steps at each corner, with no wrong level at the end of a step and no unexpected output crossing
inside one. The walks hold 290 input changes with one pin low, 92 blocked writes, 85 clears to spacer with
one pin low, 23 skewed releases and 9 releases into a pending write. Glitches of 0.3 and 1 ns on either pin
in every holding state move no output by more than 0.19 V (tt) and 0.16 V (ss). In c2h_x1, 560 glitch runs
(set and clear by A or by B, six holding states) end in the right state with the right crossings. Output
pulses under strikes come only from strikes on Q, QB, I, ib and pi, up to 0.92 ns at ss. rbit_x1 has 94
transistors, against 44 for the RS bit with enable and 30 for the two-C-element bit in Section 3.2 of the
reference paper.

2. Pending Rows
===============

The findings that each pending row must cover when its part is built are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Pending row
     - Findings
   * - ``brief:rbit_x1``
     - R3, S1, S3, V5, R12-1, R12-2, R12-3, R12-5, R12-6
   * - ``brief:reset`` and ``vorsa:spec:glitch_rbit_x1``
     - U2, V6, V7 (rbit_x1)
   * - ``brief:fill``
     - R9, T1
   * - ``vorsa:routed``
     - R9, T1, T3
   * - ``brief:corner:ff``
     - T7
   * - ``brief:datasheets``
     - T7, R12-4, R12-5
   * - ``brief:pipe``
     - R5, R6, R10, S1, U5, V8, V10
