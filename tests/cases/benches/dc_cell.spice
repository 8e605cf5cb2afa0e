* Linear stand-in for the ldo in the dc bench: 2 x VREF behind {rout}, output current mirrored into VIN by {mirror}
.subckt ldo VIN VSS VOUT VSENSE VREF IBIAS
Rbias IBIAS VSS 600k
Rq VIN VSS 160k
Rsense VSENSE VSS 120k

Eout src VSS VREF VSS 2
Vmeter src mid dc 0
Rout mid VOUT {rout}
Fmirror VIN VSS Vmeter {mirror}
.ends ldo
