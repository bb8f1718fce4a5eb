# Unit current source sizing

The unit cell is an sg13_hv_nmos source of W/L = 24 um / 1.2 um (four 6 um fingers, 28.8 um^2 of gate) under an sg13_hv_nmos cascode of 40 um / 0.5 um (ten 4 um fingers). The same device carries 25.4 uA in the low range and 101.6 uA in the high range, because range_bias moves VBN. The source area follows from the statistical method below, and its W/L from the headroom at ss_hot.

## Mismatch of one unit

The drain current of a saturated device is linearised about its operating point in the current factor beta and the threshold VT:

dI/I = dbeta/beta - (gm/ID) dVT

The two terms are independent and each follows Pelgrom area scaling, sigma = A / sqrt(W L). The relative sigma of one unit is therefore

sigma_u^2 = (A_beta^2 + (gm/ID)^2 A_VT^2) / (W L)

with the kit's sg13_hv_nmos constants A_VT = 7 mV um and A_beta = 0.5 % um. The cascode adds a negligible share, since its error is divided by the intrinsic gain of the source. In strong inversion gm/ID = 2/V_ov. The low-range unit sits at V_ov of about 0.15 V, which is moderate inversion, so gm/ID is taken from the operating point of each corner rather than from the square law (10.3 /V at tt against 13.3 /V from 2/V_ov).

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

At ff_cold the operating point gives gm/ID = 11.5 /V, so (gm/ID) A_VT = 8.0 % um and W L >= 21.7 um^2 for 1.73 %. We take 28.8 um^2 to keep a margin for the gm/ID spread. The W/L of 20 is set by the high range at ss_hot, where the overdrive reaches 0.36 V and the source must stay saturated within the 0.42 V allotted to it; at 1.2 um the source is long enough that its output conductance stays modest at that drain voltage.

## Operating points and predicted sigma_u

The numbers below come from schematic operating points of unit_array with range_bias at each corner, with every tail held 50 mV below VSUM.

| corner | range | gm/ID (1/V) | V_ov (V) | V_DS source (V) | V_dsat (V) | predicted sigma_u |
|---|---|---|---|---|---|---|
| tt | low | 10.3 | 0.154 | 0.267 | 0.174 | 1.35 % |
| tt | high | 5.9 | 0.329 | 0.356 | 0.272 | 0.78 % |
| ss_hot | low | 9.0 | 0.162 | 0.283 | 0.197 | 1.18 % |
| ss_hot | high | 5.1 | 0.363 | 0.388 | 0.304 | 0.67 % |
| ss_cold | low | 11.0 | 0.156 | 0.248 | 0.161 | 1.43 % |
| ss_cold | high | 6.3 | 0.320 | 0.333 | 0.256 | 0.83 % |
| sf_cold | low | 11.1 | 0.155 | 0.251 | 0.160 | 1.45 % |
| sf_cold | high | 6.4 | 0.316 | 0.334 | 0.254 | 0.84 % |
| ff_cold | low | 11.5 | 0.149 | 0.259 | 0.157 | 1.50 % |
| ff_cold | high | 6.7 | 0.305 | 0.337 | 0.248 | 0.88 % |

The predicted mid-code sigma of the low-range INL is 3.97 sigma_u, that is 0.054 LSB at tt and 0.060 LSB at ff_cold.

## Check against the mismatch models

We ran the 63 units of unit_array with their gates held at the low-range bias of the corner, using the kit's mismatch sections and five fixed seeds (seed = 1 to 5), and took the spread of the 315 unit currents.

| corner | predicted sigma_u | ngspice sigma_u | 95 % interval of the estimate |
|---|---|---|---|
| tt (mos_tt_mismatch) | 1.35 % | 1.29 % | 1.20 % to 1.40 % |
| ff_cold (mos_ff_mismatch) | 1.50 % | 1.43 % | 1.33 % to 1.56 % |

Both predictions fall inside the sampling interval of the simulated spread.

## Array placement

The 63 units occupy an 8 x 8 grid whose centre site is a tied-off spare, inside a ring of 36 tied-off dummy cells. The switching order pairs every unit with its mirror image through the array centre, so a linear gradient in x or y cancels over every even code prefix and leaves at most one unit's offset at odd codes. Pairs close to the centre alternate with pairs near the edge to suppress the bow from a radial gradient. For a linear gradient of g per pitch the largest INL is 3.5 g in x and 4.0 g in y (a row-by-row order gives 62 g), and for a radial gradient 20 g against 72 g. The site of each thermometer bit is listed at the top of spice/unit_array.spice, which spice/unit_array.tcl writes.

## Reference

EE 505 Lecture 10, Statistical Circuit Modeling: slides 3 to 7 (unary INL variance), slides 8 to 17 (current-source mismatch model), slides 28 to 31 (area for yield).
