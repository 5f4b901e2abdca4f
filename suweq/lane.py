"""Lane and model benches"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import channel, measure, pda, plots, prbs
from .spice import Corner, SpiceError, values

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
TX_SWING = 0.4          # per side, open circuit: 1.6 Vppd behind 50 ohm, 800 mVppd matched
TX_EDGE = 20e-12        # 0-100 % ramp of the bench transmitter
PULSE_START = 1.0e-9
SERIAL_ORDER = list(range(8))   # d0..d7 carry serial bits 8m + k
BOOST_LONG = 15
BOOST_SHORT = 2          # low enough that the unattenuated short channel keeps VBC <= 0.3 V

def transmitter(name, bits, start, rest=0.0, edge=TX_EDGE, swing=TX_SWING):
    """Differential PWL transmitter with 50 ohm and 150 fF of pad per side.

    The source sits at `rest` until `start`, which is what the 100 nF coupling capacitors charge to.
    A balanced pattern must rest at the midpoint, or the capacitors keep the first bit's level as an
    offset for the whole run.
    """
    levels = np.where(np.asarray(bits) > 0, swing, -swing)
    times, volts = [0.0], [rest]
    for k, level in enumerate(levels):
        edge_at = start + k * UI
        if level != volts[-1]:
            times += [edge_at, edge_at + edge]
            volts += [volts[-1], level]
    points = lambda sign: " ".join(f"{t:.4e} {sign * v:.4f}" for t, v in zip(times, volts))
    return "\n".join([
        f"v{name}p {name}sp 0 pwl({points(1)})",
        f"v{name}n {name}sn 0 pwl({points(-1)})",
        f"r{name}p {name}sp {name}p 50",
        f"r{name}n {name}sn {name}n 50",
        f"c{name}p {name}p 0 150f",
        f"c{name}n {name}n 0 150f",
    ])


def channel_pair(form, tx, pad):
    """Both sides of a channel, AC-coupled at the board."""
    return "\n".join([
        f"xchp {tx}p chp 0 chan_{form}",
        f"xchn {tx}n chn 0 chan_{form}",
        f"cacp chp {pad}p 100n",
        f"cacn chn {pad}n 100n",
    ])


def tied(prefix, code, bits=8):
    """Nets of a DAC or boost code, tied to the rails."""
    value = int(code) & ((1 << bits) - 1)
    return " ".join("vdd" if value >> (bits - 1 - k) & 1 else "vss" for k in range(bits))


def nodesets(halves):
    """Start the DAC cascode emitters near their bias, where the operating point search finds them."""
    return "\n".join(f".nodeset v({half}.{dac}.casp)=1 v({half}.{dac}.casn)=1 v({half}.{dac}.dump)=1"
                     for half in halves for dac in ("xdp", "xdn", "xdl"))


def supplies():
    return "\n".join([
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "* reference current through its source impedance",
        "iref 0 iref 250u",
        "rref iref 0 1meg",
        "cref iref 0 1p",
    ])


def clock_source(amplitude, delay):
    """8 GHz differential clock, 50 ohm a side, 15 ps edges, AC-coupled into the clock buffer."""
    width = CLOCK_PERIOD / 2 - 15e-12
    return "\n".join([
        f"vckp cksp 0 pulse({-amplitude} {amplitude} {delay:.4e} 15p 15p {width:.4e} {CLOCK_PERIOD:.4e})",
        f"vckn cksn 0 pulse({amplitude} {-amplitude} {delay:.4e} 15p 15p {width:.4e} {CLOCK_PERIOD:.4e})",
        "rckp cksp ckap 50",
        "rckn cksn ckan 50",
        "cckp ckap clkinp 10p",
        "cckn ckan clkinn 10p",
    ])


def lane_instance(codes, boost, cal_short=0):
    """The lane with its codes tied to the rails."""
    even, odd = codes["even"], codes["odd"]
    nets = ["padp padn clkinp clkinn iref", "vdd" if cal_short else "vss", tied("b", boost, 4)]
    nets += [tied("", even["hp"]), tied("", even["hn"]), tied("", even["dl"])]
    nets += [tied("", odd["hp"]), tied("", odd["hn"]), tied("", odd["dl"])]
    nets += [" ".join(f"d{k}" for k in range(8)), "err0 err1 ck2g vcc vdd vss lane"]
    return "xlane " + " ".join(nets)


def output_loads():
    """One 1:8 branch input and its wire on each converter output."""
    return "\n".join(f"cl{net} {net} 0 25f" for net in [*(f"d{k}" for k in range(8)), "err0", "err1"]) + \
        "\nclck2g ck2g 0 120f"


HALVES = {"even": "xlane.xeven", "odd": "xlane.xodd"}
LATCH_INPUTS = {"hp": "sum_plus", "hn": "sum_minus", "dl": "sum_level"}


def latch_input(half, slicer):
    net = f"{HALVES[half]}.{LATCH_INPUTS[slicer]}"
    return f"v({net}_p)-v({net}_n)"


def front_end(codes, boost):
    """Pads, termination, equaliser and both DFE halves with their clocks held, as in the lane."""
    even, odd = codes["even"], codes["odd"]
    return "\n".join([
        "xbias iref vbn vss bias",
        "xpadp padp vcc vss esd_pad",
        "xpadn padn vcc vss esd_pad",
        "xterm padp padn vtt vss vcc vdd vss rx_term",
        f"xctle padp padn ctlep ctlen {tied('b', boost, 4)} vbn vcc vdd vss ctle",
        "cwctlep ctlep vss 30f",
        "cwctlen ctlen vss 30f",
        "* clocks held with the slicers tracking",
        "vckh ckh 0 {vcc-1.1}",
        "vckl ckl 0 {vcc-0.75}",
        f"xeven ctlep ctlen ckh ckl slop slon dep den slep slen erep eren "
        f"{tied('', even['hp'])} {tied('', even['hn'])} {tied('', even['dl'])} vbn vcc vdd vss dfe_half",
        f"xodd ctlep ctlen ckh ckl slep slen dop don slop slon erop eron "
        f"{tied('', odd['hp'])} {tied('', odd['hn'])} {tied('', odd['dl'])} vbn vcc vdd vss dfe_half",
    ])


FRONT_HALVES = {"even": "xeven", "odd": "xodd"}


def pulse_deck(corner, form, boost):
    """One isolated bit from the transmitter through the channel to the slicers, clocks held."""
    stop = PULSE_START + 4.0e-9
    bits = np.zeros(int(stop / UI) + 2, dtype=int)
    bits[int(round(PULSE_START / UI))] = 1
    codes = {half: {"hp": 0, "hn": 0, "dl": 0} for half in HALVES}
    body = "\n".join([
        supplies(),
        transmitter("tx", bits, 0.0, rest=-TX_SWING),
        channel_pair(form, "tx", "pad"),
        front_end(codes, boost),
        nodesets(FRONT_HALVES.values()),
        f".tran 1p {stop:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        "let ctle = v(ctlep)-v(ctlen)",
        "let latch = v(xeven.sum_plus_p)-v(xeven.sum_plus_n)",
        f"wrdata pulse_{form}.txt ctle latch",
        "quit",
        ".endc",
    ])
    corner.run(f"pulse_{form}", body)
    data = measure.read_wrdata(corner.folder / f"pulse_{form}.txt", ["ctle", "latch"])
    t = data["time"]
    before = (t < PULSE_START) & (t > PULSE_START / 2)
    responses = {name: (data[name] - np.median(data[name][before])) / 2 for name in ("ctle", "latch")}
    return t, responses


def uniform(t, v, step=0.5e-12):
    grid = np.arange(t[0], t[-1], step)
    return grid, np.interp(grid, t, v)


def block_data(corner, form, boost):
    """Pulse response, DAC gain and clock delay of this corner's blocks."""
    t, responses = pulse_deck(corner, form, boost)
    grid, at_input = uniform(t, responses["ctle"])
    _, at_latch = uniform(t, responses["latch"])
    input_pda = pda.pda(grid, at_input, UI)
    latch_pda = pda.pda(grid, at_latch, UI)
    latch_cursor = grid[np.argmax(at_latch)] + latch_pda.phase

    dac = values(corner.run_deck(ROOT / "benches/char/slicer_dac.sp"), "dac_lsb_mv", "summer_gain")
    clock = values(corner.run_deck(ROOT / "benches/char/clk_delay.sp"), "clk_delay_ps")
    return {
        "input": input_pda, "latch": latch_pda, "latch_cursor": latch_cursor, "latch_pulse": (grid, at_latch),
        "lsb": dac["dac_lsb_mv"] * 1e-3, "summer_gain": dac["summer_gain"],
        "clk_delay": clock["clk_delay_ps"] * 1e-12,
    }


