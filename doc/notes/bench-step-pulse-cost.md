# Cost of the step and pulse benches

## Where the time goes

The step and pulse decks (bench/step.sp, bench/pulse.sp) each run both ranges from the operating point at code 0. Each range is a fresh operating point: `alterparam rangebit=1` and `reset` rebuild the circuit, and Newton's method from zero does not converge on the whole DAC, so ngspice falls back to dynamic gmin stepping every time.

We timed the operating point alone on copies of the signoff run deck at tt (`signoff sim signoff/kohl_sink.toml step --corner tt`, then `ngspice -b` on a copy of its run.sp with the transient cut to 1 ns and `rusage all` appended, one thread). Parsing and subcircuit expansion take about 6 s a range. The operating point takes:

| range | Newton iterations | analysis time |
|---|---|---|
| low | 1,539 | 57.4 s |
| high | 1,712 | 74.8 s |

Each iteration loads about 3,300 PSP devices (about 37 ms, almost all of it device load). The two operating points and two parses thus take about 145 s of the 225 s that a step run costs at tt, and the same share of a pulse run. With `set ngdebug` the low range takes 56 gmin steps; it passes 1e-3 to 1e-7 S in eight steps and then creeps between 6e-8 and 1e-8 S in steps of a few percent.

## Tries

Each try is the same copy with one change, low range at tt unless noted. CPU times are user plus system of `ngspice -b`, on a machine shared with other jobs.

| try | Newton iterations | CPU | result |
|---|---|---|---|
| as the deck | 1,539 | 61.1 s | reference |
| `.option noopiter` | 1,438 | 59.6 s | the direct Newton attempt costs only 100 iterations |
| `.option itl1=400` | 1,839 | 85.0 s | the direct attempt does not converge in 400 iterations either |
| `.option gminsteps=0` (source stepping) | 235 | 14.0 s | fails: "singular matrix: check node xdut.xcore.xbank.xdrv0.s", first at the internal source node of xdrv0.xmdn2 |
| `.option gshunt=1e-12` | 1,533 | 59.8 s | no change, so the slow steps are not the nodes between off devices |
| `.option gshunt=1e-12 gminsteps=0` | | 14.8 s | fails as without gshunt |
| nodeset of 1,124 core nodes at the solution | 24 | 9.8 s | converges |
| nodeset of the 231 analog nodes (bias, output stage, tails, unit mid nodes) | 66 | 10.4 s | converges |
| nodeset of the driver nodes only, of the bias and guard switches only, of the output loop only, or of tails and units only | 1,545 to 1,892 | 63 to 81 s | gmin stepping |
| nodeset of 60 analog nodes and the 63 tails, tt levels rounded to 1 mV | 71 (high range 60) | 7.9 s (7.2 s) | converges |
| the same at ff_cold | 1,754 | 75.6 s | gmin stepping |
| the same at ff_cold with the AVDD-side levels referred to AVDD, and `itl1=300` | 2,003 | 85.1 s | gmin stepping |
| ff_cold high range, seeded from the ff_cold low-range solution plus the step between the ranges at tt | 74 | 9.8 s | converges |

A stored operating point therefore helps only near the corner it came from, but the low range's own solution, shifted by the difference between the ranges at tt, puts the high range within reach of plain Newton.

## Change

bench/seed.spice sets a nodeset on the 60 analog nodes and the 63 tails: a parameter per node (its low-range level at tt) plus, in the high range, the step between the ranges at tt. Both decks include it, and after the low-range run each deck sets every parameter to the node's level at time zero of that run (`alterparam seed_sum = $&v(xdut.xcore.sum)[0]` and so on) before it rebuilds the circuit for the high range. At tt the low range also converges from the stored levels; elsewhere it falls back to gmin stepping after 100 iterations, as before. No tolerance, step limit, sequence or measurement changed, so the comparisons with finer steps in the pulse note (`doc/notes/bench-pulse-led-peak.md`) and in the step deck still describe the benches.

The seeded operating point is the same solution within Newton's tolerance. In the pulse run at tt the high range's code-0 solutions differ only at SUM, by 0.1 mV (1.38594 V from gmin stepping, 1.38584 V seeded), and nowhere else at the printed five digits.

