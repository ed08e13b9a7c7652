# Droop sensor: rules for the parts still to build

The sensor itself (line, TDC chain, code register) and its `vsweep` bench are not built yet. The
size step that sizes them is (doc/sizing.md), and so is the encoder, typed out, held to its model
as logic and drawn (below). A second review of the plan (doc/design_review.rst, findings R2-1
to R2-9) changed how the encoder ends its search, how the launch phase is calibrated and how
`vsweep` and `monitor` read codes. These rules hold for the parts when they are built, and each
finding stays on `signoff/pending` until the part and its covering test exist.

## Encoder

The encoder compares each bin it selects with REF, so the measured edge reads as ones from bin 0
up to the measured edge at k, then zeros, then ones again where the older edge sits at k + g. A
bin j has passed when its latch's Q differs from REF for even j and equals it for odd j, because
the inverting bins alternate and REF is taken from a line stage of the same sense as bin 0's
input (for an inverting line with an odd count of stages from the tap to the chain, the other
way round). The binary search returns k while the older edge lies beyond every bin it probes,
and two end rules follow it:

| pattern | code | finding |
|---|---|---|
| bin 0 reads zero | 0 (underflow), whatever the search returns | R2-5 |
| the search ends at M-1 and bin M-1 reads one | M (overflow) | R2-9 |
| otherwise | the search's result | |
### The model and the block

`src/weydroopsizer/encoder.py` is the model: from the latches' Q, REF and M it returns the code the
hardware gives, with the offset taken off in seven bits as the hardware does. `cells/tdc_encoder.py`
types out `tdc_encoder` for the committed sizing (54 bins, so 5 positions of ones below the chain
and 5 of zeros above it) from the leaf cells `inv`, `nand2`, `nor2`, `xor2`, `mux2` and `sel_buf`
and the `dff`:

| port | direction | meaning |
|---|---|---|
| T0 to T53 | in | the sampling latches' Q |
| REF | in | the reference latch's Q |
| CK | in | the stage registers' clock, rising edge |
| CODE0 to CODE6 | out | the code, three CK edges after its sample |

The search is split 2/2/2 over three registered stages. The first stage compares bin 26 (position
31) and then bin 10 or 42 (position 15 or 47), and selects with 4:1 mux trees the 15 positions that
the last four levels may probe. Its 20 registers take those two bits, the 15 positions, REF and
bins 0 and 53. The second stage compares two positions of the window and keeps the three that the
last two levels may probe (10 registers), and the third finds the last two bits, takes off the
offset with a constant subtractor, applies the end rules, and registers CODE (7 registers). A
position outside the chain takes REF or its complement, whichever compares to one below the chain
and to zero above it, so no XNOR is needed per bin and only six compares are made. A found bit that
selects more than a few muxes drives them through `sel_buf`, an inverter pair whose output
inverter is four times the gate width, one for each eight selects. The block has 178 instances:
64 `mux2`, 37 `dff`, 33 `inv`, 15 `xor2`, 15 `nand2`, 8 `sel_buf` and 6 `nor2`.

