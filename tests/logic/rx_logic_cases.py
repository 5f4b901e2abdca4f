"""Cases of the lane logic, closed around the latch-decision model"""

import json
import os

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge

from suweq import prbs
from suweq.decisions import CHUNK, LOOKAHEAD, Lane, pack_data, pack_errors, params_from_dict
from suweq.logic import AVERAGE_CYCLES, REGISTER, STATUS_NAMES, count_unknown, split_codes

TRACE_EVERY = 8
RESTART = 0x8
SHORT = 0x2
PRBS31 = 0x1
CLEAR = 0x2


def value(handle):
    """Integer value of a signal; X or Z raises."""
    return int(handle.value)


def signed16(number):
    return number - 0x10000 if number & 0x8000 else number


def unknown_bits(handle):
    return count_unknown(str(handle.value))


class Bench:
    def __init__(self, dut, latency, positions):
        self.dut = dut
        self.latency = latency
        self.positions = tuple(positions)
        self.address = REGISTER["STATUS"]
        self.cycle = 0
        self.lane = None
        self.pipe = []
        self.record = None
        self.controls = None
        self.started = False

    async def falling_edge(self):
        """Wait for the next falling edge of clk250.

        Icarus starts clk250 at X and reports its step to 0 at time 0 as a falling edge, while
        Verilator starts it at 0 and reports none. Time 0 is taken as the first edge in both, so
        that every case starts at the same simulated time and clk125 phase.
        """
        if not self.started:
            self.started = True
            if str(self.dut.clk250.value) == "0":
                return
        await FallingEdge(self.dut.clk250)

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.data.value = 0
        dut.err.value = 0
        dut.reg_address.value = self.address
        dut.reg_write_data.value = 0
        dut.reg_write.value = 0
        for _ in range(4):
            await self.falling_edge()
        dut.rst_n.value = 1
        self.reset_time = get_sim_time("us")
        self.cycle = 0
        self.pipe = []

    async def step(self, drive=None):
        """One clk250 cycle: read the outputs at the falling edge, then drive the next chunk."""
        dut = self.dut
        await self.falling_edge()
        self.cycle += 1
        read = value(dut.reg_read_data)
        if self.lane is not None:
            # Read the lane's controls once a cycle
            self.controls = (split_codes(value(dut.dac_code)), value(dut.cal_short), value(dut.boost))

            # Apply the codes read latency cycles ago, standing in for the DAC and branch delay
            self.pipe.append(self.controls)
            if len(self.pipe) > self.latency + 1:
                self.pipe.pop(0)
            codes, cal_short, boost = self.pipe[0]
            self.lane.set_codes(codes)
            self.lane.cal_short = bool(cal_short)
            self.lane.boost = boost
            data, err = self.lane.step()
            bits = self.lane.last_bits
            errors = self.lane.last_errors
        else:
            bits, errors = drive()
            signs = [errors.get(n, 0) for n in range(CHUNK + LOOKAHEAD)]
            data, err = pack_data(bits), pack_errors(signs, self.positions)
        dut.data.value = data
        dut.err.value = err
        if self.record is not None:
            self.record.append({
                "clk125": value(dut.clk125), "word": f"{value(dut.word):032x}",
                "word_err": f"{value(dut.word_err):08x}",
                "bits": "".join(str(int(b)) for b in bits),
                "errors": {str(n): int(e) for n, e in errors.items()},
            })
        return read

    async def write(self, name, data, drive=None):
        dut = self.dut
        await self.step(drive)
        dut.reg_address.value = REGISTER[name]
        dut.reg_write_data.value = data
        dut.reg_write.value = 1
        await self.step(drive)
        dut.reg_write.value = 0
        dut.reg_address.value = self.address

    async def read(self, name, drive=None):
        dut = self.dut
        await self.step(drive)
        dut.reg_address.value = REGISTER[name]
        result = await self.step(drive)
        dut.reg_address.value = self.address
        await self.step(drive)
        return result


async def read_codes(bench, low, high):
    return split_codes(await bench.read(low) | (await bench.read(high) << 32))


