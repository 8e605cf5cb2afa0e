* Behavioural stand-in for the ldo in the dropout bench: 2 x VREF while VIN allows it, else VIN less {rpass} times the load
.subckt ldo VIN VSS VOUT VSENSE VREF IBIAS
Rbias IBIAS VSS 600k

Bout src VSS v = min(2 * v(VREF, VSS), v(VIN, VSS) - {rpass} * i(Vmeter))
Vmeter src VOUT dc 0
Fsupply VIN VSS Vmeter 1
.ends ldo
