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
| REF | in | the reference latch's Q, into one `sel_buf` |
| CK | in | the stage registers' clock, rising edge |
| CODE0 to CODE6 | out | the code, three CK edges after its sample |

The search runs over three stages registered on CK. The first stage compares bin 26 (position
31) and, beside it, bins 10 and 42 (positions 15 and 47), so that the second level's bit is a mux
of two finished compares and the window waits for one select distribution. It selects with 4:1
mux trees the 15 positions that the last four levels may probe, and registers those two bits,
the 15 positions, REF twice, REF's complement twice, and bins 0 and 53. The second stage finds
three more bits the same way, every position compared before it is selected, and compares the
last level's two candidates. It also starts the code: the found position less the offset is eight
times the upper three bits less the upper offset and the lower part's borrow, plus the lower three
bits less the lower offset. The upper part for either borrow, the top rule's match on the upper
bits, and the compares of bins 0 and 53 are made there from bits found early. The third stage
makes the code for either value of the last bit, with the offset off and the end rules applied,
lets the last bit choose between the two, and registers CODE, three CK edges after the sample.

A position outside the chain takes REF or its complement, whichever compares to one below the chain
and to zero above it, so no XNOR is needed per bin. REF enters through one `sel_buf` beside the
first-stage compares, because the reference latch's output inverter can carry no more than a gate or
two within its pulse (REF from the reference latch, below). That buffer's output, `ref_in`, drives
the three compares, a `sel_buf` for the mux inputs outside the chain and the REF registers, and the
inverter of REF's complement, which has a `sel_buf` of its own. A compare that selects drives its
mux selects through `sel_buf`, an inverter pair whose output inverter is four times the gate width,
one for each eight selects. Every register is a `dff` followed by a `sel_buf`, because the dff's own
output pull-up (0.42/0.5 um) cannot charge a net across the block before its slave closes at ss, -40
C, 1.0 V. On the first drawn block that showed as a REF register whose Q never rose. The generator
folds constant inputs away, so the offset's adders and the end rules type out no gate with a tied
input. The block has 242 instances: 84 `mux2`, 64 `sel_buf`, 47 `dff`, 23 `xor2`, 14 `inv`, 7
`nand2` and 3 `nor2`.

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
out, so that the drawing and the schematic come from one source. The 242 cells abut in three rows
of about 400 um in the generator's order, except that each register, with the `sel_buf` on its Q,
stands next to the gate that drives its D, or for a port, next to the first gate that reads it.
The generator places the first stage's compares and their select drivers in the middle of the
window they select, so that each driver's selects run one way. A row breaks only before a cell
that does not read the two cells before it, and every other row runs right to left, so that a net
across a row's end stays short. The first row is the top one, so that the first stage, which
reads the latches, lies nearest the ports. Each row has a channel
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
| size | 406.10 x 63.14 um |
| rows | 3, the longest 402.5 um |
| met3 tracks | 15, 19 and 26 from the top row down, at a pitch of 0.63 um |
| met4 columns | 106, at a pitch of 0.63 um |
| area (signoff) | 25,639 um2 |
| wiring (signoff) | 4,420 fF |
| devices | 2,582 |

The figures are those of commit 7109bb9 (`signoff run
signoff/droop_monitor.toml --only drc,lvs,pex,rebuilt` for the area and wiring, which passed drc,
lvs and pex on the block along with the other 34 cells, and `signoff extract` for the devices).

### Load on the latches

The load the block puts on each latch's Q is more than the 2 fF that `benches/cell_current.sp`
puts there. The schematic alone gave 3.0 to 5.9 fF. A latch that feeds a mux input sees the gates
of one nfet (0.42/0.15 um) and one pfet (0.84/0.35 um), 3.0 fF at Cox = 8.33 fF/um2, and bin 26,
which the first level compares directly, sees the two input devices of `xor2`'s AOI and its input
inverter, 5.9 fF. On the extracted block (`signoff extract signoff/droop_monitor.toml`, commit
7109bb9) each T net carries the gates' Cox W L plus every extracted capacitance that touches it,
which includes its port's rise to the top edge:

| T input | drives | gates | wiring | load |
|---|---|---|---|---|
| 49 inputs | one mux input | 2.97 fF | 2.62 to 6.94 fF | 5.59 (T11) to 9.91 fF (T38) |
| T0 | one mux input and a register's D | 2.97 fF | 6.71 fF | 9.68 fF |
| T10, T26, T42 | a first-stage compare | 5.95 fF | 4.42 to 4.57 fF | 10.37 to 10.52 fF |
| T53 | one mux input and a register's D | 2.97 fF | 9.22 fF | 12.20 fF |