async def read_ready(bench):
    """What the lane shows in "ready for data", before the far end sends."""
    lms = await bench.read("LMS")
    return {"h1": signed16(lms & 0xFFFF) / 256, "dlev": signed16(lms >> 16) / 256,
            "codes": await read_codes(bench, "CODES_LOW", "CODES_HIGH"),
            "trims": await read_codes(bench, "TRIMS_LOW", "TRIMS_HIGH"),
            "prbs_locked": (await bench.read("PRBS_LOCK")) & 1,
            "prbs_errors": await bench.read("PRBS_ERRORS")}


async def train_run(bench, case, lane, mode, started_at, at_ready=False):
    """Trim, wait for start and adapt, once; returns what the outputs and registers show.

    The status is read every cycle, and every other cycle while the lane adapts, when the LMS
    register is read in between. A run ends only after the trim has been seen, and the outputs are
    judged from the cycle after that, since they follow the status by a cycle. With at_ready, the
    run also reads the registers on entering "ready for data" and the codes just after the start.
    """
    dut = bench.dut
    run = {"trace": [], "ready_us": None, "trained_us": None, "statuses": [], "cal_short_in_trim": [],
           "boost_before_start": [], "boost_after_start": [], "lms": []}
    final_at = start_cycle = pattern_cycle = trim_seen = None
    status = None
    address = "STATUS"
    while bench.cycle < case["max_cycles"]:
        dut.reg_address.value = REGISTER[address]
        read = await bench.step()
        codes, cal_short, boost = bench.controls
        if trim_seen is not None and bench.cycle > trim_seen + 1:
            if start_cycle is None:
                run["boost_before_start"].append(boost)
            elif bench.cycle > start_cycle + 4:
                run["boost_after_start"].append(boost)
        if bench.cycle % TRACE_EVERY == 0:
            run["trace"].append([get_sim_time("us") - started_at, codes])

        # Take the status, or an LMS sample while the lane adapts
        if address == "LMS":
            run["lms"].append([bench.cycle, signed16(read & 0xFFFF) / 256, signed16(read >> 16) / 256])
            address = "STATUS"
            continue
        status = read & 0xF
        if not run["statuses"] or run["statuses"][-1] != status:
            run["statuses"].append(status)
        if status == 0 and trim_seen is None:
            trim_seen = bench.cycle
        if status == 0 and bench.cycle > trim_seen + 1:
            run["cal_short_in_trim"].append(cal_short)
        address = "LMS" if status == 2 else "STATUS"

        if status == 1 and run["ready_us"] is None:
            run["ready_us"] = get_sim_time("us") - started_at
            if at_ready:
                run["at_ready"] = await read_ready(bench)
            lane.set_pattern(case["data_pattern"], case.get("amplitude", 1.0))
            pattern_cycle = bench.cycle
            if case["start"]:
                await bench.write("CONTROL", mode | 1)
                start_cycle = bench.cycle
                if at_ready:
                    run["codes_at_release"] = await read_codes(bench, "CODES_LOW", "CODES_HIGH")
        if status == 3 and run["trained_us"] is None:
            run["trained_us"] = get_sim_time("us") - started_at
            run["trained_cycle"] = bench.cycle

        # Hold on for a while after the final status
        finished = trim_seen is not None and (status >= 8 or status == 3 or (status == 1 and not case["start"]))
        if finished and final_at is None:
            final_at = bench.cycle
            run["final_cycle"] = final_at
            run["prbs_errors_at_final"] = await bench.read("PRBS_ERRORS")
            if case.get("capture"):
                bench.record = []
        if final_at is not None and bench.cycle - final_at >= case.get("after_cycles", 0):
            break
    run["record"] = bench.record or []
    bench.record = None

    # Average the LMS register over the last cycles of adaptation
    if run.get("trained_cycle") is not None and pattern_cycle is not None:
        window = [sample for sample in run["lms"]
                  if run["trained_cycle"] - AVERAGE_CYCLES <= sample[0] < run["trained_cycle"]]
        if window:
            run["lms_samples"] = len(window)
            run["h1_average"] = float(np.mean([sample[1] for sample in window]))
            run["dlev_average"] = float(np.mean([sample[2] for sample in window]))
            run["window_first_bit"] = CHUNK * (window[0][0] - pattern_cycle)
            run["window_bits"] = CHUNK * (window[-1][0] + 1 - window[0][0])
    del run["lms"]

    # Read back the final state
    run["status"] = (await bench.read("STATUS")) & 0xF
    run["status_name"] = STATUS_NAMES.get(run["status"], "unknown")
    status_word = await bench.read("STATUS")
    run["fail_slicer"] = (status_word >> 4) & 0x7
    run["cal_short"] = (status_word >> 8) & 1
    run["boost"] = (status_word >> 12) & 0xF
    run["codes"] = await read_codes(bench, "CODES_LOW", "CODES_HIGH")
    run["trims"] = await read_codes(bench, "TRIMS_LOW", "TRIMS_HIGH")
    lms = await bench.read("LMS")
    run["h1"] = signed16(lms & 0xFFFF) / 256
    run["dlev"] = signed16(lms >> 16) / 256
    run["prbs_locked"] = (await bench.read("PRBS_LOCK")) & 1
    run["prbs_errors"] = await bench.read("PRBS_ERRORS")
    run["cycles"] = bench.cycle
    return run


