"""ngspice decks of the characterisation, one for each element, corner and temperature.

Each deck runs its supplies one after another in the control script and prints, for each supply
and edge,

    point VDD EDGE DELAY_S ENERGY_J LEAKAGE_A

and, where a run must be checked, `check VDD NAME VALUE`, whose value must be positive. Sources
are changed with alter rather than alterparam, because a reset reloads the circuit and took as
long as the transient itself.
"""

# aperture search: bins that hold on the clock besides the two that switch, the bracket about
# the offset extrapolated from the last supplies, and bisection runs, which take 4 ns and 480 ps
# to about a picosecond
HOLDING = 6
BRACKET = 480e-12
WIDE_RUNS = 12
NARROW_RUNS = 9
# The searches run with a 50 ps time step, which moved the aperture by 3.3 ps at most against
# 10 ps (tt, -40 C, 0.9 to 1.15 V) and took a third of the time.
SEARCH_STEP = "50p"


def deck(element, corner, temperature, header, netlists, supplies):
    body, block = BUILDERS[element.kind](element)
    lines = [f"* characterise {element.name} at {corner}, {temperature} C", header,
             f".temp {temperature}"]
    lines += [f".include {path}" for path in netlists]
    lines += ["vdd vdd 0 1.2", "vdut vdd_dut 0 1.2"] + body
    lines += [".control", "set num_threads=1"]
    for index, v in enumerate(supplies):
        lines += [f"set v = {v:.2f}", "alter vdd dc = $v", "alter vdut dc = $v"]
        lines += block(index)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pwl(source, *points):
    """An alter line for a PWL source; a point's level is 0 or the supply, "v"."""
    values = " ".join(f"{time} {'$v' if level == 'v' else level}" for time, level in points)
    return f"alter @{source}[pwl] = [ {values} ]"


# Line and bin elements: a driver copy shapes the edge and the element drives a third copy, as
# in a line or chain. The element's input rises at 1 ns and falls half a period later. Leakage
# comes from an operating point in each state, because at ss, -40 C the load's slow settling
# still moved the current of a quiet window by more than the leakage itself.

def chain(element):
    low, high = ("v", "0") if element.inverting else ("0", "v")
    cell = element.cells[0]
    half = element.settle_ns
    body = ["vin a0 0 pwl(0 0 1n 0)"]
    if element.kind == "bin":
        # A closed latch is bistable, and an operating point left to itself can land midway
        # with its keeper fighting (3.8 uA at ss, 125 C, 1.4 V). Q starts low and x high, and
        # each operating point is checked.
        body.append(".nodeset " + " ".join(f"v(q{k})=0 v(x{k}.x1_x)=1.2" for k in range(3)))
    for k, supply in enumerate(("vdd", "vdd_dut", "vdd")):
        if element.kind == "bin":
            # latches held closed
            body.append(f"x{k} a{k} 0 {supply} a{k + 1} q{k} {supply} 0 {cell}")
        else:
            body.append(f"x{k} a{k} a{k + 1} {supply} 0 {cell}")
    rise_end, fall_start, fall_end = f"{half + 0.9}n", f"{half + 0.95}n", f"{2 * half + 0.9}n"

    def block(index):
        lines = []
        for state, level in (("low", low), ("high", high)):
            lines += [pwl("vin", ("0", level), ("1n", level)),
                      "op",
                      "let current = -i(vdut)",
                      f"set leak_{state} = \"$&current\""]
            if element.kind == "bin":
                lines += ["let c = abs(v(q1) - $v / 2) - $v / 4",
                          f"echo \"check $v latch_held_{state} $&c\""]
        lines += [
            pwl("vin", ("0", low), ("1n", low), ("1.05n", high), (f"{half + 1}n", high),
                (f"{half + 1.05}n", low)),
            f"tran 10p {2 * half + 1}n",
            "let half = $v / 2",
            "meas tran t_rise when v(a1)=$&half cross=1",
            "meas tran t_fall when v(a1)=$&half cross=2",
            "meas tran d_rise trig v(a1) val=$&half cross=1 targ v(a2) val=$&half cross=1",
            "meas tran d_fall trig v(a1) val=$&half cross=2 targ v(a2) val=$&half cross=2",
            "meas tran load_rise when v(a3)=$&half cross=1",
            "meas tran load_fall when v(a3)=$&half cross=2",
            f"let settled = {half - 0.05}e-9 - load_rise",
            "echo \"check $v settled_rise $&settled\"",
            f"let settled = {2 * half - 0.05}e-9 - load_fall",
            "echo \"check $v settled_fall $&settled\"",
            f"meas tran q_rise integ i(vdut) from=0.95n to={rise_end}",
            f"meas tran q_fall integ i(vdut) from={fall_start} to={fall_end}",
            # the leakage of the states before and after the edge comes off the charge
            f"let e_rise = -$v * q_rise - $v * (($leak_low) * (t_rise - 0.95e-9) + ($leak_high) * ({rise_end[:-1]}e-9 - t_rise))",
            f"let e_fall = -$v * q_fall - $v * (($leak_high) * (t_fall - {fall_start[:-1]}e-9) + ($leak_low) * ({fall_end[:-1]}e-9 - t_fall))",
            "echo \"point $v rise $&d_rise $&e_rise $leak_high\"",
            "echo \"point $v fall $&d_fall $&e_fall $leak_low\"",
        ]
        return lines
    return body, block


