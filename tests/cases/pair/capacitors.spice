* ==============================================================================
* capacitors.spice  Two storage nodes holding 100 fF and 50 fF
* ==============================================================================

* The 1e15 ohm resistors only give the nodes a DC operating point. Their time
* constants are 50 to 100 s, so they move no charge during a strike.
.subckt capnodes A Y VDD VSS
C1 n1 VSS 100f
R1 n1 VSS 1e15
C2 n2 VSS 50f
R2 n2 VSS 1e15
R3 Y VSS 1k
R4 A VSS 1k
.ends capnodes
