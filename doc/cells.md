# Leaf cells

Every block of the droop monitor is built from fourteen leaf cells: three delay-line elements, the
TDC's sampling latch and its bin, the two cells of the sampling-clock spine, a D flop for
registers, and the encoder's five gates and its select driver. All devices are lvt (nfet_01v8_lvt and pfet_01v8_lvt),
drawn by Magic's generator and wired with klayout.db (`layout/`). The schematics in `cells/` are
typed out by `cells/schematics.py`.

## The row

All cells share one row, so that they abut into lines and chains and rows can be flipped to
share a rail.

| item | value |
|---|---|
| row height (rail centre to rail centre) | 6.8 um |
| rails | met1, 0.48 um wide, centred on the cell's top and bottom edges |
| taps | p-tap under VSS and n-tap under VDD, over the whole width less 0.18 um at each end |
| nfet band | diffusion from y = 1.1 um, W up to 1.0 um |
| pfet band | diffusion from y = 4.0 um, W up to 2.0 um; n-well from y = 3.3 um |
| channel | between the bands, for gate contacts, li1 and met1 |
| width | a multiple of 0.46 um |

Wells, implants and the LVTN layer run to both cell edges; diffusion, poly and wiring stay at
least half a spacing inside them. An inverter is a column: nfet below, pfet above, gate contacts
facing the channel and joined on li1, drains joined across the channel on met1. A transmission
gate's devices have different gate nets, so its gate contacts face the rail bands, where the
clock or the tied-off gate is picked up.

The TDC cells and the dff bend two of these habits to save wiring. Neighbouring devices share
diffusion in chains where they can, and their pfets sit lower than 4.0 um (3.41 um in
`tdc_latch`), which shortens everything that crosses the channel. Every TDC cell carries P and
PB on met1 tracks across its whole width at y = 0.825 and 6.28 um, and the chain's signal at
y = 2.885 um, so bins and spine stages abut into a row. `clk_spine` is the first such row: the
CLK buffer, `tdc_pulse`, four bins, `tdc_clock` and four more bins, placed edge to edge, with
PULSE_N carried to `tdc_clock` on met2 over the first four bins. It passes drc, lvs and pex as one
cell.

## Sizes

| cell | devices | width | area (signoff) |
|---|---|---|---|
| `dl_buffer` | 2 inverters, Wn/Wp 0.42/1.0, L 0.35 | 3.68 um | 27.7 um2 |
| `dl_tgate` | transmission gate held on and inverter, Wn/Wp 0.42/1.0, L 0.35 | 3.68 um | 27.7 um2 |
| `dl_latch` | gate held on, 2 inverters, keeper gate held off, Wn/Wp 0.42/1.0, L 0.35 | 5.98 um | 45.0 um2 |
| `tdc_latch` | 9 devices, table below | 4.60 um | 34.6 um2 |
| `tdc_bin` | inverter Wn/Wp 0.5/1.0, L 0.35, and `tdc_latch` | 5.52 um | 41.6 um2 |
| `tdc_pulse` | 14 devices, table below | 9.66 um | 72.7 um2 |
| `tdc_clock` | 3 inverters, table below | 3.68 um | 27.7 um2 |
| `dff` | 18 devices, table below | 8.74 um | 65.8 um2 |
| `tdc_bin_buffer` | 2 inverters Wn/Wp 0.5/1.0, L 0.35, and `tdc_latch` | 6.90 um | 52.0 um2 |
| `launch_path` | 24 devices, table below | 14.72 um | 110.8 um2 |
| `clk_spine` | CLK buffer, `tdc_pulse`, 4 bins, `tdc_clock`, 4 bins | 60.26 um | 453.8 um2 |

The signoff area counts the implant and well overhang of the rails, so it is a little more than
width times row height. The cells that the tool characterises are described in
`doc/characterisation.md`: `launch_path`, `clk_spine`, one `tdc_clock` with its eight bins, and
copies of the line elements and bins at fixed W and at L of 0.35, 0.5 and 0.7 um
(`dl_buffer_l50`, `tdc_bin_buffer_l70` and so on) and of the bin at 0.64/1.28 and 1.0/2.0 um,
L 0.35 um (`tdc_bin_w64_l35`, `tdc_bin_w100_l35`), which are the same drawings under their own
names. The line elements and the bin's inverter take W and L from the command
line (`make views ELEMENT_WN=... BIN_WP=...`), because the size step will choose them. The line
elements have been checked at 0.42/1.0/0.35, 1.0/2.0/0.7 and 0.42/0.42/0.5 (Wn/Wp/L, um), and the
bin at 0.5/1.0/0.35, 0.64/1.28/0.35, 1.0/2.0/0.35, 1.0/2.0/0.7 and 0.42/0.42/0.5. The bin is
5.52 um wide at L 0.35 um and 5.98 um at the other two.

