# Random sampling (mission item 4), tt_025C_1v80

Method of seed paper 001 (after Maggioni et al. 2003). A chain of N
identical non-inverting cells (N elements; the last one loaded by one more
cell) is driven by a periodic ramp of period T (20 ps library slew, 33.3 ps
0-100 % ramp) in ngspice (`decks/sampling_chain.sp`); v(in) and v(out) come
back as a binary raw file. C++ draws N_s uniform instants over 3 whole
periods with `std::mt19937_64`, classifies (in, out) against the header's
50 % thresholds into C1 rising (in high, out low), C2 high, C3 falling
(in low, out high), C4 low, with C5 counting every strobe (C5 = C1+C2+C3+C4
is checked), and returns Trr = C1/(C1+C2+C3+C4) * T / N per element.

Run: `build/aproscal sampling --json out/sampling.json --md out/sampling.md`
(clkbufkapwr_2, N = 1 and 4, seed 1, 200 repeats per N_s; 35 s wall, 39 s
CPU with APROSCAL_JOBS=3). `--cells all`, `--stages`, `--seed`,
`--seed-scan K` select more.

## Calibration of T (paper section 3)

T shrinks geometrically (x 0.88) from a long period while
min(Thh, Tll) >= 0.5 * max(Trr, Tff) (chain values) and Trr, Tff stay within
0.2 % of their long-period values; the last passing T is kept.

| DUT | T chosen | stopped by |
|---|---:|---|
| clkbufkapwr_2 x1 | 359.9 ps | at 316.7 ps Trr/Tff moved 0.21 % (cell not settled) |
| clkbufkapwr_2 x4 | 856.8 ps | at 754.0 ps min(Thh, Tll) = 120.6 ps < 128.2 ps margin |

## Error law (clkbufkapwr_2 x1, seed 1, 200 repeats each)

Error = sampled Trr - exact Trr (exact: `.measure` crossings, 54.667 ps per
element; the raw-file crossings agree within 3e-19 s).

| N_s | rms err ps | predicted sqrt(T Trr/N_s)/N ps | ratio | max abs err ps | worst err / predicted |
|---:|---:|---:|---:|---:|---:|
| 1e2 | 13.35 | 14.03 | 0.952 | 53.3 | 3.800 |
| 1e3 | 3.602 | 4.436 | 0.812 | 11.84 | 2.669 |
| 1e4 | 1.302 | 1.403 | 0.928 | 3.854 | 2.747 |
| 1e5 | 0.4216 | 0.4436 | 0.951 | 1.369 | 3.086 |
| 1e6 | 0.1290 | 0.1403 | 0.920 | 0.4697 | 3.349 |

Slope of log rms against log N_s (Eigen): **-0.4962** (x1), -0.5062 (x4):
within -0.5 +- 0.05. The rms sits below the prediction by about
sqrt(1 - Trr/T) (0.92 at x1, 0.86 at x4): the paper's sqrt(T Trr/N_s) omits
the binomial factor.

## The 3x bound: does not hold for seed 1

`worst_ratio_to_predicted` = **3.800** over both DUTs (5 of 2000 repeats
beyond 3x: 3 at x1, 2 at x4). The count C1 is exactly Binomial(N_s, Trr/T),
so "every repeat within 3x" is a probability, not a guarantee: the exact
binomial tail gives 1.75 expected exceedances over the 2000 repeats and
P(all within 3x) = 0.17 (x1 alone 0.28, x4 alone 0.62). At N_s = 100 the
count is skewed (mean 15 at x1), which is where the 3.8 comes from. Over
seeds 1..20 (`--seed-scan 20`) every repeat stayed within 3x for 3 of 20
seeds, as the binomial's 0.17 predicts. The bound was not widened.

## Against item 1 (OpenSTA on the same chain, reference Liberty)

| DUT | Trr / Tff exact ps | STA ps | sampled (1e6) ps | sampled vs STA rise / fall |
|---|---|---|---|---|
| clkbufkapwr_2 x1 | 54.667 / 64.575 | 55.216 / 65.754 | 54.749 / 64.498 | -0.85 % / -1.91 % |
| clkbufkapwr_2 x4 | 56.113 / 64.092 | 54.566 / 63.946 | 56.062 / 64.013 | +2.74 % / +0.10 % |

`err_vs_reference` = **0.0274** (exact crossings: 0.0284). Stage by stage
(x4): stage 1, driven by the linear ramp, is 54.70 ps in SPICE against 55.22 ps
in STA; stages 2-4, driven by a cell, are 56.57 ps against 54.35 ps (+4.1 %),
although their in-chain slew agrees (SPICE 16.8 ps, STA 17.5 ps): the
Liberty is characterized with linear ramps and a cell-driven edge of the
same 20-80 % time is slower in its tail.

All four non-inverting cells (`--cells all`, N = 1 and 4): slopes -0.496 to
-0.516, worst sampled-vs-STA 5.09 % (isobufsrc_4 x4 rise, the same
cell-driven-edge effect; x1 -0.98 %), worst ratio 3.80; 9 of 8000 repeats
beyond 3x against 11.8 expected.
