# A light-load point for the derivation's tests: about 30 uA in a 3120 um pass array at L 1 um,
# the first stage at 4 uA and the second at 2 uA, 50 pF on VOUT
gm1 = 40e-6
r1 = 5e6
c1 = 0.5e-12
vin_share1 = 0.5
gm2 = 30e-6
r2 = 4e6
c2 = 0.2e-12
vin_share2 = 0.5
gmp = 0.5e-3
gdsp = 0.3e-6
cgsp = 3.5e-12
cgdp = 0.6e-12
cm = 2e-12
cout = 52e-12
gsink = 0.1e-6
rf1 = 100e3
rf2 = 100e3
ca = 1e-12
gma = 10e-6
adaptive = 0
ccc = 0.5e-12
rcc = 1e6
gmf = 10e-6