The figures below come from `benches/cells.sp` on the extracted cells, run with

    signoff sim signoff/droop_monitor.toml cells --corner CORNER --at temp=T --at vdd=V

Every element drives a copy of itself, as it will in a line or a chain. Delays are 50 % to 50 %
of one element, rise and fall meaning the element's output edge. The bins here have their
latches held closed. Leakage is the mean over the two input states.

| cell | tt 27 C 1.2 V rise/fall | ss -40 C 1.0 V rise/fall | ss 125 C 1.0 V rise/fall | ff -40 C 1.5 V rise/fall | leakage ff 125 C 1.2 V |
|---|---|---|---|---|---|
| `dl_buffer` | 267/266 ps | 507/507 ps | 515/515 ps | 136/136 ps | 0.68 uA |
| `dl_tgate` | 273/384 ps | 567/731 ps | 497/787 ps | 139/184 ps | 0.34 uA |
| `dl_latch` | 556/542 ps | 1219/1081 ps | 1060/1102 ps | 272/262 ps | 0.68 uA |
| `tdc_bin`, loaded | 189/204 ps | 374/374 ps | 324/411 ps | 101/104 ps | 0.63 uA |
| `dff`, CLK to Q | 852/705 ps | 2425/2116 ps | 1956/1604 ps | 390/312 ps | 0.20 uA |

The leakage agrees with the plan's leakage and drive table by hand: a buffer always has one
pfet of 1.0 um off, which the table puts at 0.67 uA at ff, 125 C (0.68 uA simulated), and the
transmission-gate element has its only pfet off in one input state of two (0.34 uA).

### Line elements

Wn/Wp = 0.42/1.0 um at L = 0.35 um balances the buffer's rise and fall within 0.3 ps at every
corner above, so both launch polarities see the same line. L = 0.35 um is the kit's shortest lvt
pfet and gives the steepest delay against supply; the size step may lengthen it to cut leakage.
The open latch takes about twice the buffer's delay, as the reference design's element comparison
(the report "Sensing Voltage Transients Using Built-in Voltage Sensor", section 3.2) and the plan
lead us to expect. The transmission-gate element's fall is slower than its rise because the
held-on nfet passes the falling edge with the gate at VDD while the pfet's drive falls with the
node's voltage.

### Extracted against schematic delay

The buffer's 267 ps at tt, 27 C, 1.2 V is the extracted cell. The same bench on the schematics,

    signoff sim signoff/droop_monitor.toml cells --corner tt --at temp=27 --at vdd=1.2 --schematic

gives 177.0/176.7 ps rise/fall, the figure of the plan's section "Sensing principle", so
extraction makes the buffer 51 % slower. Two things are added. The first is the wiring, which
`signoff extract signoff/droop_monitor.toml dl_buffer` writes to build/extracted/dl_buffer.spice:
4.58 fF in all (`dl_buffer.wiring_fF` in report.json), of which 2.19 fF lies between VDD and VSS
and never switches. The second is the drain diffusion. The xschem netlists give no ad, as, pd or
ps, and the kit's device subcircuits default them to 0, so a schematic run has no drain-area
capacitance at all, while the extracted devices carry ad/pd of 0.12 um2/1.42 um (nfet) and
0.29 um2/2.58 um (pfet).

The measured delay runs from the buffer's input to its output, so it holds the first inverter
driving the inner net (mid) and the second driving the output net, which is this buffer's Y and
the next buffer's A. By hand, per stage at tt:

| item | mid | output net |
|---|---|---|
| next gate, Cox W L (8.3 fF/um2 nfet, 8.2 fF/um2 pfet, Wn/Wp 0.42/1.0, L 0.35) | 4.1 fF | 4.1 fF |
| gate overlap and gate-edge junction, in the schematic too | 0.8 fF | 0.8 fF |
| schematic load | 4.9 fF | 4.9 fF |
| wiring, extracted | 1.39 fF | 0.66 + 0.69 fF |
| coupling to a net that swings the other way, counted a second time | 0.17 + 0.18 fF | 0.18 + 0.17 fF |
| drain junction from ad/pd, the kit's tt zero-bias values at 0.8 over the swing | 0.52 fF | 0.52 fF |
| extracted load | 7.2 fF | 7.1 fF |

