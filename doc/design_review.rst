=====================================
apatite-monitor design review results
=====================================

1 Findings
==========

The apatite-monitor design review (section 2) raised eleven findings, R1 to
R11, against the first plan, and the plan carries a fix for each. Its review
of the first circuit and of the plan for the drawn core added R12 to R20. The table
below keeps each finding with its failing case, its severity, that fix, the
test or run that covers it, and the state of that run on the first transistor
circuit. Every figure comes from the schematic, and section 2 names the run
that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 26 9 26 18 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - 1.62 V, ss, -40 C, VF near 0.7 V: standard-threshold buffer pairs
       leave a dead band over a third of full scale
     - serious
     - lvt pairs in the buffer, the stage-1 pair and the stage-1 mirror;
       low-corner headroom table
     - ``make r1`` (buffer DC transfer 0.02 to 1.2 V at ss), lv_fullscale,
       the trim line at ss
     - met: largest OUT-VF error 0.065 mV over 0.04 to 1.15 V (swept 0.02
       to 1.2 V) at 1.62 V, ss, -40 C, no dead band (run R1);
       lv_fullscale 1.0477 V worst (run S3)
   * - R2
     - VA 50 mV above VSS at the old offset point: the second stage leaves
       saturation and rectifies the chopper ripple
     - serious
     - offset taken at 0 mA with KELV at 100 mV; second stage saturated
       above VA = 80 mV; stage-1 offset sigma 0.3 mV on its own
     - offset rows with ten samples; va_ripple_mvpp of the dc bench;
       ``make r2`` (0.25 mA, 8.5 ohm, KELV 0 V, ten samples)
     - figures printed: VA ripple 0.65 to 19.6 mVpp in the offset window
       at VA 0.099 to 0.102 V (run S3); reading at 0.25 mA, 8.5 ohm, KELV
       0 V within -0.058 to +0.022 %FS over ten samples (run R2); offset
       rows met; the unchopped stage-1 offset sigma of 0.3 mV is not met
       (0.84 mV), signoff/pending; the VA ripple depends on the
       integration method at the chopper edges (doc/failures.md)
   * - R3
     - unchopped cascodes with 67 dB of stage-1 gain and 50 mV between the
       folded outputs leave 23 uV of offset
     - serious
     - CS gate level within 20 mV of the mirror's diode side, or stage-1
       gain above 100 dB
     - stage1_gain_db and fold_level_diff_mv of the stab bench, with
       amp_gbw_mhz
     - open: fold levels 20 to 545 mV apart, stage-1 gain 75.0 to 83.4
       dB, GBW 0.330 to 0.539 MHz over corners and temperature (run S3);
       the offset rows are met (-48.3 to 86.6 uV), signoff/pending
   * - R4
     - about 620 BSIM4 devices at 5 CPU-s a period put CI beyond
       30 minutes on 8 cores
     - serious
     - CI budget counted in chop periods, slow-corner offset only in the
       low-voltage rows, the cost a period remeasured
     - doc/cpu.md
     - met: 85.6 CPU-min of transients, 1.5 to 5.6 CPU-s a period, sign-
       off run 16.1 minutes on 8 cores (run S3, doc/cpu.md)
   * - R5
     - a two-point track-and-hold folds wideband noise and weighs nothing
       between its samples
     - moderate
     - integrate-and-dump through one Rs into 4 pF over each whole half
       period
     - ripple rows; a tone sweep through the filter
     - built as planned (8 pF instead of 4, Rs 208 kohm,
       doc/failures.md); ripple 1.14 mVpp and ripple_lv 1.36 mVpp worst
       (run S3); tones through filter and buffer at tt: -56.1 dB at
       fchop, -60.7 dB at 3 fchop, -31.1 dB at 2 fchop, -1.1 dB at
       10 kHz (run F1)
   * - R6
     - a 200 kohm string with narrow tree switches gives 13 to 17.6 kohm
       at the tap
     - moderate
     - 120 kohm string, fine string across one coarse section, tree
       switches of W 3 um or more
     - noise row; row fb_tap_resistance at codes 0, 59 and 127
     - met: tap resistance 8.96 kohm worst, noise 37.5 nV/rtHz worst (run
       S3)
   * - R7
     - 1.62 V, ss, -40 C, VA = VF = 1.0 V: standard-threshold filter TGs are
       megohms
     - serious
     - lvt TGs with Ron below Rs/30 from 0.02 to 1.2 V; leakage checked at
       ff and 85 C
     - row filt_switch_ron at every corner; ``make r7`` (ss and ff)
     - met: Ron over Rs 0.0151 worst at ss, leakage 81 pA at ff and 85 C,
       break-before-make 8.26 ns at least (run R7 and run S3)
   * - R8
     - mismatch bounded at 2 sigma where every one of ten samples must pass
     - serious
     - every random term at 3.5 sigma; GBW 0.3 to 0.5 MHz
     - offset rows with ten samples; ``make r2``
     - met on the rows: every sample of ten inside the offset rows, -48.3
       to 86.6 uV; GBW 0.330 to 0.539 MHz, over the planned 0.5 MHz at ff
       and -40 C (run S3), signoff/pending
   * - R9
     - VF floats at each pair handover and steps by 2 to 20 mV
     - moderate
     - 1 pF cap_mim_m3_1 on VF, dummies on the D switches
     - ripple rows, read over whole periods with the handovers
     - met: ripple rows read over whole periods with the handovers, 1.36
       mVpp worst (run S3); in the waveform of dc at ff, sample 3 (run C1)
       the spike at each pair handover sets the figure, about 1 mV, against
       the plan's 0.5 mV budget for the handover glitch
   * - R10
     - CLK stops: OUT keeps its last reading while the laser current moves
     - moderate
     - none in this design; a missing-clock mode is planned once every row
       stands
     - nothing yet
     - open: there is no missing-clock mode yet, and the README's port
       section states that OUT holds its last reading when CLK stops
   * - R11
     - the port table capped OUT at 1.05 V above VSS, so lv_fullscale fails
       at KELV 100 mV
     - moderate
     - OUT 0.04 to 1.15 V above VSS
     - lv_fullscale
     - met: lv_fullscale 1.0477 V worst against 1.0 V (run S3)

   * - R12
     - sf, 1.62 V, -40 C, no mismatch: the fold's diode-side NMOS cascode
       has 60 mV across it, the circuit reads 6.7 mV high (+340 uV
       input-referred); ss at -40 C gives lv_offset a +35 uV mean
     - serious
     - level shift M17 in the diode branch, its gate from a replica of M17
       and of the CS device, so XN follows O1; self-biased PMOS cascodes
       (RB between mirror gate and cascode gate); VCP leg of apatite_bias
       removed
     - offset and ripple rows at sf and fs; stab bench printing
       fold_level_diff_mv, cascode_margin_mv, level_shift_margin_mv,
       stage1_sys_offset_uv and stage1_gain_db at five corners and three
       temperatures
     - met: unchopped offset of the static loop -16.3 to +1.4 uV over the
       fifteen corner and temperature points, XN within 27 to 45 mV of O1,
       cascode margin 63 mV at least, level-shift margin 16 mV at least
       (run S4); offset at sf, 1.62 V, -40 C -37.9 to +37.6 uV over the
       offset rows' corners (run S4); stage-1 gain 70 to 83 dB, so the plan's 100 dB is not
       reached and the level tracking carries the fix
   * - R13
     - ss, -40 C, sample 5: VA ripple 11.9 mVpp in the offset window and
       the residual grows with it; stage-1 offset sigma 0.84 mV
     - serious
     - pair doubled to 960 um2 a side, fold mirror from 32 to 1024 um2 a
       side; dc bench prints the offset by stage
     - offset rows; offset_amp_uv, offset_filt_uv and offset_buf_uv of the
       dc bench; row stage1_offset_sigma
     - partly met: stage-1 sigma 0.32 to 0.46 mV over five corners (run
       S4), still over the plan's 0.3 mV, signoff/pending; VA ripple 1.4 to
       10.5 mVpp in the offset window (19.6 in run S3), output ripple 1.13
       mVpp worst; the offset by stage is amplifier -24.5 to +32.6 uV,
       filter +2.6 to +11.1 uV and buffer -33.3 to +27.3 uV (run S4)
   * - R14
     - stage1_offset_sigma and buffer_offset_sigma came from block runs no
       bench repeats
     - moderate
     - benches stage1_sigma and buf_sigma, each one deck of 16 separately
       drawn instances, as project rows with the plan's 0.3 mV
     - rows stage1_offset_sigma and buffer_offset_sigma at five corners,
       two mismatch runs each
     - open: stage-1 sigma 0.32 to 0.46 mV and buffer sigma 0.28 to 0.52
       mV (run S4), signoff/pending
   * - R15
     - the results table gave the noise as met with no word that it is an
       estimate
     - moderate
     - the README's table and section 2 label the noise figure as .noise
       of the unchopped core at fchop times sqrt(pi^2/8)
     - reading the README
     - done
   * - R16
     - the Miller capacitor (three 95 um squares, about 54 pF) is the largest
       device, and no document gives the area
     - moderate
     - README section 5 gives each block's device area
       (``scripts/block_area.py``) and the drawn core's box; the capacitor's
       comment gives its reason (gm1 of about 120 uS at 0.3 to 0.5 MHz)
     - reading the README and xschem/apatite_cs.sch
     - done; the capacitor keeps its size
   * - R17
     - a wider mirror alone moves R12's failure to ff, 1.98 V, 85 C
     - serious
     - the level shift of R12, which does not depend on the mirror's VSG
     - offset rows at ff, sf and fs; ``make r12`` (dc at sf and fs, 1.98 V,
       85 C, ten samples)
     - met: offset -37.9 to +37.6 uV over ten samples at each of tt, ff,
       sf and fs, and -34.4 to +54.4 uV at 1.62 V, ss, -40 and 85 C (run
       S4); -29.4 to +48.5 uV at sf and fs, 1.98 V, 85 C (run R12)
   * - R18
     - an open-loop core bench rails O1 and measures its own kickback
     - serious
     - benches/core.spice: O1 held at the level of a CS replica whose VA is
       forced to KELV in the operating point, INP through the bench shunt,
       FB through apatite_fb at code 59, clocks from apatite_clkgen driven
       by the harness's CLK edge, charge from the INP and FB port currents
     - core_charge_balance on the extracted core
     - met: 0.045 to 0.145 fC over ten samples at each of five corners,
       extracted core, DRC and LVS clean (run K2)
   * - R19
     - five corners overrun the 30 minutes of CI
     - serious
     - doc/cpu.md's five-corner table; the only circuit fault aimed at the
       stab bench and the layout fault at LVS; sigma benches of one deck a
       corner; the held-line runs at -40 C now cost 1.8 CPU-s a period
       instead of 5.6, after the fold fix (run T2)
     - doc/cpu.md, the clean-clone CI time
     - sign-off run 4 took 28.3 minutes and 208 CPU-min on 8 cores, the
       core's run 77 s (runs S4, K2); the CI time of a clean clone is in
       doc/cpu.md (run C2)

   * - R20
     - a swapped fine-string tap or a wrong Rs moves the block-run
       parameters; the model takes them from the same faulty copy, so
       model_dc still passes and the fault is not caught
     - serious
     - the model bench's mode codes runs the model over all 128 codes and
       judges its gain against G(k) (model_gain_law, within 1 %) and every
       step against the law's 0.256 % (model_trim_dnl, within 0.5 LSB);
       the fault fb_tap_swap swaps the tap labels of codes 64 and 65
     - the fault's entry and its item
     - met: with the fault, model_trim_dnl reads 1.9974 to 1.9999 LSB at
       the five corners, against 0.0054 LSB worst without it (run C5)

