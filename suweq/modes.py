"""Boost code of each channel mode"""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from . import channel, lane, measure, model, prbs
from .decisions import DAC_MAX
from .spice import Corner, SpiceError, values

ROOT = Path(__file__).resolve().parent.parent
UI = model.UI
CORNERS = ("tt", "ss", "ss_cold", "ff")
CHANNELS = ("long", "short")
RESULT = "modes.json"
DOC = ROOT / "doc" / "modes.rst"

# Rules of the two modes
H1_SHARE = 1 / 3            # long mode: h1 at least this share of h0
VBC_LIMIT = 0.3             # short mode: forward base-collector voltage of the equaliser's input pair, V
# The error slicer's code reaches dLev + |h1| plus its trim, and the logic stops with "level out
# of range" when that passes the DAC's top code. Keep 10 codes (about 26 mV) for the trim, the size
# of the worst untrimmed offsets that the offset bench has found.
TRIM_ROOM = 10

# Short-channel transient
# Send the stretch of PRBS7 around its longest runs (seven ones, then six zeros and a lone one),
# because the widest swing at the equaliser's collectors follows them. The 17 bits ahead of the
# runs stand in for the pattern's history.
VBC_BITS = np.roll(prbs.prbs7(127), 24)[:48]
VBC_START = 0.1e-9
VBC_STEP = 4e-12
VBC_NETS = (("xctle.bp", "ctlen"), ("xctle.bn", "ctlep"))


class ModesError(ValueError):
    pass


# Bench at one corner

def vbc_deck(corner, codes=model.CODES, step=VBC_STEP):
    """Short channel into the front end at each boost code, one transient each, and its stop time."""
    arrival = channel.channel("short").line_delay("tran") + channel.channel("short").ladder_delay
    stop = VBC_START + arrival + (len(VBC_BITS) + 2) * UI
    lines = [
        model.front_end_netlist(model.BOOST["short"], port=False),
        lane.transmitter("tx", VBC_BITS, VBC_START),
        lane.channel_pair("short_tran", "tx", "pad"),
        lane.nodesets(model.HALF_NETS.values()),
        # The run stopped with "timestep too small" in a held latch at tt and code 15. 1 Tohm from
        # every node to ground lets it run, as in the lane deck. Keep the trapezoidal rule, because
        # with gear the run still stopped in the vtt replica at ff, within 40 ps of the start.
        ".option rshunt=1e12",
        ".control",
        "save " + " ".join(f"v({net})" for pair in VBC_NETS for net in pair),
    ]
    for code in codes:
        lines += [f"* boost code {code}", *model._code_alters(corner, code),
                  f"tran {step:g} {stop:.4e}"]
        for side, (base, collector) in zip("pn", VBC_NETS):
            lines += [f"let vbc{side} = v({base})-v({collector})",
                      f"meas tran vbc{side}_c{code:02d} max vbc{side}"]
        lines += [f"let end_c{code:02d} = time[length(time) - 1]", f"print end_c{code:02d}", "destroy all"]
    lines += ["quit", ".endc"]
    return "\n".join(lines), stop


def vbc_run(corner, name, codes, step):
    """Forward VBC of the codes whose transient reached its stop, and the codes whose did not.

    An aborted transient leaves ngspice to go on with the next code, so the log is read also when
    the run as a whole failed on a short time step.
    """
    deck, stop = vbc_deck(corner, codes, step)
    try:
        log = corner.run(name, deck)
    except SpiceError as error:
        if "timestep too small" not in str(error).lower():
            raise
        log = (corner.folder / f"{name}.log").read_text(errors="replace").replace("\r", "\n")
        failed = True
    else:
        failed = False
    ends = values(log, *(f"end_c{code:02d}" for code in codes))
    stopped = [code for code in codes if ends[f"end_c{code:02d}"] < 0.99 * stop]
    if failed and not stopped:
        raise ModesError(f"{name} failed, and yet every transient reached its stop")
    found = {}
    for code in codes:
        if code not in stopped:
            names = [f"vbc{side}_c{code:02d}" for side in "pn"]
            found[code] = max(values(log, *names).values())
    return found, stopped


