# Characterisation and element models

The sensor's code is predicted from the elements that make up its launch-to-sample time,

    k(V) = (phi + S(V) - L(V) - D(V) - a(V)) / t(V)

with L the launch path, D the delay line, S the sample path, a the sampling latch's aperture and
t the delay of one loaded bin. `weydroopsizer characterise` simulates every element on the netlist
that `signoff extract` makes of its drawn cell, at every corner (tt, ss, ff, with the kit's
resistor and capacitor corners that the specification names), at -40, 27 and 125 C, and from 0.9
to 1.6 V in 50 mV steps. `weydroopsizer fit` then fits the alpha-power model

    t = k V / (V - Vt)^a

to each element, corner, temperature and edge. The size step (doc/sizing.md) reads
`data/models.json` for delays and `data/characterisation/*.csv` for energy and leakage.

## Elements

| element | cells in the bench | edge | delay | energy |
|---|---|---|---|---|
| `dl_buffer_lNN`, `dl_latch_lNN`, `dl_tgate_lNN` | three copies in a row: driver, element, load | the element's input | input to output | drawn by the element's supply for one input edge |
| `tdc_bin_lNN`, `tdc_bin_w64_l35`, `tdc_bin_w100_l35`, `tdc_bin_buffer_lNN` | as above, each bin with its own latch held closed and its route | the bin's input | input to output | as above, latch included |
| `launch_path` | `launch_path` driving `dl_buffer_l35`, which drives another | OUT | LAUNCH rising to OUT | per LAUNCH period in which OUT makes that edge |
| `clk_spine` | `clk_spine` alone (its eight bins are the clock load) | P | CLK rising to P: rise opens the latches, fall closes them | per CLK period, the same on both rows |
| `tdc_clock` | `tdc_pulse` on the other supply, then `tdc_clock` and eight `tdc_bin_l35` chained as in `clk_spine` | P | PULSE_N falling to P rising, and PULSE_N rising to P falling | per CLK period, the same on both rows |
| `tdc_latch` | `tdc_pulse`, `tdc_clock` and eight `tdc_bin_l35`, two of which sample | D | the aperture a: P falling less D, both at 50 %, at which Q resolves either way | per sampling pulse in which Q takes a new value, of the sampling bin |

NN is the element's L in hundredths of a micron: 35, 50 or 70. The line elements are drawn at
Wn/Wp 0.42/1.0 um and the bins at 0.5/1.0 um. Two more bins, `tdc_bin_w64_l35` and
`tdc_bin_w100_l35`, have their inverter at 0.64/1.28 and 1.0/2.0 um (the w tag is Wn in
hundredths of a micron), so that the size step can weigh the bin's W as well as its L. Delays
are read at 50 % of VDD. Leakage is the element's supply current in the state that the row's
edge leaves it in.

A few figures need reading with care:

- The transmission-gate element's rising edge returns charge to its own supply through the gate
  of its held-on nfet, so its energy is negative on that row (-5.1 fJ at tt, 27 C, 1.2 V) and the
  falling edge carries the rest. Only the sum over both edges is a cost. The inverting bins show
  the same on a few rows at L 0.7 um, within 0.2 fJ of zero.
- The aperture's leakage row is the whole sampling bin's, inverter included, which the bin
  elements already count.
- The sample path is one spine stage with its eight bins. The trunk that carries PULSE_N to the
  other stages of a 48- or 64-bin sensor is not in it.
- `tdc_clock` is the share of one more stage in a sensor of M bins, which has ceil(M/8) of them.
  Its leakage, like that of `clk_spine`, includes its eight bins' leakage, which the bin
  elements already count. The gates of `tdc_clock` that PULSE_N drives are charged from
  `tdc_pulse`'s supply, so they are not in the stage's energy, and neither is the trunk.
