* TDC cells and dff: supply current, latch errors, bin delay with the latch open and closed
* Each group of cells has its own supply so that its current can be read apart.

vdd vdd 0 {vdd}
vss vss 0 0
vbins vdd_bins 0 {vdd}
vclock vdd_clock 0 {vdd}
vpulse vdd_pulse 0 {vdd}
vends vdd_ends 0 {vdd}
vtest vdd_test 0 {vdd}
vdff vdd_dff 0 {vdd}
vopen vdd_open 0 {vdd}
vclosed vdd_closed 0 {vdd}

* CLK rises at 5, 15, 25 and 35 ns; one edge enters the chain 0.5 ns into every period, with
* alternating polarity, as the toggle launches them
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vedge edge 0 pulse(0 {vdd} 0.5n 50p 50p 10n 20n)

* spine root and one stage for eight bins
xpulse clk pulse_n vdd_pulse vss tdc_pulse
xclock pulse_n p pb vdd_clock vss tdc_clock

* eight measured bins between a closed bin that shapes the edge and one that loads the last
xb0 edge vss vdd c0 q0 vdd_ends vss tdc_bin
xb1 c0 p pb c1 q1 vdd_bins vss tdc_bin
xb2 c1 p pb c2 q2 vdd_bins vss tdc_bin
xb3 c2 p pb c3 q3 vdd_bins vss tdc_bin
xb4 c3 p pb c4 q4 vdd_bins vss tdc_bin
xb5 c4 p pb c5 q5 vdd_bins vss tdc_bin
xb6 c5 p pb c6 q6 vdd_bins vss tdc_bin
xb7 c6 p pb c7 q7 vdd_bins vss tdc_bin
xb8 c7 p pb c8 q8 vdd_bins vss tdc_bin
xb9 c8 vss vdd c9 q9 vdd_ends vss tdc_bin
* the encoder's mux inputs
cq1 q1 0 2f
cq2 q2 0 2f
cq3 q3 0 2f
cq4 q4 0 2f
cq5 q5 0 2f
cq6 q6 0 2f
cq7 q7 0 2f
cq8 q8 0 2f

* latch errors: eight latches on a second stage, D edges placed against the second pulse as
* measured in a first pass (edge times are the start of a 50 ps ramp)
.param open_edge=14n close_edge=15n closed_edge=15.5n late_edge=18n
.param early_edge=13n halfway_edge=14.5n
xtest pulse_n tp tpb vdd_test vss tdc_clock
vd1 d1 0 pwl(0 0 {early_edge} 0 {early_edge+50p} {vdd})
vd2 d2 0 pwl(0 0 {open_edge} 0 {open_edge+50p} {vdd})
vd3 d3 0 pwl(0 0 {halfway_edge} 0 {halfway_edge+50p} {vdd})
vd4 d4 0 pwl(0 {vdd} {halfway_edge} {vdd} {halfway_edge+50p} 0)
vd5 d5 0 pwl(0 0 {closed_edge} 0 {closed_edge+50p} {vdd})
vd6 d6 0 pwl(0 {vdd} {closed_edge} {vdd} {closed_edge+50p} 0)
vd7 d7 0 pwl(0 0 {open_edge} 0 {open_edge+50p} {vdd} {closed_edge} {vdd} {closed_edge+50p} 0)
vd8 d8 0 pwl(0 {vdd} {late_edge} {vdd} {late_edge+50p} 0)
xl1 d1 tp tpb ql1 vdd_test vss tdc_latch
xl2 d2 tp tpb ql2 vdd_test vss tdc_latch
xl3 d3 tp tpb ql3 vdd_test vss tdc_latch
xl4 d4 tp tpb ql4 vdd_test vss tdc_latch
xl5 d5 tp tpb ql5 vdd_test vss tdc_latch
xl6 d6 tp tpb ql6 vdd_test vss tdc_latch
xl7 d7 tp tpb ql7 vdd_test vss tdc_latch
xl8 d8 tp tpb ql8 vdd_test vss tdc_latch
cl1 ql1 0 2f
cl2 ql2 0 2f
cl3 ql3 0 2f
cl4 ql4 0 2f
cl5 ql5 0 2f
cl6 ql6 0 2f
cl7 ql7 0 2f
cl8 ql8 0 2f

