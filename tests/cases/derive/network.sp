* linear small-signal network of the regulator, for the derivation's second simulation
* The values come from point.param, which the test writes from a point file. Each run writes
* one table: run=1 drives the probe's voltage, run=2 its current, run=3 VIN, and run=4 the first
* stage's input in place of the divider (the dissertation's break).

.include point.param

* supply and probe at the VOUT to VSENSE join
Vsupply vin 0 dc 0 ac {run == 3 ? 1 : 0}
Vprobe vs vo dc 0 ac {run == 1 ? 1 : 0}
Iprobe 0 vs dc 0 ac {run == 2 ? 1 : 0}

* divider on VSENSE
Rf1 vs vf {rf1}
Rf2 vf 0 {rf2}

* first stage: its input follows the divider except in run 4, and its output conductance is
* split between ground and VIN
Efollow vd 0 vf 0 {run == 4 ? 0 : 1}
Vamp va1 vd dc 0 ac {run == 4 ? 1 : 0}
G1 0 v1 va1 0 {gm1}
G1gnd v1 0 v1 0 {(1 - vin_share1) / r1}
G1vin v1 vin v1 vin {vin_share1 / r1}
C1 v1 0 {c1}

* active feedback: Ca into the source of the common-gate Gma, whose drain is the first stage's output
Ca vs vx {ca}
Eadapt va 0 vg 0 {adaptive}
Ga v1 vx va vx {gma}

* second stage onto the pass gate
G2 0 vg v1 0 {gm2}
G2gnd vg 0 vg 0 {(1 - vin_share2) / r2}
G2vin vg vin vg vin {vin_share2 / r2}
C2 vg 0 {c2}

* dynamic biasing
Ccc vs vc {ccc}
Rcc vc 0 {rcc}
Gf 0 vg vc 0 {gmf}

* pass device, source and body at VIN
Gp 0 vo vin vg {gmp}
Gdsp vin vo vin vo {gdsp}
Cgsp vg vin {cgsp}
Cgdp vg vo {cgdp}
Cm vg vo {cm}

* output
Cout vo 0 {cout}
Gsink vo 0 vo 0 {gsink}

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1 1g
let vs_out = v(vs)
let vo_out = v(vo)
let ip_out = i(vprobe)
wrdata network.dat vs_out vo_out ip_out
.endc

.end