- The launch and sample paths run at 50 MHz in their benches, so that the toggle and the pulse
  settle within a half period at ss, -40 C, 0.9 V, where the sample path closes 7.1 ns after CLK.
  At 100 MHz a pulse that outlasts CLK's high phase is cut short, which happens there and not
  within 1.0 to 1.5 V.

## How each bench runs

Each element, corner and temperature is one ngspice process with one thread, in its own folder
under `build/characterise/`, and the supplies follow one another in its control script. Sources
are changed with `alter` between supplies, because `alterparam` needs a `reset`, and a reset
reloaded the circuit in as long as the transient took.

The chain benches drive a 50 ps ramp into the first copy. The element's input rises at 1 ns and
falls half a period later; the half period is 5 to 23 ns, long enough for the three copies to
settle at ss, -40 C, 0.9 V, and the deck checks that the load's output has crossed before the
period ends. Leakage comes from an operating point in each input state. A closed latch is
bistable, and one operating point at ss, 125 C, 1.4 V landed midway with its keeper fighting
(3.8 uA), so the bins' Q and x nodes are given node sets, and the deck checks that Q sits in the
outer quarters of the supply. The energy of an edge is the charge drawn from the element's
supply over its half period, less the leakage of the states before and after the edge.

The aperture is found by bisection in the control script. At each supply a first run reads the
pulse's P edges, the capture energy and the leakage with D settled early. Then each edge has its
own search over the time of the sampling bin's input edge, one run per step: wide (12 runs over
about 4 ns) at the first two supplies, and 9 runs over 480 ps about the offset extrapolated from
the last two supplies after that, which leaves about a picosecond. Only one sampling bin switches
in a run: with four switching together, their D edges kicked P and PB through the latches'
clocked devices and moved the boundary by tens of picoseconds at 0.9 V. A search that never
moved one end of its bracket fails the run, because the boundary may lie outside it. The search
runs use 50 ps steps, which gave apertures within 3.3 ps of 10 ps steps at tt, -40 C from 0.9 to
1.15 V (at most 0.7 %), in a third of the time.

A run that ngspice reports an error in, a failed measurement, a failed check, a missing point,
a line that cannot be read, or a non-positive delay of any element but the aperture stops the
command with the element, corner and temperature named, and no file is written.

## Results

The committed data, made by `weydroopsizer characterise` on commit c9a5369, for `launch_path`
by `weydroopsizer characterise --elements launch_path` on commit 78c7ab1, after the cell was
redrawn so that both polarities take the same stages (doc/cells.md), and for the wider bins and
the spine stage by `weydroopsizer characterise --elements tdc_bin_w64_l35 tdc_bin_w100_l35
tdc_clock --jobs 4` on commit b0f0fe0. Rise and fall are as the edge column names them, energy is
at tt, 27 C, 1.2 V and leakage at ff, 125 C, 1.2 V:

| element | tt 27 C 1.2 V rise/fall | ss -40 C 1.0 V rise/fall | ff -40 C 1.5 V rise/fall | energy tt 27 C 1.2 V rise/fall | leakage ff 125 C 1.2 V rise/fall |
|---|---|---|---|---|---|
| `dl_buffer_l35` | 267/267 ps | 505/505 ps | 137/137 ps | 9.2/8.9 fJ | 672/672 nA |
| `dl_buffer_l50` | 473/472 ps | 890/890 ps | 233/232 ps | 11.1/10.9 fJ | 155/155 nA |
| `dl_buffer_l70` | 814/813 ps | 1566/1567 ps | 397/397 ps | 13.8/13.5 fJ | 50/50 nA |
| `dl_latch_l35` | 556/542 ps | 1214/1078 ps | 273/263 ps | 15.4/14.8 fJ | 672/672 nA |
| `dl_latch_l50` | 971/916 ps | 2139/1723 ps | 455/433 ps | 18.0/17.2 fJ | 155/155 nA |
| `dl_latch_l70` | 1626/1515 ps | 3660/2805 ps | 759/718 ps | 21.5/20.6 fJ | 50/50 nA |
| `dl_tgate_l35` | 384/273 ps | 728/565 ps | 184/140 ps | -5.1/21.7 fJ | 672/0 nA |
| `dl_tgate_l50` | 652/503 ps | 1217/1007 ps | 303/246 ps | -6.5/26.2 fJ | 155/0 nA |
| `dl_tgate_l70` | 1080/883 ps | 2020/1771 ps | 503/427 ps | -8.3/32.3 fJ | 50/0 nA |
| `tdc_bin_l35` | 206/189 ps | 375/372 ps | 105/102 ps | 2.0/13.1 fJ | 735/64 nA |
| `tdc_bin_l50` | 320/341 ps | 589/674 ps | 157/173 ps | 1.3/16.0 fJ | 218/64 nA |
| `tdc_bin_l70` | 498/579 ps | 926/1185 ps | 242/288 ps | 0.2/19.9 fJ | 113/64 nA |
| `tdc_bin_w64_l35` | 181/167 ps | 324/320 ps | 93/90 ps | 1.7/15.6 fJ | 879/64 nA |
| `tdc_bin_w100_l35` | 152/139 ps | 264/257 ps | 79/75 ps | 0.9/22.2 fJ | 1226/64 nA |
| `tdc_bin_buffer_l35` | 335/325 ps | 656/613 ps | 175/169 ps | 11.9/13.1 fJ | 736/736 nA |
| `tdc_bin_buffer_l50` | 580/554 ps | 1149/1039 ps | 287/275 ps | 14.0/15.2 fJ | 219/218 nA |
| `tdc_bin_buffer_l70` | 974/929 ps | 1977/1770 ps | 476/456 ps | 16.8/18.0 fJ | 114/113 nA |
| `launch_path` | 721/740 ps | 1758/1723 ps | 369/380 ps | 74.3/64.8 fJ | 2864/2228 nA |
| `clk_spine` | 868/1902 ps | 2024/4415 ps | 456/939 ps | 169.4/169.4 fJ | 6138/6138 nA |
| `tdc_clock` | 245/204 ps | 563/502 ps | 137/100 ps | 108.3/108.3 fJ | 4846/4846 nA |
| `tdc_latch` | 308/293 ps | 791/865 ps | 122/143 ps | 11.2/9.8 fJ | 187/738 nA |

The lvt pfet's leakage falls about four times from L 0.35 to 0.5 um and three times more to
0.7 um, as the plan's leakage and drive table has it (a buffer: 672, 155 and 50 nA), while the
delay at ss, -40 C, 1.0 V grows 1.76 and 3.1 times. The aperture is large against the pulse: at
tt, 27 C, 1.2 V the D edge must reach the latch 308 ps (rising) or 293 ps (falling) before P
falls, out of a 1.03 ns pulse, and at ss, -40 C, 1.0 V 791 and 865 ps out of 2.39 ns.

The wider bins agree with the cell current bench, whose figures are in Leaf cells, section "The
bin". Their mean loaded delay at ss, -40 C, 1.0 V is 322.4 ps at 0.64/1.28 um and 260.9 ps at
1.0/2.0 um, against 322 and 261 ps there, so within 0.2 %, and at ss, 125 C, 1.0 V it is 320.4
and 266.1 ps against 319 and 266 ps. Widening the inverter from 0.5/1.0 to 1.0/2.0 um takes
30 % off the delay at ss, -40 C, 1.0 V, and the leakage with the input high grows from 735 to
1226 nA.

The spine stage's current at ff, 125 C, 1.2 V and 100 MHz is 119.3 fJ x 100 MHz / 1.2 V +
4.85 uA = 14.8 uA, against 25.5 uA for `clk_spine` by the same sum. About 3.2 uA of the stage's
leakage is its eight bins, four in each input state by the `tdc_bin_l35` rows. A probe of the
stage's deck at tt, 27 C, 1.2 V that also integrated the other supply (run by hand and not kept)
gave 53.8 fJ a period for `tdc_pulse`, so the stage and the pulse generator make 162.1 fJ of
`clk_spine`'s 169.4 fJ, and CLK's buffer and the PULSE_N wiring over four bins the rest. The same
probe at a 10 ps step moved the stage's delays and energy by under 0.06 %.