With the same drive, each stage's delay grows with its load, by 7.2/4.9 and 7.1/4.9, about
1.46, which takes 177 ps to about 258 ps against the 267 ps simulated (3 % low). About three
quarters of the added load is wiring and one quarter is drain diffusion. Twice the added load
would give about 340 ps and half of it about 217 ps, so the hand figure tells a factor of 2 from
the simulated one. This gap between schematic and extracted delay is the reason every figure of
the tool comes from extracted cells.

## The TDC: sampling latch, bin and spine

A sample is taken by a short pulse that opens every bin's latch at once. The root of the spine,
`tdc_pulse`, makes PULSE_N, which is low from the rising edge of CLK until CLK has passed three
slow inverters (W 0.42 um, L 0.7 um). Each `tdc_clock` turns PULSE_N into P and PB for the eight
bins on either side of it. A `tdc_latch` is open while P is high and PB is low, and holds for the
rest of the period, so the sampled thermometer code stands still for the encoder for about 8 ns.
Below, "the pulse" is the time when P is high and PB is low at once, read at 50 % of the lower of
P and VDD - PB, and it closes when that level falls through 50 %.

| cell | ports | devices, Wn/Wp (L) um |
|---|---|---|
| `tdc_pulse` | CLK, PULSE_N | 3 inverters 0.42/0.42 (0.7); NAND2 of CLK and c3, 0.42/0.42 (0.15/0.35); buffer 0.42/0.84 then 0.84/1.68 (0.15/0.35) |
| `tdc_clock` | PULSE_N, P, PB | P: 0.42/0.84; pd: 0.42/0.42; PB from pd: 0.84/1.26 (all 0.15/0.35) |
| `tdc_latch` | D, P, PB, Q | table below |
| `tdc_bin` | IN, P, PB, OUT, Q | inverter IN to OUT (Makefile sizes, 0.5/1.0, L 0.35) and `tdc_latch` with D = OUT |

PB has a small inverter of its own rather than following P. The first drawing took PB from P,
so PB lagged P by P's slow edge, about 0.8 ns at ss, -40 C, and the latch was open for barely
60 % of P's width. Now PB lags by one lightly loaded inverter. P leads on purpose: when the pulse
closes, the nfet side of the latch's input shuts first and the slower pfet side last.

### The sampling latch

| device | gate | role | W/L, um |
|---|---|---|---|
| MN1, MP1 | D | input inverter, the bin's only load | 0.84/0.15, 0.84/0.35 |
| MN2, MP2 | P, PB | input clock switches, next to x | 0.84/0.15, 0.84/0.35 |
| MN3, MP3 | x | output inverter, x to Q | 0.42/0.15, 0.42/0.5 |
| MN4, MN5 | Q, PB | keeper pull-down, on while PB is high | 0.42/0.15 |
| MP4 | Q | keeper pull-up, weak and never clocked | 0.42/0.7 |

D drives two gates whatever the latch does, so the bin sees the same load open and closed
(row bin_open_closed below). The keeper's pull-up needs no clock: while the latch holds, MN2 is
off, and nothing but leakage can pull x down. Dropping the clocked pfet that a plain clocked
keeper has takes a 1.9 fF gate per latch off P. MP4 must stay weak, because the input nfets fight
it whenever x falls. At L 0.7 um they win within half a pulse at every corner. With 0.42 um
input devices the pfet stack was the slow one: in a schematic probe (not kept) at ss, -40 C,
1.0 V with 2 fF on x, D to Q took 1.36 ns for a falling D and 0.69 ns for a rising one, so the
two edges would be sampled at instants more than a bin apart. At 0.84 um the extracted latch
samples both edges within 30 ps of each other (set-up below).

Every pfet off a timing path is at L 0.5 um or more: MP4 at 0.7 um, and MP3 at 0.5 um because
its leakage (0.28 uA at L 0.35 um, ff, 125 C, off half the time) was a tenth of the bin's budget.

Note that SPICE folds case, so the latch's inner nodes are ni, pi and nk, never d, p or q. A
probe latch with an inner node d was silently shorted to its D input, and `tests/test_schematics.py`
now checks every fixed cell for such a name.

### Timing

From `benches/latch_timing.sp` on the extracted cells, with the latch and the dff on one
`tdc_clock` loaded by three bins and five latches, run with

    signoff sim signoff/droop_monitor.toml latch_timing --corner ss --at temp=-40 --at vdd=1.0
    signoff sim signoff/droop_monitor.toml latch_timing --corner ff --at temp=-40 --at vdd=1.5

Set-up and hold are found by bisection on D's edge (9 steps of a 3 ns span, so about 6 ps). The
latch's are taken against the close of the pulse, the dff's against the 50 % point of CLK. A
negative hold means that D may change that long before the reference without reaching Q.
Q carries 2 fF.