# Launch and sample paths: a 50 MHz clock with 100 ps edges, slow enough that the toggle and
# the sampling pulse settle within each half period at ss, -40 C, 0.9 V (at 100 MHz a pulse
# longer than CLK's high phase would be cut short there). The launch path's second and third
# periods are measured, so that no figure rests on the toggle's state at the operating point;
# the sample path starts from its one quiet state, CLK low, and its first period is measured.

PERIOD = 20
# 20 ps steps moved the sample path's delays and energy by under 0.05 % against 10 ps (tt, 27 C,
# 1.0 and 1.2 V) and took two thirds of the time. The launch path keeps 10 ps: 20 ps moved its
# delays by up to 0.4 % and its energy by up to 0.9 %.
SPINE_STEP = "20p"


def clock(source):
    return f"alter @{source}[pulse] = [ 0 $v 1n 0.1n 0.1n {PERIOD / 2 - 0.1}n {PERIOD}n ]"


def period(name, start):
    """Switching energy of the period from `start` ns, and the leakage at its end, with the
    clock low. The clock-high half is not quiet at ss, -40 C, 0.9 V (the launch path's OUT and
    the pulse end 7 ns after the edge), so its leakage is taken as the low half's."""
    return [
        f"meas tran q_{name} integ i(vdut) from={start}n to={start + PERIOD}n",
        f"meas tran il_{name} avg i(vdut) from={start + PERIOD - 0.55}n to={start + PERIOD}n",
        f"let e_{name} = -$v * (q_{name} - {PERIOD}e-9 * il_{name})",
        f"let l_{name} = -il_{name}",
    ]


def launch(element):
    load = element.cells[1]
    body = ["vin launch 0 pulse(0 1.2 1n 0.1n 0.1n 9.9n 20n)",
            f"x1 launch out vdd_dut 0 {element.cells[0]}",
            f"x2 out o2 vdd 0 {load}",
            f"x3 o2 o3 vdd 0 {load}"]

    def block(index):
        lines = [clock("vin"), f"tran 10p {3 * PERIOD + 1}n", "let half = $v / 2"]
        for name, start in (("a", PERIOD + 0.95), ("b", 2 * PERIOD + 0.95)):
            lines += [
                f"meas tran d_{name} trig v(launch) val=$&half td={start}n rise=1 "
                f"targ v(out) val=$&half td={start}n cross=1",
                f"meas tran out_{name} find v(out) at={start + PERIOD - 0.55}n",
            ]
            lines += period(name, start)
        lines += [
            "let toggled = -(out_a - half) * (out_b - half)",
            "echo \"check $v toggled $&toggled\"",
            "if out_a gt half",
            "  echo \"point $v rise $&d_a $&e_a $&l_a\"",
            "  echo \"point $v fall $&d_b $&e_b $&l_b\"",
            "else",
            "  echo \"point $v fall $&d_a $&e_a $&l_a\"",
            "  echo \"point $v rise $&d_b $&e_b $&l_b\"",
            "end",
        ]
        return lines
    return body, block


