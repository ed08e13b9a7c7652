* element cells: delay of a loaded element
* Each element drives a copy of itself, as in the line; the first copy shapes the edge.

vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 pulse(0 {vdd} 0.2n 50p 50p 4.8n 10n)

xshape in a vdd vss dl_buffer
xdut a y vdd vss dl_buffer
xload y z vdd vss dl_buffer

.control
set num_threads=1
tran 2p 10.4n
let half = v(vdd)[0] / 2
meas tran rise_s trig v(a) val=$&half rise=1 targ v(y) val=$&half rise=1
meas tran fall_s trig v(a) val=$&half fall=1 targ v(y) val=$&half fall=1
let buffer_rise_ps = rise_s * 1e12
let buffer_fall_ps = fall_s * 1e12
echo "buffer_rise_ps = $&buffer_rise_ps"
echo "buffer_fall_ps = $&buffer_fall_ps"
.endc
.end
