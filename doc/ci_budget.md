# CI budget

CI must end within 60 minutes, and the plan's target for the whole sign-off run is 45 minutes
(the plan, section CI time). Today CI builds and signs off the five leaf cells and runs no bench,
so it takes well under a minute. This table is renewed by every issue that adds a bench or a
block, with the seconds measured on the extracted netlists.

## Measured steps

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

The cell bench (`benches/cells.sp`) feeds no row yet, so `signoff run` notes it and does not run
it. One run of it at one corner, temperature and supply takes:

| run | seconds |
|---|---|
| `signoff sim signoff/droop_monitor.toml cells --corner tt --at temp=27 --at vdd=1.2` (extracted) | 13.7 |
| the same with `--schematic` | 9.7 |

These were timed with the shell's `time` on commit 04e494c, before the flop supply current was
added to the bench.