The parts built after the review of the drawn core and the model are listed
below with the run that shows each.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Part
     - What it does
     - Run and figures
   * - Real-number model
     - model/apatite_model.sv: the reading KELV + G(k) (I Rshunt + Vos)
       with the ripple and the noise, the sequencer's RTL inside it; its
       parameters from block runs at the corner (apatite/modelbench.py)
     - model_dc 0.0118 to 0.0302 %FS over five corners against the whole
       circuit at 0.25, 1, 2.5, 4 and 5 mA (run C5)
   * - Model code sweep
     - the model's closed-loop gain at all 128 codes against G(k), and each
       step against the law's step
     - model_gain_law -0.0731 to -0.0208 %, model_trim_dnl 0.0054 LSB worst
       (run C5); the tables of all five corners in doc/runs/model-codes.txt
       (run M1)
   * - Model noise record
     - 100000 periods of the model at 2.5 mA, the density found from the
       record against the one put in
     - the record gives back the density put in within 0.14 % at every
       corner (run M2)
   * - Sequencer testbench
     - benches/seq_tb.sv around the model: H0 to H3 in every half period,
       switch windows against the chopper phases at the ends of the delay
       range, non-overlap, reset in the middle of each state, CLK stopped
     - 8105 checks, no failure (run C5); the planted fault seq_bit0_reset
       (bit 0 without reset) gives 2377 failures
   * - Reset test
     - benches/seq_reset_tb.sv on the RTL and on the Yosys netlist with the
       kit's cell models, CLK running and stopped at both levels
     - no unknown output bit (run C5)
   * - Flow of the sequencer
     - flow/config.mk through the stock OpenROAD flow on sky130hd, slow
       (ss_n40C_1v60) and fast (ff_n40C_1v95) with a 5 % derate, timed one
       corner at a time by flow/sta.tcl
     - 19 cells in a die of 29.90 um by 32.88 um, no routing or antenna
       violation, setup slack 2997.709 ns at the slow corner, hold slack
       0.285 ns at the fast corner (run C5)
   * - Filter tone sweep
     - ``make filter-tones``: tones of 100 mV through filter and buffer on
       transistors at tt
     - see R5 (run F1)
   * - Datasheet
     - doc/datasheet.md and doc/plots, made by scripts/datasheet_plots.py
       from the run folders of a sign-off run
     - plots from run C6

