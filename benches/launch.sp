* Launch path: OUT rise against fall in bins of tdc_bin, and the launch path's supply current
* The launch path drives the line element it drives in characterisation, and the line feeds a
* short chain of bins with their latches held closed, so that every edge OUT makes also times
* the bins at the same corner, temperature and supply. benches/launch_split.py reads the edges.

vdd vdd 0 {vdd}
vss vss 0 0
vlaunch vdd_launch 0 {vdd}

* LAUNCH at 100 MHz, rising at 1, 11 and 21 ns
vin launch 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)

xlaunch launch out vdd_launch vss launch_path
xl1 out l1 vdd vss dl_buffer_l35
xl2 l1 l2 vdd vss dl_buffer_l35

* the first bin shapes the edge and the last one loads the measured one
xb1 l2 vss vdd c1 q1 vdd vss tdc_bin
xb2 c1 vss vdd c2 q2 vdd vss tdc_bin
xb3 c2 vss vdd c3 q3 vdd vss tdc_bin

.control
set num_threads=1
tran 5p 31n
set wr_singlescale
set wr_vecnames
wrdata launch_edges.txt v(vdd) v(launch) v(out) v(c1) v(c2)
meas tran supply avg i(vlaunch) from=10.9n to=30.9n
let launch_ua = -supply * 1e6
echo "launch_ua = $&launch_ua"
.endc
.end
