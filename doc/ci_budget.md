# CI budget

CI must end within 60 minutes, and the plan's target for the whole sign-off run is 45 minutes
(the plan, section CI time). Today CI builds and signs off 35 cells, among them the encoder
block, runs four benches, `cell_current` 27 times, `launch` 36 times, `encoder` 27 times and
`ref_drive` 18 times, and characterises every element again for `make models-check`. This
document is renewed by every issue that adds a bench or a block, with the seconds measured on the
extracted netlists.

## Characterisation

`make check` reruns the whole characterisation, 189 ngspice processes (21 elements, 3 corners,
3 temperatures, 15 supplies each), then the fit, and compares both with the committed files. The
full rerun fits the budget, so no subset is chosen. The wall time of the characterisation alone,
on this machine (8 cores as `nproc` reports them, AMD EPYC), from the project's root after
`make views`:

| command | jobs | seconds |
|---|---|---|
| `/usr/bin/time -f %e weydroopsizer characterise --jobs 8` | 8 | 166.6 |
| `/usr/bin/time -f %e weydroopsizer characterise --jobs 2 --no-extract --out build/char2 --runs build/characterise2` | 2 | 608.8 |

Both ran on commit c9a5369's decks, before the two wider bins and the spine stage added 27
processes. The first wrote the committed data, and the second gave the same values within 0.5 %
by `weydroopsizer compare`. The nine aperture searches are the longest runs, about a minute each,
and start first.

The whole of `.ci/run` on commit 689e6a9, in a fresh clone with a copy of the shared folder
beside it, under `env -i` with only PATH, PDK_ROOT and an empty HOME set, took 379.4 s
(`/usr/bin/time -f %e bash .ci/run`), of which the characterisation in `make models-check` took
174 s by its own progress lines and sign-off's spec check 121 s.

The goal of 3 minutes on 8 cores is met. On the 2 cores that the workplace's machine note gives,
the rerun would add about 10 minutes to CI, and with the `cell_current` runs (about 8 minutes
there) and the `launch` runs (about a minute there) CI would take about 22 minutes by these
figures.

The whole of `.ci/run` on commit f120a1f, the first with the encoder block drawn, in a fresh
clone with a copy of the shared folder beside it and CI=true set, took 463.9 s
(`/usr/bin/time -f %e bash .ci/run`). Sign-off's drc, lvs and pex of the 35 cells took 10, 8 and
8 s, the spec check 134 s, and the characterisation 211 s by its own progress lines.

## The cell_current bench

`benches/cell_current.sp` feeds the project's own rows, which `signoff run` judges at every
corner (tt, ss, ff) and temperature (-40, 27, 125 C) at 1.2 V for the currents, 1.0 and 1.5 V for
the latch errors and 1.0 V for the bin's load, so 27 runs. One run simulates 19 ns, then 45 ns,
of 16 bins, 2 spine stages, a pulse generator, 8 latches and a dff (about 290 devices).
Measured on commit c0fa36f in a fresh clone with a copy of the shared folder beside it, under
`env -i` with only PATH, PDK_ROOT and an empty HOME set, one run each:

| step | command | seconds |
|---|---|---|
| the whole of `.ci/run` | `/usr/bin/time -f %e bash .ci/run` | 144.9 |
| sign-off's spec check, 27 runs of `cell_current` with `benches/latch_check.py` after each | `seconds` of spec in report.json | 129.2 |
| one run at tt 27 C 1.2 V, extracted, outside CI | `signoff sim signoff/droop_monitor.toml cell_current --corner tt --at temp=27 --at vdd=1.2` | 31.7 |
| one run at ss -40 C 1.0 V | as above | 37.4 |
| one run at ff 125 C 1.2 V | as above | 37.5 |

The 27 runs take about 950 s of one core, so on the 2 cores that the workplace's machine note
gives they would take about 8 minutes. Signoff ran them in parallel here.

## The launch bench