def dac_codes(data):
    """Loop-unrolled thresholds +-h1 and the error level dLev + h1, in DAC steps."""
    h0, h1, lsb = data["input"].h0, data["input"].h1, data["lsb"]
    step = lambda volts: int(np.clip(round(volts / lsb), -128, 127))
    half = {"hp": step(h1), "hn": step(-h1), "dl": step(h0 + h1)}
    return {"even": dict(half), "odd": dict(half)}


def model_eye(t, pulse, sent, thresholds, phases=65):
    """Eye the model predicts at the selected latch input for a repeated pattern.

    The pulse response is superposed with the bits sent (+-1), and the latch that the previous bit
    selects subtracts its threshold (thresholds[0] after a one, thresholds[1] after a zero). The
    height is the best over one UI of sampling phase around the pulse peak.
    """
    sent = np.asarray(sent)
    symbols = 2.0 * sent - 1
    previous = np.roll(sent, 1)
    best = -np.inf
    for phase in np.linspace(-UI / 2, UI / 2, phases):
        index, values = pda.cursors(t, pulse, UI, phase)
        level = sum(value * np.roll(symbols, k) for k, value in zip(index, values))
        selected = level - np.where(previous == 1, thresholds[0], thresholds[1])
        best = max(best, selected[sent == 1].min() - selected[sent == 0].max())
    return float(best)