2 Runs
======

Each state above names one of these runs. Every figure is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - Run
     - Command
     - What it printed
   * - S3
     - ``signoff run signoff/apatite.toml`` on 2026-12-23 from 08:33 UTC
       (sign-off run 3 of that day)
     - SIGNOFF OPEN: every built row met; the rows of the parts not built
       yet stand open. The README's results table holds its figures
   * - C1
     - ``.ci/run`` on a clean clone of commit fa82ccd, whose sign-off run
       printed the same figures as S3
     - SIGNOFF OPEN, exit 0; its run folders hold the waveforms named above
   * - R1
     - ``make r1``: the buf_dc bench at ss (1.62 V, -40 C), recorded in
       doc/runs/r1.txt
     - buf_err_mv 0.065369, buf_offset_mv -0.040271, buf_cin_pf 8.2063
   * - R2
     - ``make r2``: the crossing bench, 0.25 mA on 8.5 ohm, code 122,
       KELV 0 V, at tt with ten mismatch samples, recorded in
       doc/runs/r2.txt
     - reading 0.049424 to 0.050215 V against 0.05 V, reading error
       -0.0576 to +0.0215 %FS, VA ripple 0.53 to 12.0 mVpp
   * - R7
     - ``make r7``: the filt_switch bench at ss and at ff (1.98 V, 85 C),
       recorded in doc/runs/r7.txt
     - ss: ron_ratio 0.015071, leak_pa 14.58; ff: ron_ratio 0.0029719,
       leak_pa 80.943, bbm_min_ns 8.2572

   * - S4
     - ``signoff run signoff/apatite.toml`` on 2026-12-23 from 14:29 UTC
       (sign-off run 4 of that day), input core extracted, the other blocks
       schematic
     - SIGNOFF OPEN in 28.3 minutes: every row of the specification built
       so far met; stage1_offset_sigma, buffer_offset_sigma and the parts
       not built yet open; the buffer fault caught. The README's results
       table holds its figures
   * - K2
     - ``signoff run signoff/apatite_core.toml`` on 2026-12-23 at 15:05 UTC
       (core run 2 of that day)
     - SIGNOFF PASS in 77 s: DRC and LVS clean, 1126 fF of wiring,
       core_charge_balance 0.143 fC and 0.145 fC over five corners, the
       layout fault caught by LVS
   * - T2
     - ``signoff sim signoff/apatite.toml trim --corner ss --at temp=-40
       --at rshunt=10``, and the same at tt and 85 C, on 2026-12-23
     - held_err_pct 0.0538 and 0.086, held line 1.78 and 1.77 CPU-s a
       period
   * - R12
     - ``make r12``: the dc bench at sf and at fs, 1.98 V, 85 C, ten
       samples each, extracted core, recorded in doc/runs/r12.txt
     - offset -6.97 to +48.5 uV (sf) and -29.4 to +38.1 uV (fs), ripple
       0.90 and 1.17 mVpp worst
   * - C2
     - ``.ci/run`` on a clean clone of commit 541bf52, with an empty HOME
     - exit 0 in 29.1 minutes on 8 cores; SIGNOFF OPEN for the monitor and
       SIGNOFF PASS for the core, with the figures of runs S4 and K2

   * - S5
     - ``signoff run signoff/apatite.toml`` on 2026-12-23 from 19:58 UTC
       (sign-off run 5 of that day), model and logic added, every window
       at 10 periods
     - SIGNOFF FAIL in 33.4 minutes: ripple_lv 1.96 to 3.13 mVpp at the
       slow corner (doc/failures.md), so the dc bench's full-scale window
       settles 12 periods again
   * - C3 to C7
     - ``.ci/run`` on clean clones of commits 03d3f92, 99d89b5, 6b22f9e,
       9cdc581 and 9dfdb5b, with an empty HOME
     - exit 0 each; times in doc/cpu.md. C5 printed the figures named in
       section 1 and the new parts above; C6 those of the README and the
       datasheet
   * - M1
     - ``make model-codes``, recorded in doc/runs/model-codes.txt
     - the model's gain at every code at each corner
   * - M2
     - ``make model-noise``, recorded in doc/runs/model-noise.txt
     - density found over density put in 1.0014 at each of five corners;
       the corners ran side by side at the lowest priority
   * - F1
     - ``make filter-tones``, recorded in doc/runs/filter-tones.txt
     - tones of 10 to 300 kHz through filter and buffer at tt

The states of R1 to R11 are those of the first circuit (run S3). Runs S4 and
R12 supersede their figures where they name the same rows.

