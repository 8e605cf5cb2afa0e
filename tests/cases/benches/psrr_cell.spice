* Linear stand-in for the ldo in the psrr bench: an RC divider from VIN
.subckt ldo VIN VSS VOUT VSENSE VREF IBIAS
Rbias IBIAS VSS 600k
Rtop VIN VOUT 10k
Rbot VOUT VSS 100
Cbot VOUT VSS 1n
.ends ldo