So the load runs from 5.59 fF on T11 to 12.20 fF on T53. The registers on T0 and T53 also load
those two with the drains of the dff's input gate, which the table leaves out. The sums were taken
over the extracted netlist with a short script that is not kept.

With that load the bins miss their current row. `benches/cell_current.sp` with each Q at 6 fF and
at 11 fF in place of 2 fF, run once each with `signoff sim signoff/droop_monitor.toml cell_current
--corner ff --at temp=125 --at vdd=1.2` on a working copy of the deck (commit 08d0e4c),
gives 3.71 and 4.09 uA a bin, against 3.40 uA with 2 fF and the row's 3.5 uA. So the bench keeps
2 fF for now, and the row is not judged against the true load until the load comes down: the
ports sit in placement order rather than bin order, so each T climbs to the top edge, and the
plan's search trees laid out along the chain would put each mux input next to its latch.

REF is the reference latch's Q and drives the REF buffer's input alone: 2.97 fF of gates and
2.83 fF of wiring by the same count, 5.81 fF, about as much as the lightest T input. Behind the
buffer, `ref_in` carries 60.95 fF (23.79 fF of gates), REF's buffered copy for the mux inputs and
registers 116.33 fF and REF's complement 94.90 fF. CK carries 106.88 fF of gates and 340.37 fF of
wiring, for the clock tree that will drive it.

### REF from the reference latch

`benches/ref_drive.sp` drives the extracted block's REF input from one extracted `tdc_latch`. The
latch is clocked by `tdc_pulse` and a `tdc_clock` stage that carries seven more latches, as a
stage of the chain does, from CLK through a CLK buffer of two `inv` (100 ps edges behind
100 ohm). Its D alternates every period, as REF does with the launch polarity, and is settled
5 ns before each CLK edge; T and CK are held low, so that REF alone moves. `benches/ref_check.py`
reads REF and `ref_in` 9.7 ns after each of the six CLK edges, just before the next edge clocks
the registers, and counts a sample as lost where either is not at D's level or sits between 20
and 80 % of the supply. The rows ref_lost (none) and ref_checks (at least 6) judge it at tt, ss
and ff, -40 and 125 C, 1.0 and 1.5 V, and ref_lost_mid (none) at 1.2 V, -40 and 27 C. On
commit 5c97c53, `signoff sim signoff/droop_monitor.toml ref_drive --at vdd=1.0,1.2,1.5 --at
temp=-40,27,125` lost no sample at any of its 27 points.

The deck's largest step is 0.1 ns. The rising samples are the close ones: x falls during the
pulse, Q rises behind the output pfet (0.42/0.5 um), and the keeper's pull-up, which Q gates,
restores x after the pulse unless Q has passed the keeper's trip point. At ss, -40 C, 1.2 V, Q at
the close of the third pulse is 0.986 V with a 0.1 ns, a 20 ps or a 5 ps largest step, 0.950 V
with 0.2 ns, and 0.144 V with 0.5 ns (copies of the deck run by hand with ngspice on the cells
of commit 97d8ce7). The 0.5 ns step, the deck's before, lost rising samples at tt, ss and ff, -40 C
and at ss, 27 C, 1.2 V (`signoff sim` on commit 7109bb9) that the finer steps keep.

The latch's output inverter (0.42/0.15 and 0.42/0.5 um) drives Q, and its keeper is gated by Q,
so a Q much slower than the pulse loses the sample. The sensor's route from the reference latch
to REF must stay as short as a bin's route to its T input; the bench holds the block's own REF
input only.

### Timing

`benches/encoder_timing.py` (run by hand) drives the extracted block from ideal sources with 50 ps
edges through 12 samples at 100 MHz, REF alternating as the launch polarity does. Each sample's
pattern settles on T and REF at the latches' CLK to Q after its CLK edge, the later of rise and
fall in `data/latch_clk_q.csv` for set-up and the earlier for hold, and CK rises at each CLK edge.
For every stage it reports the latest crossing of half the supply on any of its register inputs
after the stage's launch, and the earliest crossing after a CK edge. The first stage is launched
by the latches' Q, so its window is a period less their CLK to Q and the dff's set-up. A later
stage is launched by CK, so its window is a period less the set-up, and its longest path includes
the dff's CLK to Q and the `sel_buf` behind it. The dff's set-up and hold are the worse of its
rising and falling figures from `benches/latch_timing.sp` at each point (389 and 27 ps at ss,
-40 C, 318 and 51 ps at ss, 125 C, both run by hand with `signoff sim`, and 55 and 27 ps at ff,
-40 C, from doc/cells.md). The runs are those of commit 7109bb9:

    PYTHONPATH=cells:src python3 benches/encoder_timing.py --corner ss --temp -40 --vdd 1.0 \
        --latch-q 2.813 --setup 0.389 --hold 0.027 --extracted --trace