def clock_delay_for(data, lane_start):
    """Source delay that puts the slicers' sampling edges on the eye centre."""
    cursor = data["latch_cursor"] - PULSE_START + lane_start
    crossing = cursor - data["clk_delay"]
    return (crossing - 7.5e-12) % CLOCK_PERIOD


LANE_START = 0.2e-9
LANE_STOP = 17.0e-9
CAPTURE_START = 5.0e-9
WORD_PERIOD = 8 * UI
CONVERTER_OUTPUTS = [*(f"d{k}" for k in range(8)), "err0", "err1", "ck2g"]


def lane_deck(corner, form, codes, delay, bits):
    slicer_nets = {f"{half}_{slicer}": latch_input(half, slicer) for half in HALVES for slicer in LATCH_INPUTS}
    lets = [f"let {name} = {expression}" for name, expression in slicer_nets.items()]
    lets += ["let cke = v(xlane.ckep)-v(xlane.cken)", "let cko = v(xlane.ckop)-v(xlane.ckon)"]
    saved = " ".join(f"v({net})" for net in CONVERTER_OUTPUTS)
    body = "\n".join([
        supplies(),
        transmitter("tx", bits, LANE_START),
        channel_pair(form, "tx", "pad"),
        clock_source(0.15, delay),
        lane_instance(codes, BOOST_LONG),
        nodesets(HALVES.values()),
        output_loads(),
        f".tran 2p {LANE_STOP:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        *lets,
        "let icc = -i(vcc)",
        "let idd = -i(vdd)",
        f"wrdata lane.txt {saved} {' '.join(slicer_nets)} cke cko icc idd",
        "quit",
        ".endc",
    ])
    corner.run(f"lane_{form}", body, minutes=120)
    names = [*(f"v({net})" for net in CONVERTER_OUTPUTS), *slicer_nets, "cke", "cko", "icc", "idd"]
    return measure.read_wrdata(corner.folder / "lane.txt", names)


