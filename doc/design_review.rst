===========================
Design reviews of the plan
===========================

The plan (weydroopsizer architecture) was reviewed before any design work, again when the
encoder, calibration and ``vsweep`` rules changed, a third time when sampling moved to pulsed
latches, and a fourth time when the drawn cells set the bin count. This document holds all four
rounds. Each finding below is stated in our words, with
the case that fails without its fix and the test or run that shows the fix holds. The plan
carries every fix, and no limit of the specification table was eased by any of them.

A finding counts as covered only when its covering test or run exists and passes in CI. Until
then it has a ``review:ID`` row on ``signoff/pending``.

First review
============

Three reviewers who had no part in the plan each looked for one kind of failure: ordinary
operation (O), limits, errors and mode changes (L), and budgets (B). Findings that several of
them raised share a row. Figures marked (sim) come from the reviewers' short ngspice runs of
single devices and small chains, which are not kept in the project; the rest are hand figures
from the plan's numbers.

None of the nine rows is covered in full yet. Every covering test or run belongs to a block, a
bench or a step of the tool that is not built, and the last column says which. Four rows (O2,
O3, B1 and B4) are covered in part by what exists now, and the column says how far.

.. list-table::
   :header-rows: 1
   :widths: 6 18 22 9 20 12 13

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - O1, L1
     - A reference for the edge's polarity taken from the toggle flop falls on one side of
       the sampling edge or the other, depending on corner and temperature, because the
       launch-to-sample time moves with them.
     - A 40-stage buffer line set to code 2 at 1.0 V takes 10.45 ns from launch to sample at
       tt 27 C, 9.74 ns at tt -40 C and 14.0 ns at ss 125 C (sim). Neither the toggle nor the
       toggle delayed by one period serves all three. With the wrong reference every bit is
       inverted and code 2 reads 45, and the toggle's clock-to-Q can move the flip across the
       CLK edge during one sweep.
     - blocks rows 1 and 2
     - A reference latch samples line tap R together with the bins. The size step checks at
       every corner, temperature and sweep supply that the measured edge has passed R and the
       next edge has not, each by a set-up time. Bin 0 was rejected as the reference, because
       an edge that has not reached the chain would then read as a high code.
     - Size-step pytest of the tap condition. ``vsweep`` at all nine corner and temperature
       pairs.
     - In part: the size step keeps a tap only where the measured edge reaches it one set-up
       before the reference latch's sampling instant and the next edge one set-up after it,
       from 0.9 V to 1.5 V at every pair (``test_tap_window_holds_one_set_up_either_side_of_the_sampling_instant``
       and the tap cases of ``tests/test_size.py``; the winner's worst margin is 1280 ps,
       doc/sizing.md). Waits for ``vsweep``.
   * - O2, L3, B3
     - The launch path (input buffer and toggle) and the sample path (CLK buffer, spine and
       the sampler) move with VDD as much as the line does, but the tool's k(V) left them out.
     - A toggle on standard devices has a clock-to-Q of 2.51, 0.65 and 0.29 ns at 1.0, 1.2 and
       1.5 V, ss -40 C (sim). That adds 9.7 bins between 1.0 and 1.2 V, so the step is
       6.1 mV/bin where the tool predicts 8.6 (42 % off). One spine stage moves the step of
       the 1.1 V window by 24 %. The toggle's rise and fall differ by 0.5 ns, so at a steady
       supply the code alternates by about 2 bins.
     - blocks rows 2 and 4
     - The launch path, the sample path and the sampler's aperture offset are lvt cells,
       characterised as elements with rising and falling edges apart, and they enter k(V).
       The specification gained the row polarity_split (at most 1 bin).
     - The prediction and polarity_split rows at every pair.
     - In part: ``launch_path``, ``clk_spine`` and the aperture of ``tdc_latch`` are drawn,
       signed off and characterised with both edges apart (doc/characterisation.md). The
       launch path now takes both polarities through the same stages, and its rise and fall
       differ by 35 ps (0.095 bins) at ss, -40 C, 1.0 V (D2 below). The size step predicts k(V)
       with all of them, each edge with its own model, and holds the split under one bin at
       every sweep supply (0.33 bins at worst for the winner, doc/sizing.md). Waits for
       ``vsweep``, whose prediction and polarity_split rows cover it.
   * - O3, L2, B2
     - Logic on standard-threshold devices cannot meet the 10 ns period at ss, -40 C, 1.0 V.
     - FO4 is 1.39 ns there (sim), a flop's clock-to-Q about 2.7 ns and a mux level 2 to
       5 ns. The encoder then takes 12 to 34 ns against 10, a ring write 7.9 ns against a
       5 ns half period, and RA to RD 13 to 27 ns.
     - blocks rows 1, 2 and 5
     - lvt devices on every timing path (lvt FO4 0.38 ns there, sim), the search split into
       registered stages, every path closed at ss, -40 C, 1.0 V and hold closed at ff, -40 C,
       1.5 V. The first fix also registered the XNOR outputs. The later change to pulsed
       sampling latches (the plan, section Launch, reference and the encoder) drops the
       per-bin XNOR and compares only the selected bit.
     - Rows rf_write_read, readback_slow and readback_fast. A timing table in each block's
       notes.
     - In part: the device rules in ``make check`` hold every delay-line and bin element on
       lvt, and the cell bench gives the sampling flop's clock-to-Q at ss, -40 C, 1.0 V
       (doc/cells.md). Waits for the encoder, logger and register file, their timing tables
       and their rows.
   * - O4
     - The binary search never reads the last bin, so an edge that has left the chain goes
       unreported.
     - Six probe levels never reach bin 63, so k = 64 reads 63. At tt -40 C the edge leaves
       the chain near 1.4 V, and the sweep reports no clipped point and a span of 61.
     - verification hole in row 2
     - Bin M-1 reading one gives code M, and codes 0 and M count as clipped. The second
       review narrowed this to a search that ends at M-1 (R2-9), with underflow first (R2-5).
     - pytest of sweeps that end at 63, at 64 and 64, and reach 64 at 1.5 V. Row
       span_unclipped.
     - In part: the encoder model and the typed-out block give M when every bin reads one and
       M - 1 for an edge at M - 1 (``tests/test_encoder.py``, ``tests/test_encoder_logic.py``),
       and the encoder's bench takes both codes through the drawn block (samples 11 and 12),
       reading every sample right at every point but ss, 1.0 V.
       Waits for ``vsweep`` and its sweep tests.
   * - O5, L4
     - Nothing checked a read of the word being written, or the logger's path from the code
       to the register file.
     - LOW going from 16 to 15 (0010000 to 0001111) can read 31 or 0 during the write pulse.
       HEAD named the word still being written. A logger that wrote every code one slot late
       passed every row.
     - verification hole in row 5
     - The host samples RD on CLK, both write pulses end in time for RD to settle before that
       edge, and HEAD names the last completed word. The specification gained the rows
       readback, readbacks_checked, readback_slow and readback_fast on the ``monitor`` bench.
     - The readback rows. ``rfpattern`` reads of the word being written.
     - Waits for the register file, the logger and the top level.
   * - L5
     - Start-up writes a false extreme into a watermark.
     - For one launch-to-sample time after RST_N (10.5 to 16 ns) the chain reads uniform, so
       the first codes are 63 or 0, and HIGH or LOW keeps that value until CLR.
     - degrades the logger (stretch row droop_tracking)
     - The logger ignores codes until the first launched edge has been sampled and encoded.
     - ``monitor`` from reset. pytest of the logger model.
     - Waits for the logger and the top level.
   * - B1
     - Buffer, transmission-gate and latch bins are too slow for the encoder's gap at 64
       bins.
     - A buffer bin with a flop input and 3 fF of route takes 454 ps at ss 125 C, 1.0 V
       (sim), so the gap is 22 bins and code 2 reads 46. Even at tt 27 C it takes 343 ps
       against the 312 ps limit.
     - blocks rows 1 and 2
     - Bins are characterised with their sampler and route, the gap test uses the loaded
       delay at the slowest corner, and only inverter bins reach M = 64.
     - Size-step pytest of the gap. ``vsweep`` at ss.
     - In part: the drawn bin on its sampling latch, with the inverter at 0.5/1.0 um, has a
       mean loaded delay of 374 ps at ss -40 C and 367 ps at ss 125 C, 1.0 V, and at
       1.0/2.0 um 261 and 266 ps (``cell_current`` bench, doc/cells.md). Inverter and
       buffer bins are characterised with their latch and route at L 0.35, 0.5 and 0.7 um
       (doc/characterisation.md), and so are the 0.64/1.28 and 1.0/2.0 um inverter bins. The
       size step's gap check uses the loaded positions at every pair (``tests/test_size.py``),
       and with it no candidate reaches 64 bins within the current limit. Waits for ``vsweep``
       at ss.
   * - B4
     - The sign-off run as planned cannot end within 60 minutes.
     - About 336 CPU minutes of benches before extraction (``vsweep`` 121, ``rfpattern``
       147, supply 46, droop 22), 168 minutes on 2 cores.
     - blocks CI
     - Lean benches: starts from .ic, calibration from the tool's setting, patterns exactly
       as long as their reads, solver options chosen by measurement. R2-3 later replaced
       "one launch per sweep point" with multi-launch runs at 1.0 and 1.5 V. doc/ci_budget.md
       tables the measured seconds against a 45-minute target.
     - doc/ci_budget.md, renewed with every bench. CI wall time.
     - In part: doc/ci_budget.md holds the measured seconds of every CI step as it is now
       (a median of 19.2 s for the whole of ``.ci/run``). Waits for the benches, whose seconds are the
       budget.
   * - B5
     - The current budget left out the samplers' activity and the leakage of lvt devices.
     - Every bin changes once a period. The review's estimate put 66 flops at 136 uA at
       1.2 V, and that was three times low: the drawn ``tdc_flop`` draws 6.5 uA at ff,
       125 C, 1.2 V and 100 MHz with D changing every period (``flop_current_ua`` of the cell
       bench), so 66 flops alone take about 430 uA. The plan's own measurement of the same
       flop, 6.4 uA, is in its current budget (the plan, section Current budget).
       pfet_01v8_lvt leaks 0.67 uA per um at ff 125 C (sim), 13 times pfet_01v8, so lvt
       logic everywhere passes 500 uA.
     - blocks row 6
     - lvt only on timing paths, narrow lvt pfets at L 0.5 um or more off those paths,
       standard bit cells. A per-block tally at ff 125 C, and the tool predicts the current
       and keeps candidates within 450 uA. The plan has since moved the bins to pulsed
       sampling latches with a current target per cell (the plan, section Current budget,
       and the change review C1 to C4).
     - Row supply_current at ff 125 C. The project's own rows for the current of a bin and
       of a flop. The tally in the block notes.
     - In part: the project's rows bin_current and dff_current pass at every corner and
       temperature on extracted cells (at most 3.40 and 3.25 uA, both at ff 125 C). The size
       step predicts the current at ff 125 C from the characterised energy and leakage of every
       drawn cell and the plan's allowances, and keeps candidates within 450 uA (406 uA for the
       winner, doc/sizing.md, with one item worked by hand). Waits for ``monitor``.

