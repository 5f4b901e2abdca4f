"""Logic bench: rx_logic in Verilator and Icarus, closed around the latch-decision model"""

import argparse
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import decisions
from .keyed import file_digest, held

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rx_gearbox.sv", "prbs_gen.sv", "prbs_check.sv", "rx_train.sv", "rx_regs.sv", "rx_logic.sv"]
BENCH_DIR = ROOT / "tests" / "logic"
SNAPSHOT = ROOT / "tests" / "cases" / "model_tt.json"
# Run in the run folder under signoff, so that two runs never share their results
FOLDER = Path(os.environ.get("SIGNOFF_DIR", "build")) / "logic"
# Builds shared by every run of the same sources and parameters
BUILDS = ROOT / "build" / "logic_builds"

REGISTER = {"CONTROL": 0x00, "BOOST": 0x01, "TRIM_TIMEOUT": 0x02, "TRIM_TIMING": 0x03, "BOOST_WAIT": 0x04,
            "ADAPT_CYCLES": 0x05, "ADAPT_SETUP": 0x06, "PRBS": 0x07, "STATUS": 0x08, "CODES_LOW": 0x09,
            "CODES_HIGH": 0x0A, "TRIMS_LOW": 0x0B, "TRIMS_HIGH": 0x0C, "LMS": 0x0D,
            "PRBS_ERRORS": 0x0E, "PRBS_LOCK": 0x0F}
STATUS_NAMES = {0: "trimming", 1: "ready for data", 2: "adapting", 3: "trained", 8: "input not quiet",
                9: "trim at range end", 10: "trim time-out", 11: "data level low",
                12: "level out of range"}
BOOST = {"long": 12, "short": 3}

# Icarus runs the reset test in four-state logic, and Verilator every other case, because Icarus
# spends about 10 ms a cycle in the PRBS generator's loops
BUILD_ARGS = {"icarus": ["-g2012"], "verilator": ["--timing"]}

# Trims against the model's offsets, in DAC codes
TRIM_TOLERANCE = 1.5
TRAINING_LIMIT_US = 200.0
TRIM_TIMEOUT_CYCLES = 10000     # reset value of the trim time-out register

# LMS against the model's filtered balance: the register is averaged over the last cycles of
# adaptation, a whole number of periods of s, and held to SPREADS standard deviations of that
# average, from mu and the model's slope
AVERAGE_CYCLES = 2048
SPREADS = 3.0
PERIOD = 16                     # cycles of one sign of s
ERROR_SAMPLES = 16              # error signs a cycle
RESET = {"settle": 6, "mu_shift": 4}
SETTLE_MIN = 5                  # least settle count at the error positions (8, 9)
PENDING = ROOT / "signoff" / "pending"

# Offsets planted on top of the model's own in the training cases, of the size of the untrimmed
# mismatch (about 4 mV sigma), so that the trims have something to find
MISMATCH = {"even_hp": 0.0051, "even_hn": -0.0037, "even_dl": 0.0022, "odd_hp": -0.0063, "odd_hn": 0.0044,
            "odd_dl": -0.0015}


class LogicError(RuntimeError):
    pass


def split_codes(packed):
    """Six signed 8-bit codes from a 48-bit vector, slicer 0 in bits 7:0."""
    codes = []
    for index in range(len(decisions.SLICERS)):
        code = (int(packed) >> (8 * index)) & 0xFF
        codes.append(code - 256 if code & 0x80 else code)
    return codes


def count_unknown(text):
    """Bits of a logic value's text that are not 0 or 1 (X, Z and the other nine-valued states)."""
    text = str(text).strip()
    if not text:
        raise LogicError("an output read back as an empty value")
    return sum(1 for mark in text if mark not in "01")


