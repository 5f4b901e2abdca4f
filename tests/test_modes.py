"""Boost code choice from a made-up mode table"""

import json

import pytest

from suweq import modes

CODES = range(4)


def row(h0=200.0, h1=80.0, margin=100.0, vbc=100.0):
    return {"h0_mv": h0, "h1_mv": h1, "hm1_mv": 5.0, "dlev_code": round(h0 / 2.7),
            "dlev_reach_code": (h0 + abs(h1)) / 2.7, "pda_eye_mv": 2 * margin + 60,
            "pda_width_ui": 0.5, "budget_mv": 30.0, "margin_mv": margin, "ber_width_ui": 0.4,
            "ber_log10": -20.0, "noise_rms_mv": 1.5, "vbc_mv": vbc, "tx_noise_rms_mv": 7.0,
            "timing_budget_ui": 0.1, "timing_margin_ui": 0.6}


def table(changes=()):
    """Every corner and code alike, then the changes (corner, mode, code, field, value)."""
    runs = {}
    for corner in modes.CORNERS:
        channels = {mode: {str(code): row() for code in CODES} for mode in modes.CHANNELS}
        runs[corner] = {"corner": corner, "lsb_mv": 2.7, "assumed": "made up", "channels": channels}
    for corner, mode, code, field, value in changes:
        runs[corner]["channels"][mode][str(code)][field] = value
    return runs


def margins(mode, values, corner="ss"):
    """Margin of each code at one corner."""
    return [(corner, mode, code, "margin_mv", value) for code, value in zip(CODES, values)]


def test_best_worst_corner_margin_is_chosen():
    runs = table(margins("long", [10, 25, 15, 5]) + margins("short", [12, 8, 30, 4], "ff"))
    code, found = modes.choose(runs, "long")
    print(f"long: code {code}, {found}")
    assert code == 1
    assert found[1]["margin_mv"] == 25
    assert modes.choose(runs, "short")[0] == 2


def test_unequal_margins_in_both_orders():
    assert modes.choose(table(margins("long", [10, 11, 0, 0])), "long")[0] == 1
    assert modes.choose(table(margins("long", [11, 10, 0, 0])), "long")[0] == 0
    assert modes.choose(table(margins("short", [0, 0, 7, 6])), "short")[0] == 2
    assert modes.choose(table(margins("short", [0, 0, 6, 7])), "short")[0] == 3


def test_worst_corner_counts_not_the_best():
    # Code 3 is best at three corners but worst at ss_cold
    changes = [(corner, "long", 3, "margin_mv", 150) for corner in ("tt", "ss", "ff")]
    changes += [("ss_cold", "long", 3, "margin_mv", 15)]
    code, found = modes.choose(table(changes), "long")
    assert found[3]["margin_mv"] == 15
    assert code == 0


def test_equal_margins_go_to_the_lower_code():
    runs = table(margins("long", [5, 30, 30, 10]) + margins("short", [5, 5, 40, 40]))
    assert modes.choose(runs, "long")[0] == 1
    assert modes.choose(runs, "short")[0] == 2


def test_long_mode_ignores_h1_and_proof_needs_a_third_at_tt():
    # Code 2 has the best margin everywhere but a small h1; the mode still takes it
    changes = margins("long", [10, 20, 40, 5]) + margins("long", [10, 20, 40, 5], "tt")
    changes += [(corner, "long", 2, "h1_mv", -10.0) for corner in modes.CORNERS]
    code, found = modes.choose(table(changes), "long")
    assert code == 2
    assert not found[2]["third"] and found[1]["third"]

    # The proof takes the best tt margin among codes with h1 of at least h0/3 at tt
    assert modes.proof_code(table(changes)) == 1

    # Exactly a third holds, a hair less does not
    changes += [("tt", "long", 1, "h1_mv", 200.0 / 3), ("tt", "long", 0, "h1_mv", 200.0 / 3 - 0.01)]
    assert modes.proof_code(table(changes)) == 1
    changes += [("tt", "long", 1, "h1_mv", 200.0 / 3 - 0.01)]
    assert modes.proof_code(table(changes)) == 3

    # Unequal tt margins in both orders
    base = [(corner, "long", code, "h1_mv", -10.0) for corner in modes.CORNERS for code in (2, 3)]
    assert modes.proof_code(table(base + margins("long", [7, 8, 0, 0], "tt"))) == 1
    assert modes.proof_code(table(base + margins("long", [8, 7, 0, 0], "tt"))) == 0


def test_proof_without_a_code_fails():
    changes = [("tt", "long", code, "h1_mv", 10.0) for code in CODES]
    with pytest.raises(modes.ModesError, match="third"):
        modes.proof_code(table(changes))
    runs = table()
    del runs["ff"]
    with pytest.raises(modes.ModesError, match="ff"):
        modes.proof_code(runs)


