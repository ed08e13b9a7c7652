# Leaf cells

Every block of the droop monitor is built from five leaf cells: three delay-line elements, the
TDC's sampling flop, and one TDC bin. All devices are lvt (nfet_01v8_lvt and pfet_01v8_lvt),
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

## Sizes

| cell | devices | width | area (signoff) |
|---|---|---|---|
| `dl_buffer` | 2 inverters, Wn/Wp 0.42/1.0, L 0.35 | 3.68 um | 27.7 um2 |
| `dl_tgate` | transmission gate held on and inverter, Wn/Wp 0.42/1.0, L 0.35 | 3.68 um | 27.7 um2 |
| `dl_latch` | gate held on, 2 inverters, keeper gate held off, Wn/Wp 0.42/1.0, L 0.35 | 5.98 um | 45.0 um2 |
| `tdc_flop` | 22 devices, table below | 17.48 um | 131.6 um2 |
| `tdc_bin` | inverter Wn/Wp 1.0/2.0, L 0.35, and `tdc_flop` | 18.40 um | 138.6 um2 |

The signoff area counts the implant and well overhang of the rails, so it is a little more than
width times row height. The line elements and the bin's inverter take W and L from the command
line (`make views ELEMENT_WN=... BIN_WP=...`), because the size step will choose them, and each
layout has been checked at 0.42/1.0/0.35, 1.0/2.0/0.7 and 0.42/0.42/0.5 (Wn/Wp/L, um).

The figures below come from `benches/cells.sp` on the extracted cells, run with

    signoff sim signoff/droop_monitor.toml cells --corner CORNER --at temp=T --at vdd=V

Every element drives a copy of itself, as it will in a line or a chain. Delays are 50 % to 50 %
of one element, rise and fall meaning the element's output edge. Leakage is the mean over the two
input states.

| cell | tt 27 C 1.2 V rise/fall | ss -40 C 1.0 V rise/fall | ss 125 C 1.0 V rise/fall | ff -40 C 1.5 V rise/fall | leakage ff 125 C 1.2 V |
|---|---|---|---|---|---|
| `dl_buffer` | 267/266 ps | 507/507 ps | 515/515 ps | 136/136 ps | 0.68 uA |
| `dl_tgate` | 273/384 ps | 567/731 ps | 497/787 ps | 139/184 ps | 0.34 uA |
| `dl_latch` | 556/542 ps | 1219/1081 ps | 1060/1102 ps | 272/262 ps | 0.68 uA |
| `tdc_bin`, loaded | 161/181 ps | 283/323 ps | 257/348 ps | 93/93 ps | 2.28 uA |
| `tdc_flop`, CLK to Q | 622/786 ps | 1607/2217 ps | 1312/1769 ps | 312/349 ps | 1.70 uA |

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

### The bin

The bin's inverter drives the next bin's inverter, the D input of its own flop with the master
open, and an 18 um met1 route across the bin to the next one. With the line element's
0.42/1.0 um the loaded bin took 412/659 ps at ss, 125 C, 1.0 V, a mean of 535 ps, far over the
encoder's 312 ps for 64 bins. At 1.0/2.0 um, the widest the row holds, the means are 303 ps at ss
-40 C and 302 ps at ss 125 C, 1.0 V. Consecutive bins alternate edges, so the mean of rise and
fall is the bin delay that sets the encoder's gap. This meets 312 ps, but only just, and the
second review of the plan (doc/design_review.rst, R2-6) asks for about 297 ps, checked where the
code reaches 0 rather than at 1.0 V. The size step must confirm the gap with these loaded figures,
and the flop's D load and the route are where a faster bin can come from.

### The sampling flop

A transmission-gate master-slave flop: two local clock inverters (CLK to clkb to clkp), a master
open while CLK is low, a slave open while CLK is high, and an output inverter from the slave node,
so Q's load never reaches the stored state. nfets are W 0.42, L 0.15 um throughout. Each pfet's W
and L comes from the plan's leakage and drive table.

