# LVT device characterisation and fit

The sizing stage needs the drain current, conductances and gate capacitances of `nfet_01v8_lvt` and `pfet_01v8_lvt` at many thousands of operating points, so it cannot call ngspice for each one. We sweep the kit's models once per corner, fit a compact EKV-style model to the sweeps, and commit the fitted parameters in `models/lvt_fit.json`. The sizing reads only that file.

## Characterisation

`amesize characterise designs/ldo_10ma.toml` runs one ngspice deck per device and corner of `signoff/ldo.limits.toml`. Each deck holds one finger of every geometry the record draws, each with its own drain and body ammeter, and sweeps VGS from 0 to 1.8 V in 25 mV steps at every VDS and VSB of the grid below. The kit's LVT models are binned in width, so each finger width the record draws is characterised on its own (design review R2). Instances are written the way `amesize netlist` writes them (`w`, `l`, `nf=1`, no diffusion areas).

| Grid | Values |
|---|---|
| L (um) | 0.35, 0.5, 1, 2, and the pass device's L when it differs |
| Finger W (um) | every finger width the record draws for the model, as `reports/device_fit.md` lists them |
| VDS (V) | 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.5, 1.8 |
| VSB (V) | 0, 0.2, 0.4, 0.6, 0.8, 1.0 |

Every n-well sits at VIN, so the pfet body steps from its source up toward VIN. The architecture's range ends at 0.6 V, but the input pair's source sits at VREF plus VSG, and at ff_hot with VIN 1.8 V that is 0.80 V under the body (0.26 uA in one 10 um finger, from an ngspice operating point), so the grid goes on to 1.0 V. The nfet body is at VSS and steps below its source over the same range, for the devices whose source is above VSS. A point whose body current passes 1% of its drain current is marked as forward-biased and left out of the fit. With the body in the right sense this only catches points under about 0.3 nA, where the gmin current of the junctions is larger than the channel current. A pfet with its body at VSS forward-biases the well and is rejected at every point. The planted fault `tests/faults/body_below_source.patch` steps the body the wrong way, and `tests/test_faults.py` checks that every conducting point of a pfet finger is then rejected.

Each point keeps ID, the body current, gm, gds, gmb, cgg, cgs and cgd (the last two with the sign that makes them positive). The tables go to `build/devices/` as one npz file and one JSON file per device and corner. A deck is refused above 400,000 device points, and its table is checked against the grid before it is saved. A run that errors, a missing sweep or a value that is not finite stops the stage.

## Model

The model is in `amesize/model/ekv.py`. It keeps the EKV form, with the drain current set by the normalised inversion charges at source and drain, and adds what the LVT devices need.

| Parameter | Meaning |
|---|---|
| `is_a` | specific current of one finger |
| `n` | slope factor at VSB 0, falling with VSB as 1/sqrt(2phiF + VSB) |
| `vt0_v` | threshold at VSB 0 and VDS 0 |
| `gamma` | body effect, against a fixed 2phiF of 0.8 V |
| `theta`, `theta_square` | mobility degradation, linear and quadratic in the vertical field |
| `lambda`, `lambda_fall` | channel-length modulation, falling with inversion charge as 1/(1 + lambda_fall q) |
| `sigma` | drain-induced threshold shift |
| `zeta` | velocity saturation |
| `transition`, `weak_offset` | shape of the moderate-inversion transition (0.5 and 1 give the plain EKV relation) |
| `moderate_offset` | linear term of the current in the charge, q(q + c) (1 for plain EKV) |
| `weak_drain` | VDS scale of the weak-inversion triode (1 for plain EKV) |
| `cox_f_um2`, `cov_f_um`, `charge_scale` | gate capacitance per area, overlap capacitance per width, and a scale on the charges in the EKV partition |

The LVT pfet departs from the plain EKV form in four ways, and each took a parameter or two.

- It leaves weak inversion over a much wider span of VGS (its gm/ID falls from 27 to 21 /V while ID is still under 30 nA in a 5 um finger), so the source charge uses the BSIM4 moderate-inversion form with a fitted width, and the current is q(q + c) as in BSIM4 rather than q(q + 1).
- In weak inversion its current rises with VDS as 1 - exp(-VDS/(m UT)) with m of 1.6 to 2.4, not m = 1, so VDS is scaled there by `weak_drain`.
- Its output slope falls with inversion level (an Early voltage near 1.4 V in weak inversion at L 1 um, lambda near 0.05 /V in strong), hence `lambda_fall`. At L 0.35 um the same term also carries the weak-inversion DIBL, and lambda fits to several per volt there.
- At the hot corners its triode gm at high VGS falls faster when the body is reverse-biased. The mobility term therefore takes the vertical field as in BSIM4 mobMod 0, the overdrive plus twice the body-effect threshold shift, with a linear and a quadratic coefficient.