* bin delay with its latch held open and held closed
xo0 edge vdd vss o0 qo0 vdd_ends vss tdc_bin
xo1 o0 vdd vss o1 qo1 vdd_open vss tdc_bin
xo2 o1 vdd vss o2 qo2 vdd_ends vss tdc_bin
xs0 edge vss vdd s0 qs0 vdd_ends vss tdc_bin
xs1 s0 vss vdd s1 qs1 vdd_closed vss tdc_bin
xs2 s1 vss vdd s2 qs2 vdd_ends vss tdc_bin

* dff, D changing 3 ns after every CLK edge
vdd_in dd 0 pulse(0 {vdd} 8n 50p 50p 10n 20n)
xdff dd clk qd vdd_dff vss dff
cqd qd 0 2f

.control
set num_threads=1

* first pass: the test stage's second pulse, where P is high and PB low at once
tran 5p 21n
let vsupply = v(vdd)[0]
let half = vsupply / 2
let tenth = vsupply / 10
let pb_low = vsupply - v(tpb)
let both = (v(tp) + pb_low - abs(v(tp) - pb_low)) / 2
meas tran open2 when both=$&half rise=2
meas tran close2 when both=$&half fall=2
meas tran closed2 when both=$&tenth fall=2
let width = close2 - open2
let early = open2 - 1n - 25p
let opened = open2 - 25p
let halfway = close2 - width / 2 - 25p
let held = closed2 + 20p - 25p
let late = close2 + 3n - 25p
alterparam early_edge = $&early
alterparam open_edge = $&opened
alterparam halfway_edge = $&halfway
alterparam closed_edge = $&held
alterparam late_edge = $&late
reset

* second pass
tran 5p 45n
let half = v(vdd)[0] / 2
set wr_singlescale
set wr_vecnames
wrdata latch_test.txt v(vdd) v(tp) v(tpb) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(ql1) v(ql2) v(ql3) v(ql4) v(ql5) v(ql6) v(ql7) v(ql8)

meas tran bins_a avg i(vbins) from=25n to=45n
meas tran clock_a avg i(vclock) from=25n to=45n
meas tran pulse_a avg i(vpulse) from=25n to=45n
meas tran dff_a avg i(vdff) from=25n to=45n
meas tran pulse_s trig v(p) val=$&half rise=3 targ v(p) val=$&half fall=3
meas tran open_rise_s trig v(o0) val=$&half fall=1 targ v(o1) val=$&half rise=1
meas tran open_fall_s trig v(o0) val=$&half rise=1 targ v(o1) val=$&half fall=1
meas tran closed_rise_s trig v(s0) val=$&half fall=1 targ v(s1) val=$&half rise=1
meas tran closed_fall_s trig v(s0) val=$&half rise=1 targ v(s1) val=$&half fall=1

let bin_ua = -(bins_a + clock_a) / 8 * 1e6
let bin_alone_ua = -bins_a / 8 * 1e6
let clock_ua = -clock_a * 1e6
let pulse_ua = -pulse_a * 1e6
let dff_ua = -dff_a * 1e6
let pulse_width_ps = pulse_s * 1e12
let bin_open_ps = (open_rise_s + open_fall_s) / 2 * 1e12
let bin_closed_ps = (closed_rise_s + closed_fall_s) / 2 * 1e12
let bin_open_closed_pct = 100 * abs(bin_open_ps - bin_closed_ps) / bin_closed_ps
echo "bin_ua = $&bin_ua"
echo "bin_alone_ua = $&bin_alone_ua"
echo "clock_ua = $&clock_ua"
echo "pulse_ua = $&pulse_ua"
echo "dff_ua = $&dff_ua"
echo "pulse_width_ps = $&pulse_width_ps"
echo "bin_open_ps = $&bin_open_ps"
echo "bin_closed_ps = $&bin_closed_ps"
echo "bin_open_closed_pct = $&bin_open_closed_pct"
.endc
.end
