* leaf cells: loaded delays, clock-to-Q and leakage
* Every element drives a copy of itself, as in a line or chain; the first copy shapes the edge.
* Each cell kind has its own supply, so that its leakage can be read apart.

vdd vdd 0 {vdd}
vss vss 0 0
vbuffer vdd_buffer 0 {vdd}
vtgate vdd_tgate 0 {vdd}
vlatch vdd_latch 0 {vdd}
vbin vdd_bin 0 {vdd}
vdff vdd_dff 0 {vdd}

* CLK rises at 5, 15 and 25 ns; the first edge sets the dff, so it never starts from the
* operating point's midway state
vin in 0 pwl(0 0 10.2n 0 10.25n {vdd} 20.2n {vdd} 20.25n 0)
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vd d 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)

* delay-line elements
xbuffer1 in b1 vdd_buffer vss dl_buffer
xbuffer2 b1 b2 vdd_buffer vss dl_buffer
xbuffer3 b2 b3 vdd_buffer vss dl_buffer
xtgate1 in t1 vdd_tgate vss dl_tgate
xtgate2 t1 t2 vdd_tgate vss dl_tgate
xtgate3 t2 t3 vdd_tgate vss dl_tgate
xlatch1 in l1 vdd_latch vss dl_latch
xlatch2 l1 l2 vdd_latch vss dl_latch
xlatch3 l2 l3 vdd_latch vss dl_latch

* TDC bins with their latches closed (bin delay open against closed is in cell_current)
xbin1 in vss vdd n1 q1 vdd_bin vss tdc_bin
xbin2 n1 vss vdd n2 q2 vdd_bin vss tdc_bin
xbin3 n2 vss vdd n3 q3 vdd_bin vss tdc_bin

* dff: captures 0 at 5 ns, 1 at 15 ns and 0 at 25 ns
xdff d clk q vdd_dff vss dff
cq q 0 2f

.control
set num_threads=1
tran 2p 30n
let half = v(vdd)[0] / 2

meas tran buffer_rise_s trig v(b1) val=$&half rise=1 targ v(b2) val=$&half rise=1
meas tran buffer_fall_s trig v(b1) val=$&half fall=1 targ v(b2) val=$&half fall=1
meas tran tgate_rise_s trig v(t1) val=$&half fall=1 targ v(t2) val=$&half rise=1
meas tran tgate_fall_s trig v(t1) val=$&half rise=1 targ v(t2) val=$&half fall=1
meas tran latch_rise_s trig v(l1) val=$&half rise=1 targ v(l2) val=$&half rise=1
meas tran latch_fall_s trig v(l1) val=$&half fall=1 targ v(l2) val=$&half fall=1
meas tran bin_rise_s trig v(n1) val=$&half fall=1 targ v(n2) val=$&half rise=1
meas tran bin_fall_s trig v(n1) val=$&half rise=1 targ v(n2) val=$&half fall=1
meas tran dff_rise_s trig v(clk) val=$&half rise=1 td=14n targ v(q) val=$&half rise=1 td=14n
meas tran dff_fall_s trig v(clk) val=$&half rise=1 td=24n targ v(q) val=$&half fall=1 td=24n

* leakage: the mean of the two static states, per cell
meas tran buffer_high_a avg i(vbuffer) from=14n to=14.9n
meas tran buffer_low_a avg i(vbuffer) from=24n to=24.9n
meas tran tgate_high_a avg i(vtgate) from=14n to=14.9n
meas tran tgate_low_a avg i(vtgate) from=24n to=24.9n
meas tran latch_high_a avg i(vlatch) from=14n to=14.9n
meas tran latch_low_a avg i(vlatch) from=24n to=24.9n
meas tran bin_high_a avg i(vbin) from=14n to=14.9n
meas tran bin_low_a avg i(vbin) from=24n to=24.9n
meas tran dff_high_a avg i(vdff) from=14n to=14.9n
meas tran dff_low_a avg i(vdff) from=24n to=24.9n


let buffer_rise_ps = buffer_rise_s * 1e12
let buffer_fall_ps = buffer_fall_s * 1e12
let tgate_rise_ps = tgate_rise_s * 1e12
let tgate_fall_ps = tgate_fall_s * 1e12
let latch_rise_ps = latch_rise_s * 1e12
let latch_fall_ps = latch_fall_s * 1e12
let bin_rise_ps = bin_rise_s * 1e12
let bin_fall_ps = bin_fall_s * 1e12
let dff_rise_ps = dff_rise_s * 1e12
let dff_fall_ps = dff_fall_s * 1e12
let buffer_leak_na = -(buffer_high_a + buffer_low_a) / 6 * 1e9
let tgate_leak_na = -(tgate_high_a + tgate_low_a) / 6 * 1e9
let latch_leak_na = -(latch_high_a + latch_low_a) / 6 * 1e9
let bin_leak_na = -(bin_high_a + bin_low_a) / 6 * 1e9
let dff_leak_na = -(dff_high_a + dff_low_a) / 2 * 1e9
echo "buffer_rise_ps = $&buffer_rise_ps"
echo "buffer_fall_ps = $&buffer_fall_ps"
echo "tgate_rise_ps = $&tgate_rise_ps"
echo "tgate_fall_ps = $&tgate_fall_ps"
echo "latch_rise_ps = $&latch_rise_ps"
echo "latch_fall_ps = $&latch_fall_ps"
echo "bin_rise_ps = $&bin_rise_ps"
echo "bin_fall_ps = $&bin_fall_ps"
echo "dff_rise_ps = $&dff_rise_ps"
echo "dff_fall_ps = $&dff_fall_ps"
echo "buffer_leak_na = $&buffer_leak_na"
echo "tgate_leak_na = $&tgate_leak_na"
echo "latch_leak_na = $&latch_leak_na"
echo "bin_leak_na = $&bin_leak_na"
echo "dff_leak_na = $&dff_leak_na"
.endc
.end