def forward_vbc(corner):
    """Largest forward VBC of either input transistor, per boost code, V.

    At 105 C a 4 ps step can drive an npn13G2's self-heating node to NaN, after which the transient
    stops. Those codes run again at the lane's fallback step.
    """
    found, stopped = vbc_run(corner, "vbc_short", list(model.CODES), VBC_STEP)
    if stopped:
        print(f"vbc_short: the transient of code {', '.join(map(str, stopped))} ended before its stop "
              f"at a {VBC_STEP * 1e12:g} ps step; running again at {lane.FALLBACK_STEP * 1e12:g} ps", flush=True)
        again, stopped = vbc_run(corner, "vbc_short_fine", stopped, lane.FALLBACK_STEP)
        if stopped:
            raise ModesError(f"vbc_short_fine: the transient of code {', '.join(map(str, stopped))} "
                             f"ended before its stop at {lane.FALLBACK_STEP * 1e12:g} ps too")
        found.update(again)
    return {code: found[code] for code in model.CODES}


def code_figures(eye, noise_rms, lsb):
    """The JSON row of one channel at one code, mV and UI."""
    result = eye["pda"]
    return {
        "h0_mv": result.h0 * 1e3,
        "h1_mv": result.h1 * 1e3,
        "hm1_mv": float(result.values[result.index == -1][0]) * 1e3,
        "dlev_code": int(round(result.h0 / lsb)),
        "dlev_reach_code": (result.h0 + abs(result.h1)) / lsb,
        "pda_eye_mv": result.eye * 1e3,
        "pda_width_ui": result.eye_width,
        "budget_mv": eye["budget"]["total"] * 1e3,
        "margin_mv": eye["margin"] * 1e3,
        "tx_noise_rms_mv": eye["tx_noise_rms"] * 1e3,
        "timing_budget_ui": eye["timing_budget"]["total"] / UI,
        "timing_margin_ui": eye["timing_margin"] / UI,
        "ber_width_ui": eye["eye_width_ber"] / UI,
        "ber_log10": eye["ber_log10"],
        "noise_rms_mv": noise_rms * 1e3,
    }


def corner_modes(corner):
    """Every code of both channels at one corner, as the JSON document."""
    nodesets = model.operating_point(corner)
    front = model.front_ac(corner, nodesets)
    noise = model.front_noise(corner, nodesets, list(model.CODES))
    blocks = model.block_figures(corner)
    timing = model.slicer_timing(corner, blocks["threshold"])
    vbc = forward_vbc(corner)

    channels = {}
    for name in CHANNELS:
        rows = {}
        for code in model.CODES:
            eye = model.code_eye(name, front, code, blocks, timing, noise[code])
            rows[str(code)] = code_figures(eye, noise[code], blocks["lsb"])
            if name == "short":
                rows[str(code)]["vbc_mv"] = vbc[code] * 1e3
            found = rows[str(code)]
            print(f"{name} code {code}: h1 {found['h1_mv']:.2f} mV, margin {found['margin_mv']:.2f} mV "
                  f"and {found['timing_margin_ui']:.3f} UI", flush=True)
        channels[name] = rows
    return {
        "generated": f"python3 -m suweq.modes at corner {corner.name} "
                     "(signoff sim benches/modes.toml modes)",
        "corner": corner.name,
        "lsb_mv": blocks["lsb"] * 1e3,
        "sensitivity_mv": timing["sensitivity"] * 1e3,
        "assumed": f"transmitter SNR {model.TX_SNR_DB:g} dB, deterministic jitter "
                   f"{model.TX_DETERMINISTIC_JITTER / UI:g} UI peak to peak, random jitter "
                   f"{model.TX_RANDOM_JITTER / UI:g} UI rms and {model.CLOCK_JITTER * 1e12:g} ps rms of "
                   f"the clock, duty error {blocks['duty_error'] * 1e12:.2f} ps from clk_duty, front-end "
                   f"noise of each code, residual offset {model.RESIDUAL_OFFSET * 1e3:g} mV, cursors "
                   f"-{model.PRECURSORS} to {model.POSTCURSORS}, BER target {model.TARGET_BER:g}",
        "duty_error_ps": blocks["duty_error"] * 1e12,
        "channels": channels,
    }