| figure | ss -40 C 1.0 V | ff -40 C 1.5 V |
|---|---|---|
| pulse width (P high and PB low) | 1971 ps | 386 ps |
| P high | 2403 ps | 468 ps |
| latch D to Q, D changing mid-pulse, rise/fall | 1048/1020 ps | 206/212 ps |
| latch pulse to Q, D settled 1 ns before, rise/fall | 1122/1079 ps | 147/204 ps |
| latch CLK to Q, through `tdc_pulse` and `tdc_clock`, rise/fall | 2835/2792 ps | 521/578 ps |
| latch set-up before the close, rising/falling D | 893/863 ps | 119/125 ps |
| latch hold after the close, rising/falling D | -887/-857 ps | -113/-119 ps |
| dff CLK to Q, rise | 2425 ps | 390 ps |
| dff set-up, rising/falling D | -22/389 ps | -22/55 ps |
| dff hold, rising/falling D | 27/-383 ps | 27/-49 ps |

The latch's set-up and hold add up to the search's resolution, so it samples at one instant,
0.86 to 0.89 ns before the pulse closes at ss, -40 C, 1.0 V and 0.12 ns at ff, -40 C, 1.5 V.
That offset is the aperture a(V) of k(V), which the characterisation step measures. The pulse is
as long as the latch needs at ss, -40 C, 1.0 V: D to Q plus set-up is 1048 + 893 = 1941 ps
against a 1971 ps pulse. It is longer than the plan's 1.5 ns because the latch error check below
asks for a D that changes halfway through the pulse to be captured, and at L 0.6 um for the slow
inverters one latch missed that at ss, 125 C, 1.0 V. The dff's worst hold is 27 ps for a rising
D, which any driving flop's CLK to Q covers.

### The bin

The bin's inverter drives the next bin's inverter, its own latch's input and 2.6 fF of wiring.
The bin is 5.52 um wide, against 18.4 um for the first bin with its flop. Its mean loaded delay,
the mean of rise and fall of one bin in a chain of bins with their latches closed, sets the
encoder's gap, and its current is most of the TDC's. Both come from `benches/cell_current.sp`
(`bin_closed_ps` at 1.0 V, `bin_ua` at 1.2 V), with the layout and netlist built at each size:

| inverter Wn/Wp, L 0.35 um | mean loaded delay, ss -40 C 1.0 V | ss 125 C 1.0 V | current per bin, ff 125 C 1.2 V |
|---|---|---|---|
| 1.0/2.0 | 261 ps | 266 ps | 4.02 uA |
| 0.64/1.28 | 322 ps | 319 ps | 3.57 uA |
| 0.5/1.0 | 374 ps | 367 ps | 3.40 uA |

So 64 bins (297 ps or less) need the 1.0/2.0 inverter at about 4.0 uA a bin, over the 3.5 uA
target, and 48 bins (about 400 ps) fit the 0.5/1.0 inverter at 3.40 uA. The Makefile's default is
0.5/1.0, and the size step makes the final choice.

## Current rows

`benches/cell_current.sp` holds the project's own rows in `signoff/droop_monitor.toml`, which
`signoff run` judges at every corner. One run contains:

- eight bins on one `tdc_clock` fed by `tdc_pulse`, between a bin that shapes the incoming edge and
  one that loads the last, with one edge through the chain every 10 ns, alternating in polarity as
  the toggle launches them. The edge enters 0.5 ns into the period and passes every bin before
  the pulse, so every latch's Q changes every period, which is the most the latches can switch.
  Each Q carries 2 fF for the encoder's input. `bin_ua` is the mean current of the eight bins and
  their `tdc_clock` over two periods, divided by eight. `tdc_pulse` is printed apart (`pulse_ua`).
- eight latches on a second `tdc_clock`. A first pass measures the pulse, and a second places D's
  edges against it: 1 ns before it opens, as it opens, halfway through it (rising and falling),
  20 ps after it has fallen to a tenth of VDD (rising and falling), a pulse-long high that ends
  there, and 3 ns into the hold. `benches/latch_check.py` reads the waveforms and counts, over
  all four pulses and eight latches (32 checks), the latches that do not hold the value D had a
  quarter pulse before the close, or whose Q moves between one pulse width after the close and
  the next pulse. A D edge inside that aperture fails the run, as does a missing or unreadable
  waveform.
- a bin with its latch held open and one with it held closed, each between two closed bins.
- the dff with D changing 3 ns after every CLK edge.

