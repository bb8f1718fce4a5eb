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
| `.option gminsteps=0` (source stepping) | 265 | 14.0 s | fails: "singular matrix: check node xdut.xcore.xbank.xdrv0.s", first at the internal source node of xdrv0.xmdn2 |
| `.option gshunt=1e-12` | 1,533 | 59.8 s | no change, so the slow steps are not the nodes between off devices |
| `.option gshunt=1e-12 gminsteps=0` | 265 | 14.8 s | fails as without gshunt |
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

The seeded operating point is the same solution within Newton's tolerance. In the pulse run at tt the high range's code-0 solutions differ by 0.1 mV at SUM (1.38594 V from gmin stepping, 1.38584 V seeded) and by at most 0.01 mV at every other node.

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

The figures before, with the clamped step control in the bench LED, are those that the decks gave with their own controls: the README's worst-corner figures at ff_cold (VCAS and VBN kicks, up peaks, settle_high, down_peak_high, pulse_peak_high) and the pulse note's figures at tt and ff_cold, to their printed digits. The same holds at ss_hot and ss_cold below for the README's rows that fall there (settle_low, tail swings, down_peak_low, pulse_peak_low, pulse settling).

Only the high-range pulse figures move by more than a few parts in 10,000. The peak of 0 to 40 from the operating point reads 1.1 % (tt) and 1.7 % (ff_cold) higher, from the 0.1 mV at SUM. At 1 ns the pulse note gives 0.334 % (tt) and 0.700 % (ff_cold) for this peak, so the 20 ns deck now reads 11 % and 9 % over the fine step, against 10 % and 7 % before. The width at half the peak is read on the 20 ns grid and moves by 5 to 9 ns. This is the resolution of the 20 ns limit on a 0.4 % bump, not a change of the circuit's response.

## At the other corners

Both benches at the five CI corners (`signoff sim signoff/kohl_sink.toml step --corner ss_hot,ss_cold,sf_cold -j 1`, the same for pulse, and the tt and ff_cold runs above) and at the seven crossings (`signoff sim bench/crossings/crossings.toml step --corner ff_hot_low,ss_cold_high,fs_hot_low,fs_cold_high,sf_hot_low,tt_wcs,tt_bcs --samples 0 -j 1`, and pulse in two such commands) finished every run. Every row is met, nothing is void, and no run printed "singular matrix":

| figure | tt | ss_hot | ss_cold | sf_cold | ff_cold | ff_hot_low | ss_cold_high | fs_hot_low | fs_cold_high | sf_hot_low | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| settle_low (us) | 0.03914 | 0.043 | 0.03747 | 0.03714 | 0.03627 | 0.04254 | 0.03761 | 0.04269 | 0.03681 | 0.04263 | 0.03943 | 0.03917 |
| settle_high (us) | 0.09547 | 0.04088 | 0.03061 | 0.08956 | 0.1048 | 0.1212 | 0.06482 | 0.1039 | 0.09045 | 0.1027 | 0.06573 | 0.1117 |
| tail_swing_low (V) | 0.02526 | 0.02989 | 0.01508 | 0.02226 | 0.02241 | 0.02789 | 0.02207 | 0.02799 | 0.02182 | 0.02928 | 0.02111 | 0.03014 |
| tail_swing_high (V) | 0.06184 | 0.08716 | 0.04594 | 0.04868 | 0.0454 | 0.07639 | 0.04969 | 0.07884 | 0.04609 | 0.08412 | 0.06119 | 0.06424 |
| vcas_kick_low (mV) | 3.077 | 2.885 | 2.184 | 2.716 | 4.25 | 4.547 | 2.287 | 3.64 | 3.115 | 3.453 | 2.575 | 3.871 |
| vcas_kick_high (mV) | 13.91 | 11.56 | 8.844 | 12.62 | 17.62 | 19.87 | 9.4 | 15.49 | 13.28 | 14.91 | 10.61 | 17.99 |
| vbn_kick_low (mV) | 1.936 | 1.988 | 1.534 | 1.82 | 2.301 | 2.626 | 1.696 | 2.252 | 1.828 | 2.22 | 1.719 | 2.273 |
| vbn_kick_high (mV) | 12.25 | 11.18 | 7.799 | 11.01 | 14.19 | 17.15 | 8.367 | 13.83 | 10.96 | 13.99 | 9.314 | 15.85 |
| up_peak_low (%) | 0.4137 | 0.2682 | 0.3213 | 0.457 | 0.6964 | 0.5363 | 0.353 | 0.3724 | 0.4538 | 0.3675 | 0.3116 | 0.5785 |
| up_peak_high (%) | 1.282 | 0.7202 | 0.7047 | 1.376 | 2.167 | 1.724 | 0.8551 | 1.154 | 1.421 | 1.124 | 0.8019 | 1.99 |
| down_peak_low (%) | 0.2042 | 0.1784 | 0.2539 | 0.2348 | 0.1792 | 0.1461 | 2.317 | 0.1746 | 1.264 | 0.1649 | 0.1999 | 0.19 |
| down_peak_high (%) | 0.199 | 0.141 | 0.1872 | 0.1986 | 0.2363 | 0.1528 | 1.429 | 0.159 | 0.2321 | 0.148 | 0.1755 | 0.2119 |
| tail_min_low (V) | 0.2922 | 0.3256 | 0.257 | 0.2338 | 0.2435 | 0.3062 | 0.2259 | 0.3103 | 0.2212 | 0.3241 | 0.309 | 0.2584 |
| tail_min_high (V) | 0.2629 | 0.314 | 0.2902 | 0.2514 | 0.2191 | 0.2487 | 0.2276 | 0.2814 | 0.2517 | 0.2818 | 0.2965 | 0.2295 |
| pulse_peak_low (%) | 0.4423 | 0.5097 | 0.5368 | 0.4817 | 0.5193 | 0.4198 | 0.5362 | 0.4288 | 0.4867 | 0.4175 | 0.5326 | 0.4634 |
| pulse_peak_high (%) | 0.3717 | 0.2282 | 0.1946 | 0.3803 | 0.7604 | 0.567 | 0.2358 | 0.3615 | 0.4062 | 0.3458 | 0.2224 | 0.6089 |
| pulse_settle_low (us) | 0.26 | 0.2771 | 0.2485 | 0.2473 | 0.2452 | 0.2744 | 0.2484 | 0.2752 | 0.2467 | 0.2763 | 0.2609 | 0.261 |
| pulse_settle_high (us) | 0.02794 | 0.03114 | 0.02138 | 0.02473 | 0.02709 | 0.03609 | 0.02194 | 0.03322 | 0.02443 | 0.03348 | 0.02476 | 0.03126 |
| pulse_charge_low (LSB x us) | 0.001112 | 0.001588 | 0.001229 | 0.0011 | 0.001191 | 0.001205 | 0.001222 | 0.00127 | 0.001018 | 0.001262 | 0.001379 | 0.001086 |
| pulse_charge_high (LSB x us) | 0.015 | 0.009978 | 0.00866 | 0.01547 | 0.02312 | 0.02142 | 0.01094 | 0.01472 | 0.01588 | 0.01448 | 0.009598 | 0.02236 |
| pulse_width_low (ns) | 22.62 | 42.64 | 31.35 | 31.91 | 31.25 | 27.06 | 31.19 | 27.1 | 19.4 | 42.26 | 37.01 | 23.52 |
| pulse_width_high (ns) | 72.46 | 82.5 | 69.22 | 53.24 | 49.1 | 71.74 | 67.23 | 76.25 | 67.82 | 75.83 | 71.85 | 63.34 |