def report(document):
    """The bench's figures, one line each."""
    for name, rows in document["channels"].items():
        for code, row in sorted(rows.items(), key=lambda item: int(item[0])):
            tag = f"{name}_c{int(code):02d}"
            print(f"h0_{tag}_mv = {row['h0_mv']:.2f}")
            print(f"h1_{tag}_mv = {row['h1_mv']:.2f}")
            print(f"dlev_{tag}_code = {row['dlev_code']}")
            print(f"pda_eye_{tag}_mv = {row['pda_eye_mv']:.2f}")
            print(f"margin_{tag}_mv = {row['margin_mv']:.2f}")
            print(f"timing_margin_{tag}_ui = {row['timing_margin_ui']:.3f}")
            print(f"ber_width_{tag}_ui = {row['ber_width_ui']:.3f}")
            if "vbc_mv" in row:
                print(f"vbc_{tag}_mv = {row['vbc_mv']:.1f}")
    for code, row in sorted(document["channels"]["long"].items(), key=lambda item: int(item[0])):
        print(f"noise_rms_c{int(code):02d}_mv = {row['noise_rms_mv']:.3f}")


# Code choice over the corners

def check_runs(runs, corners=CORNERS):
    """Every corner once, each with the same codes for both channels; a gap raises."""
    missing = [corner for corner in corners if corner not in runs]
    if missing:
        raise ModesError(f"no run of corner {', '.join(missing)}")
    codes = None
    for corner in corners:
        for name in CHANNELS:
            rows = runs[corner].get("channels", {}).get(name)
            if not rows:
                raise ModesError(f"corner {corner} holds no {name} channel")
            found = sorted(int(code) for code in rows)
            if codes is None:
                codes = found
            elif found != codes:
                raise ModesError(f"corner {corner}, {name} channel: codes {found}, other runs {codes}")
    return codes


def third_holds(row):
    """h1 is a positive post-cursor of at least a third of h0, so the DFE has real work to do."""
    return row["h1_mv"] >= H1_SHARE * row["h0_mv"]


def rule_holds(mode, row):
    """The mode's own rule at one corner: the short mode's forward VBC, none for the long mode."""
    if mode == "long":
        return True
    if "vbc_mv" not in row:
        raise ModesError("a short-channel row holds no forward VBC")
    return row["vbc_mv"] <= VBC_LIMIT * 1e3


def fits_dac(row):
    return row["dlev_reach_code"] + TRIM_ROOM <= DAC_MAX


def dfe_gain(row):
    """Peak-distortion eye that the DFE adds at the same phase, mV."""
    return 2 * abs(row["h1_mv"])


def share(row):
    """The lesser of the voltage and the timing margin, each as a share of its own budget."""
    if "timing_margin_ui" not in row or "timing_budget_ui" not in row:
        raise ModesError("a row holds no timing margin: the run predates the timing budget, make modes again")
    if row["budget_mv"] <= 0 or row["timing_budget_ui"] <= 0:
        raise ModesError("a row holds a budget that is not positive")
    return min(row["margin_mv"] / row["budget_mv"], row["timing_margin_ui"] / row["timing_budget_ui"])