def compare_words(record, positions=decisions.ERROR_POSITIONS):
    """Bit errors of every 128-bit word against the chunks driven before it.

    record holds one entry per clk250 falling edge: clk125 then, word and word_err read then, and
    the chunk driven then (its serial bits, and the error signs it carried keyed by serial bit
    from the chunk's first, 64 and above for bits of the next chunk). A word that clk125 has just
    loaded holds the chunks driven three and two falling edges earlier, older one in word[63:0],
    and word_err[2m + h] holds the error sign of word bit 8m + positions[h] % 8, wherever that
    sign was carried. Returns (words compared, data bit errors, error bit errors).
    """
    positions = decisions.check_positions(positions)
    keys = set(decisions.error_keys(positions).values())
    reach = max(positions) // 8

    # Gather the error signs by serial bit from the record's first chunk
    signs = {}
    for index, entry in enumerate(record):
        carried = {int(key) for key in entry["errors"]}
        if carried != keys:
            raise LogicError(f"chunk {index} carries error signs of bits {sorted(carried)}, "
                             f"expected {sorted(keys)}")
        for key, sign in entry["errors"].items():
            if int(sign) not in (0, 1):
                raise LogicError(f"chunk {index} carries error sign {sign!r} for bit {key}")
            signs[decisions.CHUNK * index + int(key)] = int(sign)

    compared = data_errors = error_errors = 0
    for index in range(3 + reach, len(record)):
        if not (record[index]["clk125"] == 1 and record[index - 1]["clk125"] == 0):
            continue
        older, newer = record[index - 3], record[index - 2]
        bits = [int(b) for b in older["bits"] + newer["bits"]]
        if len(bits) != 128:
            raise LogicError(f"chunks of {len(older['bits'])} and {len(newer['bits'])} bits")
        word = int(record[index]["word"], 16)
        data_errors += sum(((word >> n) & 1) != bits[n] for n in range(128))
        word_err = int(record[index]["word_err"], 16)
        first_bit = decisions.CHUNK * (index - 3)
        for octet in range(16):
            for h in range(2):
                expected = signs[first_bit + 8 * octet + positions[h] % 8]
                got = (word_err >> (2 * octet + h)) & 1
                error_errors += got != expected
        compared += 1
    if compared == 0:
        raise LogicError("no word was loaded while the record ran")
    return compared, data_errors, error_errors


def train_case(name, channel, **options):
    case = {"name": name, "kind": "train", "channel": channel, "seed": 11, "trim_pattern": "idle",
            "data_pattern": "prbs7", "start": True, "max_cycles": 40000, "after_cycles": 0}
    case.update(options)
    return case


def bench_cases(seed):
    """The cases of the logic bench."""
    cases = [
        {"name": "reset", "kind": "reset", "seed": seed},
        train_case("train_long", "long", seed=seed, capture=True, after_cycles=48, planted=MISMATCH),
        train_case("train_short", "short", seed=seed + 1, planted=MISMATCH),
        train_case("live_prbs_during_trim", "long", seed=seed + 2, trim_pattern="prbs7"),
        train_case("1010_during_trim", "long", seed=seed + 3, trim_pattern="1010"),
        train_case("offset_beyond_range", "long", seed=seed + 4, planted={"odd_hn": 0.5}),
        train_case("offset_below_range", "long", seed=seed + 8, planted={"even_dl": -0.5}),
        train_case("trim_time_out", "long", seed=seed + 5, registers={"TRIM_TIMEOUT": 1000}),
        train_case("idle_after_trim_waits", "long", seed=seed + 6, data_pattern="idle", start=False,
                   after_cycles=2000),
        train_case("weak_far_end", "long", seed=seed + 7, amplitude=0.05),
        train_case("strong_far_end", "long", seed=seed + 9, amplitude=1.6),
        train_case("overdriven_far_end", "long", seed=seed + 14, amplitude=2.5),
        train_case("train_long_positions_0_1", "long", seed=seed + 10, capture=True, after_cycles=48,
                   planted=MISMATCH, error_positions=[0, 1]),
        train_case("restart_after_training", "long", seed=seed + 11, planted=MISMATCH, data_pattern="prbs31",
                   prbs31_checker=True, restart=True, max_cycles=80000, registers={"BOOST_WAIT": 300}),
        train_case("settle_below_minimum", "short", seed=seed + 12, planted=MISMATCH,
                   registers={"TRIM_TIMING": 32 << 8 | 2}),
        train_case("prbs_select_on_trained_short", "short", seed=seed + 13, data_pattern="prbs31",
                   select_prbs31=True),
        {"name": "prbs7_checker", "kind": "prbs", "pattern": "prbs7", "checker": "prbs7",
         "plant_from": 24, "errors": [[0, 5], [2, 0], [2, 63], [5, 31], [6, 7], [6, 40]]},
        {"name": "prbs31_checker", "kind": "prbs", "pattern": "prbs31", "checker": "prbs31",
         "plant_from": 24, "errors": [[1, 17], [3, 2], [3, 3], [8, 62]]},
        {"name": "inverted_prbs7", "kind": "prbs", "pattern": "prbs7", "checker": "prbs7", "inverted": True,
         "plant_from": 24, "errors": [[1, 9], [4, 33], [4, 34]]},
        {"name": "inverted_prbs31", "kind": "prbs", "pattern": "prbs31", "checker": "prbs31", "inverted": True,
         "plant_from": 24, "errors": [[0, 60], [5, 1]]},
        {"name": "prbs7_into_prbs31_checker", "kind": "prbs", "pattern": "prbs7", "checker": "prbs31",
         "plant_from": 24, "errors": []},
        {"name": "idle_into_prbs7_checker", "kind": "prbs", "pattern": "idle", "checker": "prbs7",
         "plant_from": 24, "errors": []},
        {"name": "prbs7_lock_loss", "kind": "prbs", "pattern": "prbs7", "checker": "prbs7", "plant_from": 24,
         "errors": [[0, 5], [2, 40], [24, 9], [26, 50], [27, 51]], "burst": [6, 3], "clear": True},
    ]
    return cases