The closest rows are vcas_kick_high at the crossing ff_hot_low (19.87 mV against 20 mV; 19.89 mV before the change) and down_peak_low at ss_cold_high (2.32 %, the same before). The seeded high range converged by Newton everywhere except at ss_cold, ss_cold_high and sf_hot_low, where it fell back to gmin stepping. The low range converged from the stored levels at tt only.

The decks before the change, at the crossings ff_hot_low, ss_cold_high, fs_hot_low, fs_cold_high and sf_hot_low (step only, `signoff sim bench/crossings/crossings.toml step --corner ... --samples 0 -j 1`), gave the same step figures to three digits.

CPU after the change, user and system of the multi-corner commands above, two of ours at a time:

| runs | CPU | a run |
|---|---|---|
| step at ss_hot, ss_cold, sf_cold | 584.5 s | 195 s |
| pulse at ss_hot, ss_cold, sf_cold | 582.6 s | 194 s |
| step at the seven crossings | 1,234.7 s | 176 s |
| pulse at ff_hot_low, ss_cold_high, fs_hot_low, fs_cold_high | 709.3 s | 177 s |
| pulse at sf_hot_low, tt_wcs, tt_bcs | 508.4 s | 169 s |

We did not time the decks before the change at these corners. The step runs of the old decks at five crossings took 3.5 to 4.0 minutes of wall time each (file times, run one at a time beside other jobs), and the new ones 2.5 to 3.9 minutes.

## Not mended

- The low range still pays full gmin stepping outside tt, and the high range at ss_cold, ss_cold_high and sf_hot_low. The slow part is gmin between 6e-8 and 1e-8 S, not the nodes between off devices (gshunt changed nothing).
- Source stepping cannot replace gmin stepping while the driver nodes between off devices have no conductance: it stops singular at xdrv0.s and at the internal source node of xdrv0.xmdn2.
- With the decks before the change the direct Newton attempt printed "singular matrix" before gmin stepping took over, at the crossings fs_hot_low (high range, xbias.mst2), sf_hot_low (low range, internal source node of xbias.xmlo2) and tt_wcs (low range, internal node of array device x205), from the crossing step command above (the tt_wcs run was stopped after its operating point). The operating points completed, and the seeded decks print no such warning.
- Longer step limits were not tried, so the 5 ns and 20 ns limits and their comparisons with finer steps stand as recorded.

## Pulse limit with the stack-node ties

With the tie transistors on the stack nodes (doc/notes/bias-stack-node-ties.md), the pulse deck's high-range run stopped with "timestep too small" 40 ns after its first edge (94.9 ns and 96.5 ns), the bench LED named, at the crossings fs, 3.6 V, -20 C and tt, 3.6 V, 1.32 V (`make corners`). Copies of the fs, 3.6 V, -20 C run with `pivrel=0.1`, with `abstol=1e-13` and with both stopped at the same place; with a 10 ns limit it ran through (pulse_peak_high 0.411 %, 215 s of CPU time against about 200 s for the stopped run), and with 5 ns too. The deck now runs at 10 ns.
