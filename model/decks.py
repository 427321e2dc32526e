"""ngspice decks of the model testbench."""
from model.die import LINES, STAGES
from model.spice import pwl

SUPPLY = """\
* supply and bias reference
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 0.5
iref vdd iref_pin 10u
rref vdd iref_pin 20Meg
cref iref_pin 0 1p
"""

# The extracted stage finds no operating point by stepping for most mismatch seeds,
# so every deck with drawn stages settles by a pseudo-transient. The line takes the
# line testbench's 1 ns step over 1 us, because with the held arbiter a 10 ns step
# stalled at tt for over 8 minutes. The chain failed its pseudo-transient at
# ff_hot with a 10 ns step, so it keeps 1 ns as well.
SETTLE = "optran 0 0 0 1n 1u 0"
CHAIN_SETTLE = "optran 0 0 0 1n 2u 0"

DONE = "model deck finished"
LINE_STOP = 10e-9
CHAIN_STAGES = 12
CHAIN_SLOT = 15e-9
CHAIN_LAUNCH = tuple(1.0e-9 + line * CHAIN_SLOT for line in range(LINES))
CHAIN_STOP_LAG = 0.5e-9
CHAIN_ENABLE_LAG = 3.0e-9
CHAIN_STOP = CHAIN_LAUNCH[-1] + 3.0e-9
EDGE = 50e-12
ARBITERS = 21
ARBITER_CLOCK = 0.5e-9
ARBITER_READ = 2.1e-9
ARBITER_RAMP = 60e-12
BISECTION_LOW_PS = -100.0
BISECTION_HIGH_PS = 20.0
BISECTION_STEPS = 11


def stage_list(count):
    return " ".join(str(k) for k in range(count))


def line_deck(header, netlist, levels):
    """Zero-interval run of the whole line, printing tap arrivals as the line testbench does."""
    therm = " ".join(f"t{k}" for k in reversed(range(STAGES)))
    return f"""\
* kurri-vernier model: the line at zero interval
.include {header}
.include {netlist}
.include {levels}

{SUPPLY}
* clock and main-line enables through their drivers' resistance
vclk clk_src 0 pwl(0 0 0.2n 0 0.25n {{vdd}})
rclk clk_src clk 200
ven0 en0 0 {{vdd}}
ven1 en1 0 0
ven2 en2 0 0

* Start and Stop together, 50 ps edges from 50 Ohm
vstart start_src 0 pwl(0 0 1.0n 0 1.05n {{vdd}})
rstart start_src start 50
vstop stop_src 0 pwl(0 0 1.0n 0 1.05n {{vdd}})
rstop stop_src stop 50

xdut start stop clk en0 en1 en2 iref_pin {therm} hit seen seen_start close vdd 0 tdc_macro
chit hit 0 5f
cseen seen 0 5f

.control
set num_threads=1
{SETTLE}
save v(vdd) start hit
foreach k {stage_list(STAGES)}
  save v(xdut.xcore.xstage[$k].start_tap) v(xdut.xcore.xstage[$k].stop_tap)
end
tran 10p {LINE_STOP:.3e} 0 1n
rusage time tranpoints
let half = v(vdd)[0] / 2

* arrivals, each preset to -1 because a failed meas keeps its old value
let t_pin = -1
let t_hit = -1
meas tran t_pin when v(start)=half rise=1
meas tran t_hit when v(hit)=half rise=1
echo "time pin $&t_pin"
echo "time hit $&t_hit"
foreach k {stage_list(STAGES)}
  let t_start = -1
  let t_stop = -1
  meas tran t_start when v(xdut.xcore.xstage[$k].start_tap)=half rise=1
  meas tran t_stop when v(xdut.xcore.xstage[$k].stop_tap)=half rise=1
  echo "tap $k $&t_start $&t_stop"
end
echo "{DONE}"
.endc
.end
"""


def chain_nodes(stages=CHAIN_STAGES):
    """Cell outputs of every line and stage, and the two taps of every stage."""
    outputs = [f"{kind}{line}_{k}" for k in range(1, stages + 1) for kind in "sf" for line in range(LINES)]
    taps = [f"xst{k}.{tap}" for k in range(1, stages + 1) for tap in ("start_tap", "stop_tap")]
    return outputs, taps