def first_period(opens, closes):
    """Rows of the first CLK period: P rising timed from `opens` and P falling from `closes`
    (each a node and its edge), with the period's energy and leakage on both."""
    start = 0.95

    def block(index):
        lines = [clock("vclk"), f"tran {SPINE_STEP} {PERIOD + 1}n", "let half = $v / 2"]
        for name, (node, edge), p_edge in (("open", opens, "rise"), ("close", closes, "fall")):
            lines.append(f"meas tran d_{name} trig v({node}) val=$&half td={start}n {edge}=1 "
                         f"targ v(p) val=$&half td={start}n {p_edge}=1")
        lines += period("a", start)
        lines += ["echo \"point $v rise $&d_open $&e_a $&l_a\"",
                  "echo \"point $v fall $&d_close $&e_a $&l_a\""]
        return lines
    return block


def spine(element):
    body = ["vclk clk 0 pulse(0 1.2 1n 0.1n 0.1n 9.9n 20n)",
            f"x1 clk 0 out p pb vdd_dut 0 {element.cells[0]}"]
    return body, first_period(("clk", "rise"), ("clk", "rise"))


# A spine stage is measured with tdc_pulse on vdd, making PULSE_N from the sample path's clock,
# while tdc_clock and eight bins, chained as in clk_spine with the first input low, take the
# measured supply. The stage carries its bins' clock load that way, and their leakage too.

STAGE_BINS = 8


def stage(element):
    pulse, clock_stage, sampler = element.cells
    body = ["vclk clk 0 pulse(0 1.2 1n 0.1n 0.1n 9.9n 20n)",
            f"xpulse clk pn vdd 0 {pulse}",
            f"xclock pn p pb vdd_dut 0 {clock_stage}"]
    for k in range(STAGE_BINS):
        chain_in = "0" if k == 0 else f"c{k}"
        body.append(f"xb{k + 1} {chain_in} p pb c{k + 1} s{k + 1} vdd_dut 0 {sampler}")
    return body, first_period(("pn", "fall"), ("pn", "rise"))


# The sampling latch's aperture: eight bins on one tdc_clock, one whose D rises and one whose D
# falls, each loaded by a closed bin, and six that hold. Each edge has its own bisection with
# only its bin switching, because a D edge kicks P and PB through the latch's clocked devices:
# four bins switching together moved the boundary by tens of picoseconds at 0.9 V.

def aperture(element):
    pulse, clock_stage, sampler = element.cells
    body = ["vclk clk 0 pwl(0 0 1n 0 1.1n 1.2)",
            f"xpulse clk pn vdd 0 {pulse}",
            f"xclock pn p pb vdd 0 {clock_stage}",
            "vs_r vdd_r 0 1.2",
            "vs_f vdd_f 0 1.2",
            "vin_r in_r 0 pwl(0 1.2 30n 1.2)",
            "vin_f in_f 0 pwl(0 0 30n 0)"]
    for edge in ("r", "f"):
        body += [f"xs_{edge} in_{edge} p pb d_{edge} q_{edge} vdd_{edge} 0 {sampler}",
                 f"xl_{edge} d_{edge} 0 vdd l_{edge} m_{edge} vdd 0 {sampler}"]
    for k in range(1, HOLDING + 1):
        body.append(f"xh{k} 0 p pb h{k} g{k} vdd 0 {sampler}")
    return body, aperture_supply


def input_edge(edge, time):
    """Lines that move the input edge of a sampler to `time`, a vector expression; D rises on
    the r sampler (its input falls) and falls on the f sampler."""
    start, end = ("v", "0") if edge == "r" else ("0", "v")
    return [f"let edge_start = {time}",
            "let edge_end = edge_start + 50e-12",
            "set edge_start = \"$&edge_start\"",
            "set edge_end = \"$&edge_end\"",
            pwl(f"vin_{edge}", ("0", start), ("$edge_start", start), ("$edge_end", end))]