def run_cases(cases, params_by_channel, folder, latency=2, simulator="verilator"):
    """Build rx_logic with its testbench in `folder`, run the cases, return their results."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if simulator not in BUILD_ARGS:
        raise LogicError(f"no build of rx_logic for the simulator {simulator!r}")
    tools = ("iverilog", "vvp") if simulator == "icarus" else ("verilator", "make", "g++")
    for tool in tools:
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    results_path = folder / "results.json"
    if results_path.exists():
        results_path.unlink()
    positions = {tuple(p.error_positions) for p in params_by_channel.values()}
    if len(positions) != 1:
        raise LogicError(f"the channels disagree on the error positions: {sorted(positions)}")
    first, second = positions.pop()
    setup = {"params": {name: decisions.params_to_dict(p) for name, p in params_by_channel.items()},
             "cases": cases, "latency": latency, "positions": [first, second],
             "results": str(results_path)}
    setup_path = folder / "cases.json"
    setup_path.write_text(json.dumps(setup))

    runner = get_runner(simulator)
    built = shared_build(runner, simulator, {"POS0": first, "POS1": second})
    print(f"logic: running {len(cases)} cases in {simulator} in {folder}", flush=True)
    # The simulator's Python finds its modules through this process's path
    added = [str(ROOT), str(BENCH_DIR)]
    sys.path[:0] = added
    try:
        runner.test(test_module="rx_logic_cases", hdl_toplevel="tb_rx_logic", build_dir=built,
                    test_dir=folder, extra_env={"SUWEQ_LOGIC_CASES": str(setup_path)}, seed=1,
                    results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")
    finally:
        del sys.path[:len(added)]
    if not results_path.is_file():
        raise LogicError(f"the simulation wrote no results; see {folder / 'sim.log'}")
    results = json.loads(results_path.read_text())
    if [r["name"] for r in results] != [c["name"] for c in cases]:
        raise LogicError(f"the simulation stopped after {len(results)} of {len(cases)} cases; "
                         f"see {folder / 'sim.log'}")
    return results


def shared_build(runner, simulator, parameters, builds=BUILDS):
    """Folder of the simulator's build of rx_logic with its testbench, built once for each set of inputs.

    The key holds the sources, the parameters and the build options, so that a changed source or a
    patched copy of the project builds anew. A run that finds the key's build under way waits for it.
    """
    sources = [ROOT / "rtl" / name for name in RTL] + [BENCH_DIR / "tb_rx_logic.sv"]
    seed = json.dumps([simulator, BUILD_ARGS[simulator], sorted(parameters.items())])
    builds = Path(builds)
    folder = builds / f"{simulator}_{file_digest(sources, seed, length=24)}"
    with held(builds / f"{folder.name}.lock"):
        done = folder / "built"
        if done.is_file():
            print(f"logic: rx_logic for {simulator} already built in {folder}", flush=True)
        else:
            print(f"logic: building rx_logic for {simulator} in {folder} with error positions "
                  f"{parameters['POS0']} and {parameters['POS1']}", flush=True)

        # The runner keeps what its test step needs from the build step, which skips a build that is up to date
        try:
            runner.build(sources=sources, hdl_toplevel="tb_rx_logic", build_dir=folder,
                         build_args=BUILD_ARGS[simulator], always=not done.is_file(), parameters=parameters,
                         log_file=folder / "build.log")
        except (SystemExit, subprocess.CalledProcessError) as error:
            raise LogicError(f"the {simulator} build failed ({error}); see {folder / 'build.log'}") from None
        done.write_text("built\n")
        return folder


def case_positions(case):
    """Error positions that a case names, else the lane's own."""
    return decisions.check_positions(case.get("error_positions", decisions.ERROR_POSITIONS))