def capture_times(data, vdd):
    """Edges of the converted 2 GHz clock that lie farthest from every data transition."""
    t = data["time"]
    late = t >= CAPTURE_START
    transitions = []
    for k in range(8):
        stream = measure.digitize_stream(t[late], data[f"v(d{k})"][late], WORD_PERIOD, vdd / 2)
        transitions.append((stream.phase - WORD_PERIOD / 2) % WORD_PERIOD)
    clock = data["v(ck2g)"][late]
    edges = {"rising": [], "falling": []}
    for when in measure._crossings(t[late], clock, vdd / 2):
        after = np.interp(when + 20e-12, t, data["v(ck2g)"])
        edges["rising" if after > vdd / 2 else "falling"].append(when)
    margins = {}
    for kind, times in edges.items():
        if len(times) < 2:
            raise measure.MeasureError(f"the converted clock has fewer than two {kind} edges")
        phase = np.mod(times, WORD_PERIOD)
        distance = np.abs(np.mod(phase[:, None] - np.array(transitions)[None, :] + WORD_PERIOD / 2,
                                 WORD_PERIOD) - WORD_PERIOD / 2)
        margins[kind] = float(distance.min())
    kind = max(margins, key=margins.get)
    return np.array(edges[kind]), kind, margins[kind]


def compare_bits(data, sent, vdd):
    """Bits at the eight converter outputs, captured on one clock edge, against the bits sent."""
    times, edge, margin = capture_times(data, vdd)
    times = times[times < data["time"][-1] - 10e-12]
    streams = [(np.interp(times, data["time"], data[f"v(d{k})"]) > vdd / 2).astype(np.uint8)
               for k in range(8)]
    result = measure.compare_serial(streams, sent, SERIAL_ORDER)
    return result, edge, margin


def half_windows(data, half, sent, start):
    """Selected latch input of one half around each sampling edge, with the bit sent at each."""
    t = data["time"]
    clock = data["cke" if half == "even" else "cko"]
    closing = measure._crossings(t, clock, 0.0)
    rising = closing[np.interp(closing + 5e-12, t, clock) > 0]
    times = rising[(rising > start) & (rising < t[-1] - UI)]
    plus = measure.sample_windows(t, data[f"{half}_hp"], times, UI)
    minus = measure.sample_windows(t, data[f"{half}_hn"], times, UI)
    middle = plus.shape[1] // 2

    # Line the samples up with the bits sent: bit n at sample j, n = 2j + lag
    period = len(sent)
    best = None
    for lag in range(period):
        index = (2 * np.arange(len(times)) + lag) % period
        previous = sent[(index - 1) % period]
        chosen = np.where(previous == 1, plus[:, middle], minus[:, middle])
        agree = np.mean((chosen > 0) == (sent[index] == 1))
        if best is None or agree > best[0]:
            best = (agree, index, previous)
    _, index, previous = best
    return measure.select_by_previous(plus, minus, previous), sent[index], times


def window_eye(windows, bits, times):
    """Eye of selected latch-input windows, referred to the threshold."""
    return measure.eye_at_latch(None, windows, times, bits, UI)


def half_eye(data, half, sent, start):
    """Eye at the selected latch input of one half, referred to its threshold."""
    return window_eye(*half_windows(data, half, sent, start))


def lane_power(data, vcc, vdd):
    """Mean power from both supplies after the capture starts, plus the bias reference from vcc."""
    t = data["time"]
    late = t >= CAPTURE_START
    power = vcc * data["icc"][late] + vdd * data["idd"][late]
    return float(np.trapezoid(power, t[late]) / (t[late][-1] - t[late][0])) + vcc * 250e-6