async def select_pattern(bench, select, cycles):
    """Select a PRBS pattern on a trained lane and clear the count, as the datasheet's bring-up does."""
    before = {"control": await bench.read("CONTROL"), "status": await bench.read("STATUS")}
    await bench.write("PRBS", select | CLEAR)
    boosts = []
    for _ in range(cycles):
        await bench.step()
        boosts.append(bench.controls[2])
    return {"before": before, "boosts": sorted(set(boosts)), "control": await bench.read("CONTROL"),
            "status": await bench.read("STATUS"), "prbs": await bench.read("PRBS"),
            "prbs_lock": await bench.read("PRBS_LOCK"), "prbs_errors": await bench.read("PRBS_ERRORS")}


async def train_case(bench, case, params):
    """Train from reset, and again after a restart if the case asks for one."""
    lane = Lane(params, seed=case["seed"], pattern=case["trim_pattern"], planted=case.get("planted"),
                prbs_seed=case.get("prbs_seed", 0x7F))
    await bench.reset()
    bench.lane = lane
    mode = SHORT if case["channel"] == "short" else 0
    select = PRBS31 if case.get("prbs31_checker") else 0
    await bench.write("CONTROL", mode)
    if select:
        await bench.write("PRBS", select)
    for name, data in case.get("registers", {}).items():
        await bench.write(name, data)
    settings = {name: await bench.read(name) for name in case.get("registers", {})}

    result = await train_run(bench, case, lane, mode, bench.reset_time)
    result.update({"name": case["name"], "settings": settings})

    # Change the checker's pattern on the trained lane
    if case.get("select_prbs31"):
        result["select"] = await select_pattern(bench, PRBS31, case.get("select_cycles", 256))

    # Clear the count, quiet the far end and rerun training from the trim, with the start bit cleared
    if case.get("restart"):
        await bench.write("PRBS", select | CLEAR)
        result["prbs_errors_cleared"] = await bench.read("PRBS_ERRORS")
        lane.set_pattern(case["trim_pattern"])
        await bench.write("CONTROL", mode | RESTART)
        result["after_restart"] = await train_run(bench, case, lane, mode, get_sim_time("us"), at_ready=True)
        result["after_restart"]["settings"] = {name: await bench.read(name) for name in case.get("registers", {})}
    bench.lane = None
    return result


