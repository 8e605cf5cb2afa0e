Xdut VIN 0 VOUT VSENSE VREF IBIAS ldo
Awarm warm_start warm_start
.model warm_start d_pulldown
.control
dc Iload 0 10m 50u
.endc
.end
