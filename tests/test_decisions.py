"""Latch-decision model and logic bench comparison tests"""

import json

import numpy as np
import pytest

from suweq import decisions
from suweq.decisions import (ERROR_POSITIONS, Lane, LaneParams, ModelError, pack_data, pack_errors,
                             unpack_data, unpack_errors)
from suweq.logic import LogicError, compare_words, count_unknown, split_codes

LSB = 0.0032


def quiet_params(**changes):
    values = dict(corner="tt", channel="long", ui=62.5e-12, main=1,
                  cursors={15: [0.0, 0.25, -0.045, 0.0]}, short_cursors=[0.0, 0.0, 0.0, 0.0],
                  lsb=LSB, offsets=[0.0] * 6, noise_rms=0.002, sensitivity=0.0)
    values.update(changes)
    return LaneParams(**values)


def density(lane, slicer, code, cycles=40):
    """Ones density of one slicer with the other half forced so its own selection is fixed."""
    codes = [0] * 6
    half = 0 if slicer < 3 else 1
    other = 3 if half == 0 else 0
    selects_plus = slicer % 3 == 0
    codes[other] = codes[other + 1] = -128 if selects_plus else 127
    codes[slicer] = code
    lane.set_codes(codes)
    ones = samples = 0
    for _ in range(cycles):
        bits, errors = lane.step_serial()
        if slicer % 3 == 2:
            picked = [sign for n, sign in lane.last_errors.items() if n % 2 == half]
        else:
            picked = bits[half::2]
        ones += int(np.sum(picked))
        samples += len(picked)
    return ones / samples


def test_pack_data_order_both_ways():
    print("decisions: serial bit 1 lands in data[8], serial bit 8 in data[1]")
    bits = np.zeros(64, dtype=np.uint8)
    bits[1] = 1
    assert pack_data(bits) == 1 << 8
    bits[:] = 0
    bits[8] = 1
    assert pack_data(bits) == 1 << 1
    random = np.random.default_rng(3)
    for _ in range(5):
        bits = random.integers(0, 2, 64).astype(np.uint8)
        assert np.array_equal(unpack_data(pack_data(bits)), bits)


def one_sign(bit, length=72):
    errors = [0] * length
    errors[bit] = 1
    return errors


def test_pack_errors_positions():
    print("decisions: at (0, 1) the sign of serial bit 8j goes to err[j], that of 8j+1 to err[8+j]")
    assert pack_errors(one_sign(16), (0, 1)) == 1 << 2
    assert pack_errors(one_sign(17), (0, 1)) == 1 << 10
    assert pack_errors(one_sign(19), (2, 3)) == 1 << 10
    assert pack_errors(one_sign(19), (0, 1)) == 0


def test_pack_errors_positions_past_the_chunk():
    print("decisions: at (8, 9) the sign of serial bit 8j+8 goes to err[j], that of 8j+9 to err[8+j]")
    assert ERROR_POSITIONS == (8, 9)
    assert LaneParams.__dataclass_fields__["error_positions"].default == (8, 9)
    assert pack_errors(one_sign(16)) == 1 << 1
    assert pack_errors(one_sign(17)) == 1 << 9
    assert pack_errors(one_sign(64)) == 1 << 7
    assert pack_errors(one_sign(65)) == 1 << 15
    assert pack_errors(one_sign(0)) == 0
    assert pack_errors(one_sign(1)) == 0
    assert pack_errors(one_sign(64), (0, 1)) == 0


@pytest.mark.parametrize("wrong", [(9, 9), (7, 9), (8, 10), (10, 9), (0, 1)])
def test_pack_errors_position_off_by_one_is_caught(wrong):
    print(f"decisions: signs packed at {wrong} differ from those at (8, 9)")
    random = np.random.default_rng(21)
    errors = random.integers(0, 2, 72)
    try:
        packed = pack_errors(errors, wrong)
    except ModelError:
        return
    assert packed != pack_errors(errors, (8, 9))


@pytest.mark.parametrize("positions", [(0, 1), (8, 9), (6, 15)])
def test_pack_errors_round_trip(positions):
    random = np.random.default_rng(22)
    errors = random.integers(0, 2, 72)
    unpacked = unpack_errors(pack_errors(errors, positions), positions)
    assert len(unpacked) == 16
    assert all(sign == errors[n] for n, sign in unpacked.items())