`benches/launch.sp` feeds the rows launch_split (1.0, 1.25 and 1.5 V) and launch_current (1.2 V)
at every corner and temperature, so 36 runs. One run simulates 31 ns of the launch path, two
line elements and three bins (about 90 devices) at a 5 ps step, and `benches/launch_split.py`
reads the edges after it. The ngspice process of one run, started by hand in its run folder
(`/usr/bin/time -f %e ngspice -b run.sp`, ff 125 C 1.2 V, commit 843d099), took 3.25 s, so the
36 runs take about 120 s of one core, about a minute on 2 cores. `signoff sim` of one run, with
its own extraction, takes 6 to 7 s.

## The size step

The size step runs in the tests twice (the committed sizing made again, and the search that the
other size tests read), about 1 s each. It is timed with

    /usr/bin/time -f %e weydroopsizer size --mv-per-bin 10 --out build/droop_sensor.json

On commit 9c6127f, three runs on this machine took 1.28, 1.09 and 1.06 s for the whole process,
and the search inside it (loading the models, and every pair at every corner and temperature,
as the command prints it) 0.54, 0.50 and 0.48 s. The search evaluates 72 element pairs at 64
line lengths at 9 corner and temperature points, 41,472 evaluations, which cover 9,135,360
candidates with every tap and bin count, so about 80,000 evaluations and 18 million candidates a
second at 0.50 s. The goal of the whole search in under a second is met.

## The encoder's logic test

`tests/test_encoder_logic.py` evaluates the typed-out `tdc_encoder` over 3,186 patterns in about
1 s of pytest, and sign-off's faults step runs it once more on a copy with the swapped-mux fault,
after `make netlists` there; the faults step took 7 s with both faults
(`signoff run signoff/droop_monitor.toml --only faults`, commit be0bee7). No simulator runs in
either. `benches/encoder_timing.py`, which replaced `benches/encoder_stage1.py`, is run by hand, not
in CI.

Before the encoder's own bench was built (below), its cost was estimated. The schematic block (178
instances, about 1,800 devices, no wiring) takes 70 s of one core for the 40 ns of
`benches/encoder_stage1.py` at ss, -40 C, 1.0 V with its 50 ps step (`/usr/bin/time -f %e ngspice -b
stage1.sp`, commit be0bee7, the machine otherwise idle), so 1.75 s a simulated ns. The same deck at
a 10 ps step gave the same settling within 0.2 %. A bench of about 16 samples runs 19 periods, 190
ns, so about 330 s a run before the extracted wiring, and its rows ask for 18 runs (1.0 and 1.5 V,
three temperatures, three corners) and 9 more at 1.2 V for the current. That is about 1.9 core-hours
(18 runs of 330 s and 9 of about 90 s), 56 minutes on 2 cores, against the 60 minutes of the whole
CI. The bench therefore needs a leaner plan before it is written, for example fewer samples per run
with the binding patterns chosen per supply, or the first stage alone for the patterns whose later
stages have a full period; the logic test already covers every pattern's function. The bench
as built keeps every sample and found the step to be the cost instead (The encoder bench, below).

## The encoder bench

`benches/encoder.py` feeds the rows encoder_errors and encoder_checks (1.0 and 1.5 V) and
encoder_current (1.2 V) at every corner and temperature, so 18 code runs and 9 current runs on
the extracted block (178 cells, 1,861 devices, 9,792 extracted capacitors). A code run simulates
191 ns (16 samples and the three periods the pipeline needs after the last), and a current run
101 ns (two edges of five samples each).

Most of the cost was the time step. The deck saves only VDD, its current and the CODE outputs, and
runs `tran 50p STOP 0 1n`, so the quiet part of each period steps up to 1 ns, at ngspice's
default tolerances. The first four samples of a code run (71 ns) were run once each way, by hand
with `/usr/bin/time -f %e ngspice -b encoder.sp` in a folder written by the bench's deck code:

| point | deck | seconds | codes | CODE edges after CK | current per period |
|---|---|---|---|---|---|
| ss, -40 C, 1.0 V | 5 ps step, 5 ps max step | 837.5 | 0, 0, 0, 0 | | |
| ss, -40 C, 1.0 V | 50 ps step, 1 ns max step | 48.4 | 0, 0, 0, 0 | | |
| ss, -40 C, 1.0 V | as above with reltol 3e-3 and trtol 15 | 43.5 | 126, 58, 9, 0 | | |
| ff, -40 C, 1.5 V | 5 ps step, 5 ps max step | 691.4 | 43, 42, 26, 27 | 470 to 610 ps | 66.4 to 455.1 uA |
| ff, -40 C, 1.5 V | 50 ps step, 1 ns max step | 76.6 | 43, 42, 26, 27 | 17 to 19 ps later, at most 4.0 % | -1.2 to +4.4 % |