## Fit

Every model is fitted by least squares on the relative error over all 15 supplies, from nine
starting points, with Vt kept below 0.88 V and a between 0.05 and 6. Its worst residual over 1.0
to 1.5 V goes into `data/models.json` and `data/fit_report.txt`, and `data/plots/ELEMENT.png`
shows the points and curves of each element.

Of the 378 models, the 360 of the line, bin, launch, sample and stage elements are all within
1.26 % (the worst is `tdc_clock` at ss, -40 C, rising, at 1.4 V). The models and plots were
written by `weydroopsizer fit` over every element on commit b0f0fe0, which left the models of
the elements characterised before it unchanged. Twelve of the 18 aperture models pass 2 %,
the worst 4.91 % (tt, -40 C, rising, at 1.0 V). The aperture does not fall smoothly with VDD:
at tt, -40 C it drops 160 ps from 0.95 to 1.0 V and 62 ps from 1.0 to 1.05 V, and steps of 10 or
20 ps gave the same shape, so the kinks are the latch's and not the search's. The size step has
to take the aperture's model with that error, or read the points.

## Checks against a second simulation and a hand calculation

`tests/test_characterisation_check.py` runs `benches/elements.sp`, the same three-copy chain
written as a plain signoff deck, with `signoff sim` at tt, 27 C, 1.2 V, and holds the committed
delays to it within 2 %: `dl_buffer_l35` 266.83/266.52 ps against 266.83/266.52 ps committed,
and `tdc_bin_l35` 205.37/189.59 ps against 205.57/189.45 ps. The bin's two edges differ by 8 %,
so a swapped edge would fail.

`benches/aperture.sp`, run the same way with the committed apertures given as parameters, puts
the sampling bin's D 10 ps before and 10 ps after them, one edge in a run: the latch takes the
early edge and misses the late one on both edges (308 ps rising and 293 ps falling, so a swapped
pair would fail).

A buffer always has one of its 1.0 um pfets off, which the plan's leakage and drive table puts at
0.67 uA at ff, 125 C, 1.2 V; `dl_buffer_l35` leaks 672 nA there in both states, and the test
allows 10 %.

The same test file works out the energy of `dl_buffer_l35` for a rising input at tt, 27 C, 1.2 V by
hand: the output and the load's input carry 1.52 fF of extracted wiring (couplings to the falling
node mid counted twice, and the element's own VDD not at all), the load inverter's gates 4.14 fF
at Cox = 8.33 fF/um2 (toxe 4.148 nm), and the nfet drain 0.19 fF at zero bias. That is 5.85 fF, or
8.42 fJ at 1.2 V, against 9.17 fJ characterised; the test allows 30 %.

The launch path is held to `benches/launch.sp` (doc/cells.md), which runs it at 100 MHz with
50 ps LAUNCH edges in place of 50 MHz and 100 ps. At tt, 27 C, 1.2 V its OUT delays are
706.8/725.8 ps against 720.8/739.7 ps characterised, within the test's 3 %, and its split,
-0.095 bins, against -0.096 bins from the characterised rise and fall over the characterised
`tdc_bin_l35`, within the test's 0.05 bin. At ff, 125 C, 1.2 V its supply current is 8.93 uA,
and the characterised energy per period and leakage give 8.53 uA, within the test's 10 %.

## Reruns

`make check` characterises every element again into `build/characterisation`, fits it into
`build/`, and `weydroopsizer compare` holds every value and every model's delay at each supply to
the committed files within 0.5 % (differences under 0.01 ps, 0.01 fJ or 0.001 nA are taken as
equal). The wall time is in `doc/ci_budget.md`.