def code_table(runs, mode, corners=CORNERS):
    """Worst-corner margins of every code, and whether its rule holds and it fits the DAC everywhere."""
    table = {}
    for code in check_runs(runs, corners):
        rows = [runs[corner]["channels"][mode][str(code)] for corner in corners]
        table[code] = {"share": min(share(row) for row in rows),
                       "margin_mv": min(row["margin_mv"] for row in rows),
                       "timing_margin_ui": min(row["timing_margin_ui"] for row in rows),
                       "rule": all(rule_holds(mode, row) for row in rows),
                       "fits": all(fits_dac(row) for row in rows),
                       "third": all(third_holds(row) for row in rows)}
    return table


def choose(runs, mode, corners=CORNERS):
    """Code of one mode and the table it was chosen from.

    Among the codes that meet the mode's rule and fit the DAC at every corner, the code is the one
    whose worst corner leaves the largest share of margin, in voltage or in time whichever is
    less, the lower code on a tie. It raises when no code is allowed or the best one leaves no
    margin in either.
    """
    table = code_table(runs, mode, corners)
    allowed = [code for code, entry in table.items() if entry["rule"] and entry["fits"]]
    if not allowed:
        raise ModesError(f"no boost code meets the {mode} mode's rule and fits the DAC at every corner")
    best = max(allowed, key=lambda code: (table[code]["share"], -code))
    if table[best]["margin_mv"] <= 0 or table[best]["timing_margin_ui"] <= 0:
        raise ModesError(f"the best {mode}-mode code allowed, {best}, leaves a worst-corner margin "
                         f"of {table[best]['margin_mv']:.1f} mV and {table[best]['timing_margin_ui']:.3f} UI")
    return best, table


def proof_code(runs, corner="tt"):
    """Long-channel code for the DFE proof: h1 of a third of h0 or more at the corner, best margin there."""
    check_runs(runs)
    rows = runs[corner]["channels"]["long"]
    allowed = [int(code) for code, row in rows.items() if third_holds(row) and fits_dac(row)]
    if not allowed:
        raise ModesError(f"no long-channel code leaves h1 at a third of h0 at {corner}")
    return max(allowed, key=lambda code: (rows[str(code)]["margin_mv"], -code))


def load_runs(paths):
    """modes.json of each run folder (or below it), by corner; a corner twice raises."""
    runs, sources = {}, {}
    for path in paths:
        path = Path(path)
        found = [path] if path.is_file() else sorted(path.rglob(RESULT))
        if not found:
            raise ModesError(f"{path} holds no {RESULT}")
        for file in found:
            document = json.loads(file.read_text())
            corner = document.get("corner")
            if corner in runs:
                raise ModesError(f"corner {corner} in both {sources[corner]} and {file}")
            runs[corner], sources[corner] = document, file
    return runs, sources


# Document

def _span(values, digits=1):
    low, high = min(values), max(values)
    if round(low, digits) == round(high, digits):
        return f"{low:.{digits}f}"
    return f"{low:.{digits}f} to {high:.{digits}f}"


def _grid(header, rows):
    """An RST grid table."""
    cells = [header] + rows
    widths = [max(len(str(row[k])) for row in cells) for k in range(len(header))]
    rule = lambda mark: "+" + "+".join(mark * (w + 2) for w in widths) + "+"
    line = lambda row: "| " + " | ".join(str(v).ljust(w) for v, w in zip(row, widths)) + " |"
    out = [rule("-"), line(header), rule("=")]
    for row in rows:
        out += [line(row), rule("-")]
    return "\n".join(out)


def _yes(flag):
    return "yes" if flag else "no"


def mode_table(runs, mode, code):
    header = ["Corner", "h0 = dLev (mV)", "h1 (mV)", "dLev code", "dLev + \\|h1\\| (codes)",
              "PDA eye (mV)", "PDA eye without the DFE (mV)", "Half-eye margin (mV)",
              "Timing margin (UI)", "Bathtub width (UI)"]
    if mode == "short":
        header.append("Forward VBC (mV)")
    rows = []
    for corner in CORNERS:
        row = runs[corner]["channels"][mode][str(code)]
        cells = [corner, f"{row['h0_mv']:.1f}", f"{row['h1_mv']:.1f}", str(row["dlev_code"]),
                 f"{row['dlev_reach_code']:.0f}", f"{row['pda_eye_mv']:.1f}",
                 f"{row['pda_eye_mv'] - dfe_gain(row):.1f}", f"{row['margin_mv']:.1f}",
                 f"{row['timing_margin_ui']:.3f}", f"{row['ber_width_ui']:.3f}"]
        if mode == "short":
            cells.append(f"{row['vbc_mv']:.0f}")
        rows.append(cells)
    return _grid(header, rows)