def test_pack_errors_missing_or_garbled_fails():
    with pytest.raises(ModelError):
        pack_errors([0] * 64)
    garbled = one_sign(16)
    garbled[65] = 2
    with pytest.raises(ModelError):
        pack_errors(garbled)
    with pytest.raises(ModelError):
        pack_errors({n: 0 for n in range(64)})
    for positions in ((1, 1), (0, 0), (16, 9), (-2, 1), (8,)):
        with pytest.raises(ModelError):
            pack_errors([0] * 72, positions)
    with pytest.raises(ModelError):
        unpack_errors(1 << 16)


@pytest.mark.parametrize("positions", [(0, 1), (8, 9)])
def test_error_signs_belong_to_their_bits(positions):
    print(f"decisions: with equal codes every error sign at {positions} equals its bit's decision")
    params = quiet_params(error_positions=positions, noise_rms=0.003)
    lane = Lane(params, seed=23)
    lane.set_codes([0] * 6)
    serial, signs = [], {}
    for index in range(12):
        bits, _ = lane.step_serial()
        serial.extend(bits.tolist())
        for n, sign in lane.last_errors.items():
            signs[64 * index + n] = sign
    compared = [(signs[n], serial[n]) for n in sorted(signs) if n < len(serial)]
    assert len(compared) >= 11 * 16
    assert 0.3 < np.mean(serial) < 0.7
    assert all(sign == bit for sign, bit in compared)
    moved = [(signs[n], serial[n + 1]) for n in sorted(signs) if n + 1 < len(serial)]
    assert sum(sign != bit for sign, bit in moved) > 30


def test_garbled_chunks_fail():
    with pytest.raises(ModelError):
        pack_data(np.zeros(63, dtype=np.uint8))
    with pytest.raises(ModelError):
        pack_data(np.full(64, 2))
    with pytest.raises(ModelError):
        unpack_data(1 << 64)


@pytest.mark.parametrize("offset_codes", [10, -10])
def test_known_offset_gives_half_at_its_code(offset_codes):
    print(f"decisions: an offset of {offset_codes} codes on even_hp flips at code {offset_codes}")
    offsets = [0.0] * 6
    offsets[0] = offset_codes * LSB
    lane = Lane(quiet_params(offsets=offsets), seed=5)
    assert 0.35 < density(lane, 0, offset_codes) < 0.65
    assert density(lane, 0, offset_codes + 4) <= 0.05
    assert density(lane, 0, offset_codes - 4) >= 0.95
    assert 0.35 < density(lane, 3, 0) < 0.65


def test_offsets_stay_in_their_half():
    print("decisions: an offset on even_dl moves err0 only, one on odd_hn the odd bits only")
    planted = {"even_dl": 20 * LSB, "odd_hn": -20 * LSB}
    lane = Lane(quiet_params(), seed=6, planted=planted)
    assert density(lane, 2, 0) > 0.99
    assert 0.3 < density(lane, 5, 0) < 0.7
    assert density(lane, 4, 0) < 0.01
    assert 0.3 < density(lane, 1, 0) < 0.7


def test_plus_and_minus_slicers_selected_by_previous_bit():
    print("decisions: with the odd half always 1 the even bits follow even_hp, not even_hn")
    lane = Lane(quiet_params(noise_rms=0.0), seed=7)
    lane.set_codes([-128, 127, 0, -128, -128, 0])
    lane.step_serial()
    assert lane.step_serial()[0][0::2].tolist() == [1] * 32
    lane.set_codes([127, -128, 0, -128, -128, 0])
    assert lane.step_serial()[0][0::2].tolist() == [0] * 32
    lane.set_codes([0, 0, 0, 127, 127, 0])
    lane.step_serial()
    lane.set_codes([127, -128, 0, 127, 127, 0])
    assert lane.step_serial()[0][0::2].tolist() == [1] * 32


def test_cursors_by_lag():
    print("decisions: a precursor and a postcursor land one bit either side")
    lane = Lane(quiet_params(cursors={15: [0.01, 0.25, -0.04, 0.0]}, noise_rms=0.0), seed=8,
                pattern="prbs7")
    lane.cal_short = False
    lane.step_serial()
    sent_before = lane.last_sent.copy()
    lane.step_serial()
    a = 2.0 * np.concatenate([sent_before, lane.last_sent]).astype(float) - 1.0
    upcoming = lane.ahead_bits[0] * 2.0 - 1.0
    following = np.concatenate([a[65:], [upcoming]])
    expected = 0.25 * a[64:] - 0.04 * a[63:127] + 0.01 * following
    assert np.allclose(lane.last_x, expected)


