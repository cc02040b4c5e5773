# apatite-monitor CPU budget

The plan counts the CI budget in simulated chop periods (apatite-monitor
architecture, section 4). This page holds the cost measured at the five
corners of the locked limits, with the input core extracted.

## 1 Measured cost of the sign-off run

The table below was printed by `python3 scripts/cpu_table.py build/signoff/apatite/spec`
from the run folders of `signoff run signoff/apatite.toml` on 2026-12-23 from
14:29 UTC (sign-off run 4 of that day, extracted core, 8 cores, each ngspice
run on one thread). Its CPU figure for each transient is ngspice's "Total
analysis time" from the log, and its periods are the end time of the waveform
over the 10 us chop period. That time is the analysis's elapsed time, so on a
loaded machine it reads high: the same core bench read 8 to 38 s in the
analysis line at 10 s of user time. The run as a whole took 208 minutes of
user time, timed around the command, against 182 in the table.

| Bench | Runs | Periods a run | CPU-s a period | CPU-min |
|-------|------|---------------|----------------|---------|
| buf_sigma | 10 | | not printed | |
| clkgen | 5 | | not printed | |
| dc | 60 | 30 | 1.86 to 3.59 | 76.9 |
| fb_taps | 5 | | not printed | |
| filt_switch | 5 | | not printed | |
| func | 5 | 42 | 2.59 to 3.46 | 10.7 |
| noise | 5 | | not printed | |
| stab | 15 | | not printed | |
| stage1_sigma | 10 | | not printed | |
| trim | 20 | 98 or 126 | 1.83 to 7.79 | 94.2 |
| Total | | | | 181.8 |

The decks of buf_sigma, clkgen, fb_taps, filt_switch, noise, stab, stage1_sigma call no rusage, so their CPU time is not in the total.

| Bench | What a run holds |
|-------|------------------|
| func  | three points at KELV 50 mV: 12 periods of settling from the first point's level, then 12 for each step, 2 read at each point; five corners |
| dc    | 12 periods of settling at 0 mA, 4 read for the offset, then 12 after the step to 5.25 mA and 2 read; ten samples at each of tt, ff, sf and fs, and at 1.62 V, slow, -40 and 85 C |
| trim  | trimmed row (126 periods): the fit at 0.5 and 4.5 mA (28), then the retest with the whole trimmed line of 7 points (98); held row (98 periods): the fit (28), then 5 points at the point's temperature (70); two of each at each of five corners |
| stage1_sigma, buf_sigma | an operating point of 16 separately drawn amplifiers or buffers, two mismatch runs at each corner |
| core (apatite_core.toml) | 3.76 periods of the core with its fold, clocks and sources, ten samples at each of five corners, about 8 CPU-s a run |

The held-line runs at -40 C cost 5.6 CPU-s a period in sign-off run 3, three
times the rest. With the fold's level shift in place they cost 1.78 CPU-s a
period at ss and -40 C (`signoff sim signoff/apatite.toml trim --corner ss
--at temp=-40 --at rshunt=10`, alone on the machine), like every other run.
The cause was not isolated further. The highest figure of 7.79 in the table
comes from the loaded machine.

## 2 Five-corner budget

The table below is the budget for CI at five corners, with the model and the
logic of the next piece of work estimated from the plan (apatite-monitor
architecture, section 4) at 2 CPU-s a period. The measured rows are from
sign-off run 4 and core run 2.

| Part | Runs | CPU-min | Source |
|------|------|---------|--------|
| dc, func, trim | 85 | 182 | measured (analysis time), 208 user-min for the whole run |
| stab, noise, sigma and block decks | 60 | about 20 | the difference between user time and the table |
| Buffer fault, stab bench rerun at every corner | 15 | 2 | measured: 111 s of wall time |
| Core configuration: DRC, LVS, extraction, 50 core runs, layout fault | 50 | 8.4 | measured: 77 s of wall time |
| Model: block runs and one DC transfer at each corner | 5 | about 10 | estimate, 30 periods a run |
| Logic bench, reset test and flow | 3 | about 15 | estimate from the plan |
| Total | | about 240 | 30 minutes on 8 cores at full use |

The windows were not cut, and no corner or sample was dropped. The model and
the logic will need about 25 CPU-min more than this run, which the current
total leaves no room for within 30 minutes, so the next piece of work must
bring the cost of a period down or run the model's transistor transfer in
fewer periods.

## 3 CI time

`.ci/run` on a clean clone of commit 541bf52, with an empty HOME, took 29.1
minutes (1744 s) of wall time and 214 minutes of user time on 8 cores, timed
around the script (run C2 of doc/design_review.rst). It exited 0, with SIGNOFF
OPEN for the monitor (spec 1528 s, faults 123 s) and SIGNOFF PASS for the core
(spec 84 s), and printed the same figures as sign-off run 4. An earlier clean
clone of commit d42e108, which ran the two configurations side by side, took
45.6 minutes and 340 minutes of user time for the same figures, so CI runs
them one after the other. CI is within its 30 minutes with under a minute to
spare, so the model and the logic cannot be added without bringing the cost of
a period down (section 2).

## 4 Windows

The windows were cut by count once. Sign-off run 1 on 2026-12-23, with 16
periods of settling from the operating point and 100 ns steps, took over 50
minutes. The harness now starts the filter pairs and VF at the first point's
level, so the first window settles 12 periods like every step, and the largest
step is 200 ns. doc/failures.md keeps both changes with their reasons.