def every_code_table(runs, mode, table):
    header = ["Code", "h1 (mV)", "h1 / h0", "dLev + \\|h1\\| (codes)", "Worst margin (mV)",
              "Worst timing margin (UI)", "Worst share", "Least bathtub width (UI)", "Fits the DAC"]
    if mode == "short":
        header[2] = "Forward VBC (mV)"
        header.append("VBC rule")
    else:
        header.append("h1 ≥ h0/3")
    rows = []
    for code, entry in table.items():
        found = [runs[corner]["channels"][mode][str(code)] for corner in CORNERS]
        if mode == "long":
            third = _span([row["h1_mv"] / row["h0_mv"] for row in found], 2)
        else:
            third = f"{max(row['vbc_mv'] for row in found):.0f}"
        rows.append([str(code), _span([row["h1_mv"] for row in found]), third,
                     f"{max(row['dlev_reach_code'] for row in found):.0f}", f"{entry['margin_mv']:.1f}",
                     f"{entry['timing_margin_ui']:.3f}", f"{entry['share']:.2f}",
                     f"{min(row['ber_width_ui'] for row in found):.3f}", _yes(entry["fits"]),
                     _yes(entry["rule"] if mode == "short" else entry["third"])])
    return _grid(header, rows)


def mode_text(runs, mode, code):
    found = [runs[corner]["channels"][mode][str(code)] for corner in CORNERS]
    kept = "" if model.BOOST[mode] == code else f" BOOST still holds code {model.BOOST[mode]}."
    return (f"Code {code} is chosen.{kept} Over the corners h1 is "
            f"{_span([r['h1_mv'] for r in found])} mV, and dLev settles at "
            f"{_span([r['h0_mv'] for r in found])} mV "
            f"(DAC code {_span([r['dlev_code'] for r in found], 0)}). The worst-corner half-eye "
            f"margin is {min(r['margin_mv'] for r in found):.1f} mV, the worst timing margin "
            f"{min(r['timing_margin_ui'] for r in found):.3f} UI, the least peak-distortion eye "
            f"{min(r['pda_eye_mv'] for r in found):.1f} mV and the least bathtub width "
            f"{min(r['ber_width_ui'] for r in found):.3f} UI. The DFE adds "
            f"{_span([dfe_gain(r) for r in found])} mV to the peak-distortion eye.")


def proof_text(runs, proof, chosen):
    row = runs["tt"]["channels"]["long"][str(proof)]
    slow = [runs[corner]["channels"]["long"][str(proof)] for corner in ("ss", "ss_cold")]
    thirds = [code for code, entry in code_table(runs, "long").items() if entry["third"]]
    low = [code for code in thirds
           if min(runs[corner]["channels"]["long"][str(code)]["pda_eye_mv"] for corner in ("ss", "ss_cold")) < 30]
    if not thirds:
        everywhere = "No code leaves h1 at a third of h0 at every corner."
    else:
        names = f"Code {thirds[0]} leaves" if len(thirds) == 1 else f"Codes {_span(thirds, 0)} leave"
        everywhere = f"{names} h1 at a third of h0 or more at every corner."
        if low == thirds:
            everywhere += (" At the slow corners the peak-distortion eye is then below the "
                           "specification's 30 mV, because the residual ISI beyond h1 grows faster "
                           "than h1 as the boost falls.")
    return (f"{everywhere} The long mode takes code {chosen.get('long', '-')} by its margin, "
            f"and the DFE is shown to work at code {proof}, the code with h1 of a third of h0 or "
            f"more at tt and the best margin there: h0 {row['h0_mv']:.1f} mV, h1 {row['h1_mv']:.1f} mV "
            f"({row['h1_mv'] / row['h0_mv']:.2f} of h0), a peak-distortion eye of {row['pda_eye_mv']:.1f} mV "
            f"with the DFE and {row['pda_eye_mv'] - dfe_gain(row):.1f} mV without it. At ss and ss_cold "
            f"the same code leaves {_span([r['pda_eye_mv'] for r in slow])} mV. ``make dfe-proof`` "
            f"runs the transistor lane at tt at this code, once on the logic's codes and once with "
            f"both h1 slicers at code 0.")


