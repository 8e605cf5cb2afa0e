# The hand point for a plain Miller capacitor: gmP Rout = 100, so Cm (1 + gmP Rout) = 202 pF
# against CgsP 5 pF, and Rout (Cm + Cout) is 0.5% of R2 times that. The test removes Ca, Ccc,
# Gmf, C1, C2 and CgdP.
gm1 = 10e-6
r1 = 5e6
c1 = 1e-12
vin_share1 = 0.5
gm2 = 10e-6
r2 = 5e6
c2 = 0.2e-12
vin_share2 = 0.5
gmp = 1e-3
gdsp = 4e-6
cgsp = 5e-12
cgdp = 0.5e-12
cm = 2e-12
cout = 50e-12
gsink = 1e-6
rf1 = 100e3
rf2 = 100e3
ca = 1e-12
gma = 10e-6
adaptive = 0
ccc = 0.5e-12
rcc = 1e6
gmf = 10e-6