def chain_deck(header, netlist, stages=CHAIN_STAGES):
    """Drawn stages in a chain, each line launched at zero interval in its own slot.

    The selects pass the line of the slot, so each stage gives one select offset
    for each line. An enable changes 3 ns after the previous launch and 12 ns
    before its own, because the arbiters' precharge and the bias took that long
    to settle after a conversion, and a shorter slot moved the first stages'
    select delays by up to 20 ps.
    """
    lines = [
        "* kurri-vernier model: cell delays and select offsets of a chain of drawn stages",
        f".include {header}",
        f".include {netlist}",
        "",
        SUPPLY,
        "xbias iref_pin vbn vbp vdd 0 tdc_bias",
        "xcvbn vbn 0 cparasitic C=60f",
        "xcvbp vbp vdd cparasitic C=60f",
        "",
        "* gated cell rails and their keepers, sized as in the core, clear low",
        "vclear clear 0 0",
        "xrail_s vrs clear vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 m=1 as=2.72p ad=2.04p ps=13.72u pd=10.68u",
        "xrail_f vrf clear vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 m=1 as=2.72p ad=2.04p ps=13.72u pd=10.68u",
        "xkeep_s vrs 0 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u",
        "xkeep_f vrf 0 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u",
        "xcvrs vrs 0 cparasitic C=30f",
        "xcvrf vrf 0 cparasitic C=30f",
        "",
        "* arbiter latches held clear, as only the taps are timed",
        "vclr clr 0 {vdd}",
        "",
        "* Start, then Stop a fixed lag later, of each line in its slot, 50 ps edges from 50 Ohm",
    ]
    for line, launch in enumerate(CHAIN_LAUNCH):
        for edge_name, kind, at in (("start", "s", launch), ("stop", "f", launch + CHAIN_STOP_LAG)):
            edge = pwl([(0, "0"), (at, "0"), (at + EDGE, "{vdd}")])
            lines += [f"v{edge_name}{line} {edge_name}{line}_src 0 pwl({edge})",
                      f"r{edge_name}{line} {edge_name}{line}_src {kind}{line}_0 50"]

    # each enable is high from the change before its own launch to the next change
    lines += ["", "* line enables, one line in each slot, through their drivers' resistance"]
    for line in range(LINES):
        if line == 0:
            points = [(0, "{vdd}")]
        else:
            rise = CHAIN_LAUNCH[line - 1] + CHAIN_ENABLE_LAG
            points = [(0, "0"), (rise, "0"), (rise + 2 * EDGE, "{vdd}")]
        if line + 1 < LINES:
            fall = CHAIN_LAUNCH[line] + CHAIN_ENABLE_LAG
            points += [(fall, "{vdd}"), (fall + 2 * EDGE, "0")]
        lines += [f"ven{line} en{line}_src 0 pwl({pwl(points)})", f"ren{line} en{line}_src en{line} 200"]

    lines += ["", "* stages with their outputs loaded as in the core"]
    for k in range(1, stages + 1):
        inputs = " ".join(f"{kind}{line}_{k - 1}" for kind in "sf" for line in range(LINES))
        outputs = " ".join(f"{kind}{line}_{k}" for kind in "sf" for line in range(LINES))
        lines.append(f"xst{k} {inputs} {outputs} en0 en1 en2 vbn vbp q{k} done{k} vdd 0 clear vrs vrf clr tdc_stage")
        lines.append(f"cq{k} q{k} 0 5f")
        lines.append(f"cdone{k} done{k} 0 5f")
    lines += [f"xcend_{kind}{line} {kind}{line}_{stages} 0 cparasitic C=1.5f" for kind in "sf" for line in range(LINES)]

    outputs, taps = chain_nodes(stages)
    lines += ["", ".control", "set num_threads=1", CHAIN_SETTLE]
    lines += ["save v(vdd) " + " ".join(f"v({node})" for node in outputs[index:index + 12])
              for index in range(0, len(outputs), 12)]
    lines += ["save " + " ".join(f"v({node})" for node in taps[index:index + 12])
              for index in range(0, len(taps), 12)]
    lines += [f"tran 10p {CHAIN_STOP:.3e}", "rusage time tranpoints", "let half = v(vdd)[0] / 2", "",
              "* arrivals, each preset to -1 because a failed meas keeps its old value"]
    # Arrivals are printed in ps from the slot's launch, because echo keeps five digits.
    for line, launch in enumerate(CHAIN_LAUNCH):
        names = [node for node in outputs if node[1] == str(line)] + taps
        for node in names:
            shown = node if node in outputs else f"{node}@{line}"
            lines += ["let t_arrival = -1", f"meas tran t_arrival when v({node})=half rise=1 td={launch:.4e}",
                      f"let t_slot = (t_arrival - {launch:.4e}) * 1e12",
                      "if t_arrival lt 0", "  let t_slot = -1", "end",
                      f'echo "arrival {shown} $&t_slot"']
    lines += [f'echo "{DONE}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def arbiter_deck(header, netlist, arbiter, count=ARBITERS):
    """Arbiters on a shared clock, each with its own data edge, bisected together.

    An offset is positive when d leads ck. Each arbiter's aperture is printed as
    the centre of its final bracket.
    """
    names = " ".join(str(index) for index in range(count))
    lines = [
        "* kurri-vernier model: aperture offsets of arbiters bisected together",
        f".include {header}",
        f".include {netlist}",
        f".include {arbiter}",
        f".param tck={ARBITER_CLOCK:.3e} ramp={ARBITER_RAMP:.3e}",
        "",
        "vsupply vdd 0 {vdd}",
        "",
        "* latches cleared at the operating point, released before the clock",
        "vclr clr 0 pwl(0 {vdd} {tck/2} {vdd} {tck/2+ramp} 0)",
        "",
        "* shared clock, one wire to each arbiter",
        "vck ck_src 0 pwl(0 0 {tck} 0 {tck+ramp} {vdd})",
        f"rck ck_src ck_bus {1000 / count:.4g}",
    ]
    for index in range(count):
        lines += [
            f"rck{index} ck_bus ck{index} 100",
            f"xcck{index} ck{index} 0 cparasitic C=1f",
            f"vd{index} d{index}_src 0 pwl(0 0 {{tck}} 0 {{tck+ramp}} {{vdd}})",
            f"rd{index} d{index}_src d{index} 100",
            f"xcd{index} d{index} 0 cparasitic C=1f",
            f"xarb{index} d{index} ck{index} clr q{index} done{index} vdd 0 tdc_arb",
            f"cq{index} q{index} 0 23f",
            f"cdone{index} done{index} 0 23f",
        ]
    lines += [
        "",
        "* Tight truncation control in place of a small maximum step, as the arb testbench",
        ".option method=gear reltol=1e-4 trtol=1",
        ".save v(vdd) " + " ".join(f"v(q{index})" for index in range(count)),
        "",
        ".control",
        "set num_threads=1",
        "",
        "* Brackets live in the constant plot, because every tran makes a new current plot.",
        "setplot const",
        f"let low = {BISECTION_LOW_PS} + 0 * vector({count})",
        f"let high = {BISECTION_HIGH_PS} + 0 * vector({count})",
        "let unresolved = 0",
        "let step = 0",
        "op",
        "set simplot = $curplot",
        "let supply_now = v(vdd)",
        "setplot const",
        "let supply = {$simplot}.supply_now",
        "",
        "* move each data edge to the centre of its bracket, decide, and halve the bracket",
        f"while step lt {BISECTION_STEPS}",
        f"  foreach i {names}",
        f"    let t_rise = {ARBITER_CLOCK:.4e} - (low[$i] + high[$i]) / 2 * 1e-12",
        f"    let t_top = t_rise + {ARBITER_RAMP:.4e}",
        '    set source = "vd$i"',
        "    alter $source pwl = [ 0 0 $&t_rise 0 $&t_top $&supply ]",
        "  end",
        f"  tran 20p {ARBITER_READ + 0.1e-9:.3e}",
        "  set simplot = $curplot",
        f"  let outputs = 0 * vector({count}) - 10",
        f"  foreach i {names}",
        "    let q_end = -10",
        f"    meas tran q_end find v(q$i) at={ARBITER_READ:.3e}",
        "    let outputs[$i] = q_end",
        "  end",
        "  setplot const",
        "  let output = {$simplot}.outputs",
        f"  foreach i {names}",
        "    if output[$i] lt -5",
        '      echo "model: arbiter $i gave no output"',
        "      quit 1",
        "    end",
        "    if abs(output[$i] - supply / 2) lt 0.3 * supply",
        "      let unresolved = unresolved + 1",
        "    end",
        "    let middle = (low[$i] + high[$i]) / 2",
        "    if output[$i] gt supply / 2",
        "      let high[$i] = middle",
        "    else",
        "      let low[$i] = middle",
        "    end",
        "  end",
        "  let step = step + 1",
        "end",
        "rusage time",
        f"foreach i {names}",
        "  let aperture = (low[$i] + high[$i]) / 2",
        '  echo "aperture $i $&aperture"',
        "end",
        'echo "unresolved $&unresolved"',
        f'echo "{DONE}"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