def test_short_rule_limits_forward_vbc_at_every_corner():
    changes = margins("short", [10, 20, 40, 50]) + [("ss_cold", "short", 3, "vbc_mv", 300.5),
                                                    ("tt", "short", 2, "vbc_mv", 300.0)]
    code, found = modes.choose(table(changes), "short")
    assert not found[3]["rule"]
    assert found[2]["rule"]
    assert code == 2

    # The short rule ignores h1, the long mode ignores VBC
    changes = [(corner, "short", 0, "h1_mv", -50.0) for corner in modes.CORNERS]
    changes += [(corner, "long", 0, "vbc_mv", 900.0) for corner in modes.CORNERS]
    changes += margins("short", [9, 1, 1, 1]) + margins("long", [9, 1, 1, 1])
    assert modes.choose(table(changes), "short")[0] == 0
    assert modes.choose(table(changes), "long")[0] == 0


def test_no_code_meeting_the_rule_fails():
    changes = [("tt", "short", code, "vbc_mv", 400.0) for code in CODES]
    with pytest.raises(modes.ModesError):
        modes.choose(table(changes), "short")


def test_codes_must_fit_the_dac_with_room_for_the_trim():
    # Code 3 reaches the top code with the trim's room at ss alone, code 2 stops one code short
    top = modes.DAC_MAX - modes.TRIM_ROOM
    changes = margins("long", [10, 20, 30, 40]) + margins("short", [10, 20, 30, 40])
    changes += [("ss", mode, 3, "dlev_reach_code", top + 0.01) for mode in modes.CHANNELS]
    changes += [("ss", mode, 2, "dlev_reach_code", top) for mode in modes.CHANNELS]
    for mode in modes.CHANNELS:
        code, found = modes.choose(table(changes), mode)
        assert not found[3]["fits"]
        assert found[2]["fits"]
        assert code == 2


def test_best_code_without_margin_fails():
    # Codes 0 and 1 do not fit the DAC, and the best code allowed leaves no margin
    changes = [(corner, "long", code, "dlev_reach_code", modes.DAC_MAX) for corner in modes.CORNERS
               for code in (0, 1)]
    changes += margins("long", [50, 50, 0, -3])
    with pytest.raises(modes.ModesError, match="margin"):
        modes.choose(table(changes), "long")
    changes[-2] = ("ss", "long", 2, "margin_mv", 0.1)
    assert modes.choose(table(changes), "long")[0] == 2


def test_missing_corner_or_code_fails():
    for corner in modes.CORNERS:
        runs = table()
        del runs[corner]
        with pytest.raises(modes.ModesError, match=corner):
            modes.choose(runs, "long")
    runs = table()
    del runs["ss_cold"]["channels"]["short"]["2"]
    with pytest.raises(modes.ModesError):
        modes.choose(runs, "long")
    runs = table()
    del runs["ff"]["channels"]["short"]["1"]["vbc_mv"]
    with pytest.raises(modes.ModesError):
        modes.choose(runs, "short")


def write_runs(folder, runs):
    for corner, document in runs.items():
        place = folder / corner / "spec" / "modes" / corner
        place.mkdir(parents=True)
        (place / modes.RESULT).write_text(json.dumps(document))
    return [folder / corner for corner in runs]


def test_table_document_names_its_command_and_runs(tmp_path):
    runs = table(margins("long", [10, 25, 15, 5]) + margins("short", [12, 8, 30, 4]))
    folders = write_runs(tmp_path / "runs", runs)
    output = tmp_path / "modes.rst"
    chosen, proof = modes.write_table(folders, output)
    assert chosen == {"long": 1, "short": 2}
    assert proof == 0
    text = output.read_text()
    first = text.splitlines()[0]
    print(first)
    assert first.startswith(".. Generated by `python3 -m suweq.modes --table ")
    assert all(str(folder) in first for folder in folders)
    assert "Code 1 is chosen" in text and "Code 2 is chosen" in text


def test_table_without_a_code_still_writes_the_document(tmp_path):
    changes = [(corner, "short", code, "vbc_mv", 350.0) for corner in modes.CORNERS for code in CODES]
    folders = write_runs(tmp_path / "runs", table(changes))
    output = tmp_path / "modes.rst"
    with pytest.raises(modes.ModesError, match="short"):
        modes.write_table(folders, output)
    text = output.read_text()
    assert "No code is chosen, because no boost code meets the short mode's rule" in text
    assert "Code 0 is chosen" in text


def test_table_document_grids_line_up(tmp_path):
    folders = write_runs(tmp_path / "runs", table())
    output = tmp_path / "modes.rst"
    modes.write_table(folders, output)
    grids = [line for line in output.read_text().splitlines() if line.startswith(("+", "|"))]
    assert len(grids) > 20

    # Find every cell wall under the border above it
    for line in grids:
        if line.startswith("+"):
            border = [k for k, mark in enumerate(line) if mark == "+"]
            continue
        walls = [k for k, mark in enumerate(line) if mark == "|" and (k == 0 or line[k - 1] != "\\")]
        assert walls == border, line