def document(runs, sources, command, chosen, tables, failures, proof):
    lsb = _span([runs[corner]["lsb_mv"] for corner in CORNERS], 3)
    lines = [
        f".. Generated by `{command}` from the runs "
        f"{', '.join(str(sources[corner].parent) for corner in CORNERS)}. Do not edit.",
        "",
        "Boost modes",
        "===========",
        "",
        "The lane runs in one of two channel modes, the long 16 dB cable or the short 4 dB trace, "
        "and each mode has its own boost code in the BOOST register (reset values ``boost_long`` "
        "and ``boost_short`` in ``rtl/rx_regs.sv``, ``BOOST`` in ``suweq/model.py``). This page "
        "gives the model's figures for every code at the four corners and the code that each "
        "mode takes from them. You can make it again with ``make modes``.",
        "",
        "Every figure is taken at the best peak-distortion phase of its own code, with the block "
        "data of its corner: the front-end AC and noise runs of every code, the slicer DAC, clock "
        "duty and slicer timing benches, with the extracted termination and equaliser. The "
        "half-eye margin is half the peak-distortion eye less the voltage budget of the model "
        "(design notes, section \"Link budget of the model\"): the front end's and the transmitter's "
        f"noise ({model.TX_SNR_DB:g} dB SNR) and the random jitter at a BER of {model.TARGET_BER:g}, "
        "the eye lost to the deterministic jitter and the clock's duty error, a residual offset of "
        f"{model.RESIDUAL_OFFSET * 1e3:g} mV, half an LSB and half the latch sensitivity. The "
        "timing margin is the width of the bathtub at that BER, with every noise and jitter term, "
        f"less the latch aperture. The LSB is {lsb} mV over the corners. The eye without the DFE is "
        "the same eye with h1 counted as ISI, which is 2\\|h1\\| less.",
        "",
        "Choosing the codes",
        "------------------",
        "",
        "A code's share is the lesser of its half-eye margin over the voltage budget and its timing "
        "margin over the timing budget, at its worst corner. Each mode takes the code with the "
        "largest share, and on equal shares the lower code. A code must also keep dLev + \\|h1\\| "
        f"{TRIM_ROOM} codes below the DAC's top code of {DAC_MAX} at every corner, because the "
        "logic ends training with \"level out of range\" when the error slicer's code passes it, "
        "and the trim needs room too.",
        "",
        "The short mode also keeps the forward base-collector voltage of the equaliser's input pair "
        f"within {VBC_LIMIT * 1e3:.0f} mV at every corner. This is measured in a transient of the "
        "pads, termination, equaliser and both DFE halves (clocks held) behind the short channel, "
        f"with the full 800 mVppd transmitter and {len(VBC_BITS)} bits of PRBS7 around its longest "
        "runs.",
        "",
        "The choice fails when a corner is missing, when no code is allowed, or when the best "
        "allowed code leaves no margin in voltage or in time.",
        "",
    ]
    for mode, title in (("long", "Long channel"), ("short", "Short channel")):
        lines += [title, "-" * len(title), ""]
        if mode in chosen:
            lines += [mode_text(runs, mode, chosen[mode]), "", mode_table(runs, mode, chosen[mode]), ""]
        else:
            lines += [f"No code is chosen, because {failures[mode]}. Until one is, the mode keeps "
                      f"code {model.BOOST[mode]} from BOOST.", ""]
        if mode == "long" and proof is not None:
            lines += [proof_text(runs, proof, chosen), ""]
        lines += ["Every code is listed below with its worst figure over the corners. The last "
                  "two columns hold at every corner or not at all.", "",
                  every_code_table(runs, mode, tables[mode]), ""]
    return "\n".join(lines)