async def prbs_case(bench, case):
    """Ideal PRBS bits straight into the logic, with single-bit errors planted after lock."""
    await bench.reset()
    bench.lane = None
    degree = 31 if case["pattern"] == "prbs31" else 7
    source = {"register": 0x7FFFFFFF if degree == 31 else 0x7F, "chunk": 0}
    planted = {tuple(p) for p in case.get("errors", [])}
    burst = case.get("burst")
    flips = []

    def drive():
        make = prbs.prbs31 if degree == 31 else prbs.prbs7
        if case["pattern"] == "idle":
            source["chunk"] += 1
            return np.zeros(64, dtype=np.uint8), {}
        bits = make(64, source["register"])
        history = [(source["register"] >> age) & 1 for age in range(degree)][::-1] + bits.tolist()
        source["register"] = sum(int(history[-1 - age]) << age for age in range(degree))
        for chunk, position in planted:
            if chunk == source["chunk"] - case["plant_from"] and source["chunk"] >= case["plant_from"]:
                bits[position] ^= 1
                flips.append((chunk, position))

        # Flip three bits of every four through the burst, so that every word it touches loses the lock
        if burst and burst[0] <= source["chunk"] - case["plant_from"] < burst[0] + burst[1]:
            bits[np.arange(64) % 4 != 3] ^= 1
        source["chunk"] += 1
        if case.get("inverted"):
            bits = bits ^ 1
        return bits, {}

    select = PRBS31 if case["checker"] == "prbs31" else 0
    await bench.write("PRBS", select, drive)
    for _ in range(case["plant_from"] - 4):
        await bench.step(drive)
    locked_clean = await bench.read("PRBS_LOCK", drive)
    errors_clean = await bench.read("PRBS_ERRORS", drive)
    while source["chunk"] < case["plant_from"] + max([c for c, _ in planted], default=0) + 8:
        await bench.step(drive)
    lock_word = await bench.read("PRBS_LOCK", drive)
    result = {
        "name": case["name"], "locked_clean": locked_clean & 1, "inverted_clean": (locked_clean >> 1) & 1,
        "errors_clean": errors_clean, "locked": lock_word & 1, "inverted": (lock_word >> 1) & 1,
        "errors": await bench.read("PRBS_ERRORS", drive), "planted": len(flips),
    }

    # Clear the count and read it again while the lock stands
    if case.get("clear"):
        await bench.write("PRBS", select | CLEAR, drive)
        for _ in range(8):
            await bench.step(drive)
        result["errors_cleared"] = await bench.read("PRBS_ERRORS", drive)
        result["locked_cleared"] = (await bench.read("PRBS_LOCK", drive)) & 1
    return result


async def reset_case(bench, case):
    """Count unknown output bits after reset, with clocks running and inputs driven."""
    dut = bench.dut
    random = np.random.default_rng(case["seed"])
    outputs = [dut.word, dut.word_err, dut.dac_code, dut.boost, dut.cal_short]

    # Count before the first reset too, where the flip-flops are still unknown
    await bench.falling_edge()
    before = sum(unknown_bits(handle) for handle in outputs)
    await bench.reset()
    unknown = {}
    for moment in range(3):
        await bench.falling_edge()
        dut.data.value = int(random.integers(0, 1 << 63)) * 2 + 1
        dut.err.value = int(random.integers(0, 1 << 16))
        for handle in outputs:
            unknown[f"{handle._name}@{moment}"] = unknown_bits(handle)
    for address in range(256):
        dut.reg_address.value = address
        await bench.falling_edge()
        unknown[f"reg_read_data[{address:#04x}]"] = unknown_bits(dut.reg_read_data)
    dut.reg_address.value = REGISTER["STATUS"]
    return {"name": case["name"], "unknown": unknown, "total": sum(unknown.values()), "before": before}


@cocotb.test()
async def lane_logic_cases(dut):
    """Every case of the JSON file named by SUWEQ_LOGIC_CASES, each after its own reset."""
    with open(os.environ["SUWEQ_LOGIC_CASES"]) as source:
        setup = json.load(source)
    channels = {name: params_from_dict(values) for name, values in setup["params"].items()}
    bench = Bench(dut, setup.get("latency", 2), setup["positions"])
    results = []
    for case in setup["cases"]:
        dut._log.info(f"case {case['name']}")
        if case["kind"] == "train":
            results.append(await train_case(bench, case, channels[case["channel"]]))
        elif case["kind"] == "prbs":
            results.append(await prbs_case(bench, case))
        elif case["kind"] == "reset":
            results.append(await reset_case(bench, case))
        else:
            raise ValueError(f"unknown case kind {case['kind']!r}")
        dut._log.info(f"case {case['name']} done")
        with open(setup["results"], "w") as output:
            json.dump(results, output)
