* a resistor and diode swept from 0 to 5 V, with an event-driven instance
V1 in 0 dc 0
R1 in d 1k
D1 d 0 dmod
.model dmod d is=1e-14
Awarm warm_start warm_start
.model warm_start d_pulldown
.control
dc V1 0 5 10m
rusage totiter
.endc
.end