| row | target | worst | where |
|---|---|---|---|
| bin_current | at most 3.5 uA at 1.2 V | 3.40 uA | ff, 125 C |
| dff_current | at most 3.5 uA at 1.2 V | 3.25 uA | ff, 125 C |
| latch_errors | 0 at 1.0 and 1.5 V | 0 of 32 at all 18 points | |
| latch_checks | at least 32 | 32 at all 18 points | |
| bin_open_closed | within 2 % at 1.0 V | 1.50 % | ff, 27 C |

The currents at every corner and temperature come from `signoff run signoff/droop_monitor.toml`
on the commit that brought this table (its spec/values.csv):

| uA at 1.2 V | tt -40 | tt 27 | tt 125 | ss -40 | ss 27 | ss 125 | ff -40 | ff 27 | ff 125 |
|---|---|---|---|---|---|---|---|---|---|
| bin with an eighth of `tdc_clock` | 2.35 | 2.47 | 2.78 | 2.26 | 2.39 | 2.57 | 2.42 | 2.58 | 3.40 |
| dff | 2.59 | 2.72 | 2.96 | 2.51 | 2.65 | 2.85 | 2.67 | 2.81 | 3.25 |

At ff, 125 C the bin's 3.40 uA is 2.41 uA in the bin and 0.99 uA of `tdc_clock`, and
`tdc_pulse` draws 6.66 uA apart. The CLK pin of the dff is driven by the bench's source, so its
charge (an inverter gate and 0.65 fF of wiring) belongs to the clock tree that will drive it.

### C V f by hand

At tt, 27 C, 1.2 V the bench gives 1.66 uA for a bin's own supply and 6.42 uA for its
`tdc_clock`, so 2.47 uA a bin. Leakage there is a few nA, so nearly all of it is charge. By hand,
each node draws C V from the supply once for every rise and fall. OUT, x and Q change once a
period, so each rises every other period, while P, PB and pd rise and fall every period. Loads
are the extracted wiring of `tdc_bin` and `tdc_clock` (`signoff extract`), Cox W L of the gates
each node drives (8.33 fF/um2 nfet, 8.16 fF/um2 pfet) plus 0.56 fF per um of gate width for overlap
and gate edges, as for the buffer above, and the drain junctions from ad/pd at the kit's tt
zero-bias values times 0.8.

| node | wiring | gates | drains and load | total | rises a period |
|---|---|---|---|---|---|
| OUT, with the next bin's IN | 2.57 fF | 4.31 + 0.84 fF next inverter, 3.45 + 0.94 fF own latch | 0.55 fF | 12.7 fF | 1/2 |
| x | 1.75 fF | 2.23 + 0.47 fF | 0.92 fF | 5.4 fF | 1/2 |
| Q | 1.27 fF | 2.92 + 0.47 fF | 0.33 fF + 2 fF bench load | 7.0 fF | 1/2 |
| ni, pi, nk | 1.02 fF | | about 1 fF | 2 fF | about 1/2 |
| P, eight bins and `tdc_clock` | 9.93 fF | 8 x 1.52 fF | 0.38 fF | 22.5 fF | 1 |
| PB, eight bins and `tdc_clock` | 15.85 fF | 8 x 3.63 fF | 0.75 fF | 45.6 fF | 1 |
| pd | 1.20 fF | 4.65 + 1.18 fF | 0.35 fF | 7.4 fF | 1 |

The bin's own supply takes (12.7 + 5.4 + 7.0 + 2) / 2 = 13.5 fF a period, and 13.5 fF x 1.2 V x
100 MHz = 1.63 uA against 1.66 uA simulated. `tdc_clock` takes 75.5 fF a period, 9.1 uA against
6.42 uA simulated. The hand count is high there because it charges every gate with its whole
Cox W L, while MP2 and MN5 have sources that float while the latch holds and so present less.
Together the hand figure is 1.63 + 9.1 / 8 = 2.76 uA a bin against 2.47 uA simulated, 12 % high,
close enough to tell a factor of 2 either way.

## The launch path

The launch path turns every rising edge of LAUNCH into one edge on OUT, rising and falling in
turn, and the line and the bins read that edge. Both polarities must reach OUT at the same time,
because the plan gives the launch path a quarter of a bin of the one-bin polarity budget. The
first drawing clocked the dff as a toggle and buffered its Q, so a rising and a falling OUT
came from different pull-ups and pull-downs of a slow flop and differed by up to 730 ps (1.95
bins) at ss, -40 C, 1.0 V. The cell is now built so that both polarities take the same stages.

