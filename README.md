# weydroopsizer

weydroopsizer sizes an all-digital supply-droop sensor on SKY130: a supply-sensitive delay line
feeding a TDC chain of inverter bins, whose thermometer edge moves with VDD. The sizing tool
predicts the sensor from element models fitted to ngspice characterisation of the drawn cells,
and two drawn blocks prove it: the sensor, and a dual-port 16 x 8 register file that logs its
codes and high and low watermarks. The specification table is
`signoff/droop_monitor.limits.toml`, a locked copy that is never edited here.

To size the sensor from a fresh clone with the committed models (no simulator needed):

    python3 -m venv build/venv && build/venv/bin/pip install . && build/venv/bin/weydroopsizer size --mv-per-bin 10

It prints the best candidates and what binds the request, and writes `sizing/droop_sensor.json`
(doc/sizing.md; the predicted datasheet is doc/datasheet.md).

The work so far is the leaf cells that every block stands on, and the first three steps of the
sizing tool: characterisation of every element of the sensor on its extracted netlist, the delay
models fitted to it, and the size step. The blocks come next, and `signoff/pending` lists
everything of the specification that is not built or not met yet.

| cell | contents |
|---|---|
| `dl_buffer` | delay-line buffer, two lvt inverters |
| `dl_latch` | delay-line open latch: transmission gate held on, two inverters, keeper held off |
| `dl_tgate` | delay-line transmission gate held on, with its restoring inverter |
| `tdc_latch` | the TDC's pulsed sampling latch: D, P, PB, Q |
| `tdc_bin` | one TDC bin: an inverter driving the next bin and its own `tdc_latch` |
| `tdc_pulse` | root of the sampling-clock spine: the sampling pulse, as PULSE_N, from CLK |
| `tdc_clock` | one spine stage: P and PB for eight bins from PULSE_N |
| `dff` | rising-edge D flop for registers |
| `tdc_bin_buffer` | a TDC bin whose element is a buffer, with its own `tdc_latch` |
| `launch_path` | LAUNCH's input buffer and a toggle that launches one edge a period, both polarities through the same stages |
| `clk_spine` | CLK's input buffer, `tdc_pulse` and one `tdc_clock` driving eight bins |
| `dl_*_l35`, `_l50`, `_l70`; `tdc_bin*_l35`, `_l50`, `_l70`; `tdc_bin_w64_l35`, `tdc_bin_w100_l35` | the line elements and bins at fixed W and each L the size step may choose, and the bin at Wn/Wp 0.64/1.28 and 1.0/2.0 um, for characterisation |
| `inv`, `nand2`, `nor2`, `xor2`, `mux2` | the encoder's lvt gates, the mux with its own select buffer, drawn in the common row |
| `sel_buf` | the encoder's driver for eight mux selects, drawn in the common row |
| `tdc_encoder` | the centred binary search over the sampled bins, typed out by `cells/tdc_encoder.py` for the committed sizing and drawn from the same instances by `layout/encoder.py` (doc/sensor.md) |

Sizes and the reasons for them are in `doc/cells.md`.

## Set-up

The project needs these tools on PATH, with the SKY130 kit (sky130A) under `$PDK_ROOT`:

- `signoff`, the sign-off command. It judges the layouts, netlists and benches against the
  specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
  means that everything that failed is on `signoff/pending`.
- Magic (device generation, DRC and extraction through `signoff`), netgen (LVS), xschem
  (netlists), ngspice (benches), KLayout.

Python packages are listed in `requirements.txt` (klayout for the layout scripts and pytest for
the tests). The sizing tool is the package `weydroopsizer` in `src/`, which uses NumPy, SciPy and
matplotlib:

    python3 -m venv build/venv
    build/venv/bin/pip install -r requirements.txt
    build/venv/bin/pip install .
    export PATH=$PWD/build/venv/bin:$PATH

## The sizing tool

`weydroopsizer` runs from the project's root, and each subcommand has `--help`.

| command | reads | writes |
|---|---|---|
| `weydroopsizer characterise` | the extracted netlists of the element cells (it runs `signoff extract` first) | `data/characterisation/ELEMENT.csv`: rise and fall delay, energy per transition and leakage, VDD 0.9 to 1.6 V, tt ss ff, -40 27 125 C |
| `weydroopsizer fit` | the characterisation | `data/models.json` (t = k V / (V - Vt)^a for each element, corner, temperature and edge, with its worst residual from 1.0 to 1.5 V), `data/fit_report.txt`, `data/plots/ELEMENT.png` |
| `weydroopsizer compare` | two characterisations and two model files | the differences past 0.5 % |
| `weydroopsizer size --mv-per-bin 10` | `data/models.json`, the energy and leakage in `data/characterisation/`, the specification's limits | `sizing/droop_sensor.json`: elements, line length, tap, bins, launch-phase setting, predicted codes, steps and current, a correction table, the ranking; with `--plots DIR`, `size_codes.png` and `size_step_current.png` |