def test_dfe_decisions_follow_the_far_end():
    lane = Lane(quiet_params(), seed=9, pattern="prbs7")
    lane.cal_short = False
    lane.set_codes([-14, 14, 78, -14, 14, 78])
    for _ in range(5):
        bits, errors = lane.step_serial()
        assert np.array_equal(bits, lane.last_sent)


def sent_bits(lane, cycles):
    sent = []
    for _ in range(cycles):
        lane.step_serial()
        sent.append(lane.last_sent)
    return np.concatenate(sent)


@pytest.mark.parametrize("pattern", ["prbs7", "prbs31", "1010"])
def test_far_end_bits_across_blocks_and_a_restart(pattern):
    print(f"decisions: {pattern} over 150 cycles equals the pattern from its seed, also after a restart")
    lane = Lane(quiet_params(), seed=9, pattern=pattern, prbs_seed=0x55)
    first = sent_bits(lane, 150)
    assert np.array_equal(first, decisions.pattern_bits(pattern, len(first), seed=0x55))

    # The symbols drawn ahead of the restart come first, the precursor and the lookahead
    lane.set_pattern("idle")
    assert not sent_bits(lane, 3)[decisions.LOOKAHEAD + 1:].any()
    lane.set_pattern(pattern)
    again = sent_bits(lane, 150)[decisions.LOOKAHEAD + 1:]
    assert np.array_equal(again, decisions.pattern_bits(pattern, len(again), seed=0x55))


def test_packing_an_array_equals_packing_a_list():
    print("decisions: data and error words from arrays equal those built bit by bit")
    random = np.random.default_rng(24)
    for positions in ((8, 9), (0, 1), (6, 15)):
        for _ in range(20):
            bits = random.integers(0, 2, 64).astype(np.uint8)
            expected = sum(int(bits[8 * j + k]) << (8 * k + j) for k in range(8) for j in range(8))
            assert pack_data(bits) == expected
            errors = random.integers(0, 2, 72).astype(np.uint8)
            assert pack_errors(errors, positions) == pack_errors(errors.tolist(), positions)
            assert pack_errors(errors.astype(bool), positions) == pack_errors(errors.tolist(), positions)
    with pytest.raises(ModelError):
        pack_errors(np.zeros(64, dtype=np.uint8))
    garbled = np.zeros(72, dtype=np.uint8)
    garbled[65] = 2
    with pytest.raises(ModelError):
        pack_errors(garbled)


def test_amplitude_scales_the_far_end():
    lane = Lane(quiet_params(noise_rms=0.0), seed=10, pattern="1010", amplitude=0.5)
    lane.cal_short = False
    lane.step_serial()
    lane.step_serial()
    assert np.allclose(np.abs(lane.last_x), 0.5 * (0.25 + 0.045))


def test_params_json_round_trip_and_garbled(tmp_path):
    params = quiet_params()
    values = dict(vars(params))
    values["cursors"] = {str(k): v for k, v in params.cursors.items()}
    path = tmp_path / "lane.json"
    path.write_text(json.dumps({"generated": "by this test", "long": values, "short": values}))
    loaded = decisions.load_params(path)
    assert loaded["long"].cursors[15] == params.cursors[15]
    path.write_text(json.dumps({"long": values}))
    with pytest.raises(ModelError):
        decisions.load_params(path)
    broken = dict(values)
    del broken["lsb"]
    with pytest.raises(ModelError):
        decisions.params_from_dict(broken)
    with pytest.raises(ModelError):
        decisions.params_from_dict(dict(values, offsets=[0.0] * 5))
    with pytest.raises(ModelError):
        Lane(quiet_params(), pattern="prbs9")


def test_split_codes_sign_and_order():
    print("logic: 0x80 in bits 7:0 is -128 for even_hp, 0x7F in bits 47:40 is 127 for odd_dl")
    assert split_codes(0x7F_00_00_00_00_80) == [-128, 0, 0, 0, 0, 127]
    assert split_codes(0x00_00_00_00_FF_01) == [1, -1, 0, 0, 0, 0]