The long step gives the same codes as the 5 ps step, with CODE edges and the current of each period
within a few per cent. The looser tolerances changed the codes of the failing corner, so they are
not used. The zeros at ss, -40 C, 1.0 V are the block's misses at that corner (doc/sensor.md). A
run that is only the set-up (0.5 ns) takes 7.4 s, most of it reading the models.

One run of each kind through signoff, on commit 3ee57aa with up to two other simulations running
on the machine, timed with `/usr/bin/time -f %e signoff sim signoff/droop_monitor.toml encoder
--corner C --at temp=T --at vdd=V` (extraction of the block included):

| run | seconds |
|---|---|
| code run, ss, -40 C, 1.0 V | 129.2 |
| code run, ff, -40 C, 1.5 V | 147.7 |
| current run, tt, 27 C, 1.2 V | 93.0 |
| ngspice alone, code run at ss, -40 C, 1.0 V, by hand | 108.0 |

Taking 148 s for each code run and 93 s for each current run, the 27 runs need about 3,500 s of
one core, about 29 minutes on the 2 cores that the workplace's machine note gives. With today's
CI of about 22 minutes there, CI would take about 51 minutes against the 60-minute limit, which
leaves about 9 minutes.

The block then grew to 240 cells and 2,570 devices (doc/sensor.md, Encoder). On commit 68d1029,
with the machine otherwise idle and the two runs side by side, one run of each kind took:

| run | command | seconds |
|---|---|---|
| code run, ss, -40 C, 1.0 V | `/usr/bin/time -f %e signoff sim signoff/droop_monitor.toml encoder --corner ss --at temp=-40 --at vdd=1.0` | 274.4 |
| current run, ff, 125 C, 1.2 V | the same with `--corner ff --at temp=125 --at vdd=1.2` | 177.6 |

The whole of `.ci/run` on that commit, in a fresh clone with a copy of the shared folder beside it,
under `env -i` with PATH, PDK_ROOT, CI=true and an empty HOME, took 1418.7 s on 8 cores, of which
sign-off's spec check took 1048 s against 134 s before the encoder bench. Taking the two runs
above for every code and current run, the 27 encoder runs need about 18 x 274 + 9 x 178 = 6,500 s
of one core, about 54 minutes on 2 cores, so CI would take about 76 minutes there against the
60-minute limit. That is a miss. The figures are upper ones, because the runs at 1.5 V and at
the fast corner step faster than the one at ss, -40 C, 1.0 V, but no run at those points was
timed apart. The plan's lever for this, the characterisation rerun as a fixed subset under a
stamp, would save about 10 minutes on 2 cores, which is not enough alone, and is not taken yet.

All 27 runs on commit 7109bb9 (242 cells, 2,582 devices), timed with the shell's `time` around
`signoff sim signoff/droop_monitor.toml encoder` on 8 cores, with four timing runs
of `benches/encoder_timing.py` beside them for the first few minutes, took 765 s of wall time and
4,853 s of user CPU time. That is about 40 minutes on 2 cores, so by this figure CI would take
about 62 minutes there before the `ref_drive` bench below, still past the 60-minute limit.

## The ref_drive bench