| device | role | pfet W/L, um | reason |
|---|---|---|---|
| MP1, MP2 | clock inverters | 0.84/0.35 | each drives four gates and the clock tracks; slow local clocks widen the overlap of the master's input and feedback gates |
| MP3 | master input gate | 0.42/0.35 | data path |
| MP4 | master inverter | 0.42/0.35 | data path |
| MP5, MP6 | master keeper and its gate | 0.42/0.7 | hold only; leaks 7 % of a 0.35 um pfet |
| MP7 | slave input gate | 0.42/0.35 | data path |
| MP8 | slave inverter, s to sb | 0.42/0.5 | must settle within half a period before the slave closes; 1.0 um was too slow at ss, -40 C |
| MP9, MP10 | slave keeper and its gate | 0.42/0.7 | hold only |
| MP11 | output inverter | 0.42/0.35 | drives the XNOR register's input |

The first drawing had 1.0 um keepers and a 1.0 um slave inverter. In a probe run of ngspice on
that extracted flop at ss, -40 C, 1.0 V the slave node settled too slowly and the flop stored
wrong values, while the schematic, without the wiring, still worked. A second version had the master
inverter, the slave gate and the output inverter at 0.84 um and the slave inverter at L 0.35 um.
On the cell bench it gave 1479/1430 ps clock-to-Q at ss, -40 C, 1.0 V but 2.23 uA of leakage at
ff, 125 C, so those pfets are back at 0.42 um (and L 0.5 um in the slave inverter). 2.2 ns still
leaves most of a period to the XNOR register.

With CLK at 100 MHz and D changing every period, the extracted flop draws 6.47 uA at ff, 125 C,
1.2 V and 4.56 uA at tt, 27 C, 1.2 V (`flop_current_ua` of the cell bench, the mean supply
current from 10 to 30 ns, two periods). At tt the leakage is 8 nA, so C V f by hand should give
nearly all of it. Each period clkb and clkp rise once, and the other nodes once every two
periods. Node m is charged through the master's gate from D, which the bench drives, so it draws
nothing from the flop's supply. Loads are the extracted wiring, Cox W L of the gates each node
drives, and the drain junctions from ad/pd as for the buffer above.

| node | wiring | gates or load | drains | total | rises a period |
|---|---|---|---|---|---|
| clkb | 5.3 fF | 7.6 fF | 0.5 fF | 13.3 fF | 1 |
| clkp | 4.7 fF | 4.6 fF | 0.5 fF | 9.8 fF | 1 |
| mb, mf, s, sb, sf | 10.6 fF | 9.8 fF | 3.0 fF | 23.3 fF | 1/2 |
| Q | 0.7 fF | 2.0 fF (the bench's load) | 0.3 fF | 3.0 fF | 1/2 |

That is 23.1 fF + 26.3 fF / 2 = 36.3 fF a period, and 36.3 fF x 1.2 V x 100 MHz = 4.35 uA, 5 %
under the simulated 4.56 uA. The hand count leaves out the current that flows through both
devices of a gate while its input swings, which the simulation holds. The clock nets take about
two thirds of the switching, and the plan's current budget (section "Current budget") answers
that with pulsed latches on one shared pulse.

The flop's leakage, 1.70 uA at ff, 125 C, 1.2 V, is the largest item in the sensor. With 65 flops
and 64 bin inverters the TDC alone leaks about 150 uA, against the plan's first tally of 50 uA for
line and TDC together. Row 6 (500 uA) is judged at the top level, so this is an open risk for the
size step's current prediction. The clock inverters' pfets are the next place to cut, at some cost
in clock sharpness.

Two hazards matter for the benches. At ss, -40 C, 1.0 V the local clocks take about 1 ns to
swing, so for that long after CLK falls the master's input gate is open while its feedback gate
is not yet closed, and D fights the keeper. The flop still captures correctly at every corner,
but the aperture is wider than the devices alone suggest, which the aperture offset's
characterisation will measure. And a simulation that starts from the operating point can find
the slave's loop in its midway state, so a bench gives every flop one clock edge before it
measures anything.