def aperture_supply(index):
    lines = [
        "alter vs_r dc = $v",
        "alter vs_f dc = $v",
        pwl("vclk", ("0", "0"), ("1n", "0"), ("1.1n", "v")),
    ]
    # Pulse timing, capture energy and leakage, with both samplers' D settled before the pulse
    # opens. The run goes on to 20 ns, so that the leakage is read 12 ns after the pulse.
    lines += input_edge("r", "0.1e-9") + input_edge("f", "0.1e-9")
    lines += [
        "tran 10p 20n",
        "let half = $v / 2",
        "meas tran t_open when v(p)=$&half rise=1",
        "meas tran t_close when v(p)=$&half fall=1",
        "let t_start = t_open - 0.2e-9",
        "let t_end = t_close + 1.5e-9",
        "let t_stop = t_end + 50e-12",
        "set ts = \"$&t_start\"",
        "set te = \"$&t_end\"",
        "set tstop = \"$&t_stop\"",
        "set tc = \"$&t_close\"",
    ]
    for edge, test in (("r", "gt"), ("f", "lt")):
        margin = f"early_{edge} - half" if test == "gt" else f"half - early_{edge}"
        lines += [
            f"meas tran charge_{edge} integ i(vs_{edge}) from=$ts to=19.9n",
            f"meas tran leak_{edge} avg i(vs_{edge}) from=19n to=19.9n",
            f"meas tran early_{edge} find v(q_{edge}) at=$te",
            f"let e_{edge} = -$v * (charge_{edge} - leak_{edge} * (19.9e-9 - t_start))",
            f"let l_{edge} = -leak_{edge}",
            f"set e_{edge} = \"$&e_{edge}\"",
            f"set l_{edge} = \"$&l_{edge}\"",
            f"let c = {margin}",
            f"echo \"check $v early_{edge} $&c\"",
        ]
    for edge, test in (("r", "gt"), ("f", "lt")):
        lines += bisection(edge, test, index)
    lines += ["echo \"point $v rise $a_r $e_r $l_r\"",
              "echo \"point $v fall $a_f $e_f $l_f\""]
    return lines


def bisection(edge, test, index):
    other = "f" if edge == "r" else "r"
    lines = input_edge(other, "30e-9")
    if index < 2:
        # wide: D settled before the pulse opens, and D after it has closed
        lines += ["let lo = 0.1e-9",
                  "let hi = ($tc) + 0.2e-9",
                  f"set moved_lo_{edge} = 1",
                  f"set moved_hi_{edge} = 1"]
        runs = WIDE_RUNS
    else:
        # about the offset from the input edge to the close, on the line through the last two
        offset = f"(2 * ($off_{edge}) - ($off2_{edge}))"
        lines += [f"let lo = ($tc) - {offset} - {BRACKET / 2}",
                  f"let hi = ($tc) - {offset} + {BRACKET / 2}",
                  f"set moved_lo_{edge} = 0",
                  f"set moved_hi_{edge} = 0"]
        runs = NARROW_RUNS
    lines += [f"set lo_{edge} = \"$&lo\"",
              f"set hi_{edge} = \"$&hi\"",
              f"repeat {runs}",
              f"  let mid = (($lo_{edge}) + ($hi_{edge})) / 2",
              "  set t = \"$&mid\"",
              *["  " + line for line in input_edge(edge, "$t")],
              f"  tran {SEARCH_STEP} $tstop",
              "  let half = $v / 2",
              f"  meas tran resolved find v(q_{edge}) at=$te",
              f"  meas tran crossing when v(d_{edge})=$&half cross=1",
              f"  if resolved {test} half",
              f"    set lo_{edge} = \"$t\"",
              f"    set moved_lo_{edge} = 1",
              f"    set d_{edge} = \"$&crossing\"",
              "  else",
              f"    set hi_{edge} = \"$t\"",
              f"    set moved_hi_{edge} = 1",
              "  end",
              "end",
              # a bracket that never moved at one end may not hold the boundary
              f"let c = $moved_lo_{edge} * $moved_hi_{edge} - 0.5",
              f"echo \"check $v bracket_{edge} $&c\"",
              f"let a = $tc - $d_{edge}",
              f"set a_{edge} = \"$&a\""]
    if index > 0:
        lines.append(f"set off2_{edge} = \"$off_{edge}\"")
    lines += [f"let off = $tc - $lo_{edge}",
              f"set off_{edge} = \"$&off\""]
    return lines


BUILDERS = {"line": chain, "bin": chain, "launch": launch, "spine": spine, "stage": stage,
            "aperture": aperture}