def run_bench(cases, params_by_channel, folder, latency=2):
    """Run the cases in Verilator with one build of rx_logic for each set of error positions.

    Every case runs at the lane's positions unless it names others, whatever positions the
    parameter file holds. The reset test's result comes from a run of its own in Icarus. Results
    come back in the order of the cases.
    """
    folder = Path(folder)
    groups = {}
    for case in cases:
        groups.setdefault(case_positions(case), []).append(case)
    results = {}
    for positions, group in groups.items():
        params = {name: dataclasses.replace(p, error_positions=positions)
                  for name, p in params_by_channel.items()}
        place = folder if positions == decisions.ERROR_POSITIONS else \
            folder / f"positions_{positions[0]}_{positions[1]}"
        for result in run_cases(group, params, place, latency, "verilator"):
            results[result["name"]] = result

        # Count unknown bits in Icarus. Verilator still runs the reset test in its place, so that
        # every later case starts at the same simulated time and clk125 phase.
        reset = [case for case in group if case["kind"] == "reset"]
        if reset:
            for result in run_cases(reset, params, place / "icarus", latency, "icarus"):
                results[result["name"]] = result
    return [results[case["name"]] for case in cases]


def train(params, folder, channel_mode="long", seed=1, latency=2):
    """Train rx_logic on the model of one channel; codes, boost, status, h1, dLev, time and trace."""
    case = train_case("train", channel_mode, seed=seed, error_positions=list(params.error_positions))
    result = run_bench([case], {channel_mode: params}, folder, latency)[0]
    return {"codes": result["codes"], "trims": result["trims"], "boost": result["boost"],
            "status": result["status_name"], "h1": result["h1"], "dlev": result["dlev"],
            "training_us": result["trained_us"], "trace": result["trace"]}


def expected_trims(params, planted=None):
    """The model's offsets of the six slicers in DAC codes, planted ones included."""
    offsets = [offset + (planted or {}).get(name, 0.0) for name, offset in zip(decisions.SLICERS, params.offsets)]
    return [offset / params.lsb for offset in offsets]


def lms_spread(mu, slope, samples, periods):
    """Standard deviation in codes of one LMS threshold averaged over `periods` periods of its sign.

    Every filtered sample of a period moves the threshold T = dLev + s h1 by 2 mu, up when the
    error slicer decides 1. The logic's loop delay is longer than the cycles it counts in a
    period, so a period's samples all see one code, and P(e = 1) falls by `slope` for every code
    that T stands above its balance. T then follows a first-order process from period to period,
    with the factor r = 1 - 4 mu n slope and a variance of 4 mu^2 n a step (n samples a period).
    """
    if mu <= 0 or slope <= 0 or samples <= 0 or periods < 1:
        raise LogicError(f"no spread for mu {mu}, slope {slope}, {samples} samples and {periods} periods")
    factor = 1.0 - 4.0 * mu * samples * slope
    if not -1.0 < factor < 1.0:
        raise LogicError(f"the loop does not settle: mu {mu}, {samples} samples a period, slope {slope:.4f}")
    variance = 4.0 * mu ** 2 * samples / (1.0 - factor ** 2)
    memory = (1.0 + factor) / (1.0 - factor) \
        - 2.0 * factor * (1.0 - factor ** periods) / (periods * (1.0 - factor) ** 2)
    return math.sqrt(variance * memory / periods)