The drain charge follows from the source charge through the EKV charge-voltage relation 2q + ln q = (VP - V)/UT, solved with a few Newton steps on the Lambert W function. In deep weak inversion the model reduces to gm/ID = 1/(n UT), which a unit test holds. For most pfet sets `theta` sits at its lower bound of -0.5 /V, held up by `theta_square`. In the fit committed at d0a615e (history, 155 of its 192 pfet sets at the bound) the mobility term stayed positive over the characterised grid, smallest 0.26 at fs_cold, L 2 um, W 0.42 um. A negative `theta` can still drive it to zero far above the fitted region, so the lookup refuses any point where the model's current is not positive.

## Fit

`amesize fit designs/ldo_10ma.toml` fits one parameter set per device, length, finger width and corner with `scipy.optimize.least_squares`, on the log ratio of ID and the relative error of gm. The capacitances are fitted afterwards by non-negative least squares on cgs, cgd and cgg, each taken against the point's cgg. The charge scale of the partition is set by a bounded one-dimensional search that wraps that solution.

The current fit must land on the same answer on any machine, so it is built to have one.

- Every parameter has a gradient where it starts. `theta_square` is a plain coefficient of the squared vertical field, and only `is_a` and `weak_offset`, which scale the current, are fitted on a log scale. On a log scale `lambda_fall` crept toward its lower bound without moving any figure, so it is fitted linearly down to 0.
- The fit runs in nine least-squares stages. Each stage adds a residual that pulls every parameter toward its start value, weighted on the parameter's range, and each starts where the last ended. The weight falls from 10 to 0.001, so the pull sets the path of the first stages, and each later stage starts next to the minimum it settles in. A direction the data leave flat stays near its start instead of going wherever rounding sends it.
- A last stage grows each residual r to r(1 + (r/0.005)^2). Above 0.5% this is the cubed residual of the earlier fit, which pulls in the worst points. Below it the cost stays quadratic, so the stage ends on a well-defined point.
- Every stage stops on its tolerance (1e-10 on cost, step and gradient). A stage that reaches its limit of 2000 evaluations stops the fit with an error that names the set.

Errors are judged over the region the design uses.

| Bound | Value | Why |
|---|---|---|
| Inversion coefficient | 0.01 to 30 | the pass device runs from about 0.012 (leakage at ff_hot_rhigh) and 0.03 (no load) to about 20 (10 mA) |
| VDS | 0.1 to 1.5 V | the pass device at dropout sits at 0.12 V, and no device of the regulator sees more than 1.5 V |
| VSB | the whole grid | |

The inversion coefficient is ID over a fixed specific current per square (0.53 uA for the nfet and 0.17 uA for the pfet, from a first fit at tt and L 1 um), so that a poor fit cannot move its own region. A set whose worst ID or gm error passes 10% is rejected. It stays in the file, marked as not accepted, and `Fits.device` refuses it unless the caller asks for rejected sets too. A request for a finger width, length, corner or body bias that was not fitted is refused.

`reports/device_fit.md` gives the number of sets, the median and worst errors per device, length and corner, lists every rejected set with the bias of its worst point, and names the commit, the numpy and scipy versions and the OpenBLAS kernel it was made with. numpy 2.4.6 and scipy 1.17.1 are pinned in `pyproject.toml`, because another optimiser would give another fit.

## Holding the fit on another machine

The sizing reads only the committed parameters, so the check that guards it runs no optimiser. `make fit-check` characterises the devices again and replays `models/lvt_fit.json` on the fresh tables. For every set the number of points in the used region and the verdict must be the same, and the worst and median errors of ID, gm, gds and cgg must equal the committed ones within 1e-4 (0.01 percentage point). These figures depend only on the tables and the parameters, so a replay differs from the committed file by rounding alone. A committed parameter moved by 1 mV in `vt0_v`, or by 0.1% in `is_a` or `cox_f_um2`, moves a figure by about 1e-3 and fails (`tests/test_fit_check.py` on stand-in tables, `tests/test_fit_kernels.py` on the committed file). The planted fault `tests/faults/theta_square_squared.patch` puts back the earlier mobility term, and `tests/test_faults.py` checks that the replay of the committed fit then fails.

`make refit-check` runs the whole fit again twice, under the machine's OpenBLAS kernel and under a second one (`Sandybridge`, or `Nehalem` where `OPENBLAS_CORETYPE` is already Sandybridge), and holds each refit's figures against the committed ones.