| stage | devices, Wn/Wp (L) um | role |
|---|---|---|
| input buffer | MN1/MP1 0.42/0.84, MN2/MP2 0.64/1.26 (0.15/0.35) | LAUNCH to lb, lb to lc |
| transmission gate | MN8 0.7 (0.15) on lc, MP8 0.7 (0.35) on lb | passes tb to s while LAUNCH is high |
| output inverters | MN11/MP11 and MN12/MP12, 0.42/0.84 (0.15/0.35) | s to sb, sb to OUT |
| keeper of s | MN9 on lb and MN10 on sb, 0.42 (0.15); MP9 on lc and MP10 on sb, 0.42 (0.5) | holds s while LAUNCH is low |
| latch | MN3 on lb and MN4 on sb, 0.42 (0.15); MP3 on lc and MP4 on sb, 0.84 (0.5) | tq = not sb while LAUNCH is low |
| latch keeper | MN5 on lc and MN6 on tb, 0.42 (0.15); MP5 on lb and MP6 on tb, 0.42 (0.5) | holds tq while LAUNCH is high |
| toggle driver | MN7/MP7 0.64/1.28 (0.15/0.35) | tq to tb, the gate's source |

While LAUNCH is low the gate is shut, the keeper holds s, and the latch copies not sb into tq,
so tb becomes the complement of s. When LAUNCH rises the gate opens and s takes tb, which has
been settled for the whole low half of the period, so the edge itself is timed by the clock
alone. The latch closes on the same edges of lb and lc that open the gate, before the new s has
passed the first inverter, and it opens on the edges that shut the gate, after which tb still
takes the latch and MN7/MP7 to move. So each rising edge of LAUNCH flips OUT once.

### Why the two polarities stay together

Every stage but the gate is shared. After s, a rising OUT passes a pull-down and then a
pull-up, and a falling OUT a pull-up and then a pull-down, through two equal inverters. Each
polarity therefore sees one pfet and one nfet edge there, and a change of the pfet against the
nfet over process, temperature and supply moves both by the same amount. The input buffer is
common to both, since LAUNCH always rises.

The gate is the one place where the polarities differ. A rising s is passed mostly by MP8, which
opens as soon as lb falls, and a falling s by MN8, which opens one inverter later, when lc rises.
The pfet is the weaker device, and its earlier start makes up for that. Both halves of that
balance are pfet-driven edges of comparable size (MP8 charging s, and MP2 charging lc), so they
move together over corners and temperatures, and what is left is a fraction of one lightly
loaded stage, which is a small part of a bin at every corner because both scale alike with VDD.
The size of MN2/MP2 centres the split over all 27 points, and it is the one size chosen for
that. At 0.42/0.84 a falling OUT was later everywhere, by 0.24 to 0.45 bins. At 0.64/1.26 the
split runs from 0.15 bins with the fall later (ff, -40 C, 1.0 V) to 0.09 bins with the rise later
(ss, -40 C, 1.0 V), and at 0.7/1.4 from 0.09 bins with the fall later to 0.18 bins with the rise
later (runs of the launch bench below at each size). So the buffer moves the split as a whole,
while its spread over the corners, 0.20 to 0.27 bins, belongs to the structure and grows a
little as lc gets faster.

Two details keep the clock edges the same for both polarities. Each clocked device sits on the
rail side of its stack, so the charge that lb and lc see does not depend on the data. In a
schematic probe (not kept) with the clock devices next to the outputs, lc rose 28 ps later in
one polarity than in the other at tt, 27 C, 1.25 V. The keeper of s is clocked, and each half
of it is switched off by the same edge that opens the half of the gate that fights it, so
neither polarity pulls against it.

Pfets off the edge's path are at L 0.5 um. MP3 and MP4 are 0.84 um wide so that tb settles
within the low half of the period: in a transient of the extracted cell at 100 MHz with the
kit's ss models at -40 C (run outside signoff, not kept), tb settled 3.1 ns after LAUNCH fell
at 1.0 V. At 0.9 V it took 5.15 ns, which is 0.15 ns after the next rising edge of LAUNCH but
before lb has fallen, so the launch there still came out right, with no margin. The
characterisation runs LAUNCH at 50 MHz and is not affected.

### Rows

`benches/launch.sp` runs the launch path driving two copies of `dl_buffer_l35`, as in
characterisation, and a chain of three `tdc_bin` with their latches held closed. It writes the
edges of two consecutive launches, one of each polarity, and `benches/launch_split.py` takes
OUT's rise and fall delay from LAUNCH rising and the delay of the second bin for each edge. The
figures below are from `signoff run signoff/droop_monitor.toml` on commit 843d099.

