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