def lms_expectation(params, case, run):
    """The model's filtered balance of one training run, and the tolerance of its average.

    The balance is taken over the bits sent while the register was averaged, at the trims that
    the run found.
    """
    registers = case.get("registers", {})
    settle = max(registers.get("TRIM_TIMING", RESET["settle"]) & 0xF, SETTLE_MIN)
    mu_shift = min(registers.get("ADAPT_SETUP", RESET["mu_shift"]) & 0xF, 8)
    mu = 2.0 ** -mu_shift
    boost = BOOST[case["channel"]]
    best = decisions.balance_point(params, boost, run["trims"], case.get("planted"), case["data_pattern"],
                                   case.get("amplitude", 1.0), run["window_bits"], run["window_first_bit"])

    # Samples of one sign in a period: the cycles counted after the settle times the share of
    # error samples that the filter takes for that sign
    periods = max(round(run["window_bits"] / decisions.CHUNK / (2 * PERIOD)), 1)
    spreads = {}
    for sign, found in best["signs"].items():
        levels = decisions.filtered_levels(params, boost, sign, case["data_pattern"], case.get("amplitude", 1.0),
                                           run["window_bits"], run["window_first_bit"])
        share = len(levels) / run["window_bits"]
        samples = (PERIOD - settle) * ERROR_SAMPLES * share
        spreads[sign] = lms_spread(mu, found["slope"], samples, periods)
    spread = math.sqrt(spreads[1] ** 2 + spreads[-1] ** 2) / 2
    return {"dlev": best["dlev"], "h1": best["h1"], "tolerance": SPREADS * spread, "spread": spread,
            "mu": mu, "slopes": {sign: found["slope"] for sign, found in best["signs"].items()},
            "periods": periods}


def listed_misses(path=PENDING):
    """The bench's rows on the pending list, 'logic:CHECK reason', as {CHECK: reason}; CHECK may hold *."""
    path = Path(path)
    if not path.is_file():
        return {}
    rows = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key.startswith("logic:"):
            if len(reason.split()) < 3:
                raise LogicError(f"{path}: {key} needs its reason, in three words or more")
            rows[key[len("logic:"):]] = reason.strip()
    return rows


def covers(pattern, name):
    """Whether a row's check, where only * is special, covers a check's name."""
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


class Checks:
    """Checks of the bench. A failing check listed on the pending list is a listed miss, and a
    listed row that covers no failing check fails, so that it gets removed."""

    def __init__(self, listed=None):
        self.count = 0
        self.failed = []
        self.missed = []
        self.listed = dict(listed or {})

    def check(self, name, passed, detail):
        self.count += 1
        row = next((row for row in self.listed if covers(row, name)), None)
        if passed:
            mark = "ok  "
        elif row is not None:
            mark = "LIST"
            self.missed.append(name)
        else:
            mark = "MISS"
            self.failed.append(name)
        print(f"  {mark} {name}: {detail}", flush=True)

    def close(self):
        """Fail every listed row that covers no listed miss."""
        for row, reason in self.listed.items():
            if not any(covers(row, name) for name in self.missed):
                self.check(f"pending.logic:{row}", False, f"nothing fails under the listed row ({reason})")