| row | target | worst | where |
|---|---|---|---|
| launch_split | at most 0.25 bins at 1.0, 1.25 and 1.5 V | 0.149 bins | ff, -40 C, 1.0 V |
| launch_current | at most 10 uA at 1.2 V | 8.93 uA | ff, 125 C |

| split, bins | tt -40 | tt 27 | tt 125 | ss -40 | ss 27 | ss 125 | ff -40 | ff 27 | ff 125 |
|---|---|---|---|---|---|---|---|---|---|
| 1.0 V | 0.067 | 0.092 | 0.114 | 0.094 | 0.044 | 0.036 | 0.149 | 0.143 | 0.129 |
| 1.25 V | 0.082 | 0.093 | 0.098 | 0.024 | 0.009 | 0.048 | 0.133 | 0.122 | 0.107 |
| 1.5 V | 0.081 | 0.082 | 0.079 | 0.007 | 0.023 | 0.041 | 0.115 | 0.101 | 0.085 |

A falling OUT is the later one at every point but ss, -40 C and 27 C at 1.0 V and ss, -40 C at
1.25 and 1.5 V. The current is 5.2 to 6.9 uA at every other corner and temperature.

The characterised rise and fall (`data/characterisation/launch_path.csv`, 100 ps LAUNCH edges
at 50 MHz) over the characterised `tdc_bin_l35` give -0.096 bins at tt, 27 C, 1.2 V, against
-0.095 bins from the bench there, and the characterised energy and leakage give 8.53 uA at ff,
125 C, 1.2 V against 8.93 uA (`tests/test_characterisation_check.py`).

### Rise and fall before and after

OUT's delay from LAUNCH rising, rise/fall, from the characterisation before and after the change,
over the mean loaded delay of `tdc_bin_l35` at the same point:

| point | before | split | after | split |
|---|---|---|---|---|
| ss, -40 C, 1.0 V | 4207/3477 ps | 1.95 bins | 1758/1723 ps | 0.095 bins |
| tt, 27 C, 1.2 V | 1511/1238 ps | 1.38 bins | 721/740 ps | 0.096 bins |
| ff, -40 C, 1.5 V | 705/578 ps | 1.23 bins | 369/380 ps | 0.114 bins |

The new path is also faster, because the edge no longer waits for a flop's clock to Q.

## The dff

A transmission-gate master-slave flop for the encoder's and logger's registers: two local clock inverters (CLK to clkb to clkp), a master open while CLK is low, a
slave open while CLK is high, and Q straight from the slave's inverter. Each keeper is built as
the sampling latch's is: a weak pfet holds the node high with no clock, and a stack with one
clocked nfet holds it low. That keeps the keepers' clocked pfets off clkb and clkp. nfets are
W 0.42, L 0.15 um throughout.

| device | role | pfet W/L, um |
|---|---|---|
| MP1, MP2 | clock inverters | 0.42/0.5 |
| MP3 | master input gate | 0.42/0.35 |
| MP4 | master inverter, m to mb | 0.42/0.5 |
| MP5 | master keeper pull-up (MN5, MN6 on clkp pull down) | 0.42/0.7 |
| MP7 | slave input gate | 0.42/0.5 |
| MP8 | slave inverter, s to Q | 0.42/0.5 |
| MP9 | slave keeper pull-up (MN9, MN10 on clkb pull down) | 0.42/0.7 |

MP7 and MP8 sit on the data path but at L 0.5 um. In a schematic probe (not kept) at ff, 125 C,
1.2 V, the dff at 0.35 um leaked up to 1.15 uA in one static state and 0.15 uA at 0.5 um, and
its current with D changing fell from 2.42 to 2.08 uA. The cost is CLK to Q, 2.4 ns at ss, -40 C,
1.0 V, where a register still has most of a period to spare. The layout is 8.74 um wide with
13.2 fF of wiring, 4.9 fF of which lies between the rails; clkb carries 2.16 fF and clkp 1.85 fF,
against 5.3 and 4.7 fF in the first flop.

## Before and after

Supply current at 1.2 V and 100 MHz on extracted cells. The first bin and flop figures are the
plan's measurement (section "Current budget") and the earlier cell bench's `flop_current_ua`;
the new ones are `bin_ua` and `dff_ua` of the sign-off run above.

| figure | tt 27 C | ff 125 C |
|---|---|---|
| first bin: inverter 1.0/2.0 and master-slave flop, with its share of the CLK driver | 6.5 uA | 9.3 uA |
| bin now: inverter 0.5/1.0 and `tdc_latch`, with an eighth of `tdc_clock` | 2.47 uA | 3.40 uA |
| bin now with the 1.0/2.0 inverter | | 4.02 uA |
| first flop (`tdc_flop`), D changing every period | 4.56 uA | 6.47 uA |
| `dff`, D changing every period | 2.72 uA | 3.25 uA |

