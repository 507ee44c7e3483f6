* Known capacitance test cell
* A carries exactly 2.000 fF to VGND and nothing else, so its pin capacitance is 0.002000 pF
* for either edge. Y has a DC path through 10 kohm, so the bench's load capacitor has a node
* that ngspice can solve.

.subckt aft_known_cap A VGND VNB VPB VPWR Y
cin A VGND 2.000f
rout Y VGND 10k
.ends aft_known_cap
