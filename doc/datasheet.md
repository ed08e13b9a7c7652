# Datasheet

This datasheet holds the sensor as the size step predicts it. The blocks are not drawn yet, so
every figure below is a prediction from the element models, made by

    weydroopsizer size --mv-per-bin 10

on commit 7109bb9 (`make sizing` writes `sizing/droop_sensor.json` and both figures). How the
prediction is made is in doc/sizing.md.

## Sensor

| item | value |
|---|---|
| delay line | 7 x `dl_buffer_l70` (Wn/Wp 0.42/1.0 um, L 0.7 um) |
| reference tap | output of line stage 4 |
| TDC chain | 54 x `tdc_bin_w64_l35` (inverter Wn/Wp 0.64/1.28 um, L 0.35 um) |
| step at 1.2 V, tt | 11.63, 13.51 and 16.67 mV/bin at -40, 27 and 125 C |
| span, 1.0 to 1.5 V | 50 bins at worst (ss, -40 C), of 50 allowed |
| encoder gap | 27.95 bins at worst (ss, 125 C), more than 27 needed |
| polarity split | 0.327 bins at worst (tt, 125 C) |
| reference tap margin | 1280.5 ps at worst |
| supply current | 418.63 uA at ff, 125 C, 1.2 V, 100 MHz, allowances included; the encoder's figure is the plan's allowance, and the drawn encoder measures 600.5 uA at ff, 125 C (doc/sensor.md, The bench), so the monitor misses row 6 there |

The request of 10 mV/bin is finer than what holds, and the current binds (doc/sizing.md, Result).

## Codes and steps

The launch-phase setting is counted in 1/64 of the period. Codes are those of a rising and a
falling OUT edge, and a step is the least-squares slope of the lower of the two codes over the
sweep supplies (50 mV apart) of the 200 mV window centred at the supply given, in mV/bin.

| corner | temperature (C) | setting | code at 1.0 V | code at 1.25 V | code at 1.5 V | step at 1.1 V | 1.2 V | 1.3 V | 1.4 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 48 | 2 / 2 | 24 / 24 | 44 / 45 | 11.11 | 11.63 | 12.5 | 12.5 |
| tt | 27 | 50 | 2 / 2 | 20 / 20 | 37 / 37 | 13.51 | 13.51 | 14.29 | 15.15 |
| tt | 125 | 52 | 2 / 2 | 16 / 16 | 29 / 29 | 17.86 | 16.67 | 18.52 | 19.23 |
| ss | -40 | 63 | 2 / 2 | 28 / 28 | 52 / 52 | 9.43 | 9.62 | 10.42 | 10.64 |
| ss | 27 | 62 | 2 / 2 | 22 / 22 | 41 / 41 | 12.5 | 12.5 | 12.5 | 13.51 |
| ss | 125 | 63 | 2 / 2 | 17 / 17 | 32 / 32 | 16.67 | 16.67 | 16.67 | 16.67 |
| ff | -40 | 39 | 3 / 2 | 22 / 22 | 40 / 40 | 12.5 | 12.5 | 13.51 | 13.89 |
| ff | 27 | 41 | 2 / 2 | 18 / 18 | 34 / 34 | 15.15 | 15.63 | 15.63 | 15.15 |
| ff | 125 | 44 | 2 / 2 | 15 / 15 | 27 / 27 | 20 | 19.23 | 20 | 20 |

![Predicted code against VDD](figures/size_codes.png)

The file also holds, for each corner and temperature, the supply in mV at the middle of each
code's interval. The codes, settings and supplies in the file are the models', whose sample path
is one spine stage with no trunk, so a drawn sensor of more than eight bins reads lower codes than
these at the upper supplies, and the table is not for reading a supply back until `vsweep` has
measured the sensor. As a failing case: a sensor assembled from these cells and calibrated at
1.0 V reads the supply low through the table, by several codes, at every corner and temperature.

## Current

| item, at ff, 125 C, 1.2 V, 100 MHz | uA |
|---|---|
| launch path | 8.53 |
| delay line | 9.5 |
| bins with their latches' captures | 96.75 |
| reference latch, as one more bin | 1.79 |
| REF buffers in the encoder | 12.31 |
| CLK buffer, pulse and first spine stage | 22.27 |
| further spine stages | 69.51 |
| allowance: encoder | 66.88, the plan's allowance; the drawn encoder measures 600.5 uA at ff, 125 C (doc/sensor.md, The bench), so the monitor misses row 6 there |
| allowance: routes to the search trees | 21.09 |
| allowance: logger | 55 |
| allowance: register file | 55 |
| total | 418.63 |

The allowances are the plan's figures, for the parts not drawn yet and for the drawn encoder.

## Step against current

Every candidate that holds, at its fewest bins, with those that hold on every condition but the
current as hollow points. Only the wider bins reach below about 15 mV/bin, and the 1.0/2.0 um
bin's finer steps pass the current limit.

![Feasible step against predicted current](figures/size_step_current.png)