def energy_per_bit(lane_watts, branch_watts, branches=10):
    """Lane run plus every 1:8 branch, over 16 Gb/s."""
    return (lane_watts + branches * branch_watts) / 16e9


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suweq.lane")
    parser.add_argument("--model-only", action="store_true", help="stop after the block runs and the model")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    channel.write_netlists(folder)
    parents = [ROOT / "blocks" / f"{name}.sp" for name in ("dfe_half", "demux_1to4", "lane")]
    channels = [folder / f"chan_{name}_tran.sp" for name in ("long", "short")]
    corner = Corner(folder=folder, includes=[*parents, *channels])
    vcc, vdd = float(_parameter("vcc")), float(_parameter("vdd"))

    # Block runs and the peak-distortion pass
    data = block_data(corner, "long_tran", BOOST_LONG)
    codes = dac_codes(data)
    delay = clock_delay_for(data, LANE_START)
    model = data["input"]
    print(f"h0_mv = {model.h0 * 1e3:.2f}")
    print(f"h1_mv = {model.h1 * 1e3:.2f}")
    print(f"pda_eye_input_mv = {model.eye * 1e3:.2f}")
    print(f"dac_lsb_mv = {data['lsb'] * 1e3:.3f}")
    print(f"clk_delay_ps = {data['clk_delay'] * 1e12:.2f}")
    print(f"codes: +h1 {codes['even']['hp']}, -h1 {codes['even']['hn']}, dLev {codes['even']['dl']}")
    print(f"clock_phase_ps = {delay * 1e12:.2f}")
    if arguments.model_only:
        t, responses = pulse_deck(corner, "short_tran", BOOST_SHORT)
        short = pda.pda(*uniform(t, responses["ctle"]), UI)
        print(f"pda_eye_long_mv = {model.eye * 1e3:.2f}")
        print(f"pda_eye_short_mv = {short.eye * 1e3:.2f}")
        return 0

    # Transistor lane
    sent = prbs.prbs7(127)
    bits = np.resize(sent, int(LANE_STOP / UI) + 1)
    lane = lane_deck(corner, "long_tran", codes, delay, bits)
    result, edge, margin = compare_bits(lane, sent, vdd)
    print(f"capture edge of the 2 GHz clock: {edge}")
    print(f"capture_margin_ps = {margin * 1e12:.1f}")
    print(f"bits_compared = {result.bits_compared}")
    print(f"bit_errors = {result.bit_errors}")
    windows = {half: half_windows(lane, half, sent, CAPTURE_START) for half in HALVES}
    eyes = [window_eye(*found) for found in windows.values()]
    plots.eye_plot(corner.folder / "eye.png", {half: found[:2] for half, found in windows.items()}, UI, corner.name)
    worst = measure.worst_eye(eyes)
    print(f"eye_height_mv = {worst.height * 1e3:.2f}")
    step = data["lsb"] * data["summer_gain"]
    predicted = model_eye(*data["latch_pulse"], sent, (codes["even"]["hp"] * step, codes["even"]["hn"] * step))
    print(f"model_eye_mv = {predicted * 1e3:.2f}")
    print(f"model_agreement_pct = {100 * abs(predicted - worst.height) / abs(worst.height):.2f}")
    print(f"eye_width_ui = {worst.width_ui:.3f}")
    for half, eye in zip(HALVES, eyes):
        print(f"eye_centre_{half}_ps = {eye.centre_offset * 1e12:.2f}")
    branch = values(corner.run_deck(ROOT / "benches/branch.sp"), "branch_power_uw")["branch_power_uw"] * 1e-6
    watts = lane_power(lane, vcc, vdd)
    print(f"lane_power_mw = {watts * 1e3:.1f}")
    print(f"branch_power_uw = {branch * 1e6:.1f}")
    print(f"energy_pj_per_bit = {energy_per_bit(watts, branch) * 1e12:.2f}")
    return 0


def _parameter(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise SpiceError(f"SIGNOFF_{name.upper()} is not set")
    return value


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, measure.MeasureError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