`tests/test_encoder_logic.py` reads the block's netlist as xschem writes it, evaluates it cell by
cell with the function written beside each cell's schematic (`LOGIC` in `cells/schematics.py`,
each register passing its sample), and compares every valid pattern with the model: the measured
edge from four bins below bin 0 to past the last bin, the older edge from a gap of 28 bins (the
size step's limit, more than M/2) up to beyond the chain, and both REF values, 3,186 patterns in
all. The planted fault `tests/faults/encoder_swapped_mux.patch` swaps the two inputs of one mux in
the generator, which LVS cannot see, and the test fails on 1,620 of the patterns.

One pattern worked through the search: 54 bins, REF at 1, the measured edge past bins 0 to 19
and the older edge past bins 50 to 53. The first zero is at position 25 (bin 20).

| level | position probed | bin | its Q | compared | found so far |
|---|---|---|---|---|---|
| 1 | 31 | 26 | 1 | 0 | 0 |
| 2 | 15 | 10 | 0 | 1 | 16 |
| 3 | 16 + 7 = 23 | 18 | 0 | 1 | 24 |
| 4 | 24 + 3 = 27 | 22 | 1 | 0 | 24 |
| 5 | 24 + 1 = 25 | 20 | 1 | 0 | 24 |
| 6 | 24 | 19 | 1 | 1 | 25 |

Bin 0 reads one and the search does not end at bin 53, so the code is 25 - 5 = 20.

### The layout

`layout/encoder.py` draws `tdc_encoder` from the instance list that `cells/tdc_encoder.py` types
out, so that the drawing and the schematic come from one source. The 178 cells abut in three rows
of about 283 um in the generator's order, except that each register stands next to the gate that
drives its D, or for a port, next to the first gate that reads it. The first row is the top one,
so that the first stage, which reads the latches, lies nearest the ports. Each row has a channel
above it. A net with two pins or more in a row has a met3 track in that row's channel, and each of
its pins rises to the track on a met2 vertical of its own, from a via1 on the pin's met1 to a via2
on the track. No leaf cell draws met2 or met3. The script puts each via1 where its pad keeps the
met1 rules inside the leaf cell, where the cell's verticals stay 0.35 um apart (a via2's pad, one
space and half a wire), and where they keep half a space inside the cell's edges, so that any two
cells abut. Tracks whose spans are one met3 space apart share a height. A net that spans rows, and
every port, has a met4 column at its own x, which joins its tracks in every row it reaches, and
for a port runs on to the top edge, where the port is labelled on met4. A pin tied to VDD rises to
its row's VDD rail and takes a via1 there, and the pins tied to VSS in a row share a track that
drops to the row's VSS rail left of the row. The VSS rails run left to a met1 strap that joins
them, and the VDD rails run right to another.

| figure | value |
|---|---|
| size | 286.96 x 61.25 um |
| rows | 3, the longest 283.36 um |
| met3 tracks | 16, 19 and 22 from the top row down, at a pitch of 0.63 um |
| met4 columns | 90, at a pitch of 0.63 um |
| area (signoff) | 17,575 um2 |
| wiring (signoff) | 3,019 fF |
| devices | 1,861 |

After `make views`, `signoff run signoff/droop_monitor.toml` passed drc, lvs and pex on the block
along with the other 34 cells and ended SIGNOFF OPEN with only specification rows of the pending
list open.

### Load on the latches

The load the block puts on each latch's Q is more than the 2 fF that `benches/cell_current.sp`
puts there. The schematic alone gave 3.0 to 5.9 fF. A latch that feeds a mux input sees the gates
of one nfet (0.42/0.15 um) and one pfet (0.84/0.35 um), 3.0 fF at Cox = 8.33 fF/um2, and bin 26,
which the first level compares directly, sees the two input devices of `xor2`'s AOI and its input
inverter, 5.9 fF. On the extracted block (`signoff extract signoff/droop_monitor.toml`) each T net
carries the same gate figure plus every extracted capacitance that touches it, which includes its
port's rise to the top edge:

| T input | drives | gates | wiring | load |
|---|---|---|---|---|
| 51 inputs, all but T0, T26 and T53 | one mux input | 2.97 fF | 2.80 to 7.46 fF | 5.77 (T2) to 10.44 fF (T9) |
| T0 | one mux input and a register's D | 2.97 fF | 6.47 fF | 9.45 fF |
| T26 | the first level's compare | 5.95 fF | 4.88 fF | 10.83 fF |
| T53 | one mux input and a register's D | 2.97 fF | 8.07 fF | 11.04 fF |

So the load runs from 5.77 fF on T2 to 11.04 fF on T53. The 30 inputs read in the top row carry
5.77 to 7.28 fF as mux inputs, and the 24 read in the middle row 7.83 to 10.44 fF, because their
columns climb past the top row and its channel. No input is read in the bottom row. The
registers on T0 and T53 also load those two with the drains of the dff's input gate, which the
table leaves out.

With that load the bins miss their current row. `benches/cell_current.sp` with each Q at 6 fF and
at 11 fF in place of 2 fF, run once each with `signoff sim signoff/droop_monitor.toml cell_current
--corner ff --at temp=125 --at vdd=1.2` on a working copy of the deck (commit 08d0e4c),
gives 3.71 and 4.09 uA a bin, against 3.40 uA with 2 fF and the row's 3.5 uA. So the bench keeps
2 fF for now, and the row is not judged against the true load until the load comes down: the
ports sit in placement order rather than bin order, so each T climbs to the top edge, and the
plan's search trees laid out along the chain would put each mux input next to its latch.