def gearbox_errors(raw, previous_raw, positions):
    """The aligned 16 error bits of one chunk as rx_gearbox forms them from the err inputs."""
    aligned = 0
    for h in range(2):
        for octet in range(8):
            if positions[h] < 8:
                sign = (raw >> (8 * h + octet)) & 1
            elif octet > 0:
                sign = (raw >> (8 * h + octet - 1)) & 1
            else:
                sign = (previous_raw >> (8 * h + 7)) & 1
            aligned |= sign << (2 * octet + h)
    return aligned


def make_record(chunks, positions=(8, 9), shift=0, swap=False, gearbox_positions=None):
    """The record that rx_logic would give for these chunks, one clk125 phase per falling edge."""
    gearbox_positions = gearbox_positions or positions
    record, raw = [], []
    for index, (bits, errors) in enumerate(chunks):
        record.append({"clk125": index % 2, "word": "0", "word_err": "0", "bits": bits,
                       "errors": {str(n): e for n, e in errors.items()}})
        signs = [errors.get(n, 0) for n in range(72)]
        raw.append(pack_errors(signs, positions))
    aligned = [gearbox_errors(raw[i], raw[i - 1] if i else 0, gearbox_positions) for i in range(len(raw))]
    for index in range(3, len(record)):
        if record[index]["clk125"] == 1 and record[index - 1]["clk125"] == 0:
            older, newer = index - 3 - shift, index - 2 - shift
            if swap:
                older, newer = newer, older
            text = record[older]["bits"] + record[newer]["bits"]
            record[index]["word"] = f"{sum(int(b) << n for n, b in enumerate(text)):032x}"
            record[index]["word_err"] = f"{aligned[older] | aligned[newer] << 16:08x}"
    return record


def random_chunks(count, seed, positions=(8, 9)):
    random = np.random.default_rng(seed)
    chunks = []
    for _ in range(count):
        bits = "".join(str(b) for b in random.integers(0, 2, 64))
        errors = {n: int(random.integers(0, 2)) for n in decisions.error_keys(positions).values()}
        chunks.append((bits, errors))
    return chunks


@pytest.mark.parametrize("positions, words", [((0, 1), 11), ((8, 9), 10)])
def test_compare_words_known_answers(positions, words):
    print(f"logic: at {positions} the true pairing passes, a shifted or swapped one fails")
    chunks = random_chunks(24, 11, positions)
    assert compare_words(make_record(chunks, positions), positions) == (words, 0, 0)
    assert compare_words(make_record(chunks, positions, shift=1), positions)[1] > 100
    _, data_errors, error_errors = compare_words(make_record(chunks, positions, swap=True), positions)
    assert data_errors > 100 and error_errors > 5


def test_compare_words_one_sign_into_the_next_word():
    print("logic: at (8, 9) the sign carried by chunk 4 for bit 64 is word_err[16] of chunks 4 and 5")
    chunks = [("0" * 64, {n: 0 for n in decisions.error_keys((8, 9)).values()}) for _ in range(10)]
    chunks[4][1][64] = 1
    record = make_record(chunks)
    assert record[7]["word_err"] == f"{1 << 16:08x}"
    assert all(int(entry["word_err"], 16) == 0 for i, entry in enumerate(record) if i != 7)
    assert compare_words(record) == (3, 0, 0)
    record[7]["word_err"] = f"{1 << 14:08x}"
    assert compare_words(record) == (3, 0, 2)


def test_compare_words_catches_an_unaligned_gearbox():
    print("logic: signs for 8j+8 left in the octet they came with fail the comparison at (8, 9)")
    chunks = random_chunks(24, 15)
    record = make_record(chunks, gearbox_positions=(0, 1))
    assert compare_words(record)[2] > 30
    only_even = make_record(chunks, gearbox_positions=(8, 1))
    assert 10 < compare_words(only_even)[2] < compare_words(record)[2]


def test_compare_words_counts_single_flips():
    chunks = random_chunks(12, 12)
    record = make_record(chunks)
    loaded = [i for i in range(5, len(record)) if record[i]["clk125"] == 1]
    word = int(record[loaded[0]]["word"], 16) ^ (1 << 70)
    record[loaded[0]]["word"] = f"{word:032x}"
    word_err = int(record[loaded[1]]["word_err"], 16) ^ (1 << 31)
    record[loaded[1]]["word_err"] = f"{word_err:08x}"
    assert compare_words(record)[1:] == (1, 1)


