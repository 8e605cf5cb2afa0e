* Linear stand-in for the ldo in the loop bench: loop_cell.spice without the divider leg's capacitor, so two poles
.subckt ldo VIN VSS VOUT VSENSE VREF IBIAS
Rvin VIN VSS 100k
Rbias IBIAS VSS 600k

* sensing side: 20k into a 10k divider leg
Rs VSENSE fb 20k
Rfb fb VSS 10k

* error amplifier: 0.1 mS into 1 Meg and 10 pF
G1 n1 VSS fb VREF 0.1m
R1 n1 VSS 1meg
C1 n1 VSS 10p

* output stage: 1 mS into 10k and 2 pF
G2 VSS VOUT n1 VSS 1m
Ro VOUT VSS 10k
Co VOUT VSS 2p
.ends ldo
