# Droop sensor: rules for the parts still to build

The sensor itself (line, TDC chain, encoder, code register) and its `vsweep` bench are not built
yet; the size step that sizes them is (doc/sizing.md). A second review of the plan (doc/design_review.rst, findings R2-1 to R2-9) changed how the
encoder ends its search, how the launch phase is calibrated and how `vsweep` and `monitor` read
codes. These rules hold for the parts when they are built, and each finding stays on
`signoff/pending` until the part and its covering test exist.

## Encoder

The XNOR pattern reads ones from bin 0 up to the measured edge at k, then zeros, then ones again
where the older edge sits at k + g. The binary search returns k while the older edge lies beyond
every bin it probes, and two end rules follow it:

| pattern | code | finding |
|---|---|---|
| bin 0 reads zero | 0 (underflow), whatever the search returns | R2-5 |
| the search ends at M-1 and bin M-1 reads one | M (overflow) | R2-9 |
| otherwise | the search's result | |

The underflow rule takes priority over the overflow rule, because an underflow pattern can end
the search at M-1 with bin M-1 at one. Bins 0 and M-1 travel with their own sample through the
registered search stages to the code register, so that the rules never mix two samples. Both
rules add about two gate levels after the last stage, which must close at ss, -40 C, 1.0 V.

For a bin count M below 64 the chain is centred in the search's 64 positions, with ones below it
and zeros above it, so the first probe falls on bin M/2 - 1 and 32 - M/2 is taken off the result
(D1). The search is then exact while the older edge lies more than about M/2 bins beyond the
measured one (M/2 - 1 for even M from 32, by the encoder model in
`src/weydroopsizer/encoder.py`). With the underflow rule this binds where the measured edge first
passes bin 0, about two bins below 1.0 V, so the size step checks the gap at the supply where
each polarity's predicted position crosses 0, at every corner and temperature, and keeps
g > M/2 there for the worse polarity (R2-6, doc/sizing.md).

## Launch-phase calibration

The launch phase is cyclic, so calibration is the setting s, counted modulo 64, at which the code
at 1.0 V rises through 2: code(s - 1) < 2 <= code(s) (R2-7). At each setting the code is the
lower of two consecutive samples, one of each launch polarity (R2-8). The search starts from the
tool's prediction and steps down or up until it finds the crossing; every extra step is one more
launch in the CI budget table. The tool predicts the setting by the same rule and checks that the
higher polarity's code at 1.5 V, with one step of setting quantisation, stays at M - 1 or below.

## vsweep and monitor

At 1.0 V and 1.5 V of every corner and temperature, `vsweep` runs several launches instead of
one (R2-1, R2-2). Each such run starts from a uniform state one period before the measured launch
with LAUNCH and CLK running at 100 MHz, drops the first sample (which has no older edge), and
reads the next two, one of each polarity. Those codes are the sweep's codes at 1.0 and 1.5 V, so
the monotonic, span_unclipped and polarity_split rows see the older and the next edge as a die
would. No older edge is preloaded through initial conditions, because that places it on a stage
boundary or at the model's prediction rather than where the drawn line puts it. The run stops
about 1 ns after the third sample, and its measured seconds go into the CI budget table (R2-3).

`monitor` compares each code the sensor produced with the code expected from `vsweep` on the same
netlist view, corner, temperature and setting, with the monitor's supply levels among the sweep
points (R2-4). A code passes when it lies between the two polarities' codes, and only samples
launched after the supply has settled are compared. The count is a figure of its own,
`monitor.code_errors`, so that `readback` keeps its meaning.
