* Stand-in for the ldo cell: the push side holds the pass gate 93 mV below VIN
.subckt ldo VIN VSS VOUT VSENSE VREF IBIAS
Xpass VIN VOUT PG ldo_pass
VPUSH VIN PG 0.093
RMIN VOUT VSS 75k
RSENSE VSENSE VSS 1meg
RREF VREF VSS 1meg
RBIAS IBIAS VSS 100k
.ends ldo
