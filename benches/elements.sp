* line and bin elements as characterised: a driver copy, the element, and a loading copy
* The tool's characterisation simulates the same circuit in its own decks; this bench, run with
* signoff sim, is the second simulation its figures are held to.

vdd vdd 0 {vdd}
vss vss 0 0
vbuffer vdd_buffer 0 {vdd}
vbin vdd_bin 0 {vdd}

* input rises at 1 ns and falls at 6 ns
vin in 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)
vinb inb 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 6n 0 6.05n {vdd})

xbuffer0 in b1 vdd vss dl_buffer_l35
xbuffer1 b1 b2 vdd_buffer vss dl_buffer_l35
xbuffer2 b2 b3 vdd vss dl_buffer_l35

* bins with their latches held closed; the first bin inverts, so the element's input rises first
xbin0 inb vss vdd n1 q0 vdd vss tdc_bin_l35
xbin1 n1 vss vdd_bin n2 q1 vdd_bin vss tdc_bin_l35
xbin2 n2 vss vdd n3 q2 vdd vss tdc_bin_l35

.control
set num_threads=1
tran 10p 11n
let half = v(vdd)[0] / 2
meas tran buffer_rise_s trig v(b1) val=$&half rise=1 targ v(b2) val=$&half rise=1
meas tran buffer_fall_s trig v(b1) val=$&half fall=1 targ v(b2) val=$&half fall=1
meas tran bin_rise_s trig v(n1) val=$&half rise=1 targ v(n2) val=$&half fall=1
meas tran bin_fall_s trig v(n1) val=$&half fall=1 targ v(n2) val=$&half rise=1
let buffer_rise_ps = buffer_rise_s * 1e12
let buffer_fall_ps = buffer_fall_s * 1e12
let bin_rise_ps = bin_rise_s * 1e12
let bin_fall_ps = bin_fall_s * 1e12
echo "buffer_rise_ps = $&buffer_rise_ps"
echo "buffer_fall_ps = $&buffer_fall_ps"
echo "bin_rise_ps = $&bin_rise_ps"
echo "bin_fall_ps = $&bin_fall_ps"
.endc
.end