def test_compare_words_missing_input_fails():
    with pytest.raises(LogicError):
        compare_words([])
    record = make_record(random_chunks(8, 13))
    record[4]["bits"] = record[4]["bits"][:60]
    with pytest.raises(LogicError):
        compare_words(record)
    record = make_record(random_chunks(8, 14))
    del record[2]["errors"]["8"]
    with pytest.raises(LogicError):
        compare_words(record)
    record = make_record(random_chunks(8, 16))
    record[3]["errors"]["64"] = 2
    with pytest.raises(LogicError):
        compare_words(record)
    with pytest.raises(LogicError):
        compare_words(make_record(random_chunks(8, 17)), (0, 1))


def test_count_unknown():
    print("logic: X, Z and the other non-binary states count, 0 and 1 do not")
    assert count_unknown("0101") == 0
    assert count_unknown("X01Z") == 2
    assert count_unknown("xzUW-10") == 5
    with pytest.raises(LogicError):
        count_unknown("")


def test_error_probability_known_answers():
    print("decisions: P(e = 1) is 1/2 at the level, Q(1) one noise sigma above it, and a coin flip near it")
    assert decisions.error_probability([0.01], 0.0, 0.0, 0.0) == 1.0
    assert decisions.error_probability([0.01], 0.02, 0.0, 0.0) == 0.0
    assert decisions.error_probability([0.01], 0.01, 0.002, 0.0) == pytest.approx(0.5)
    assert decisions.error_probability([0.01], 0.008, 0.002, 0.0) == pytest.approx(0.8413, abs=1e-4)
    assert decisions.error_probability([0.01], 0.012, 0.002, 0.0) == pytest.approx(0.1587, abs=1e-4)
    assert decisions.error_probability([0.01, 0.03], 0.02, 0.0, 0.0) == 0.5
    assert decisions.error_probability([0.01], 0.0085, 0.0, 0.004) == 0.5
    assert decisions.error_probability([0.01], 0.007, 0.0, 0.004) == 1.0


def test_filtered_levels_take_the_sign_of_s():
    print("decisions: with h0 0.25 and h1 -0.045 the filter gives 0.205 V for s = +1 and 0.295 V for s = -1")
    params = quiet_params()
    plus = decisions.filtered_levels(params, 15, 1, "prbs7", count=1270)
    minus = decisions.filtered_levels(params, 15, -1, "prbs7", count=1270)
    assert np.allclose(plus, 0.205) and np.allclose(minus, 0.295)
    assert 250 < len(plus) < 380 and 250 < len(minus) < 380
    params = quiet_params(cursors={15: [0.01, 0.25, -0.045, 0.0]})
    plus = decisions.filtered_levels(params, 15, 1, "prbs31", count=4096, first=1000)
    assert np.allclose(sorted(set(np.round(plus, 6))), [0.195, 0.215])
    with pytest.raises(ModelError):
        decisions.filtered_levels(params, 15, 0, "prbs7")
    with pytest.raises(ModelError):
        decisions.filtered_levels(params, 14, 1, "prbs7")
    with pytest.raises(ModelError):
        decisions.filtered_levels(params, 15, 1, "prbs9")


def test_balance_point_known_answers():
    print("decisions: balance at h0 and h1 in codes, moved by half an offset planted on one error slicer")
    params = quiet_params(noise_rms=0.0064)
    found = decisions.balance_point(params, 15, [0] * 6, pattern="prbs7", count=1270)
    assert found["dlev"] == pytest.approx(0.25 / LSB, abs=0.01)
    assert found["h1"] == pytest.approx(-0.045 / LSB, abs=0.01)
    assert found["signs"][1]["threshold"] == pytest.approx(0.205 / LSB, abs=0.01)
    assert found["signs"][1]["slope"] == pytest.approx(0.1974, abs=0.002)
    planted = {"even_dl": 3 * LSB, "odd_dl": 3 * LSB}
    found = decisions.balance_point(params, 15, [0, 0, 3, 0, 0, 3], planted=planted, pattern="prbs7", count=1270)
    assert found["dlev"] == pytest.approx(0.25 / LSB, abs=0.01)
    found = decisions.balance_point(params, 15, [0] * 6, planted={"even_dl": 2 * LSB}, pattern="prbs7", count=1270)
    assert found["dlev"] == pytest.approx(0.25 / LSB + 1.0, abs=0.02)
    assert found["h1"] == pytest.approx(-0.045 / LSB, abs=0.01)
    with pytest.raises(ModelError):
        decisions.balance_point(params, 15, [0] * 5)