| stage | from | to | ss -40 C 1.0 V: longest, window, slack | ss 125 C 1.0 V: longest, window, slack |
|---|---|---|---|---|
| 1 | latches' Q | 23 registers | 8.56, 6.80, -1.77 ns | 6.88, 7.20, +0.32 ns |
| 2 | CK | 17 registers | 9.97, 9.61, -0.36 ns | 9.43, 9.68, +0.25 ns |
| 3 | CK | 7 CODE registers | 10.01, 9.61, -0.40 ns | 9.05, 9.68, +0.63 ns |

The holds are taken at ff, -40 C, 1.5 V, where the latches reopen on the same CLK edge that clocks
the registers and reach Q 521 ps after it. The first stage's registers on T0 and T53 take the
latches' Q with no gate between, so their D moves 603 ps after CK, a hold slack of 576 ps: the
register clock may arrive up to 0.57 ns after CLK at that corner before a register takes the next
sample. REF's registers sit behind two `sel_buf`. The later stages' registers see their first change
648 ps (stage 2) and 1191 ps (stage 3) after CK, slacks of 621 and 1164 ps, less any skew of CK
inside the block, which the capacitance-only extraction does not show. That covers the falling-edge
hold case that the third review left to this table: with registers clocked on the rising edge,
before the next pulse, the case is the reopened latch against the first stage's direct registers.

CODE is valid three periods after its sample: it is registered on the third CK edge after the
sample's CLK edge, and holds until the fourth.

The table does not close finding C1. At ss, 125 C every slack is positive, the second stage's
0.25 ns the thinnest, and the same run read all 12 codes right. At ss, -40 C the first stage
misses by 1.77 ns, because REF reaches the compares through the REF buffer, and the second and
third stages by about 0.4 ns; the run read 4 of 12 right. At ff, -40 C, 1.5 V all 12 were right,
and at tt, -40 C, 1.0 V, with a dff set-up of 200 ps taken without a measurement, all 12 as well,
with slacks of +2.26, +2.95 and +2.72 ns. `--trace` names each stage's latest chain at ss, -40 C:

| stage | latest chain, ns after the launch |
|---|---|
| 1 | `ref_in` at 0.83, first-stage compare 2.65, its `sel_buf` 5.23, window muxes 7.32 and 8.56 |
| 2 | REF register at 2.78, its `sel_buf` 4.57, a compare 5.65, the adders' `sel_buf` 7.12, an adder's inverter 8.23 and `xor2` 9.97 |
| 3 | register at 3.41, its `sel_buf` 5.21, mux levels 6.60 and 8.56, last bit's mux 10.01 |

Every stage spends most of its time in `sel_buf` and mux levels of 1.2 to 2.5 ns each: the gates
are at the minimum width with lvt pfets at L 0.35 um, and each net carries about 18 fF of wiring
on average. The dff's CLK to Q is 2.4 ns of each later stage. The first drawn block, with both
first-stage levels in series and a compare after each mux, settled 11.53 ns after the latches' Q
(`benches/encoder_stage1.py`, since replaced, on the block of ef3ea63). The working copies
between that block and this one were timed with the same bench and not kept. What is left to do
at ss, -40 C is about 1.8 ns in the first stage, where the REF buffer's edge and the compare
behind it are slower than the ideal REF they replaced, and about 0.4 ns in each of the second and
third, for example a stronger select driver than `sel_buf`, or fewer select loads a stage.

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

`signoff sim signoff/droop_monitor.toml encoder` on commit 7109bb9 judged the block at every
corner, temperature and supply of the rows:

| corner | encoder_errors at 1.0 V, -40, 27, 125 C | at 1.5 V | encoder_checks | encoder_current at 1.2 V, -40, 27, 125 C |
|---|---|---|---|---|
| tt | 0, 0, 0 | 0, 0, 0 | 16 everywhere | 297.8, 311.7, 383.7 uA |
| ss | 9, 5, 1 | 0, 0, 0 | 16 everywhere | 289.8, 300.2, 320.9 uA |
| ff | 0, 0, 0 | 0, 0, 0 | 16 everywhere | 314.8, 364.2, 600.5 uA |

