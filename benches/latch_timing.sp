* sampling latch and dff timing: D-to-Q, pulse-to-Q, CLK-to-Q, set-up and hold
* The pulse is the time P is high and PB low at once; its open and close are the 50 % points of the
* lower of P and VDD - PB. Set-up and hold are found by bisection on D's edge, one tran a step.

vdd vdd 0 {vdd}
vss vss 0 0

* CLK rises at 2 ns, which sets every latch and the dff, and at 12 ns, the edge under test
vclk clk 0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0 12n 0 12.05n {vdd} 17n {vdd} 17.05n 0)

xpulse clk pulse_n vdd vss tdc_pulse
xclock pulse_n p pb vdd vss tdc_clock

* eight loads on P and PB: three bins and five latches; edges are 50 ps ramps starting at the
* parameter's time
.param ahead=11n middle=12.5n search=12.5n clocked=12.5n
vdr dr 0 pwl(0 0 {ahead} 0 {ahead+50p} {vdd})
vdf df 0 pwl(0 {vdd} {ahead} {vdd} {ahead+50p} 0)
vmr mr 0 pwl(0 0 {middle} 0 {middle+50p} {vdd})
vmf mf 0 pwl(0 {vdd} {middle} {vdd} {middle+50p} 0)
.param from=0 to=1
vds ds 0 pwl(0 {from*vdd} {search} {from*vdd} {search+50p} {to*vdd})
xearly_rise dr p pb qdr vdd vss tdc_latch
xearly_fall df p pb qdf vdd vss tdc_latch
xmiddle_rise mr p pb qmr vdd vss tdc_latch
xmiddle_fall mf p pb qmf vdd vss tdc_latch
xsearch ds p pb qs vdd vss tdc_latch
xbin1 vss p pb b1 qb1 vdd vss tdc_bin
xbin2 b1 p pb b2 qb2 vdd vss tdc_bin
xbin3 b2 p pb b3 qb3 vdd vss tdc_bin
cdr qdr 0 2f
cdf qdf 0 2f
cmr qmr 0 2f
cmf qmf 0 2f
cs qs 0 2f

* dff, D from a source of its own
vdd_in dd 0 pwl(0 {from*vdd} {clocked} {from*vdd} {clocked+50p} {to*vdd})
xdff dd clk qd vdd vss dff
cqd qd 0 2f

.control
set num_threads=1

* first pass: where the second pulse opens and closes
tran 5p 16n
let vsupply = v(vdd)[0]
let half = vsupply / 2
let pb_low = vsupply - v(pb)
let both = (v(p) + pb_low - abs(v(p) - pb_low)) / 2
meas tran open2 when both=$&half rise=2
meas tran close2 when both=$&half fall=2
meas tran p_open when v(p)=$&half rise=2
meas tran p_close when v(p)=$&half fall=2
let pulse_width_ps = (close2 - open2) * 1e12
let p_width_ps = (p_close - p_open) * 1e12
echo "pulse_width_ps = $&pulse_width_ps"
echo "p_width_ps = $&p_width_ps"
set vsupply = "$&vsupply"
set open2 = "$&open2"
set close2 = "$&close2"
let ahead_edge = open2 - 1n - 25p
let middle_edge = (open2 + close2) / 2 - 25p
alterparam ahead = $&ahead_edge
alterparam middle = $&middle_edge
alterparam clocked = 10n
reset

* second pass: delays
tran 5p 16n
let half = $vsupply / 2
meas tran clk_q_rise trig v(clk) val=$&half rise=2 targ v(qdr) val=$&half rise=1
meas tran clk_q_fall trig v(clk) val=$&half rise=2 targ v(qdf) val=$&half fall=1
meas tran q_rise when v(qdr)=$&half rise=1
meas tran q_fall when v(qdf)=$&half fall=1
meas tran d_q_rise trig v(mr) val=$&half rise=1 targ v(qmr) val=$&half rise=1
meas tran d_q_fall trig v(mf) val=$&half fall=1 targ v(qmf) val=$&half fall=1
meas tran dff_clk_q_rise trig v(clk) val=$&half rise=2 targ v(qd) val=$&half rise=1
let latch_d_q_rise_ps = d_q_rise * 1e12
let latch_d_q_fall_ps = d_q_fall * 1e12
let latch_pulse_q_rise_ps = (q_rise - $open2) * 1e12
let latch_pulse_q_fall_ps = (q_fall - $open2) * 1e12
let latch_clk_q_rise_ps = clk_q_rise * 1e12
let latch_clk_q_fall_ps = clk_q_fall * 1e12
let dff_clk_q_rise_ps = dff_clk_q_rise * 1e12
echo "latch_d_q_rise_ps = $&latch_d_q_rise_ps"
echo "latch_d_q_fall_ps = $&latch_d_q_fall_ps"
echo "latch_pulse_q_rise_ps = $&latch_pulse_q_rise_ps"
echo "latch_pulse_q_fall_ps = $&latch_pulse_q_fall_ps"
echo "latch_clk_q_rise_ps = $&latch_clk_q_rise_ps"
echo "latch_clk_q_fall_ps = $&latch_clk_q_fall_ps"
echo "dff_clk_q_rise_ps = $&dff_clk_q_rise_ps"

* set-up and hold by bisection: the latch against the pulse's close, the dff against CLK. An
* edge that reaches Q moves the bound up: the set-up is the latest such edge, the hold the earliest
* that does not.
set names = ( latch_setup_rise_ps latch_hold_rise_ps latch_setup_fall_ps latch_hold_fall_ps dff_setup_rise_ps dff_hold_rise_ps dff_setup_fall_ps dff_hold_fall_ps )
set k = 0
foreach cell 1 2
  foreach rising 1 0
    foreach kind 1 2
      let next = $k + 1
      set k = "$&next"
      if $cell = 1
        set reference = $close2
      else
        set reference = 12.025e-9
      end
      let bound = $reference - 2n
      set lo = "$&bound"
      let bound = $reference + 1n
      set hi = "$&bound"
      let start = 1 - $rising
      alterparam from = $&start
      alterparam to = $rising
      repeat 9
        let mid = ($lo + $hi) / 2
        let edge = mid - 25p
        if $cell = 1
          alterparam search = $&edge
          alterparam clocked = 14n
        else
          alterparam clocked = $&edge
          alterparam search = 14n
        end
        set mid = "$&mid"
        reset
        tran 5p 16n
        if $cell = 1
          meas tran q_end find v(qs) at=15.9n
        else
          meas tran q_end find v(qd) at=15.9n
        end
        let q_high = q_end gt ($vsupply / 2)
        let took = q_high eq $rising
        if took
          set lo = $mid
        else
          set hi = $mid
        end
      end
      if $kind = 1
        let found = ($reference - $lo) * 1e12
      else
        let found = ($hi - $reference) * 1e12
      end
      echo "$names[$k] = $&found"
    end
  end
end
.endc
.end