Second review: vsweep, encoder and calibration
==============================================

This round reviews a proposed change to the plan. A second reader raised four cases (older and
next edges missing from ``vsweep``, underflow, calibration on a cyclic launch phase, and
overflow), and the project proposed one change for each. We worked every case at its worst
corner by hand from the plan's own numbers (element delays, k(V), g = 10 ns / t, the encoder's
probe order 31, 15/47 and so on), with a short Python model of the six-level search applied to
the XNOR pattern of the measured, older and second-older edges. Where the plan gives no number
we ran ngspice-45 on the kit's combined model library, one process and one thread at a time.
We simulated chains of eight lvt inverter bins (L 0.35 um, Wn/Wp 0.42/1.0 um, each loaded by a
small lvt inverter gate and 2.5 fF) and of six lvt buffers at tt, ss and ff, at -40, 27 and
125 C, from 0.9 to 1.5 V, and the same bin without its 2.5 fF at tt 27 C and ss -40 C. Figures
marked (sim) come from those runs and the rest are hand figures. Our loaded bin came out at
350 ps at ss and 1.0 V (sim) at all three temperatures, heavier than the plan's "about 300 ps",
so the hand cases scale our delays to 300 ps there and use the simulations only for ratios
between supplies and corners. T is taken as 12 ns at ss -40 C (the case's own figure) and
14 ns at ss 125 C (the first review), and tap R as 0.3 to 1 ns ahead of the chain.

All four cases held for the plan as written. Changes 2 and 4 fix their cases as proposed,
provided the two end rules are ordered and carried with their own sample. Changes 1 and 3 fix
their cases only with the amendments below. The change itself brings in R2-2, R2-3, R2-4 and
R2-8, and change 2 exposes R2-6. No limit of the specification table is eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 5 22 22 10 22 19

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covering test or run
   * - R2-1
     - Case 1 held. A single launch from .ic leaves no older edge in the chain and never
       launches the next one, so ``vsweep`` cannot show a short encoder gap or a next edge at
       tap R. The first review counts on ``vsweep`` for both.
     - A 360 ps bin at ss -40 C and 1.0 V puts the older edge 27.8 bins past the measured one
       (code 2). Bin 31 reads one and the search returns 58. Our own loaded bin takes 350 ps
       there (sim), which gives g = 28.6 and a code of 60. At ss 125 C with T near 14 ns the
       next edge is about 4 ns into its path at the sample, and a single launch never has it.
     - verification hole in rows 1 and 2 and in the gap and tap checks
     - Take change 1 in the form of R2-2 and R2-3. The multi-launch codes are the sweep's
       codes at 1.0 and 1.5 V, so monotonic, span_unclipped and polarity_split read them.
     - ``vsweep`` at 1.0 and 1.5 V at all nine corner and temperature pairs. A pytest of the
       sweep post-processing with the 360 ps pattern, which must give 58 and a reversal.
   * - R2-2
     - A preloaded older edge is placed by the initial conditions, not by the drawn line. At
       the start of the measured launch the older edge is still in the line, so a logic-level
       .ic puts it on a stage boundary, and a position taken from the tool's model carries the
       model's error.
     - ss -40 C, 1.0 V, 300 ps bins, code 2. The gap margin k + g - 31 is 4.3 bins. One
       open-latch stage (about 2.1 times our 349 ps buffer (sim), so near 730 ps) is 2.4 bins,
       and a line 10 % slower than modelled leaves the older edge about 0.9 ns (3 bins) further
       on than a die would.
     - hides the fault that R2-1 looks for
     - No preload. Each multi-launch run starts from the uniform .ic one period before the
       measured launch and keeps LAUNCH and CLK running. The first sample, which has no older
       edge, is dropped, and the measured sample and the one after it (the other polarity) are
       used.
     - ``vsweep`` runs of R2-1. A pytest that the post-processing drops the first sample of a
       multi-launch run.
   * - R2-3
     - The multi-launch points do not fit the budget of the plan, section CI time, as
       proposed.
     - At the plan's 2 s per simulated ns and about 13 ns per single launch, the planned
       ``vsweep`` (16 launches at each of nine pairs and 13 at each of five Monte Carlo
       samples) already comes to about 90 CPU minutes, the whole 45-minute target on the two
       cores the first review counted. Running 18 points on to a captured code (T plus three
       periods, about 42 ns) adds about 17 CPU minutes, or 35 if both polarities run so.
     - blocks CI
     - Use the runs of R2-2, which stop about 1 ns after the third sample (about 33 ns) and
       take the code from the sampled pattern with the encoder's probe order and end rules. At
       1.0 V the runs at s and s-1 replace the calibration launches and the second polarity,
       and at 1.5 V one run replaces two launches. That adds about 10 CPU minutes. The CI
       budget table carries the measured seconds before ``vsweep`` is merged, any shortfall is
       found elsewhere in that table, and the plan drops "each sweep point simulates one
       launch".
     - CI budget table with measured seconds per run, and CI wall time.
   * - R2-4
     - The new ``monitor`` comparison with the static transfer fails falsely unless both come
       from the same netlist view, corner, temperature and launch-phase setting, and unless it
       allows for the polarity split and the supply's settling.
     - ``monitor`` runs first on the top schematic. A bin without its 2.5 fF of route takes
       129 ps against 184 ps with it at tt 27 C and 1.2 V (sim), so if only the bins change, a
       code near 22 on the extracted sensor reads near 31 on the schematic. A sample launched
       during a supply step sees two supplies, and the polarities may differ by one bin.
     - false failures, or a tolerance loose enough to hide R2-1
     - Expected codes come from ``vsweep`` on the same view, corner, temperature and setting,
       with the monitor's supply levels among the sweep points. A code passes when it lies
       between the two polarities' codes (one bin either side where one polarity was swept),
       and only samples launched after the supply has settled are compared. The count is a
       figure of its own (code_errors), so readback keeps the meaning the specification table
       gives it.
     - ``monitor`` at every pair. A pytest of the comparison on a recorded stepped run.
   * - R2-5
     - Case 2 held. Below the calibrated range the older edge is already in the chain, so the
       pattern is 0...0 1...1 and the search returns a high code, not the 0 that the plan,
       section Launch, reference and the encoder, promises. Change 2 fixes it and breaks no
       valid pattern, because a valid pattern with bin 0 at zero is code 0 and an edge on bin 0
       reads 0 or 1 either way.
     - ss -40 C, T = 12 ns, 300 ps bins at 1.0 V (sim ratios). Code 0 holds only near
       0.983 V. The search returns 62 at 0.98 V, 61 at 0.975 V and 52 at 0.95 V, so a droop to
       0.95 V sets HIGH near 62 and LOW misses it. The same codes stop the calibration search
       at a setting that puts the 1.0 V edge before the chain. A bin-0 bit taken from the next
       sample would force a valid code to 0 and let the next underflow through.
     - blocks rows 1 and 2 through calibration, and gives false watermarks below 1.0 V
     - Take change 2. Bins 0 and 63 travel with their own sample through the search's
       registered stages to the code register, and code 0 takes priority over code M.
     - pytest of the encoder model with these patterns. A short bench of the encoder netlist at
       ss -40 C and 1.0 V on the patterns of R2-5, R2-6 and R2-9, beside its timing table.
   * - R2-6
     - With change 2 the encoder's gap binds where bin 0 is first passed, about two bins below
       1.0 V, not at 1.0 V where the plan states it. The exact condition is k + g > 31 for
       0 < k <= 31 and k + g > 63 above.
     - ss -40 C, T = 12 ns, bins of 310 ps at 1.0 V, inside the plan's 312 ps. Where the code
       reaches 0 the bin is 327 ps and g = 30.6, so for 0 < k < 0.22 (about 2 mV of supply)
       bins 0 and 31 both read one and the code is 62. At 312 ps the window is 0.34 bins.
     - a false high code when a slow droop crosses the window
     - The size step checks the gap at the supply where each polarity's predicted code is 0,
       at every corner and temperature, and keeps g of at least 32 there (about 297 ps or less
       at 1.0 V for T = 12 ns).
     - Size-step pytest with this case. One multi-launch ``vsweep`` run at the supply of
       predicted code 1 at the slowest pair (about 1 CPU minute).
   * - R2-7
     - Case 3 held for the plan's "smallest setting whose code is at least 2". Change 3 has
       one solution per 64-setting cycle at both corners we worked (ss -40 C and ff -40 C). 64
       steps are one period, the codes below 2 form one run per cycle (the wrap falls to 0 with
       change 2 and to high codes without), and that run spans the R-to-chain time plus two
       bins, more than one 156.25 ps step. Two tries from the prediction do not reach a
       crossing further off.
     - ff -40 C, 171 ps bins at 1.0 V (0.91 bins per step), crossing at setting 46. From
       setting 0 the plan's rule stops at once with code 18, and with a span near 52 bins (T
       near 8 ns) the code reaches 64 near 1.45 V. A 3 % error in a 12 ns T is 2.3 settings,
       beyond the prediction and its neighbour.
     - blocks calibration on a die and row 2 after it, and the bench calibration when the
       prediction is off
     - Take change 3. The bench searches from the prediction and steps down or up until
       code(s-1) < 2 <= code(s), and each extra step is a launch in the CI budget table.
     - pytest of the search from setting 0, across the 63-to-0 wrap, from predictions three
       settings off, and on code tables whose wrap reads 0 or high codes. ``vsweep``
       calibration at every pair.
   * - R2-8
     - Change 3 does not say which launch is read. Consecutive samples alternate polarity and
       may differ by up to one bin, so the rule is met at settings one or two apart depending
       on the sample read.
     - ss -40 C, 0.52 bins per step at 1.0 V, split 0.99 bin. The crossing moves 1 to 2
       settings, which moves the 1.5 V code by 1.3 to 2.6 bins (119 ps bins there). At ff
       -40 C the move is 1 to 2 settings and 1.9 to 3.9 bins. A span of 60 bins from code 2,
       which the tool accepts, leaves 2 bins below 64.
     - can overflow row 2 (span_unclipped) depending on the sample read
     - At each setting read two consecutive codes and use the lower. The tool predicts the
       setting by the same rule and checks that the higher polarity's code at 1.5 V, with one
       step of setting quantisation, stays at 63 or below. ``vsweep`` reads both polarities at
       s-1 and s with the runs of R2-2.
     - pytest of the search on alternating code tables. Size-step pytest of the top code.
       ``vsweep`` polarity_split and span_unclipped at every pair.
   * - R2-9
     - Case 4 held. Read as an override, "bin M-1 reading one gives code M" reports 64 whenever
       the older edge lies inside the chain, which at code 2 is any bin slower than 164 ps.
       Change 4 fixes it and still gives 64 for an edge that has left the chain (every bin one)
       and 63 for 63 < k < 64.
     - Code 2 at 1.0 V with the older edge at bin 35 (ss -40 C, 300 ps), 46 (tt 27 C, 227 ps)
       or 61 (ff -40 C, 171 ps) reads 64 at every pair, and calibration never finds code 2.
       Without the priority of R2-5, an underflow with k = -3.5 and g = 34 (zeros to bin 30,
       ones from 31 to 63) ends the search at 63 with bin 63 one and reads 64.
     - blocks rows 1 and 2 at every pair
     - Take change 4 with the priority and carried bits of R2-5. The two rules add about two
       gate levels after the last search stage, which must close at ss -40 C and 1.0 V.
     - pytest of the encoder model (k = 64, k = 63.5, k = 2 with the older edge at 52, the
       underflow above). The encoder bench of R2-5. ``vsweep`` at 1.5 V at ff.