| Figure | Refit tolerance | Largest change seen |
|---|---|---|
| Worst and median ID error | 0.2 percentage point | 0.002 |
| Worst and median gm error | 0.2 percentage point | 0.002 |
| Worst and median gds error | 1 percentage point | 0.086 |
| Worst and median cgg error | 1 percentage point | 0.010 |

The largest changes, in percentage points, are history. They were seen on the Haswell fit committed at d0a615e, which held 288 sets, by `make refit-check` in CI at commit f0fed17 (Sandybridge) and by `OPENBLAS_CORETYPE=Sandybridge make` at the same commit (Nehalem). Refits under Sandybridge with numpy's AVX-512 code paths turned off (`NPY_DISABLE_CPU_FEATURES="X86_V4 AVX512_ICL"`), to stand in for a CPU without them, were run only with the script of the attempts below, which is not in the repository. A refit under the kernel the committed file was made with gives the same file byte for byte. The tolerances leave about a hundred times the largest change for ID, gm and cgg, and ten times for gds, which moves most because the fit does not aim at it. They are still far finer than the change the earlier fit showed between two kernels (R22 in `doc/design_review.rst`). A set whose committed worst ID or gm error lies within the tolerance of the 10% limit may change its verdict in a refit. The refit's report then lists it, and any other change of verdict fails the check.

## Attempts

Three model forms were fitted over the whole grid of the time (288 sets, VSB up to 0.8 V) before the one above. Only the fits named by a commit below can be made again, so the others are described without figures.

| Form | What it left | Committed fit |
|---|---|---|
| EKV with the BSIM4 moderate-inversion transition, slope factor falling with VSB, velocity saturation, and the plain EKV drain charge | the pfet's weak-inversion triode, its falling output slope and the q(q + c) current | none |
| The same with the drain charge from the source charge through 2q + ln q, and a bounded capacitance fit | the same | none |
| Weak-inversion drain scale, channel-length modulation falling with charge, q(q + c) | the pfet's triode gm at the hot corners with the body reverse-biased | commit d6e1a14, 175 of 288 sets kept, 82 of them pfet |
| Mobility degradation in the vertical field with the body term and a quadratic term (the form above) | pfet sets at ff_cold and fs_cold just over the limit | commit e3a68b3, with the grid to VSB 1.0 V, 278 of 288 sets kept (`reports/device_fit.md` at commit eb3689d) |

The fit procedure was then changed so that a refit gives the same figures under another OpenBLAS kernel. Each step below was a refit of every set on the tables of one `amesize characterise` run, one set a process and one thread each, under the Haswell kernel and under Nehalem or Sandybridge, made by a script outside the repository around the stage functions of `amesize/model/fit.py`. Those runs are named by no commit, so only what each step showed is kept.

| Procedure | What it showed |
|---|---|
| Least squares, then cubed residuals, `theta_square` squared, `lambda_fall` on a log scale (the earlier fit) | worst errors moved by points between kernels (R22), and some sets stopped at the evaluation limit |
| The same with `theta_square` as a plain coefficient | no smaller change |
| Least squares alone, every parameter but `is_a` linear | far fewer sets kept, and larger changes |
| The same with a pull of 0.001 toward the start | much smaller changes, as few sets kept |
| Then a last stage of r(1 + (r/0.005)^2) | changes near rounding, more sets kept |
| The same with `weak_offset` on a log scale | as many sets kept as the earlier fit, but changes well above rounding again |
| The same with central differences in the Jacobian (step 1e-6) | larger changes |
| The same with pulls of 1, 0.1 and 0.01 before the last two stages | changes still well above rounding |
| Nine pulls from 10 to 0.001 with central differences | fewer sets kept, and some stopped at the evaluation limit |
| Nine pulls from 10 to 0.001 with forward differences (the fit above) | committed at d0a615e, 277 of 288 sets kept (`reports/device_fit.md` at commit f0fed17), with the largest changes of the table above |

The fit has since taken more lengths and widths, and `reports/device_fit.md` gives the number of sets it holds and rejects today.

## Using the fit

```python
from amesize.model import fit

fits = fit.load()
passdev = fits.device("pfet_01v8_lvt", "ss_cold", l_um=1, w_um=5)
passdev.small_signal(vgs=0.8, vds=0.2, vsb=0, fingers=624)   # id, gm, gds, gmb
passdev.capacitances(vgs=0.8, vds=0.2, fingers=624)          # cgs, cgd, cgg
```
