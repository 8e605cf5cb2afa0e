* Linear stand-in for the ldo in the tran bench: 1.2 V behind 1 ohm and 17 uH, with 833 ohm across them (5.5 MHz, damping 0.35 with 50 pF)
.subckt ldo VIN VSS VOUT VSENSE VREF IBIAS
Rbias IBIAS VSS 600k
Eout src VSS VREF VSS 2
Rs src mid 1
Ls mid VOUT 17u
Rp src VOUT 833
.ends ldo
