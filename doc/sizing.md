# The size step

`weydroopsizer size --mv-per-bin 10` sizes the sensor from the committed models in
`data/models.json` and the energy and leakage in `data/characterisation/`. It tries every pair
of line element and bin element, every line length N from 1 to 64, every reference tap R from 1
to N and every bin count M up to 64, predicts the codes of both launch polarities at every
corner and temperature, and keeps a candidate only when every condition below holds at all nine
of them. It writes `sizing/droop_sensor.json` and, with `--plots doc/figures`, the two figures of
the datasheet. The committed file is made by `make sizing`, and a test holds it to a fresh run.

| option | default | range |
|---|---|---|
| `--mv-per-bin` | (required) | the specification's row 3, 5 to 20 mV/bin |
| `--vmin`, `--vmax` | 1.0, 1.5 V | 1.0 to 1.1 V and 1.3 to 1.6 V, on 50 mV steps |
| `--max-bins` | 64 | 8 to the span row's 64 |
| `--clock-mhz` | 100 | 10 to 100 MHz |
| `--current-ua` | 450 | above 0, at ff, 125 C, 1.2 V with the allowances below |

A request outside these ranges, a models file or characterisation that is missing or cannot be
read, and a request that no candidate meets each stop with a message and write nothing.

## How a code is predicted

The launch edge leaves LAUNCH phi before the CLK edge that samples it. It takes the launch path
(`launch_path`, with the row of OUT's sense), N line stages, and then the bins. Each stage and bin
takes the model of the edge sense at its input, so an inverting element alternates between its
rise and fall models. A bin's latch takes the edge when the bin's output, plus the aperture of
that output's sense (`tdc_latch`), arrives before P falls (`clk_spine`, its fall row). That row is
one spine stage with its eight bins; the further spine stages that a sensor of more than eight bins
hangs on `tdc_pulse`, and the trunk that carries PULSE_N to them, are not modelled. The code is
the number of latches that take the edge. Between whole codes the position runs on linearly to
the next latch's capture time, so the position is a continuous curve whose floor is the code.
This is the plan's k(V) = (phi + S - L - D - a) / t worked bin by bin, with each edge's own
delays. The search evaluates every line length at once on a 10 mV supply grid from 0.9 V, and
`position_at()` in `src/weydroopsizer/size.py` works one point out stage by stage; a test holds
the two to each other for the winner at every point.

### Launch-phase setting

The setting is calibrated as doc/sensor.md has it: the least whole setting (1/64 of the period,
156.25 ps at 100 MHz) at which the lower of the two polarities' codes at vmin is 2 or more. The
tool does this at every corner and temperature, and the file gives the setting modulo 64 and the
phase it stands for. A code at a sweep supply is the lower of the two polarities' codes, as in
calibration, and the file carries both polarities for the sweep bench.

## Conditions

| condition | kept when | evaluated |
|---|---|---|
| tap | the reference latch at stage R takes the measured edge at least one set-up before its sampling instant and the next edge at least one set-up after it; the latch's set-up is its aperture, so the measured edge must reach stage R's output two apertures before P falls, and the next edge, a period later with the other polarity, no earlier than P falls | both polarities, the whole grid from 0.9 V to vmax |
| step | the least-squares step of the lower code over the sweep supplies from 1.1 to 1.3 V lies within 5 to 20 mV/bin | tt at -40, 27 and 125 C |
| polarity | the two polarities' positions differ by less than one bin | every sweep supply |
| gap | the older edge, launched a period earlier with the other polarity, lies more than M/2 bins beyond the measured one, for the worse polarity, at the supply where that polarity's position crosses 0 | each polarity; a position that does not reach 0 above 0.9 V fails |
| span | the highest code at vmax less the lower code at vmin is at most M - 4 | at the calibrated setting |
| top | the higher polarity's code at vmax, with the setting one step later, is at most M - 1 | as above |
| current | the predicted current at ff, 125 C, 1.2 V is within `--current-ua` | once |

The gap rule is the plan's, for the chain centred in the search's 64 positions (doc/sensor.md).
The encoder model in `src/weydroopsizer/encoder.py` shows that the centred search is exact for a
somewhat smaller gap, 23 bins at M = 48 and 31 at M = 64 (M/2 - 1 for even M from 32 up), so the
rule keeps about a bin of margin. `tests/test_size.py` works the search over every edge position
for a gap just above M/2, where both keep the candidate, and for a gap just below the search's
own limit, where both refuse it.

Of the candidates that hold, the winner is the one whose step at 1.2 V, tt, 27 C is nearest the
request. Ties go to the least predicted current, then the fewest bins, then the shortest line,
then the line element's name and the bin element's name in alphabetical order. For each line
length the fewest bins that hold are taken, since more bins only add current. The tap is the one
with the widest margin over every corner and temperature, the lowest R on a tie.

A request finer or coarser than every candidate that holds gets the nearest candidate, and the
command and the file say which condition binds: of the line lengths whose step is nearer the
request, those that fail the fewest conditions are counted, and the condition they fail most
often is named, with the nearest one's figure. A request that no candidate meets fails with the
condition that binds once the others are met, and the best figure reached.

## Current

The current is predicted at ff, 125 C, 1.2 V, where it is highest, from the characterised energy
and leakage of each cell with its activity, and the plan's allowances (the plan, section Current
budget) for what is not drawn yet:

| item | from |
|---|---|
| launch path | `launch_path`, energy per period and leakage, the mean of its two rows |
| delay line | N times a line element, one edge a period, the mean of its rise and fall energy and leakage |
| bins | M times a bin element, one edge a period, and the latch's energy when Q takes a new value (`tdc_latch`) |
| reference latch | one more bin |
| REF buffers in the encoder | 205.1 fF from the supply each time REF rises, every other period: the drawn encoder's REF input buffer and REF buffer with `ref_in`, REF's buffered copy and their inner nodes (extracted wiring and Cox W L, doc/sensor.md) |
| CLK buffer, pulse and first spine stage | `clk_spine` less the leakage of its eight `tdc_bin_l35`, which the bins count already |
| further spine stages | ceil((M + 1) / 8) - 1 times `tdc_clock`, less its eight bins' leakage |
| encoder (allowance) | 65 uA at 48 bins and 70 uA at 64, on a line through them |
| routes to the search trees (allowance) | 25 uA at 64 bins, in proportion to M |
| logger, register file (allowances) | 55 uA each |

The last spine stage is counted with eight bins' clock load even when it drives fewer, and the
trunk that carries PULSE_N to each stage, with the input gates of each further stage, is in
neither `clk_spine` nor `tdc_clock`, so it is not counted.

## Result

`weydroopsizer size --mv-per-bin 10` on the committed models (commit 7109bb9):

| rank | line | N | R | bins | M | step at 1.2 V, tt, 27 C | current |
|---|---|---|---|---|---|---|---|
| 1 | `dl_buffer_l70` | 7 | 4 | `tdc_bin_w64_l35` | 54 | 13.51 mV/bin | 418.6 uA |
| 2 | `dl_buffer_l50` | 13 | 7 | `tdc_bin_w64_l35` | 56 | 13.51 mV/bin | 441.3 uA |
| 3 | `dl_tgate_l50` | 10 | 5 | `tdc_bin_w64_l35` | 55 | 13.89 mV/bin | 422.2 uA |
| 4 | `dl_buffer_l50` | 12 | 6 | `tdc_bin_w64_l35` | 51 | 14.29 mV/bin | 416.1 uA |
| 5 | `dl_tgate_l35` | 17 | 9 | `tdc_bin_w64_l35` | 54 | 14.29 mV/bin | 428.5 uA |

No candidate reaches 10 mV/bin. The finest that holds is 13.51 mV/bin, and the current binds: of
the 1,455 line lengths nearer the request, 4 fail only one condition and 3 of those fail the
current. The nearest, `dl_buffer_l50` x 12 with 64 bins of `tdc_bin_w100_l35` at 12.50 mV/bin, is
predicted at 500.5 uA against 450 uA. A finer step needs more bins for the same span at ss,
-40 C, where the supply moves the code most, and more bins need a larger gap, which the
0.64/1.28 um bin cannot give; the faster 1.0/2.0 um bin gives the gap but passes 450 uA first
(doc/figures/size_step_current.png, hollow points). The winner's span at ss, -40 C is 50 bins of
the 50 its 54 bins allow, and its gap at ss, 125 C is 27.95 bins against 27.

## Worked examples

One code at tt, 27 C, 1.2 V, OUT rising, for the winner, from the model parameters in
`data/models.json` (t = k V / (V - vt)^a):

| term | element and row | k, vt, a | at 1.2 V |
|---|---|---|---|
| phi | setting 50 of 64 | | 7812.5 ps |
| S | `clk_spine`, fall | 838.85, 0.5121, 1.6994 | 1900.8 ps |
| L | `launch_path`, rise | 287.32, 0.5791, 1.5465 | 720.5 ps |
| D | 7 x `dl_buffer_l70`, rise | 408.37, 0.4390, 1.8597 | 7 x 814.4 = 5700.4 ps |
| a | `tdc_latch`, mean of rise and fall | 100.38, 0.6010, 1.8186 and 113.38, 0.5726, 1.6145 | (306.0 + 288.8) / 2 = 297.4 ps |
| t | `tdc_bin_w64_l35`, mean of rise and fall | 77.261, 0.5437, 1.5934 and 86.838, 0.4371, 1.7425 | (181.4 + 167.0) / 2 = 174.2 ps |

k = (7812.5 + 1900.8 - 720.5 - 5700.4 - 297.4) / 174.2 = 17.20, and the tool's bin-by-bin
position is 17.19, so the code is 17 either way. Taking P's rising row for S (866.6 ps) instead
would give 11.3, and a bin of twice the delay 8.6, so the test (`test_one_code_worked_by_hand`,
within 0.1 bin) catches either.

One current item, the delay line of the winner at ff, 125 C, 1.2 V and 100 MHz: `dl_buffer_l70`
draws 15.84 fJ on a rising and 15.54 fJ on a falling input and leaks 49.6 nA, so a stage takes
15.69 fJ x 100 MHz / 1.2 V + 0.0496 uA = 1.357 uA, and seven take 9.50 uA, as the tool predicts
(`test_one_current_item_worked_by_hand`). As a second figure for the bins, one `tdc_bin_l35` with
its capture and an eighth of a `tdc_clock` comes to 3.06 uA by these items, against the 3.40 uA
that the cell_current bench measures for a bin with its share of the spine (row bin_current,
doc/cells.md), 10 % lower. The bench also loads each Q with 2 fF for the encoder's inputs, which
the prediction counts in the routes allowance (about 0.12 uA a bin at one Q edge a period); the
rest of the difference, about 0.2 uA a bin, is not accounted for.