def judge_training(checks, name, case, run, params):
    """Status, trims, LMS average, boost and time of one training run."""
    checks.check(f"{name}.status", run["status_name"] == "trained", run["status_name"])
    trims = expected_trims(params, case.get("planted"))
    worst = max(abs(t - e) for t, e in zip(run["trims"], trims))
    checks.check(f"{name}.trims", worst <= TRIM_TOLERANCE,
                 f"{run['trims']} against {[round(e, 2) for e in trims]}, "
                 f"worst {worst:.2f} codes (at most {TRIM_TOLERANCE})")
    if run.get("lms_samples"):
        best = lms_expectation(params, case, run)
        print(f"  {name}: LMS averaged over {run['lms_samples']} reads in the last {AVERAGE_CYCLES} cycles "
              f"({best['periods']} periods of each sign); mu {best['mu']:g} code, model slope "
              f"{best['slopes'][1]:.4f} (s = +1) and {best['slopes'][-1]:.4f} (s = -1) per code; spread "
              f"{best['spread']:.3f} codes, tolerance {SPREADS:g} spreads = {best['tolerance']:.2f} codes",
              flush=True)
        for quantity in ("h1", "dlev"):
            got = run[f"{quantity}_average"]
            checks.check(f"{name}.{quantity}", abs(got - best[quantity]) <= best["tolerance"],
                         f"{got:.2f} against the model's filtered balance {best[quantity]:.2f} codes "
                         f"(within {best['tolerance']:.2f})")
    else:
        checks.check(f"{name}.lms", False, "no LMS reads to average, the run did not train")
    mode = BOOST[case["channel"]]
    before = sorted(set(run["boost_before_start"]))
    after = sorted(set(run["boost_after_start"]))
    checks.check(f"{name}.boost_before_start", before == [0],
                 f"boost codes {before} from trim to start (0 required)")
    checks.check(f"{name}.boost_after_start", after == [mode] and run["boost"] == mode,
                 f"boost codes {after} after start, STATUS shows {run['boost']} (mode register {mode})")
    took = run["trained_us"]
    checks.check(f"{name}.time", took is not None and took <= TRAINING_LIMIT_US,
                 f"{'no' if took is None else f'{took:.2f}'} us from the start of its trim "
                 f"(at most {TRAINING_LIMIT_US:g})")