`benches/ref_drive.sp` feeds the rows ref_lost and ref_checks at tt, ss and ff, -40 and 125 C, 1.0
and 1.5 V, so 12 runs, and ref_lost_mid at 1.2 V, -40 and 27 C, 6 more. One run simulates 65 ns of
the extracted encoder with one reference latch, a pulse generator, a spine stage and seven load
latches, at a 20 ps step with a 0.1 ns largest step, and `benches/ref_check.py` reads it after.
The largest step was 0.5 ns before, and that step lost samples that finer ones keep
(doc/sensor.md, REF from the reference latch). With the deck of commit 5c97c53, the 27 runs of
`signoff sim signoff/droop_monitor.toml ref_drive --at vdd=1.0,1.2,1.5 --at temp=-40,27,125`,
timed with the shell's `time` on 8 cores beside one more ngspice run, took 726 s of wall time and
4,471 s of user CPU time, about 166 s a run against about 72 s with the 0.5 ns step. The 18 runs
of CI then take about 3,000 s of one core, about 25 minutes on 2 cores, so CI would take about
87 minutes there against the 60-minute limit. Nearly all of a run is the encoder's 2,582
devices, although only its REF nets move.

`benches/encoder_timing.py` is run by hand, not in CI. One run simulates 151 ns (12 samples and
three periods) at a 20 ps step with a 0.5 ns largest step and saves every register input. It
took 160 to 170 s with three runs side by side, and about 4 minutes with `--trace`, which saves
every cell output, with four runs side by side.

The latch CLK to Q that the bench reads come from a committed table, so CI does not run
`benches/latch_clk_q.sp`. `python3 benches/latch_clk_q_table.py` runs it at its 27 points in
about 70 s on two cores, against about 200 s a point for `benches/latch_timing.sp`.

## Earlier steps

The table below predates the `cell_current` bench and the new cells. Its views, device rules,
drc, lvs and pex steps have grown by about a second each with eight cells in place of five
(drc 4.0 s, lvs 0.8 s, pex 0.8 s, faults 0.9 s in the run above).


Measured on commit b387281 on this machine (8 cores as `nproc` reports them, AMD EPYC, 23 GiB),
each time in a fresh clone with a copy of the shared folder beside it, under `env -i` with only
PATH (the system's folders), PDK_ROOT and an empty HOME set.
The steps were timed one by one with `/usr/bin/time -f %e`, in the order CI runs them, in three
clones, and the whole of `.ci/run` in three others. The table gives the median and the range.

| step | command | seconds |
|---|---|---|
| venv | `python3 -m venv build/venv` | 2.6 (2.5 to 2.9) |
| pip | `build/venv/bin/pip install -q --upgrade pip`, then `-q -r requirements.txt` | 5.5 (4.5 to 5.6) |
| views | `make views PYTHON=python KLAYOUT_PYTHON=python` | 2.7 (2.6 to 2.7) |
| device rules | `make rules PYTHON=python` | 0.04 |
| sign-off, whole | `signoff run signoff/droop_monitor.toml` | 5.5 (4.7 to 5.9) |
| of which drc | `seconds` of the check in report.json | 4.0 (3.4 to 4.3) |
| of which lvs | as above | 0.7 (0.6 to 0.8) |
| of which pex | as above | 0.7 (0.6 to 0.8) |
| of which rebuilt | as above | 0.1 |
| of which faults (one planted fault) | as above | 0.8 (0.7 to 0.8) |
| pytest | `python -m pytest -q tests` (32 tests) | 2.7 (2.6 to 2.8) |
| the whole of `.ci/run` | `/usr/bin/time -f %e bash .ci/run` | 19.2 (17.1 to 19.9) |

The checks' seconds add up to more than the sign-off run's wall time (6.3 s against 5.5 s), so
some of them overlap. The medians of the steps add up to 19.0 s, against 19.2 s for the whole
run.

## Benches outside CI

The cell bench (`benches/cells.sp`) and the timing bench (`benches/latch_timing.sp`) feed no
row, so `signoff run` notes them and does not run them. One run of the cell bench at one corner,
temperature and supply takes:

| run | seconds |
|---|---|
| `signoff sim signoff/droop_monitor.toml cells --corner tt --at temp=27 --at vdd=1.2` (extracted) | 13.7 |
| the same with `--schematic` | 9.7 |

These were timed with the shell's `time` on commit 04e494c, before the flop supply current was
added to the bench.

One run of `signoff sim signoff/droop_monitor.toml latch_timing` on the extracted cells took
215 s at ss -40 C 1.0 V and 183 s at ff -40 C 1.5 V on commit c0fa36f's cells (74 transient runs,
most of them the bisections), timed with `/usr/bin/time`.