Some points are left open. The next edge's margin at tap R at 1.5 V needs the line, R and the
sample path from the size step, so we could only show that a single launch cannot see it. The
size step now checks it (tap condition, doc/sizing.md). The
CI figures are hand figures at the plan's rate until the CI budget table holds measured
seconds. The absolute bin delay depends on the drawn flop input and route (ours was 350 ps
where the plan expects about 300 ps), and the cases above move with it, so each must be run
again on the extracted bin once it exists.

None of R2-1 to R2-9 is covered in full yet, and each has its ``review:`` row on
``signoff/pending``. R2-6 is covered in part: the size step checks the gap at the supply where each
polarity's position crosses 0, at every pair, against M/2 for the centred search of D1 rather than
the 32 bins above, and its pytest works the gap against the search over every edge position. The
multi-launch ``vsweep`` run waits. R2-8 is covered in part: the size step takes the lower of the two
polarities' codes in calibration and holds the higher polarity's code at vmax, one setting later, to
M - 1 (the top condition, ``tests/test_size.py``). The search on alternating code tables and
``vsweep`` wait. R2-5 and R2-9 are covered in part: the encoder model applies underflow first and
then overflow, and the typed-out ``tdc_encoder`` carries bins 0 and M - 1 through its stage
registers with their own sample and gives the model's code for every valid pattern
(``tests/test_encoder.py`` with the patterns above, ``tests/test_encoder_logic.py``). The encoder's
bench (``benches/encoder.py``) runs the underflow sample and both sides of the overflow rule on the
drawn block at every corner and temperature, and reads the model's code for all 16 samples at every
point but ss, 1.0 V, where it misses 9, 5 and 1 of them at -40, 27 and 125 C on timing (finding C1,
commit 7109bb9), so the bench part of both stays open. With 54 bins no valid pattern reaches the
overflow rule itself: the search returns 54 when every bin has passed.

