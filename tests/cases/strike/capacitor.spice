* ==============================================================================
* capacitor.spice  One node holding only a 100 fF capacitor
* ==============================================================================

* The 1e15 ohm resistor only gives the node a DC operating point. Its time
* constant is 100 s, so it moves no charge during a strike.
.subckt capnode A Y VDD VSS
C1 n VSS 100f
R1 n VSS 1e15
R2 Y VSS 1k
R3 A VSS 1k
.ends capnode
