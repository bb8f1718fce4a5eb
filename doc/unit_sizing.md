# Unit current source sizing

The unit cell is an sg13_hv_nmos source of W/L = 24 um / 1.2 um (four 6 um fingers, 28.8 um^2 of gate) under an sg13_hv_nmos cascode of 40 um / 0.5 um (ten 4 um fingers). The same device carries 25.4 uA in the low range and 101.6 uA in the high range, because range_bias moves VBN. The source area follows from the statistical method below, and its W/L from the headroom at ss_hot.

## Mismatch of one unit

The drain current of a saturated device is linearised about its operating point in the current factor beta and the threshold VT:

dI/I = dbeta/beta - (gm/ID) dVT

The two terms are independent and each follows Pelgrom area scaling, sigma = A / sqrt(W L). The relative sigma of one unit is therefore

sigma_u^2 = (A_beta^2 + (gm/ID)^2 A_VT^2) / (W L)

with the kit's sg13_hv_nmos constants A_VT = 7 mV um and A_beta = 0.5 % um. The cascode adds a negligible share, since its error is divided by the intrinsic gain of the source. In strong inversion gm/ID = 2/V_ov. The low-range unit sits at V_ov of about 0.15 V, which is moderate inversion, so gm/ID is taken from the operating point of each corner rather than from the square law (10.13 /V at tt from the linearity bench's probe, against 13.3 /V from 2/V_ov).

## INL of the unary array

With N = 63 independent units and the endpoint line drawn through the measured full scale, the INL at code k has the variance

sigma_INL^2(k) = k (N - k) / N sigma_u^2   (in LSB^2)

which peaks at mid-code at sigma_INL = sqrt(N)/2 sigma_u = 3.97 sigma_u. The low range is the harder case because its overdrive is half that of the high range, so its gm/ID is nearly twice as large.

| criterion | condition | limit on sigma_u |
|---|---|---|
| 99 % of parts within 0.5 LSB at mid-code (Gaussian, z = 2.576) | 3.97 sigma_u <= 0.5 / 2.576 | 4.9 % |
| 99 % of parts within 0.5 LSB at the worst code of the ramp (Brownian bridge, Kolmogorov 99 % point 1.628) | 1.628 sqrt(63) sigma_u <= 0.5 | 3.9 % |
| design target, all 40 fixed-seed samples within 0.25 LSB with probability 0.9 | 1.82 sqrt(63) sigma_u <= 0.25 | 1.73 % |

The mid-code figure is the classical result. Because the INL bench reports the largest error over all codes, the worst-code figure is the one the yield actually rests on; at 4.9 % only about 93 % of parts pass. We size for 1.73 % at ff_cold, where beta is highest and the low-range overdrive lowest, so gm/ID is largest.

## Area and overdrive

Solving the mismatch expression for area gives

W L >= (A_beta^2 + (gm/ID)^2 A_VT^2) / sigma_u^2

At ff_cold the linearity bench's probe of the unit gives gm/ID = 11.32 /V in the low range (`make corners`, doc/corners.md), so (gm/ID) A_VT = 7.92 % um. The binding row, 99 % of parts within 0.5 LSB at the worst code (sigma_u <= 3.9 %), needs only about 4.2 um^2. The stretch row, all 40 fixed-seed samples within 0.25 LSB with probability 0.9 (sigma_u <= 1.73 %), needs 21.0 um^2. We choose 28.8 um^2 for the stretch row, with a margin for the spread of gm/ID between corners. The W/L of 20 is set by the high range at ss_hot, where the overdrive reaches about 0.36 V and the source must stay saturated within the headroom the unit stack has there. At 1.2 um the source is long enough that its output conductance stays modest at that drain voltage.

## gm/ID and predicted sigma_u