Third review: sampling latches and the current budget
=====================================================

The first drawn bin drew 9.3 uA at ff 125 C, 1.2 V and 100 MHz, so 64 of them would pass row 6
alone, and the plan moved the bins to pulsed sampling latches with a current target for every
cell. One reader who had no part in the change got the specification table, the plan and the
change, and worked cases by hand and with short schematic ngspice runs of lvt devices near their
minimum size (marked sim, not kept in the project). The plan carries every fix. The rows below
name the runs that cover each finding now, all on extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 6 18 22 9 20 12 13

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - C1
     - The encoder's first stage cannot settle while a latch driven by a half-period clock
       holds.
     - At ss -40 C, 1.0 V a latch's D to Q is 1.09 ns, an XNOR 1.0 ns, and each search level
       1.2 ns of select buffer and 1.0 ns of mux (sim). Three levels take 8.7 ns and two 6.5 ns,
       against 5 ns, and a second stage from a flop needs 7.6 ns of a 5 ns low phase.
     - wrong codes near 1.0 V at ss -40 C (rows 1, 2, readback_slow)
     - Latches open for a short pulse and hold for the rest of the period, later stages get a
       full period, and the extracted timing table decides the split.
     - The latch and dff timing table (``latch_timing`` bench, doc/cells.md). The encoder's
       timing table and ``vsweep`` at ss -40 C, 1.0 V.
     - In part: at ss -40 C, 1.0 V the drawn latch has 1.05 ns D to Q and samples 0.89 ns
       before a 1.97 ns pulse closes. The encoder's timing table (``benches/encoder_timing.py``
       on the extracted block, doc/sensor.md, Timing) has the first stage settle 8.56 ns after
       the latches' Q against 6.80 ns with CK at the CLK edge, REF reaching the compares through
       the REF buffer, and the second and third stages 9.97 and 10.01 ns after CK against
       9.61 ns, so they miss by about 0.4 ns, and 4 of 12 codes read right there. At ss 125 C
       every slack is positive (+0.32, +0.25, +0.63 ns), and ff -40 C, 1.5 V holds with 0.57 ns
       or more. The encoder's bench reads every code right except at ss, 1.0 V (9, 5 and 1 of 16
       wrong at -40, 27 and 125 C, commit 7109bb9). At ss -40 C, 1.1 V, with T and REF from
       sampling latches, the block also reads a wrong code (a run outside the project's benches,
       not kept), a supply that the bench does not run. Stays open until every stage closes at ss
       -40 C (a stronger select driver than ``sel_buf``, or fewer select loads a stage).
   * - C2
     - The budget left out activity that transparent latches bring, and its lines did not add
       up.
     - A latch output flips whenever the edge passes, so 64 XNORs pulse every period (31 uA)
       and the reference drives 190 fF twice (23 uA). Bin routes to the search take about
       50 uA, and the table's lines summed to 449 uA, not 444. About 600 uA in all.
     - blocks row 6; the size step's gate would refuse every candidate
     - No XNOR per bin (compare after selection), search trees along the chain, pfets at L 0.5
       um or more off timing paths, and the table restated per M: 489 uA at M = 64, 418 uA at
       M = 48.
     - The project's rows bin_current and dff_current. The size step's current prediction.
       ``monitor`` idd_ua.
     - In part: bin_current (at most 3.40 uA) and dff_current (at most 3.25 uA) pass at every
       corner and temperature. The drawn bin, 48 of them 163 uA at ff 125 C, fits the M = 48
       line. The size step's current prediction carries the table per M as its allowances
       (doc/sizing.md, Current). It predicts a bin with its capture and an eighth of a spine
       stage at 3.06 uA, 10 % under the 3.40 uA of bin_current. Waits for ``monitor``.
   * - C3
     - The per-cell targets rested on a schematic.
     - The 2.9 uA schematic bin is 2.05 uA of switching and 0.86 uA of leakage. Extraction
       added about 60 % to the first bin, so about 4.1 uA drawn. A transmission-gate flop has
       about 12 fF on its clock nets (1.4 uA), and the drawn flop leaks 1.70 uA.
     - row 6 and the tool's inputs
     - The targets are the project's own rows on extracted cells, 3.5 uA a bin and a flop,
       registers are pulsed latches where timing allows, and the budget names the 4.1 uA
       estimate. M near 48 is expected.
     - Rows bin_current and dff_current on extracted netlists at every corner and temperature.
     - Covered: both rows pass in CI. The bin at 1.0/2.0 um, which 64 bins need, draws
       4.02 uA and would miss (doc/cells.md).
   * - C4
     - A pass-gate latch input changes the bin's delay with the latch's state.
     - Open against closed: 157 against 124 ps at tt 27 C, 1.2 V and 276 against 227 ps at ss
       -40 C, 1.0 V (sim). Where the edge enters the chain before the latch opens, k(V) bends:
       a 10 mV/bin design reads 2.3 bins high at 1.5 V and clips at a top code of 61.
     - rows 2 and 4
     - The sampler's input is a transistor gate, so the bin's load is the same in both states.
     - Row bin_open_closed, within 2 % at 1.0 V.
     - Covered: at most 1.50 % (ff 27 C) over all nine corner and temperature pairs.
   * - C5
     - The reference latch cannot carry the encoder's REF net.
     - 139 fF: 2 or 3 of 6 samples lost everywhere.
     - every code
     - REF enters through one ``sel_buf``.
     - Rows ref_lost, ref_lost_mid.
     - Covered: none lost at the rows' 18 points.