For 48 bins that is 163 uA at ff, 125 C, inside the plan's 168 uA line for M = 48.

## The encoder's gates

The encoder's five gates and its select driver `sel_buf`, an inverter at the gate size into one
four times as wide, are drawn by `layout/gates.py` in the common row, with its rails, taps, wells
and 0.46 um sites, so that they abut in any order, mirrored or not. Every nfet is L 0.15 um and
every pfet L 0.35 um, both lvt, since each gate sits on the search's path, and all are W 0.42 and
0.84 um but for the output inverter of `sel_buf`. A gate puts all its nfets on one diffusion and all its pfets on another. The pfets
share their facing strips, while the nfets stand one mcon space apart on a diffusion fill, because
a strip shared at L 0.15 um would bring a gate pad within 0.2 um of the next gate. Gate pads face
the channel and are joined on li1, straight where they line up and with one jog where the nfet
pitch of 0.80 um has drifted from the pfet pitch of 0.64 um.

| cell | devices | width | area (signoff) | wiring (signoff) |
|---|---|---|---|---|
| `inv` | one nfet, one pfet | 1.38 um | 10.4 um2 | 2.14 fF |
| `nand2` | 2 nfets in series, 2 pfets in parallel | 2.30 um | 17.3 um2 | 3.45 fF |
| `nor2` | 2 nfets in parallel, 2 pfets in series | 2.30 um | 17.3 um2 | 3.41 fF |
| `xor2` | inverters of A and B, and an AOI22 of A, B and their complements (12 devices) | 5.06 um | 38.1 um2 | 9.90 fF |
| `mux2` | select inverter, two tristate inverters onto x, output inverter (12 devices) | 5.06 um | 38.1 um2 | 9.03 fF |
| `sel_buf` | an inverter at the gate size into one of 2 nfets 0.84/0.15 and 2 pfets 1.68/0.35 in parallel | 3.22 um | 24.2 um2 | 5.22 fF |

The tristates of `mux2` take complementary selects, so its nfets read S, A, sb, S, B, x from left
to right and its pfets S, A, S, sb, B, x. The middle pair crosses, S on li1 and sb in poly. No
order of `xor2`'s devices keeps both diffusions whole with every gate over its partner, and the one
drawn has A, B, A, ab, bb, B below and A, B, ab, bb, A, B above. A crosses from the third column to
the fifth in poly, and ab and bb each step one column left on li1. Y then rises in the middle on
met1, and B, whose columns lie on both sides of it, runs on met1 in the VSS band, to which its two
nfets turn their gate pads.

The schematic's output inverter of `sel_buf`, 1.68/3.36 um, is wider than the row's device bands,
so it is typed out and drawn as two inverters of half the width in parallel. Their nfets stand on
one diffusion fill with Y between them, their pfets share Y's strip, and mid reaches all four
gates on one li1 run across the channel.

Ports are met1 pads with their text at these places, x from the cell's left edge and y from the
centre of the VSS rail. VSS and VDD are the rails.

| cell | A | B | S | Y |
|---|---|---|---|---|
| `inv` | 0.555, 2.515 | | | 0.91, 2.16 |
| `nand2` | 1.315, 2.515 | 0.595, 1.805 | | 1.565, 2.16 |
| `nor2` | 0.595, 2.515 | 1.315, 1.805 | | 0.95, 2.16 |
| `xor2` | 0.635, 1.805 | 1.3, 0.825 | | 2.29, 2.665 |
| `mux2` | 1.29, 2.235 | 3.7, 1.805 | 0.635, 2.665 | 4.765, 2.235 |
| `sel_buf` | 0.555, 2.515 | | | 2.165, 2.515 |

All six pass drc, lvs and pex in `signoff run signoff/droop_monitor.toml` after `make views`,
which ends SIGNOFF OPEN with only the specification rows of the pending list open.
`tests/test_layout.py` draws each gate from freshly generated devices and holds its rails, n-well,
edge clearances and port labels to the row. Sign-off's abutment check runs only on cells declared
as row cells, and no cell of this library is, so a scratch cell (not kept) placed every ordered
pair of the five gates and the `dff` edge to edge, each cell plain or mirrored, under a copy of
the pair in a row flipped onto the shared VDD rail. All 144 pairs passed sign-off's drc. That
check was made before `sel_buf` was drawn. A row of
the gates with every cell overlapping the next by 0.1 um failed it on diffusion spacing, so the
check does look across the cell edges.
