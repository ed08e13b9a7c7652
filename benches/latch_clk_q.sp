* sampling latch CLK to Q for the encoder bench's table, as benches/latch_timing.sp measures it
* The circuit and the two first passes of latch_timing.sp without its set-up and hold searches,
* so its CLK to Q agree with that bench's within a picosecond at a fortieth of the runtime.

vdd vdd 0 {vdd}
vss vss 0 0

* CLK rises at 2 ns, which sets every latch, and at 12 ns, the edge under test
vclk clk 0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0 12n 0 12.05n {vdd} 17n {vdd} 17.05n 0)

xpulse clk pulse_n vdd vss tdc_pulse
xclock pulse_n p pb vdd vss tdc_clock

* eight loads on P and PB as in latch_timing.sp: three bins and five latches, D edges 1 ns
* before the second pulse opens
.param ahead=11n
vdr dr 0 pwl(0 0 {ahead} 0 {ahead+50p} {vdd})
vdf df 0 pwl(0 {vdd} {ahead} {vdd} {ahead+50p} 0)
xearly_rise dr p pb qdr vdd vss tdc_latch
xearly_fall df p pb qdf vdd vss tdc_latch
xmiddle_rise vss p pb qmr vdd vss tdc_latch
xmiddle_fall vdd p pb qmf vdd vss tdc_latch
xsearch vss p pb qs vdd vss tdc_latch
xbin1 vss p pb b1 qb1 vdd vss tdc_bin
xbin2 b1 p pb b2 qb2 vdd vss tdc_bin
xbin3 b2 p pb b3 qb3 vdd vss tdc_bin
cdr qdr 0 2f
cdf qdf 0 2f
cmr qmr 0 2f
cmf qmf 0 2f
cs qs 0 2f

.control
set num_threads=1

* first pass: where the second pulse opens
tran 5p 16n
let half = v(vdd)[0] / 2
let pb_low = v(vdd)[0] - v(pb)
let both = (v(p) + pb_low - abs(v(p) - pb_low)) / 2
meas tran open2 when both=$&half rise=2
let ahead_edge = open2 - 1n - 25p
alterparam ahead = $&ahead_edge
reset

* second pass: CLK to Q. Q is taken at its last crossing, because at some corners a latch's
* operating point sits just above half the supply and wobbles across it in the first pulse.
tran 5p 16n
let half = v(vdd)[0] / 2
meas tran clk_q_rise trig v(clk) val=$&half rise=2 targ v(qdr) val=$&half rise=last
meas tran clk_q_fall trig v(clk) val=$&half rise=2 targ v(qdf) val=$&half fall=last
let latch_clk_q_rise_ps = clk_q_rise * 1e12
let latch_clk_q_fall_ps = clk_q_fall * 1e12
echo "latch_clk_q_rise_ps = $&latch_clk_q_rise_ps"
echo "latch_clk_q_fall_ps = $&latch_clk_q_fall_ps"
.endc
.end
