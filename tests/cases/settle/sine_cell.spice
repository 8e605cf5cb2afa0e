* stand-in for the ldo cell: VOUT is 1.21 V with 30 mV of 100 kHz on it, whatever the supply does
.subckt ldo VIN VSS VOUT VSENSE VREF IBIAS
Bout VOUT VSS V = 1.21 + 0.03 * sin(2 * pi * 1e5 * time)
Rbias IBIAS VSS 100k
Rref VREF VSS 1meg
Rsense VSENSE VSS 1meg
.ends ldo