def judge(results, params_by_channel, cases, listed=None):
    """Hold each result to its case's expectation; returns the checks and the reset test's count."""
    checks = Checks(listed)
    by_name = {r["name"]: r for r in results}
    cases = {case["name"]: case for case in cases}
    unknown = by_name["reset"]["total"]
    shown = {key: count for key, count in by_name["reset"]["unknown"].items() if count}
    print(f"  reset: {unknown} unknown output bits {shown if shown else ''}", flush=True)
    checks.check("reset.unknown_before_reset", by_name["reset"]["before"] > 0,
                 f"{by_name['reset']['before']} unknown bits before reset")

    for name in ("train_long", "train_short"):
        case = cases[name]
        judge_training(checks, name, case, by_name[name], params_by_channel[case["channel"]])

    for name in ("train_long", "train_long_positions_0_1"):
        result = by_name[name]
        positions = case_positions(cases[name])
        if name != "train_long":
            checks.check(f"{name}.status", result["status_name"] == "trained", result["status_name"])
        fresh = result["prbs_errors"] - result.get("prbs_errors_at_final", 0)
        checks.check(f"{name}.prbs7", result["prbs_locked"] == 1 and fresh == 0,
                     f"PRBS7 checker on the trained lane: locked {result['prbs_locked']}, "
                     f"{fresh} errors after training")
        try:
            compared, data_errors, error_errors = compare_words(result["record"], positions)
            passed, detail = data_errors == 0 and error_errors == 0, \
                f"{compared} words, {data_errors} data and {error_errors} error bits differ"
        except (LogicError, KeyError, ValueError) as error:
            passed, detail = False, f"comparison could not run: {error}"
        checks.check(f"{name}.word", passed, f"word against the model at error positions {positions}: {detail}")

    for name, status, slicer in (("live_prbs_during_trim", "input not quiet", None),
                                 ("1010_during_trim", "input not quiet", 7),
                                 ("offset_beyond_range", "trim at range end", 4),
                                 ("offset_below_range", "trim at range end", 2),
                                 ("trim_time_out", "trim time-out", None),
                                 ("weak_far_end", "data level low", None),
                                 ("strong_far_end", "level out of range", None),
                                 ("overdriven_far_end", "level out of range", None)):
        result = by_name[name]
        passed = result["status_name"] == status and (slicer is None or result["fail_slicer"] == slicer)
        detail = (f"{result['status_name']} at slicer {result['fail_slicer']} "
                  f"(expected {status}{'' if slicer is None else f' at slicer {slicer}'})")
        if "range" in name:
            ended = result.get("final_cycle")
            passed = passed and ended is not None and ended <= TRIM_TIMEOUT_CYCLES
            detail += f", ended {ended} cycles after reset (trim time-out {TRIM_TIMEOUT_CYCLES})"
        checks.check(name, passed, detail)

    result = by_name["idle_after_trim_waits"]
    waiting = (result["status_name"] == "ready for data" and result["cal_short"] == 1
               and result["codes"] == result["trims"] and result["h1"] == 0 and result["dlev"] == 0)
    checks.check("idle_after_trim_waits", waiting,
                 f"{result['status_name']}, cal_short {result['cal_short']}, h1 {result['h1']}, "
                 f"dLev {result['dlev']}, codes equal trims {result['codes'] == result['trims']}")
    boosts = sorted(set(result["boost_before_start"]))
    checks.check("idle_after_trim_waits.boost", boosts == [0] and result["boost"] == 0,
                 f"boost codes {boosts} while waiting for start, STATUS shows {result['boost']} (0 required)")

    # Restart a trained lane: trim again with the short and the lowest boost, keep the registers
    name = "restart_after_training"
    case, result = cases[name], by_name[name]
    params = params_by_channel[case["channel"]]
    judge_training(checks, f"{name}.first", case, result, params)
    again = result.get("after_restart")
    if again is None:
        checks.check(f"{name}.rerun", False, "no run after the restart")
    else:
        statuses = [STATUS_NAMES.get(code, str(code)) for code in again["statuses"]]
        checks.check(f"{name}.rerun", again["statuses"][:4] == [0, 1, 2, 3],
                     f"statuses after the restart: {', '.join(statuses)}")
        checks.check(f"{name}.short_in_trim", set(again["cal_short_in_trim"]) == {1},
                     f"cal_short {sorted(set(again['cal_short_in_trim']))} while trimming again")
        checks.check(f"{name}.registers_kept", again["settings"] == result["settings"],
                     f"{again['settings']} after the restart, {result['settings']} before")
        judge_training(checks, f"{name}.second", case, again, params)

        # Count, h1, dLev and codes from the restart to the release
        checks.check(f"{name}.prbs_clear", result["prbs_errors_cleared"] == 0,
                     f"{result['prbs_errors']} errors before the clear, {result['prbs_errors_cleared']} after it")
        ready = again.get("at_ready")
        if ready is None:
            checks.check(f"{name}.ready", False, "the lane never read ready for data after the restart")
        else:
            checks.check(f"{name}.ready_lms", ready["h1"] == 0 and ready["dlev"] == 0,
                         f"h1 {ready['h1']} and dLev {ready['dlev']} codes in ready for data (0 required)")
            checks.check(f"{name}.ready_codes", ready["codes"] == ready["trims"],
                         f"codes {ready['codes']} against trims {ready['trims']} in ready for data")
            release = again.get("codes_at_release")
            checks.check(f"{name}.release_codes", release == ready["trims"],
                         f"codes {release} just after the start against trims {ready['trims']}")
            checks.check(f"{name}.unlocked_errors",
                         ready["prbs_locked"] == 0 and ready["prbs_errors"] == result["prbs_errors_cleared"],
                         f"{ready['prbs_errors']} errors and lock {ready['prbs_locked']} in ready for data "
                         f"with the far end idle, {result['prbs_errors_cleared']} before the restart")

    # Settle count below the least that trim needs
    name = "settle_below_minimum"
    case, result = cases[name], by_name[name]
    settle = result["settings"]["TRIM_TIMING"] & 0xF
    checks.check(f"{name}.clamped", settle == SETTLE_MIN,
                 f"settle count written 2, reads {settle} (least {SETTLE_MIN})")
    judge_training(checks, name, case, result, params_by_channel[case["channel"]])

    # PRBS31 selected on a trained short-channel lane that sends PRBS31
    name = "prbs_select_on_trained_short"
    case, result = cases[name], by_name[name]
    checks.check(f"{name}.status", result["status_name"] == "trained", result["status_name"])
    select = result.get("select")
    if select is None:
        checks.check(f"{name}.select", False, "the pattern was never selected")
    else:
        mode_bit = (select["control"] >> 1) & 1
        boost = (select["status"] >> 12) & 0xF
        checks.check(f"{name}.mode", mode_bit == 1 and select["control"] == select["before"]["control"],
                     f"CONTROL {select['before']['control']:#x} before and {select['control']:#x} after "
                     f"the select (mode bit 1 required)")
        checks.check(f"{name}.boost", select["boosts"] == [BOOST["short"]] and boost == BOOST["short"],
                     f"boost codes {select['boosts']} after the select, STATUS shows {boost} "
                     f"(short-mode code {BOOST['short']})")
        checks.check(f"{name}.trained", select["status"] & 0xF == 3 and select["before"]["status"] & 0xF == 3,
                     f"status {select['before']['status'] & 0xF} before and {select['status'] & 0xF} after the select")
        checks.check(f"{name}.prbs31", select["prbs"] == 1 and select["prbs_lock"] & 1 == 1
                     and select["prbs_errors"] == 0,
                     f"PRBS reads {select['prbs']:#x}, lock {select['prbs_lock'] & 1}, "
                     f"{select['prbs_errors']} errors after the clear")

    for name in ("prbs7_checker", "prbs31_checker", "inverted_prbs7", "inverted_prbs31", "prbs7_lock_loss"):
        result = by_name[name]
        inverted = int(bool(cases[name].get("inverted")))
        checks.check(f"{name}.clean", result["locked_clean"] == 1 and result["errors_clean"] == 0,
                     f"locked {result['locked_clean']}, {result['errors_clean']} errors")
        checks.check(f"{name}.polarity", result["inverted_clean"] == inverted and result["inverted"] == inverted,
                     f"polarity bit {result['inverted_clean']} then {result['inverted']} ({inverted} required)")
        checks.check(f"{name}.planted", result["locked"] == 1 and result["errors"] == result["planted"]
                     and result["planted"] > 0,
                     f"{result['errors']} errors counted, {result['planted']} planted")
    for name in ("prbs7_into_prbs31_checker", "idle_into_prbs7_checker"):
        result = by_name[name]
        checks.check(name, result["locked"] == 0 and result["locked_clean"] == 0, f"locked {result['locked']}")
    name = "prbs7_lock_loss"
    result = by_name[name]
    checks.check(f"{name}.cleared", result.get("errors_cleared") == 0 and result.get("locked_cleared") == 1,
                 f"{result.get('errors_cleared')} errors and lock {result.get('locked_cleared')} after the clear")
    checks.close()
    return checks, unknown


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suweq.logic")
    parser.add_argument("--params", default=str(SNAPSHOT), help="LaneParams JSON of both channels")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--trace", default=str(FOLDER / "training_trace_long.png"))
    parser.add_argument("--pending", default=str(PENDING), help="open items; rows 'logic:CHECK' are listed misses")
    args = parser.parse_args(argv)

    began = time.time()
    print(f"logic: model parameters from {args.params}", flush=True)
    params = decisions.load_params(args.params)
    given = sorted({tuple(p.error_positions) for p in params.values()})
    if given != [decisions.ERROR_POSITIONS]:
        print(f"logic: the parameter file holds error positions {given}, the bench takes the lane's "
              f"{decisions.ERROR_POSITIONS} unless a case names others", flush=True)
    listed = listed_misses(args.pending)
    if listed:
        print(f"logic: {len(listed)} listed misses from {args.pending}: {', '.join(listed)}", flush=True)
    cases = bench_cases(args.seed)
    results = run_bench(cases, params, args.folder)
    print(f"logic: cases ran in {time.time() - began:.1f} s of wall time", flush=True)
    checks, unknown = judge(results, params, cases, listed)

    from . import plots
    train_long = next(r for r in results if r["name"] == "train_long")
    plots.training_trace(args.trace, train_long["trace"],
                         f"long channel, {params['long'].corner} (model with the logic)")
    print(f"logic: training trace written to {args.trace}")
    if train_long["trained_us"] is not None:
        print(f"training_long_us = {train_long['trained_us']:.2f}")
    print(f"checks = {checks.count}")
    print(f"failures = {len(checks.failed)}")
    print(f"listed_misses = {len(checks.missed)}")
    print(f"unknown_outputs = {unknown}")
    for name in checks.failed:
        print(f"failed check: {name}")
    for name in checks.missed:
        print(f"listed miss: {name} ({next(r for row, r in checks.listed.items() if covers(row, name))})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decisions.ModelError, LogicError, OSError, KeyError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(2)