The linearity bench probes the unit's gm/ID in each range (a copy of the unit stack on the array's VBN and VCAS, differentiated by a 1 mV step of its gate). The values at every corner are in doc/corners.md, from `make corners` without mismatch. The table gives the mean of the probes over the 200 samples of `make profile` at the two sizing corners (CI's seeds), with the sigma_u and mid-code sigma they predict. The tt row is from the present design and the ff_cold row from the earlier design described below.

| corner | gm/ID low range (1/V) | predicted sigma_u | predicted mid-code sigma_INL |
|---|---|---|---|
| tt | 10.10 | 1.32 % | 0.052 LSB |
| ff_cold | 11.28 | 1.47 % | 0.059 LSB |

The saturation margins of the unit's two devices at IOUT = 1.0 V are printed by the compliance bench (row unit_margin).

## Check against the mismatch models

`make profile` runs the linearity bench on 200 fixed-seed mismatch samples at tt and at ff_cold (`PROFILE_CORNERS` picks the corners, and `PROFILE_SEED=N` the seed set N, whose samples run at seeds 10000 N + 1 to 10000 N + 200; CI's seeds are 1 to 200). `scripts/profile.tcl` compares the spread of the low-range INL at every code with sqrt(k (63 - k) / 63) sigma_u, sigma_u taken from the mean gm/ID of the samples' own probes.

The check rests on one figure for the whole curve, the mean over codes 8 to 55 of the measured spread over the predicted one. Neighbouring codes share their samples, so their spreads move together, and the band of one code says little about a run of codes. The 99 % band of the whole-curve ratio is taken from a Monte Carlo of the same statistic (`profile::curve_band`): 4,000 trials at seed 1 of Tcl's generator, each 200 samples of 63 independent Gaussian units of the set's own sigma_u, measured as the bench's sweeps are (endpoint line through codes 0 and 63, spread at each code, ratio to the prediction). The band's edges are the 0.5 % and 99.5 % points of the trials. For 200 samples it is 0.915 to 1.080 about a median of 0.998. Called by hand with seeds 2 and 3, `profile::curve_band` moves the edges by less than 0.005. The band of one code, the 99 % interval of a standard deviation estimated from 200 samples (0.872 to 1.130 of the prediction), is still printed for each code.

| set at tt | seeds | mean gm/ID (1/V) | sigma_u | mid-code sigma, measured against predicted | codes outside the band of one code | whole-curve ratio | inside 0.915 to 1.080 |
|---|---|---|---|---|---|---|---|
| CI's seeds | 1 to 200 | 10.103 | 1.321 % | 0.0591 against 0.0524 LSB | 28, all above (worst 1.24 at code 24) | 1.125 | no, 0.045 above |
| seed set 2 | 20001 to 20200 | 10.097 | 1.320 % | 0.0535 against 0.0524 LSB | none | 1.021 | yes |
| seed set 3 | 30001 to 30200 | 10.094 | 1.320 % | 0.0521 against 0.0524 LSB | none | 0.980 | yes |
| seed set 4 | 40001 to 40200 | 10.096 | 1.320 % | 0.0543 against 0.0524 LSB | none | 1.038 | yes |

All four sets are runs of the present design, the unit array extracted and the other blocks from their schematics. Each was simulated by the command that `make profile PROFILE_CORNERS=tt` runs (with `PROFILE_SEED=2`, 3 and 4), `signoff sim signoff/kohl_sink.toml linearity --corner tt --samples 200 --seed N -j 3`, and measured by `scripts/profile.tcl` on its folder. The tables are doc/profile_tt.txt and doc/profile_tt_seed2.txt to doc/profile_tt_seed4.txt, with a plot of each.

### Switching order

The set of CI's seeds misses its band. To tell an effect of the circuit that follows the code (a drain-voltage effect or a gradient that grows with the code in thermometer order) from an alignment of these particular draws with the thermometer order, `make profile-order` sweeps the same 200 samples on `static_core_permuted` (bench/fixture.tcl, through bench/linearity_permuted.sp). That core holds the same instances in the same order as `static_core`, so every sample draws the same devices, and switches the bits in a fixed shuffled order. Bit 0 stays first because its gates also move the out_stage booster's sense from the one-LSB replica to SUM. The two sweeps' full scales agree within 2.5e-10 in every sample, so the draws are the same. The permuted sweep was simulated by the command of that target, `signoff sim bench/permuted/permuted.toml linearity_permuted --corner tt --samples 200 -j 3`, and compared by `scripts/profile.tcl --order`.

| sweep of CI's seeds | whole-curve ratio |
|---|---|
| thermometer order (linearity bench) | 1.125 |
| permuted order (linearity_permuted bench) | 1.041 |
| unit steps of the permuted sweep, summed in thermometer order | 1.125 |
| unit steps of the thermometer sweep, summed in the permuted order | 1.041 |

The excess moves with the draws, not with the code. Summed again from its own unit steps in the other order, each sweep gives the other sweep's INL within 2e-5 LSB at every code of every sample, so a unit's current does not depend on which other units are on, and nothing in the circuit follows the code at this level. The kit draws each device on its own, with no gradient. The set of CI's seeds therefore holds draws whose thermometer-order sums happen to spread about 12 % more than independent units predict, which the 99 % band counts as a miss, while the same units in another order and the other three seed sets follow the prediction. The record is doc/profile_order_tt.txt with its plot.

The prediction leaves out the kit's per-device draws of width and length (3 nm each, not scaled with area). Taking the current as proportional to W/L, the length draw of the 1.2 um source adds 0.25 % in quadrature, which raises sigma_u by about 1.8 % (an estimate from the kit's constants, not simulated) and accounts for part of the mean ratio of the three other sets, 1.013. The ff_cold record (doc/profile_ff_cold.txt) is a run of the present design with CI's seeds, by the command that `make profile PROFILE_CORNERS=ff_cold` runs (`signoff sim signoff/kohl_sink.toml linearity --corner ff_cold --samples 200 -j 2`), measured by `scripts/profile.tcl`. Its mean gm/ID gives sigma_u of 1.474 %, and its whole-curve ratio is 1.126 against a band of 0.915 to 1.080, with 28 codes outside the band of one code. It draws the same random numbers as the tt set of CI's seeds, so it is that set's draws scaled to another corner and not a second check.

In CI the rows inl_mid_k16, inl_mid_k32 and inl_mid_k48 hold the spread of the normalised INL at three codes on the first 40 samples to the 99 % band of 40 samples at every corner (1.00, 1.15 and 0.98 at tt in the CI run).

## Array placement

The 63 units occupy an 8 x 8 grid whose centre site is a tied-off spare, inside a ring of 36 tied-off dummy cells. The switching order pairs every unit with its mirror image through the array centre, so a linear gradient in x or y cancels over every even code prefix and leaves at most one unit's offset at odd codes. Pairs close to the centre alternate with pairs near the edge to suppress the bow from a radial gradient. For a linear gradient of g per pitch the largest INL is 3.5 g in x and 4.0 g in y (a row-by-row order gives 62 g), and for a radial gradient 20 g against 72 g. The site of each thermometer bit is listed at the top of spice/unit_array.spice, which spice/unit_array.tcl writes.

## Reference

EE 505 Lecture 10, Statistical Circuit Modeling: slides 3 to 7 (unary INL variance), slides 8 to 17 (current-source mismatch model), slides 28 to 31 (area for yield).
