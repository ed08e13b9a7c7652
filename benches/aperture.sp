* sampling latch: capture just before and just after the characterised aperture
* The tool's characterisation finds the aperture by bisection; this bench, run with signoff sim
* and given the committed figures as a_rise and a_fall, puts D a margin either side of them.

* a_rise and a_fall come from signoff sim's --at
.param margin=10p td=30n tdf=30n
.csparam aperture_rise={a_rise}
.csparam aperture_fall={a_fall}
.csparam aperture_margin={margin}
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pwl(0 0 1n 0 1.1n {vdd})
xpulse clk pn vdd vss tdc_pulse
xclock pn p pb vdd vss tdc_clock

* one sampling bin whose D rises and one whose D falls, each loaded by a closed bin, and six
* bins that hold, so that P and PB carry eight latches
vinr inr 0 pwl(0 {vdd} {td} {vdd} {td+50p} 0)
vinf inf 0 pwl(0 0 {tdf} 0 {tdf+50p} {vdd})
xsr inr p pb dr qr vdd vss tdc_bin_l35
xsf inf p pb df qf vdd vss tdc_bin_l35
xlr dr vss vdd lr mr vdd vss tdc_bin_l35
xlf df vss vdd lf mf vdd vss tdc_bin_l35
xh1 vss p pb h1 g1 vdd vss tdc_bin_l35
xh2 vss p pb h2 g2 vdd vss tdc_bin_l35
xh3 vss p pb h3 g3 vdd vss tdc_bin_l35
xh4 vss p pb h4 g4 vdd vss tdc_bin_l35
xh5 vss p pb h5 g5 vdd vss tdc_bin_l35
xh6 vss p pb h6 g6 vdd vss tdc_bin_l35

.control
set num_threads=1
* the close of the pulse, and each sampler's input-to-D delay, with D settled early
alterparam td = 0.1n
alterparam tdf = 0.1n
reset
tran 10p 8n
let half = v(vdd)[0] / 2
meas tran t_close when v(p)=$&half fall=1
meas tran in_r when v(inr)=$&half cross=1
meas tran d_r when v(dr)=$&half cross=1
meas tran in_f when v(inf)=$&half cross=1
meas tran d_f when v(df)=$&half cross=1
let delay_r = d_r - in_r
let delay_f = d_f - in_f
let check_at = t_close + 1.5e-9
set tc = "$&t_close"
set dr = "$&delay_r"
set df = "$&delay_f"
set at = "$&check_at"

* one sampler switches in a run; D reaches half VDD a margin before or after the aperture
foreach side -1 1
  let edge = $tc - aperture_rise + $side * aperture_margin - $dr - 25e-12
  set edge = "$&edge"
  alterparam td = $edge
  alterparam tdf = 30n
  reset
  tran 10p 8n
  meas tran q_end find v(qr) at=$at
  let captured = q_end gt v(vdd)[0] / 2
  if $side lt 0
    echo "rise_early = $&captured"
  else
    echo "rise_late = $&captured"
  end
  let edge = $tc - aperture_fall + $side * aperture_margin - $df - 25e-12
  set edge = "$&edge"
  alterparam td = 30n
  alterparam tdf = $edge
  reset
  tran 10p 8n
  meas tran q_end find v(qf) at=$at
  let captured = q_end lt v(vdd)[0] / 2
  if $side lt 0
    echo "fall_early = $&captured"
  else
    echo "fall_late = $&captured"
  end
end
.endc
.end