Held by the reader: the falling-edge register's hold against the reopened latch at ff -40 C,
1.5 V (the latch reaches it 110 to 150 ps after CLK falls, and a flop kept its value with 120 ps
of register clock lag, sim). The encoder has since moved to registers clocked on the rising edge
before the next pulse, so the case is now the reopened latch against the first stage's
registers on T0 and T53, which take the latches' Q with no gate between. The encoder's timing
table covers it: at ff -40 C, 1.5 V their D moves 603 ps after CK, a hold slack of 576 ps, so the
register clock may lag CLK by up to 0.57 ns there (doc/sensor.md, Timing).

The drawn cells differ from the change in two ways, both inside it. The pulse is 1.97 ns at ss
-40 C, 1.0 V rather than about 1.5 ns, because the project's latch error check asks for a D that
changes halfway through the pulse to be captured, and a pulse made with 0.6 um inverters missed
that once at ss 125 C. The spine's trunk carries the pulse's complement alone (PULSE_N), and each
stage makes P and PB from it, P first.

Fourth review: the gap rule on the drawn bins, lean sweep points and the CI budget
==================================================================================

With the drawn cells characterised, the plan let the gap rule set the bin count, padded the
search for a bin count below 64, and made static sweep points read the sampled bins through the
tool's encoder model. One reader who had no part in the change got the specification table, the
plan and the change, and worked cases by hand from the committed characterisation and with a
short model of the search. The plan carries every fix, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 18 22 9 20 12 13

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - D1
     - A search padded with zeros above M needs a 32-bin gap whatever M is.
     - M = 48 with the 0.5/1.0 um bin at ss, -40 C, 1.0 V (374 ps, g = 26.7). At k = 2.4 the
       older edge sits at bin 29, the first probe (position 31) reads one, the padding reads
       zero from 48, and the search returns 48 for every k from 1 to about 4. Calibration then
       locks on a jump from 0 to 48.
     - rows 1 and 2 at ss, and the size step's g > M/2 check passes the fault
     - The chain is centred in the 64 positions (ones padded below, zeros above), so the first
       probe falls on bin M/2 - 1, and the offset is taken off the code. The gap is the older
       edge's separation for the worse launch polarity.
     - A test of the centred search over every k for a gap just above and just below its
       limit. ``vsweep`` at ss, -40 C.
     - In part: the size step checks g > M/2 for the worse polarity at the code-0 supply, and
       ``tests/test_size.py`` works the centred search over every edge position for a gap just
       above M/2 and just below the search's own limit (M/2 - 1 for even M from 32), with
       ``tests/test_encoder.py`` holding that limit to every edge and older-edge pair. The
       typed-out encoder centres the chain and gives the model's code for every valid pattern,
       and the encoder's bench holds the drawn block to the model at 1.0 and 1.5 V (it misses
       at 1.0 V on timing, finding C1). Waits for ``vsweep`` at ss, -40 C.
   * - D2
     - The launch path alone splits the two polarities by more than a bin.
     - ``launch_path`` OUT rise/fall 4207/3477 ps at ss, -40 C, 1.0 V (730 ps, 1.95 bins of
       374 ps), 1511/1238 ps at tt, 27 C, 1.2 V (1.38 bins) and 705/578 ps at ff, -40 C, 1.5 V
       (1.23 bins). Odd lines of transmission-gate or latch elements add in the same direction.
     - row polarity_split fails at every corner, and the size step refuses every candidate
     - The launch path is balanced by construction, and its rise and fall difference is held
       to a quarter of a bin at every corner, temperature and supply as the project's own row.
       The split is budgeted: launch path 0.25, line 0.25, aperture 0.2 and bins 0.1 bin.
     - Row launch_split, at 1.0, 1.25 and 1.5 V and -40, 27 and 125 C at every corner.
     - Covered: the redrawn cell takes both polarities through the same stages but one
       transmission gate (doc/cells.md), and launch_split passes at every point, at most
       0.149 bins (ff, -40 C, 1.0 V). The line's, the aperture's and the bins' shares wait for
       the size step and ``vsweep``.
   * - D3
     - CI cannot end within 60 minutes on 2 cores as planned.
     - At the measured 0.52 s per simulated ns of ``cell_current`` (290 devices): ``vsweep``
       3,948 ns, ``rfpattern`` 3,960, ``monitor`` 2,750, ``droop`` 450, ``tdrift`` and the
       encoder 365, so 5,966 core-s, with 950 for ``cell_current`` and up to 1,218 for the
       characterisation: 59 to 68 minutes on 2 cores before drc, lvs and pex. Larger netlists run
       slower than that rate.
     - blocks CI
     - Measure s/ns on the extracted sensor early, choose time steps by measurement, give the
       encoder's ngspice bench a fixed list of timing patterns while a logic-level test covers
       every pattern, shrink the characterisation rerun to a subset with an input stamp, and
       project every bench to 2 cores in doc/ci_budget.md.
     - doc/ci_budget.md with the extracted sensor's s/ns. CI wall time.
     - Waits for the sensor and ``vsweep``.
   * - D4
     - Static points read through the encoder model leave most of the hardware search
       untested.
     - M = 48: hardware runs reach codes 2 to 6 and 23 to 48 only. A generator that wires
       position 11 to bin 10 makes codes 8 to 10 read 12 and 11 to 15 read 11, a reversal that
       LVS (schematic and layout from one script), ``vsweep`` and the end-rule patterns all pass.
     - row 1 on silicon
     - A pytest evaluates the generated encoder netlist as logic, cell by cell, over every valid
       pattern (every k, both reference values, every gap from the limit up) against the model.
     - That test.
     - Covered: ``tests/test_encoder_logic.py`` evaluates the typed-out ``tdc_encoder`` netlist
       (54 bins) over 3,186 patterns against the model in CI, and the fault
       ``encoder_swapped_mux``, which swaps two mux inputs in the generator, makes it fail on
       1,620 of them (doc/sensor.md, Encoder). It held every version of the block through the
       timing changes, the registered code adders among them.
   * - D5
     - polarity_split is not measured at 1.25 V.
     - The row asks for both polarities at 1.0, 1.25 and 1.5 V at least, and only the
       multi-launch runs at 1.0 and 1.5 V read both, while a static point is one launch.
     - row polarity_split is not measured as written
     - Static points at 1.25 V run both polarities.
     - ``vsweep`` prints the split at all three supplies.
     - Waits for ``vsweep``.

Also taken in: the stamp that guards a characterisation subset covers the kit's model files and
the simulator's version as well as the netlists and decks; a 2/2/2 split of the search needs
about 35 register bits, not 20, which the encoder's current row must carry; and a droop deep
enough that the measured edge has not passed tap R reads a mid code, so the tap condition holds
down to 0.9 V and the sweep holds codes at 0.9 and 0.95 V to 0.