def test_lms_spread_known_answers():
    print("logic: one period gives the stationary spread, many periods the spread of a first-order mean")
    from suweq.logic import lms_spread
    mu, samples, slope = 1 / 16, 40, 0.01
    factor = 1 - 4 * mu * samples * slope
    stationary = np.sqrt(4 * mu ** 2 * samples / (1 - factor ** 2))
    assert lms_spread(mu, slope, samples, 1) == pytest.approx(stationary)
    assert stationary == pytest.approx(1.8136, abs=1e-3)
    assert lms_spread(mu, slope, samples, 100000) == pytest.approx(
        stationary * np.sqrt((1 + factor) / (1 - factor) / 100000), rel=1e-3)
    assert lms_spread(mu / 4, slope, samples, 64) < lms_spread(mu, slope, samples, 64)

    # Against the average of a simulated first-order process
    random = np.random.default_rng(31)
    steps = random.normal(0.0, 2 * mu * np.sqrt(samples), (4000, 64 + 200))
    threshold = np.zeros(4000)
    means = np.zeros(4000)
    for period in range(64 + 200):
        threshold = factor * threshold + steps[:, period]
        if period >= 200:
            means += threshold / 64
    assert np.std(means) == pytest.approx(lms_spread(mu, slope, samples, 64), rel=0.05)
    for wrong in ((0.0, slope, samples, 64), (mu, 0.0, samples, 64), (mu, slope, 0, 64), (1.0, 0.2, 40, 64)):
        with pytest.raises(LogicError):
            lms_spread(*wrong)


def test_listed_misses_from_the_pending_list(tmp_path):
    print("logic: rows 'logic:CHECK reason' of the pending list are the bench's listed misses")
    from suweq.logic import covers, listed_misses
    path = tmp_path / "pending"
    path.write_text("# open items\nsuweq:spec:flow_setup_slack  a row of another check\n"
                    "logic:inverted_*  the checker does not lock on inverted data yet\n\n"
                    "logic:train_long.h1 average outside its tolerance on this snapshot\n")
    rows = listed_misses(path)
    assert sorted(rows) == ["inverted_*", "train_long.h1"]
    assert covers("inverted_*", "inverted_prbs7.polarity") and not covers("inverted_*", "train_long.h1")
    assert covers("train_long.h1", "train_long.h1") and not covers("train_long.h1", "train_long.h10")
    assert listed_misses(tmp_path / "none") == {}
    path.write_text("logic:train_long.h1 too short\n")
    with pytest.raises(LogicError):
        listed_misses(path)


def test_checks_count_listed_misses_apart():
    print("logic: a listed miss does not fail, an unlisted one does, and a row with nothing under it fails")
    from suweq.logic import Checks
    checks = Checks({"inverted_*": "the checker does not lock on inverted data yet",
                     "restart.*": "restart is not built yet"})
    checks.check("train_long.h1", True, "passes")
    checks.check("inverted_prbs7.polarity", False, "listed")
    checks.check("train_short.status", False, "not listed")
    checks.close()
    assert checks.missed == ["inverted_prbs7.polarity"]
    assert checks.failed == ["train_short.status", "pending.logic:restart.*"]
    assert checks.count == 4


def test_bench_runs_every_case_in_verilator_and_the_reset_test_in_icarus(tmp_path, monkeypatch):
    print("logic: each build runs all of its cases in order, and the reset test's result comes from Icarus")
    from suweq import logic
    build = logic.run_cases
    runs = []

    def run_cases(cases, params, folder, latency, simulator):
        runs.append((simulator, [case["name"] for case in cases], folder.relative_to(tmp_path).as_posix()))
        return [{"name": case["name"], "simulator": simulator} for case in cases]

    monkeypatch.setattr(logic, "run_cases", run_cases)
    params = {"long": quiet_params()}
    cases = [{"name": "reset", "kind": "reset"}, logic.train_case("a", "long"),
             logic.train_case("b", "long", error_positions=[0, 1]), logic.train_case("c", "long")]
    results = logic.run_bench(cases, params, tmp_path)
    assert runs == [("verilator", ["reset", "a", "c"], "."), ("icarus", ["reset"], "icarus"),
                    ("verilator", ["b"], "positions_0_1")]
    assert [(r["name"], r["simulator"]) for r in results] == [
        ("reset", "icarus"), ("a", "verilator"), ("b", "verilator"), ("c", "verilator")]
    with pytest.raises(LogicError):
        build([logic.train_case("a", "long")], params, tmp_path / "none", simulator="nosim")