`make characterise` builds the views and writes the committed data again, and `make sizing`
writes the committed sizing and the datasheet's figures in `doc/figures/`. The files in `data/`
and `sizing/` are generated, and say so. What each element is and how it is simulated is in
`doc/characterisation.md`.

## Build and test

    make check

builds every view (`make views`: schematics and netlists with xschem, devices with Magic's
generator, layouts with the KLayout scripts in `layout/`, all into `build/`), holds every netlist
to the project's device rules (`make rules`), runs `signoff run signoff/droop_monitor.toml`
whole, characterises every element again and fits it into `build/` and holds both to the
committed files (`make models-check`), runs the tests with pytest, and prints `signoff/pending`. `.ci/run` installs what CI
needs and calls `make check`. The measured time of each step is in `doc/ci_budget.md`.

The device rules (`cells/device_rules.py`) are ours, not signoff's. Every MOSFET must be at
least 0.42 um wide per finger, the devices drawn directly in a delay-line or bin element
(subcircuits named `dl_*` and `tdc_bin*`) must be lvt with L of at least 0.35 um, and no
instance of one of our own subcircuits may carry `m=`. A violation stops the build with the
netlist, the subcircuit, the instance and the rule, and a netlist that cannot be read in full
stops it too.

The element sizes are Makefile variables (`ELEMENT_WN`, `ELEMENT_WP`, `ELEMENT_L` for the line
elements and `BIN_WN`, `BIN_WP`, `BIN_L` for the bin's inverter), for example

    make views ELEMENT_WP=1.2

The committed schematics in `cells/` are typed out by `cells/schematics.py` at the default
sizes, and sign-off checks that they equal the ones just built.

## Benches

| bench | what it measures | rows |
|---|---|---|
| `benches/cells.sp` | loaded delays, CLK to Q and leakage of the leaf cells | none; run by hand with `signoff sim` |
| `benches/cell_current.sp` | bin and dff supply current, sampling-latch errors (counted by `benches/latch_check.py`), bin delay with the latch open and closed | the project's own bin_current, dff_current, latch_errors, latch_checks, bin_open_closed |
| `benches/launch.sp` | the launch path's OUT rise against fall in bins of `tdc_bin` (read by `benches/launch_split.py`), and its supply current | the project's own launch_split, launch_current |
| `benches/latch_timing.sp` | latch and dff D to Q, CLK to Q, set-up and hold | none; run by hand with `signoff sim` |
| `benches/elements.sp` | delays of `dl_buffer_l35` and `tdc_bin_l35` as the tool characterises them | none; `tests/test_characterisation_check.py` runs it with `signoff sim` and holds the characterisation to it |
| `benches/encoder_timing.py` | each encoder stage's latest settling against its window and earliest change after CK, and the codes of 12 samples, on the schematic or the extracted netlist | none; run by hand after `make netlists`, and `signoff extract` for the extracted block (doc/sensor.md, Timing) |
| `benches/encoder.py` | `tdc_encoder` driven as the sampling latches drive it at 100 MHz: 16 samples whose codes are compared with the model, and the block's supply current | the project's own encoder_errors, encoder_checks, encoder_current |
| `benches/latch_clk_q.sp` | the sampling latch's CLK to Q, as `benches/latch_timing.sp` measures it, for `data/latch_clk_q.csv` | none; `benches/latch_clk_q_table.py` runs it at every point of the encoder bench |
| `benches/aperture.sp` | whether the sampling latch takes D 10 ps either side of a given aperture | none; run by the same test with the committed apertures |

## Layout

| path | contents |
|---|---|
| `layout/devices.tcl` | draws every device in use with Magic's generator, one GDS each |
| `layout/kit.py` | layers, rules and drawing helpers |
| `layout/row.py` | the common row: rails, taps, wells, device bands |
| `layout/elements.py` | the delay-line elements |
| `layout/latch.py` | the sampling latch and the TDC bin |
| `layout/spine.py` | the pulse generator and the spine stage |
| `layout/flop.py` | the dff |
| `layout/launch.py` | the launch path |
| `layout/sample.py` | the sample path |
| `layout/gates.py` | the encoder's gates and its select driver |
| `layout/encoder.py` | the encoder block, placed and wired from the instances `cells/tdc_encoder.py` types out |
| `layout/assemble.py` | command line: one cell's layout, or its device list |

The layout scripts take their device tables from `cells/schematics.py`, so the Makefile runs
`layout/assemble.py` with `cells/` on `PYTHONPATH`. A run by hand needs the same, with
`DEVICE_DIR` naming the folder of generated devices:

    PYTHONPATH=cells DEVICE_DIR=build/devices python layout/assemble.py dff --gds build/gds/dff.gds

The encoder's layout also reads the package's encoder model, so it needs `src/` on `PYTHONPATH`
as well (`PYTHONPATH=cells:src`).

Design notes and reviews are in `doc/`.