def write_table(paths, output=DOC):
    """Choose both modes' codes and write the document; a mode without a code raises afterwards."""
    runs, sources = load_runs(paths)
    command = "python3 -m suweq.modes --table " + " ".join(str(path) for path in paths)
    print_h1(runs, CORNERS)
    chosen, tables, failures = {}, {}, {}
    for mode in CHANNELS:
        tables[mode] = code_table(runs, mode)
        try:
            chosen[mode], _ = choose(runs, mode)
            entry = tables[mode][chosen[mode]]
            print(f"{mode} mode: code {chosen[mode]}, worst-corner margin {entry['margin_mv']:.2f} mV "
                  f"and {entry['timing_margin_ui']:.3f} UI")
        except ModesError as error:
            failures[mode] = str(error)
            print(f"{mode} mode: no code, {error}")
    try:
        proof = proof_code(runs)
        print(f"DFE proof: long-channel code {proof} at tt")
    except ModesError as error:
        proof = None
        failures["proof"] = str(error)
        print(f"DFE proof: no code, {error}")
    Path(output).write_text(document(runs, sources, command, chosen, tables, failures, proof))
    print(f"wrote {output}")
    if failures:
        raise ModesError("; ".join(failures.values()))
    return chosen, proof


def print_h1(runs, corners, mode="long"):
    """h1 and h1 / h0 of every code at each corner, one line a code."""
    for code in check_runs(runs, corners):
        rows = [(corner, runs[corner]["channels"][mode][str(code)]) for corner in corners]
        print(f"{mode} code {code:2d}: " + ", ".join(
            f"h1 {row['h1_mv']:.2f} mV ({row['h1_mv'] / row['h0_mv']:.3f} of h0) at {corner}" for corner, row in rows))


def pick(paths):
    """The code each mode would take from the corners that the runs hold, without the document."""
    runs, _ = load_runs(paths)
    corners = [corner for corner in CORNERS if corner in runs]
    print(f"choosing from {', '.join(corners)} only")
    print_h1(runs, corners)
    chosen = {}
    for mode in CHANNELS:
        code, table = choose(runs, mode, corners)
        entry = table[code]
        chosen[mode] = code
        print(f"{mode} mode would take code {code}: worst margin {entry['margin_mv']:.2f} mV and "
              f"{entry['timing_margin_ui']:.3f} UI, share {entry['share']:.2f}")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suweq.modes")
    parser.add_argument("--table", nargs="+", metavar="RUNDIR",
                        help="choose the codes from the four corners' runs and write doc/modes.rst")
    parser.add_argument("--pick", nargs="+", metavar="RUNDIR",
                        help="print the code each mode would take from the corners of these runs alone")
    arguments = parser.parse_args(argv)
    if arguments.table:
        write_table(arguments.table)
        return 0
    if arguments.pick:
        pick(arguments.pick)
        return 0

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    parents = [ROOT / "blocks" / "dfe_half.sp", ROOT / "build" / "channels" / "chan_short_tran.sp"]
    for path in parents:
        if not path.is_file():
            raise SpiceError(f"{path} is missing (make channels)")
    corner = Corner(folder=folder, includes=parents)
    found = corner_modes(corner)
    report(found)
    path = corner.folder / RESULT
    path.write_text(json.dumps(found, indent=1) + "\n")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, ModesError, measure.MeasureError, model.ModelError, OSError) as error:
        print(f"modes: {error}", file=sys.stderr)
        sys.exit(1)
