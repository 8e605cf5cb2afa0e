* Stand-in for the ldo cell: the push side names the pass gate GATE, not GATE
.subckt ldo VIN VSS VOUT VSENSE VREF IBIAS
Xpass VIN VOUT GATE ldo_pass
VPUSH VIN GATE 0.093
RMIN VOUT VSS 75k
RSENSE VSENSE VSS 1meg
RREF VREF VSS 1meg
RBIAS IBIAS VSS 100k
.ends ldo
