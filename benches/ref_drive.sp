* The reference latch driving tdc_encoder's REF input, as the sensor wires it
* One tdc_latch on tdc_pulse and a tdc_clock stage that also carries seven more latches, as a
* stage of the chain does. Its D alternates every period, as REF does with the launch polarity,
* and is settled 5 ns before each CLK edge; its Q is the encoder's REF input. The encoder's T
* inputs and CK are held low, so that REF alone moves. benches/ref_check.py counts the samples
* that REF loses, on the input and on ref_in, the output of the encoder's REF buffer.

vdd vdd 0 {vdd}
vss vss 0 0

* CLK: 100 ps edges behind 100 ohm, rising at 5, 15, ... 55 ns, then a CLK buffer of two inv
vsrc clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 100
xcb1 clk cb vdd vss inv
xcb2 cb ck vdd vss inv
xpulse ck pulse_n vdd vss tdc_pulse
xclock pulse_n p pb vdd vss tdc_clock

* D high for the samples at 5, 25 and 45 ns and low for those at 15, 35 and 55 ns
vd d 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
xref d p pb ref vdd vss tdc_latch

* the stage's other latches
xload1 vss p pb q1 vdd vss tdc_latch
xload2 vss p pb q2 vdd vss tdc_latch
xload3 vss p pb q3 vdd vss tdc_latch
xload4 vss p pb q4 vdd vss tdc_latch
xload5 vss p pb q5 vdd vss tdc_latch
xload6 vss p pb q6 vdd vss tdc_latch
xload7 vss p pb q7 vdd vss tdc_latch

* T0 to T53 low, REF from the latch, CK low, CODE0 to CODE6 left open, VDD and VSS
xenc vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss
+ ref vss c0 c1 c2 c3 c4 c5 c6 vdd vss tdc_encoder

* The largest step is 0.1 ns. At ss, -40 C, 1.2 V, REF read at the third pulse's close is within
* 1 mV of runs with a 20 ps and a 5 ps largest step; with 0.5 ns it was 0.84 V lower, and samples
* were lost that the finer runs keep (doc/sensor.md, REF from the reference latch).
.control
set num_threads=1
tran 20p 65n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata ref_drive.txt v(vdd) v(clk) v(d) v(ref) v(xenc.ref_in)
.endc
.end
