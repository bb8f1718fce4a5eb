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

The linearity bench probes the unit's gm/ID in each range (a copy of the unit stack on the array's VBN and VCAS, differentiated by a 1 mV step of its gate). The values at every corner are in doc/corners.md, from `make corners` without mismatch. The table gives the mean of the probes over the 200 samples of `make profile` at the two sizing corners, with the sigma_u and mid-code sigma they predict.

| corner | gm/ID low range (1/V) | predicted sigma_u | predicted mid-code sigma_INL |
|---|---|---|---|
| tt | 10.14 | 1.33 % | 0.053 LSB |
| ff_cold | 11.32 | 1.48 % | 0.059 LSB |

The saturation margins of the unit's two devices at IOUT = 1.0 V are printed by the compliance bench (row unit_margin).

## Check against the mismatch models

`make profile` runs the linearity bench on 200 fixed-seed mismatch samples at tt and at ff_cold and compares the spread of the low-range INL at every code with sqrt(k (63 - k) / 63) sigma_u, sigma_u taken from the mean gm/ID of the samples' own probes. The band is the 99 % sampling interval of a standard deviation estimated from 200 samples.

| corner, seed | samples | predicted sigma_u | mid-code sigma, measured against predicted | worst code, measured over predicted | codes outside the 99 % band |
|---|---|---|---|---|---|
| tt, 1 | 200 | 1.33 % | 0.0591 against 0.0526 LSB | 1.24 at code 24 | 28 of 63, all above |
| ff_cold, 1 | 200 | 1.48 % | 0.0660 against 0.0587 LSB | 1.24 at code 24 | 28 of 63, all above |
| tt, 2 | 200 | 1.32 % | 0.0535 against 0.0526 LSB | 1.06 at code 23 | none |

With seed set 1 the measured spread follows the k (63 - k) shape near the ends, but from code 14 to code 44 it lies 10 to 24 % above the prediction, outside the band of each code. Both corners draw the same random numbers for the same seed, so those two rows are one draw scaled twice, not two checks. Seed set 2 at tt (`make profile PROFILE_CORNERS=tt PROFILE_SEED=2`) lies within 0.95 to 1.06 of the prediction at every code. The sigma estimates of neighbouring codes come from the same samples and move together, so a band for each code is not a band for the whole curve, and a run of codes outside it is less rare than 1 %. The prediction also leaves out the kit's per-device draws of width and length (3 nm each, not scaled with area), a small part of the unit spread. The profile stays on the pending list (mismatch_profile) until a limit on the whole curve is set. The rows at codes 16, 32 and 48 on the first 40 samples of each corner hold the spread to the 99 % band of 40 samples in CI (1.00, 1.14 and 0.98 at every corner in the CI run).

The plots are doc/profile_tt.png and doc/profile_ff_cold.png, and the per-code tables doc/profile_tt.txt and doc/profile_ff_cold.txt. In CI the rows inl_mid_k16, inl_mid_k32 and inl_mid_k48 hold the spread of the normalised INL at three codes to the 99 % band of 40 samples at every corner.

## Array placement

The 63 units occupy an 8 x 8 grid whose centre site is a tied-off spare, inside a ring of 36 tied-off dummy cells. The switching order pairs every unit with its mirror image through the array centre, so a linear gradient in x or y cancels over every even code prefix and leaves at most one unit's offset at odd codes. Pairs close to the centre alternate with pairs near the edge to suppress the bow from a radial gradient. For a linear gradient of g per pitch the largest INL is 3.5 g in x and 4.0 g in y (a row-by-row order gives 62 g), and for a radial gradient 20 g against 72 g. The site of each thermometer bit is listed at the top of spice/unit_array.spice, which spice/unit_array.tcl writes.

## Reference

EE 505 Lecture 10, Statistical Circuit Modeling: slides 3 to 7 (unary INL variance), slides 8 to 17 (current-source mismatch model), slides 28 to 31 (area for yield).