REF is the reference latch's Q and reaches nine pins in the top two rows, so it carries far more,
29.7 fF of gates and 75.1 fF of wiring by the same count. CK carries 84.1 fF of gates and
249.3 fF of wiring, for the clock tree that will drive it.

`benches/encoder_stage1.py` times the first stage (run by hand). It moves every latch at once,
from ideal sources with 50 ps edges, from an edge at bin 10 to one at bin 43, which flips both
found bits and all 15 window positions, and reports when the last register input settles after
the latches' Q. The schematic columns are its output on the committed block without wiring (50 ps
step) and on the first typed-out block, which had no select drivers (10 ps step). The extracted
columns come from `--extracted` on the drawn block after `signoff extract signoff/droop_monitor.toml
tdc_encoder`, run on the commit that added that option (its block is that of ef3ea63):

| corner | first bit, schematic | last register input, schematic | without select drivers, schematic | first bit, extracted | last register input, extracted |
|---|---|---|---|---|---|
| ss, -40 C, 1.0 V | 0.52 ns | 3.80 ns | 12.02 ns | 1.48 ns | 11.53 ns |
| ss, 125 C, 1.0 V | 0.45 ns | 3.59 ns | 10.22 ns | 1.10 ns | 8.82 ns |
| tt, 27 C, 1.2 V | 0.31 ns | 1.84 ns | 5.61 ns | 0.70 ns | 4.32 ns |
| ff, -40 C, 1.5 V | 0.20 ns | 0.98 ns | 2.79 ns | 0.40 ns | 2.06 ns |

At ss, -40 C, 1.0 V the stage has about 8 ns: the latches' Q settle 2.8 ns after CLK, and the
register can be clocked as late as just before the next pulse opens, about 2 ns after the next CLK
edge, less the dff's 0.39 ns set-up. The select drivers brought the schematic well inside that,
but the drawn block misses it by about 3.5 ns, before the latches' own drive is counted. The
wiring triples the delay: every net with pins in two rows, and every port, runs on a met4 column
and a met3 track across a block 287 um long (3.0 pF of wiring in all), and the found bits' selects
are spread along the rows. A block laid out along the chain, with each level's select
wiring short, or one level in the first stage, is the next step, and the timing table of the
stages after it waits for that (finding C1). The second and third stages and the holds at ff,
-40 C, 1.5 V are not timed yet.

### The bench

`benches/encoder.py` drives the extracted block as the sampling latches would drive it, from
ideal sources, and holds its codes to the model. CK rises at each CLK edge, because the stage
registers are clocked from the CLK buffer before the next pulse opens the latches. Each sample's
pattern on T and REF then settles at the latches' CLK to Q after that edge, as a 50 ps ramp
centred on the rise or fall figure of `data/latch_clk_q.csv` for the corner, temperature and
supply. That table comes from `benches/latch_clk_q.sp`, the circuit and first two passes of
`benches/latch_timing.sp`, run by `benches/latch_clk_q_table.py` at every point the bench runs
(27 points), and the bench stops with an error at a point it does not hold. The deck takes Q at
its last crossing, because at ss, -40 C, 1.2 V the latch's operating point sits just above half
the supply and crosses it in the first pulse. Taken at the first crossing, as `latch_timing.sp`
takes it, the rising CLK to Q read -8.9 ns there. At ff, -40 C, 1.5 V the two decks agree within
0.4 ps (521.3/578.0 ps against 521.4/578.3 ps).

A code is read 0.1 ns before the fourth CK edge after its sample, and a bit between 20 % and 80 %
of the supply counts as a wrong code. At 1.0 and 1.5 V the bench runs the 16 samples below at
100 MHz and prints `encoder_errors` and `encoder_checks`. Position p of the search is bin p - 5, an
edge is the first bin not passed, and the older edge is the first bin passed again. Every older
edge is at least `least_gap` (26 bins) above the edge. Before the first sample the inputs hold an
edge at bin 10 with REF at 1.

