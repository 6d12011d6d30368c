* vco_core: four-stage symmetric-load ring
.subckt vco_core vdd vss vbn vbp p0 n0 p1 n1 p2 n2 p3 n3

* The crossing sits at stage 0 (n3 into its positive input). Outside loads
* must be equal on all four phases too, or the phases spread unevenly.
x0 vdd vss vbn vbp n3 p3 p0 n0 delay_cell
x1 vdd vss vbn vbp p0 n0 p1 n1 delay_cell
x2 vdd vss vbn vbp p1 n1 p2 n2 delay_cell
x3 vdd vss vbn vbp p2 n2 p3 n3 delay_cell

* stage-to-stage routing, the same on every phase
cwp0 p0 vss 3f
cwn0 n0 vss 3f
cwp1 p1 vss 3f
cwn1 n1 vss 3f
cwp2 p2 vss 3f
cwn2 n2 vss 3f
cwp3 p3 vss 3f
cwn3 n3 vss 3f
.ends vco_core