So the block gives the model's code for every sample at tt and ff, and at ss at 1.5 V, and misses
at ss, 1.0 V, where its stages run past the period (Timing above). At ss, -40 C it also reads a
wrong code at 1.1 V, with T and REF from sampling latches (a run outside the project's benches,
not kept), a supply that the bench does not run. The current misses the
65 uA row at every point, by four to nine times (Current by hand below). At ff, 125 C it is about
240 uA above the other points, most likely the leakage of 2,582 devices at that corner; the
bench does not measure leakage apart, so that is not shown. In the quiet end of each period at
ff, 27 C the block still draws 10 to 13 uA.

Before the changes of finding C1 the first drawn block (commit 3ee57aa, one `signoff sim` run each)
read all 16 codes wrong at ss, -40 C, 1.0 V, and 16, 15 and 13 at tt, 1.0 V and -40, 27 and
125 C, in a spec run stopped with 7 of its 27 encoder runs done (commit 66a0bc9). The same deck
with a 30 ns period, run by hand on the first four samples, gave all four codes right, so those
misses were timing and not logic. Its current was 318.6 and 359.7 uA at tt, 27 C, 1.2 V, and a
code run at ff, -40 C, 1.5 V with a 5 ps step drew 0.7 uA on average in the last 4 ns of a period
in which no input moved, so the current is switching current.

### Current by hand

With the edge held and REF alternating, every T and REF flip each period, and with them every
window mux, the window registers, the REF registers and the buffers behind them and the
second stage's compare inputs, while the compares' results and everything after them hold. Each
node draws C V from the supply once for every rise, so a node that flips every period draws it
every other period, and the dff's clock nodes every period. The loads are counted as in
doc/cells.md (C V f by hand): the extracted wiring that touches the node, Cox W L of the gates it
drives plus 0.56 fF per um of gate width, and its drain junctions at the kit's tt zero-bias values
times 0.8. Which nodes flip comes from the logic evaluation of `tests/test_encoder_logic.py` on
the two samples, and the sums over the extracted netlist of commit ffa83f5 were taken with a
short script that is not kept:

| nodes | charge | rises a period |
|---|---|---|
| cell outputs that flip (T, REF and CK are driven from outside) | 1917.9 fF | 1/2 |
| the dff's data nodes behind a flipping D | 317.7 fF | 1/2 |
| mux2 nodes behind a flipping input | 352.2 fF | 1/2 |
| sel_buf inner nodes behind a flipping input | 369.9 fF | 1/2 |
| xor2 inner nodes behind a flipping input | 273.3 fF | 1/2 |
| the dff's clock nodes, 47 registers | 648.1 fF | 1 |

That is (1917.9 + 317.7 + 352.2 + 369.9 + 273.3) / 2 + 648.1 = 2264 fF a period, and 2264 fF x
1.2 V x 100 MHz = 272 uA, against 253.3 uA (edge at bin 27) and 292.9 uA (edge at bin 51) from the
bench at tt, 27 C, 1.2 V (`signoff sim signoff/droop_monitor.toml encoder --corner tt --at temp=27
--at vdd=1.2`, commit ffa83f5). The hand count does not see glitches, which the bench does, and
counts every gate with its whole Cox W L. CK itself (468.6 fF with its gates) and T (434.6 fF in
all) are charged by the bench's sources and are in neither figure.

That count is of the block before the REF buffer. The REF buffer and REF's buffered copy charge
205.1 fF more each time REF rises (`ref_in`, the copy's net and the two buffers' inner nodes,
extracted wiring and Cox W L only, commit 7109bb9), 12.3 uA at 1.2 V and 100 MHz, so about 284 uA by
hand. The bench on that commit reads 274.4 and 311.7 uA at tt, 27 C, 18.8 uA above the earlier 292.9
uA, and up to 72 uA more at ff. The rest is glitches in the first-stage compares: T flips at the
latches' CLK to Q and `ref_in` one buffer later, so each compare pulses once a period and drives its
select trees. A copy of the ff, 27 C current run's deck that also saved those nets, run by hand with
ngspice, had bin 26 and REF cross half the supply at 51.84 and 51.92 ns, `ref_in` at 52.26 ns, and
the position 31 compare high from 52.08 to 52.55 ns. The bench's REF source now charges only the
block's REF input, 5.8 fF.

The row's 65 uA is the plan's allowance for about 35 register bits at 1.5 uA a bit and the
selected-bit compare. It assumed that the mux trees stay quiet, but the trees select raw latch
outputs, and with the launch polarity alternating every latch's Q flips every period, so the
whole first stage and its registers switch at 100 MHz. The row cannot be met by sizing this
block: the register clocks alone draw 648 fF x 1.2 V x 100 MHz = 78 uA. Meeting it takes a change
to how the search sees the bins, so that the trees do not flip with the launch polarity, and to
the registers' clocking. That is a change to the plan, so it is reviewed before design work.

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
