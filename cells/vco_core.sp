* vco_core: four-stage symmetric-load ring
.subckt vco_core vdd vss vbn vbp p0 n0 p1 n1 p2 n2 p3 n3

* The crossing sits at stage 0 (n3 into its positive input). Outside loads
* must be equal on all four phases too, or the phases spread unevenly.
* Drawn in layout/vco_core.py, so wiring comes from extraction and the
* schematic carries no wire loads.
x0 vdd vss vbn vbp n3 p3 p0 n0 delay_cell
x1 vdd vss vbn vbp p0 n0 p1 n1 delay_cell
x2 vdd vss vbn vbp p1 n1 p2 n2 delay_cell
x3 vdd vss vbn vbp p2 n2 p3 n3 delay_cell

.ends vco_core