| sample | edge | older edge | REF | what the move from the sample before exercises | model code |
|---|---|---|---|---|---|
| 0 | 43 | beyond | 1 | 33 bins up, p 15 to 48: both first-stage bits and every window position flip | 43 |
| 1 | 42 | beyond | 1 | one bin down, p 48 to 47: level 2 and every bit below it flip | 42 |
| 2 | 26 | 52 | 0 | 16 bins down, and REF flips, so every T flips | 26 |
| 3 | 27 | 53 | 0 | one bin up, p 31 to 32: level 1 and every bit below it flip | 27 |
| 4 | 18 | 44 | 1 | 9 bins down, REF flips | 18 |
| 5 | 19 | 45 | 1 | one bin up, p 23 to 24: level 3 and every bit below it flip | 19 |
| 6 | 23 | beyond | 1 | 4 bins up, the older edge leaves the chain | 23 |
| 7 | 22 | 48 | 0 | one bin down, p 28 to 27: level 4 and every bit below it flip, REF flips | 22 |
| 8 | 25 | 51 | 0 | 3 bins up | 25 |
| 9 | 24 | 50 | 0 | one bin down, p 30 to 29: levels 5 and 6 flip | 24 |
| 10 | 0 | 26 | 1 | underflow: bin 0 not passed while the search reads ones from bin 26 up | 0 |
| 11 | 53 | beyond | 1 | 53 bins up, the edge at M - 1 | 53 |
| 12 | 54 | beyond | 0 | overflow, every bin passed: p 58 to 59, level 6 alone flips, REF flips | 54 |
| 13 | 19, bin 20 passed | beyond | 1 | a one-bin bubble above the edge, which level 5 reads | 21 |
| 14 | 10 | 36 | 1 | 9 bins down | 10 |
| 15 | 11 | 37 | 1 | one bin up, p 15 to 16: level 2 and every bit below it flip | 11 |

Note that the overflow rule never decides a code of this block. With 54 bins the search itself
returns 54 when every bin has passed, and the model shows that no valid pattern (older edge at
least 26 bins above) ends the search at bin 53 with bin 53 passed. Samples 11 and 12 still cover
both sides of the rule.

At 1.2 V the bench measures the block's supply current instead. The edge is held at one bin with
the older edge beyond the chain while REF flips every period, as with the launch polarity
alternating. Every T then flips each period as well, not only those below the edge, because the
bins above the edge hold the previous launch's level. The run holds the edge at bin 27 for five
samples and then at bin 51 for five, averages the current from VDD over the two periods that
follow the third CK edge after each edge's first sample, and prints `encoder_current_ua`, the
worse of the two. The current that the ideal sources spend on the T, REF and CK wiring is not
counted, so the figure is the block's own.

The figures below come from `signoff sim signoff/droop_monitor.toml encoder --corner C --at temp=T
--at vdd=V` on commit 3ee57aa, one run each:

| corner | temp | vdd | errors | checks | current | seconds |
|---|---|---|---|---|---|---|
| ss | -40 C | 1.0 V | 16 | 16 | | 129.2 |
| ff | -40 C | 1.5 V | 0 | 16 | | 147.7 |
| tt | 27 C | 1.2 V | | | 318.6 uA (bin 27), 359.7 uA (bin 51) | 93.0 |

In `signoff run signoff/droop_monitor.toml --only spec -j 3` on commit 66a0bc9, stopped with 7 of
its 27 encoder runs done, the same bench gave 16, 15 and 13 wrong codes at tt, 1.0 V and
-40, 27 and 125 C, and none at tt, 1.5 V at any temperature, so the block misses at 1.0 V at the
typical corner as well.

At ss, -40 C, 1.0 V every code is wrong, most of them 0, as finding C1 predicts: the first stage
settles 11.53 ns after the latches' Q against a period of 10 ns. The same deck with a 30 ns period,
run by hand on the first four samples, gives all four codes right, so the misses are timing and
not logic. The current is more than five times the 65 uA row. It is switching current: a code run
at ff, -40 C, 1.5 V with a 5 ps step draws 0.7 uA on average in the last 4 ns of a period in
which no input moves. The 3.2 to 3.6 pC drawn each period is about the 3.0 pF of the block's
wiring charged once at 1.2 V, so the wiring that the floorplan of finding C1 is to shorten also
sets the current.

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