class FakeCorner:
    """Writes a made-up log per deck, where the listed codes ended before the stop."""

    def __init__(self, folder, stopped_by_name):
        self.folder, self.name, self.stopped_by_name, self.decks = folder, "ss", stopped_by_name, []

    def run(self, name, body):
        self.decks.append((name, body))
        codes = [int(line.split()[-1]) for line in body.splitlines() if line.startswith("* boost code")]
        stop = float(next(line.split()[2] for line in body.splitlines() if line.startswith("tran ")))
        stopped = self.stopped_by_name.get(name, [])
        lines = []
        for code in codes:
            lines += [f"vbcp_c{code:02d}            =  {0.01 * code:e} at=  1e-09",
                      f"vbcn_c{code:02d}            =  {0.01 * code + 0.002:e} at=  2e-09",
                      f"end_c{code:02d} = {(0.3 if code in stopped else 1.0) * stop:e}"]
        text = "Reference value :  1e-12\r" + "\n".join(lines) + "\n"
        (self.folder / f"{name}.log").write_text(text)
        if stopped:
            raise modes.SpiceError(f"{name}: ngspice failed (Timestep too small); see {name}.log")
        return text.replace("\r", "\n")


def corner_alters(monkeypatch):
    monkeypatch.setattr(modes.model, "_code_alters", lambda corner, code: [f"alter vb0 dc = {code}"])


def test_forward_vbc_reruns_stopped_codes_at_the_fine_step(tmp_path, monkeypatch, capsys):
    corner_alters(monkeypatch)
    corner = FakeCorner(tmp_path, {"vbc_short": [2, 4]})
    found = modes.forward_vbc(corner)
    printed = capsys.readouterr().out
    print(printed)
    assert [name for name, _ in corner.decks] == ["vbc_short", "vbc_short_fine"]
    fine = corner.decks[1][1]
    assert "* boost code 2" in fine and "* boost code 4" in fine and "* boost code 3" not in fine
    assert f"tran {modes.lane.FALLBACK_STEP:g} " in fine
    assert found[4] == pytest.approx(0.042) and found[15] == pytest.approx(0.152)
    assert list(found) == list(modes.model.CODES)
    assert "too small" not in printed.lower()


def test_forward_vbc_fails_when_the_fine_step_stops_too(tmp_path, monkeypatch):
    corner_alters(monkeypatch)
    corner = FakeCorner(tmp_path, {"vbc_short": [2, 4], "vbc_short_fine": [4]})
    with pytest.raises(modes.ModesError, match="code 4"):
        modes.forward_vbc(corner)


def test_forward_vbc_without_end_times_fails(tmp_path, monkeypatch):
    corner_alters(monkeypatch)
    corner = FakeCorner(tmp_path, {})
    corner.run = lambda name, body: "vbcp_c00 = 0.1\n"
    with pytest.raises(modes.SpiceError, match="end_c00"):
        modes.forward_vbc(corner)


def test_timing_margin_counts_with_the_voltage_margin():
    # Code 1 has the best voltage margin but the least timing margin at ss_cold
    changes = margins("long", [20, 40, 30, 10])
    changes += [("ss_cold", "long", 1, "timing_margin_ui", 0.02)]
    code, found = modes.choose(table(changes), "long")
    print(f"shares: {[round(found[code]['share'], 3) for code in CODES]}")
    assert found[1]["share"] == pytest.approx(0.2)
    assert found[1]["timing_margin_ui"] == 0.02
    assert code == 2

    # Both orders of the two margins
    assert modes.share(row(margin=60.0) | {"timing_margin_ui": 0.05}) == pytest.approx(0.5)
    assert modes.share(row(margin=15.0) | {"timing_margin_ui": 0.5}) == pytest.approx(0.5)


def test_no_timing_margin_leaves_no_code():
    changes = [(corner, "long", code, "timing_margin_ui", -0.01) for corner in ("ss",) for code in CODES]
    with pytest.raises(modes.ModesError, match="UI"):
        modes.choose(table(changes), "long")


def test_run_without_a_timing_margin_fails():
    runs = table()
    del runs["tt"]["channels"]["long"]["2"]["timing_margin_ui"]
    with pytest.raises(modes.ModesError, match="timing margin"):
        modes.choose(runs, "long")


def test_choice_from_one_corner_alone():
    runs = {"tt": table(margins("short", [5, 9, 7, 1], "tt"))["tt"]}
    with pytest.raises(modes.ModesError, match="no run of corner"):
        modes.choose(runs, "short")
    assert modes.choose(runs, "short", ("tt",))[0] == 1
