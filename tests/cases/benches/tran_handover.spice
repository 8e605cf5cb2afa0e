* Linear stand-in for the ldo in the tran bench: 1.2 V behind {rrise}, handed over during the full-load hold to a source behind {rfall} that gives the same output at 10 mA
.subckt ldo VIN VSS VOUT VSENSE VREF IBIAS
Rbias IBIAS VSS 600k

* The two sources are blended from 17 us to 18 us. Each gives 1.2 V - {rrise} x 10 mA at
* full load, so VOUT does not move while they are swapped.
Vhand hand VSS pwl(0 0 17u 0 18u 1)
Bout VSS VOUT I = (1 - V(hand)) * (1.2 - V(VOUT)) / {rrise} + V(hand) * (1.2 - 10m * ({rrise} - {rfall}) - V(VOUT)) / {rfall}
.ends ldo