## Cost and figures at tt and ff_cold

CPU (user and system) of `time signoff sim signoff/kohl_sink.toml BENCH --corner CORNER --out build/sim_NAME`, each run alone in its command, two of ours at a time on a shared machine:

| run | CPU before | CPU after | saved |
|---|---|---|---|
| step, tt | 225.4 s | 101.9 s | 55 % |
| pulse, tt | 222.7 s | 96.9 s | 56 % |
| step, ff_cold | 255.0 s | 174.1 s | 32 % |
| pulse, ff_cold | 239.3 s | 196.9 s | 18 % |

At ff_cold only the high range gains, because the low range still needs gmin stepping.

Every row figure before and after, from the same runs:

| figure | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| settle_low | 0.039141 us | 0.039141 us | 0.036248 us | 0.036272 us |
| settle_high | 0.095479 us | 0.095474 us | 0.104783 us | 0.104756 us |
| tail_swing_low, high | 0.025256, 0.061841 V | same | 0.022411, 0.045400 V | same |
| vcas_kick_low, high | 3.0772, 13.914 mV | 3.0772, 13.913 mV | 4.2498, 17.619 mV | 4.2498, 17.616 mV |
| vbn_kick_low, high | 1.9360, 12.2474 mV | 1.9360, 12.2466 mV | 2.3010, 14.1927 mV | 2.3010, 14.1900 mV |
| up_peak_low, high | 0.41370, 1.28193 % | 0.41370, 1.28177 % | 0.69600, 2.16891 % | 0.69644, 2.16736 % |
| down_peak_low, high | 0.20425, 0.19901 % | same | 0.17916, 0.23625 % | same |
| tail_min_low, high | 0.29221, 0.26294 V | 0.29221, 0.26294 V | 0.24349, 0.21902 V | 0.24349, 0.21906 V |
| pulse_peak_low | 0.44231 % | 0.44234 % | 0.51926 % | 0.51926 % |
| pulse_peak_high | 0.36759 % | 0.37165 % | 0.74798 % | 0.76040 % |
| pulse_settle_low | 0.25996 us | 0.25996 us | 0.24525 us | 0.24525 us |
| pulse_settle_high | 0.027981 us | 0.027943 us | 0.026934 us | 0.027094 us |
| pulse_charge_low | 0.0011117 | 0.0011116 | 0.0011903 | 0.0011912 |
| pulse_charge_high | 0.014790 | 0.015004 | 0.023028 | 0.023121 |
| pulse_width_low | 22.62 ns | 22.62 ns | 31.23 ns | 31.25 ns |
| pulse_width_high | 67.53 ns | 72.46 ns | 40.59 ns | 49.10 ns |

The figures before are those of the README's results table and of the pulse note at the same corners, so the clamped step control in the bench LED reads as the decks' own controls did.

Only the high-range pulse figures move by more than a few parts in 10,000. The peak of 0 to 40 from the operating point reads 1.1 % (tt) and 1.7 % (ff_cold) higher, from the 0.1 mV at SUM. At 1 ns the pulse note gives 0.334 % (tt) and 0.700 % (ff_cold) for this peak, so the 20 ns deck now reads 11 % and 9 % over the fine step, against 10 % and 7 % before. The width at half the peak is read on the 20 ns grid and moves by 5 to 9 ns. This is the resolution of the 20 ns limit on a 0.4 % bump, not a change of the circuit's response.

## At the other corners

## Not mended

- Source stepping cannot replace gmin stepping while driver nodes between off devices have no conductance (xdrv0.s above).
- The direct Newton attempt prints "singular matrix" at some corners before gmin stepping takes over: at the crossings fs_hot_low (high range, xbias.mst2), sf_hot_low (low range, internal source node of xbias.xmlo2) and tt_wcs (low range, internal node of array device x205), from `signoff sim bench/crossings/crossings.toml step --corner ff_hot_low,ss_cold_high,fs_hot_low,fs_cold_high,sf_hot_low,tt_wcs --samples 0 -j 1` on the decks before this change. The operating points completed.
- The low range still pays full gmin stepping outside tt. Longer step limits were not tried.
