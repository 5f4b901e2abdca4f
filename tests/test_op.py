"""Known-answer tests of the op bench's measurements"""

import shutil
import subprocess

import numpy as np
import pytest

from suweq import op

NETLIST = """
* two leaves in a parent
.subckt leaf a b vcc vss
xq1 vcc a b vss npn13G2 Nx=1  $ follower
xm1 b a vss vss sg13_lv_nmos w=1u
+ l=0.13u
cw1 a vss 1f
.ends leaf
.subckt top in out vcc vss
x1 in mid vcc vss leaf
x2 mid out vcc vss leaf
xp out in vcc vcc sg13_hv_pmos w=1u l=0.45u
.ends top
"""


def devices():
    return op.flatten(op.parse_subckts(NETLIST), "top", ["pin", "pout", "vcc", "0"], "xt")


def test_flatten_names_every_terminal():
    found = {device.name: device for device in devices()}
    assert sorted(found) == ["xt.x1.xm1", "xt.x1.xq1", "xt.x2.xm1", "xt.x2.xq1", "xt.xp"]
    assert found["xt.x1.xq1"].nets == {"c": "vcc", "b": "pin", "e": "xt.mid", "sub": "0"}
    assert found["xt.x2.xm1"].nets == {"d": "pout", "g": "xt.mid", "s": "0", "b": "0"}
    assert found["xt.xp"].model == "sg13_hv_pmos"


@pytest.mark.parametrize("bad, message", [
    ("xq1 vcc a b vss npn99 Nx=1", "neither a block nor a known kit device"),
    ("xq1 vcc a b npn13G2 Nx=1", "nets for the 4 ports"),
    ("r1 a b 1k", "neither an instance nor a wire load"),
    ("rfloat0 a 0 1e3", "neither an instance nor a wire load"),
])
def test_flatten_refuses_unknown_lines(bad, message):
    text = NETLIST.replace("xq1 vcc a b vss npn13G2 Nx=1", bad)
    with pytest.raises(op.OpError, match=message):
        devices_from(text)


def devices_from(text):
    return op.flatten(op.parse_subckts(text), "top", ["pin", "pout", "vcc", "0"], "xt")


def test_flatten_skips_extraction_ties():
    text = NETLIST.replace("cw1 a vss 1f", "cw1 a vss 1.7e-16\nrfloat0 net_0_0 0 1e15")
    assert sorted(device.name for device in devices_from(text)) == sorted(device.name for device in devices())


def test_flatten_refuses_wrong_port_count():
    with pytest.raises(op.OpError, match="3 nets for 4 ports"):
        op.flatten(op.parse_subckts(NETLIST), "top", ["pin", "pout", "vcc"], "xt")


def test_unclosed_subckt_fails():
    with pytest.raises(op.OpError, match="no .ends"):
        op.parse_subckts(".subckt a x\nxq x x x x npn13G2\n")


def test_margins_catch_each_rating():
    waves = {
        "time": np.array([0.0, 1e-9, 2e-9]),
        "v(vcc)": np.array([2.5, 2.5, 2.5]),
        "v(pin)": np.array([1.0, 1.0, 1.0]),
        "v(xt.mid)": np.array([0.9, 0.9, 0.9]),
        "v(pout)": np.array([1.2, 1.42, 1.2]),
    }
    margins = {margin.device: margin for margin in op.device_margins(devices(), waves)}

    # npn: vce = 2.5 - 0.9 on the first leaf
    assert margins["xt.x1.xq1"].margin == pytest.approx(1.6 - 1.6)
    assert margins["xt.x1.xq1"].what == "ce"

    # lv: the second leaf's drain peaks at 1.42 V over its grounded source
    assert margins["xt.x2.xm1"].margin == pytest.approx(1.32 - 1.42)
    assert margins["xt.x2.xm1"].what == "ds"

    # hv: 1.5 V from the source to the gate
    assert margins["xt.xp"].margin == pytest.approx(3.63 - 1.5)
    assert margins["xt.xp"].what == "gs"

    worst = op.worst_margin(list(margins.values()))
    assert worst.device == "xt.x2.xm1"
    assert worst.margin * 1e3 == pytest.approx(-100.0)


def test_worst_margin_in_both_orders():
    low = op.Margin("a", "npn13g2", "ce", 1.7, -0.1)
    high = op.Margin("b", "sg13_lv_nmos", "ds", 1.2, 0.12)
    assert op.worst_margin([low, high]).device == "a"
    assert op.worst_margin([high, low]).device == "a"


def test_forward_vbc_sign_and_order():
    waves = {
        "time": np.array([0.0, 1e-9]),
        "v(vcc)": np.array([2.5, 2.5]),
        "v(pin)": np.array([2.0, 2.85]),      # first follower: base 0.35 V over its collector
        "v(xt.mid)": np.array([2.0, 3.0]),     # second follower: base 0.5 V over at most
        "v(pout)": np.array([0.0, 0.0]),
    }
    where, vbc = op.forward_vbc(devices(), waves)
    assert where == "xt.x2.xq1"
    assert vbc == pytest.approx(0.5)

    # Reverse bias is not forward VBC
    waves["v(xt.mid)"] = np.array([1.0, 2.0])
    where, vbc = op.forward_vbc(devices(), waves)
    assert where == "xt.x1.xq1"
    assert vbc == pytest.approx(0.35)


def test_missing_node_fails():
    waves = {"time": np.array([0.0, 1e-9]), "v(vcc)": np.array([2.5, 2.5])}
    with pytest.raises(op.OpError, match="no voltage saved"):
        op.device_margins(devices(), waves)


def test_mean_current():
    t = np.linspace(0, 2e-9, 201)
    waves = {"time": t, "i(v.x.vm)": np.where(t < 1e-9, 0.0, 2e-3)}
    assert op.mean_current(waves, "i(v.x.vm)", 1e-9) == pytest.approx(2e-3)
    assert op.mean_current(waves, "i(v.x.vm)", 0.0) == pytest.approx(1e-3, rel=0.02)
    with pytest.raises(op.OpError, match="no current saved"):
        op.mean_current(waves, "i(v.x.other)", 0.0)
    with pytest.raises(op.OpError, match="fewer than two points"):
        op.mean_current(waves, "i(v.x.vm)", 3e-9)


def test_probed_lane_splits_supplies():
    text = (".subckt lane a y vcc vdd vss\nx1 a b vcc vss buf\n+ units=2\n"
            "x2 b y vcc vdd vss conv\ncw b vss 1f\n.ends lane\n")
    body, meters = op.probed_lane(text)
    assert meters == {"x1": {"vcc": "vi_x1_vcc"}, "x2": {"vcc": "vi_x2_vcc", "vdd": "vi_x2_vdd"}}
    assert "x1 a b vcc_x1 vss buf units=2" in body
    assert "vi_x2_vdd vdd vdd_x2 0" in body
    assert ".subckt lane a y vcc vdd vss" in body


RAW_DECK = """* raw reader check
v1 n 0 1
r1 n m 1k
x1 m lower
.subckt lower a
vm a b 0
r2 b 0 1k
.ends
.save v(n) v(m) i(v.x1.vm)
.control
set filetype=binary
tran 1n 10n
write check.raw
.endc
.end
"""


def test_read_raw_from_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "check.sp").write_text(RAW_DECK)
    subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, check=True, capture_output=True)
    waves = op.read_raw(tmp_path / "check.raw")
    assert np.allclose(waves["v(n)"], 1.0)
    assert np.allclose(waves["v(m)"], 0.5)
    assert np.allclose(waves["i(v.x1.vm)"], 0.5e-3)
    assert waves["time"][-1] == pytest.approx(10e-9)


def raw_bytes(names, values):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {values.shape[0]}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    return ("\n".join(lines) + "\nBinary:\n").encode() + values.astype("<f8").tobytes()


def test_read_raw_known_values(tmp_path):
    values = np.array([[0.0, 1.5, -2.0], [1e-9, 1.25, 3.0]])
    path = tmp_path / "a.raw"
    path.write_bytes(raw_bytes(["time", "v(a)", "V(B)"], values))
    waves = op.read_raw(path)
    assert np.array_equal(waves["v(a)"], [1.5, 1.25])
    assert np.array_equal(waves["v(b)"], [-2.0, 3.0])


@pytest.mark.parametrize("damage, message", [
    (lambda data: data[:-4], "bytes of data"),
    (lambda data: data.replace(b"No. Variables: 3", b"No. Variables: 4"), "variables listed"),
    (lambda data: data.replace(b"Binary:", b"Values:"), "no binary section"),
    (lambda data: data.replace(b"No. Points: 2", b"No. Points: x"), "no variable or point count"),
])
def test_read_raw_refuses_damage(tmp_path, damage, message):
    values = np.array([[0.0, 1.5, -2.0], [1e-9, 1.25, 3.0]])
    path = tmp_path / "a.raw"
    path.write_bytes(damage(raw_bytes(["time", "v(a)", "v(b)"], values)))
    with pytest.raises(op.OpError, match=message):
        op.read_raw(path)


def test_read_raw_refuses_nan(tmp_path):
    values = np.array([[0.0, np.nan], [1e-9, 1.0]])
    path = tmp_path / "a.raw"
    path.write_bytes(raw_bytes(["time", "v(a)"], values))
    with pytest.raises(op.OpError, match="non-finite"):
        op.read_raw(path)


def test_op_deck_names_its_solver_and_step():
    devices = [op.Device("xlane.xq1", "npn13g2", {"c": "xlane.c", "b": "xlane.b", "e": "0", "sub": "0"})]
    meters = {"xq1": {"vcc": "vi_xq1_vcc"}}
    for solver in ("klu", "sparse"):
        text = op.op_deck(devices, meters, solver=solver)
        assert f".option {solver}" in text.splitlines()
        assert f"tran {op.STEP:.4g} {op.STOP:.4e}" in text
        assert ".save v(xlane.b) v(xlane.c) i(v.xlane.vi_xq1_vcc) i(vcc) i(vdd)" in text
        assert "bckp cksp 0 v = pwl(time, " in text


def test_states_drive_their_own_channel_and_code():
    devices = [op.Device("xlane.xq1", "npn13g2", {"c": "xlane.c", "b": "xlane.b", "e": "0", "sub": "0"})]
    meters = {"xq1": {"vcc": "vi_xq1_vcc"}}
    pads = op.op_deck(devices, meters, state=op.STATES["pads"], raw="op_pads.raw").splitlines()
    assert "cacp txp padp 100n" in pads and "cacn txn padn 100n" in pads
    assert not any(line.startswith("xchp") for line in pads)
    assert "write op_pads.raw" in pads
    long = op.op_deck(devices, meters, state=op.STATES["long"], raw="op_long.raw")
    assert "xchp txp chp 0 chan_long" in long and "xchn txn chn 0 chan_long" in long
    assert "cacp chp padp 100n" in long and "cacn chn padn 100n" in long
    assert "cacp txp padp" not in long and "cacn txn padn" not in long
    assert f"tran {op.STEP:.4g} {op.CHANNEL_STOP:.4e}" in long
    short = op.op_deck(devices, meters, state=op.STATES["short"], raw="op_short.raw")
    assert "chan_short" in short and "chan_long" not in short
    # The boost code is tied in the lane instance: code 15 ties all four bits to vdd
    lane_line = next(line for line in short.splitlines() if line.startswith("xlane "))
    assert " vdd vdd vdd vdd " in lane_line


def test_lane_devices_follow_the_boost_code(monkeypatch):
    text = """
.subckt lane padp padn clkinp clkinn iref cal b3 b2 b1 b0 vss2
xs b0 padp vss2 vss2 sg13_lv_nmos w=1u l=0.13u
.ends lane
"""
    subckts = op.parse_subckts(text)

    def instance(codes, boost, cal_short=0):
        bits = op.lane.tied("b", boost, 4)
        return f"xlane padp padn clkinp clkinn iref vss {bits} vss lane"

    monkeypatch.setattr(op.lane, "lane_instance", instance)
    on = op.lane_devices(subckts, 1)[0]
    off = op.lane_devices(subckts, 2)[0]
    assert on.nets["d"] == "vdd" and off.nets["d"] == "vss"


def sweep_log(swings, ends):
    lines = [f"swing_c{code:02d}           =  {volts:.6e} at=  4.1e-09" for code, volts in enumerate(swings)]
    lines += [f"end_c{code:02d} = {end:.6e}" for code, end in enumerate(ends)]
    return "\n".join(lines)


def test_widest_code_picks_the_largest_swing_in_both_orders():
    rising = [0.5 + 0.01 * code for code in range(16)]
    widest, swings = op.widest_from_log(sweep_log(rising, [4e-9] * 16), 4e-9)
    assert widest == 15 and swings[3] == pytest.approx(0.53)
    widest, _ = op.widest_from_log(sweep_log(rising[::-1], [4e-9] * 16), 4e-9)
    assert widest == 0


def test_widest_code_refuses_a_short_or_missing_run():
    ends = [4e-9] * 16
    ends[2] = 7e-11
    with pytest.raises(op.OpError, match="stopped early at end_c02"):
        op.widest_from_log(sweep_log([1.0] * 16, ends), 4e-9)
    with pytest.raises(op.SpiceError, match="swing_c15"):
        op.widest_from_log(sweep_log([1.0] * 15, [4e-9] * 16), 4e-9)


def test_start_columns_match_every_corner_setting(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "hot"\nprocess = "ss"\nvdd = 1.14\ntemp = 105\nres = "wcs"\n'
                      'params = { vcc = 2.375 }\n\n'
                      '[[corner]]\nname = "cold"\nprocess = "ss"\nvdd = 1.14\ntemp = -20\nres = "wcs"\n'
                      'params = { vcc = 2.375 }\n')
    point = {"process": "ss", "vdd": "1.14", "temp": "-20.0", "res": "wcs", "vcc": "2.375"}
    assert op.start_columns(point, limits) == ["cold"]
    assert op.start_columns(dict(point, temp="105"), limits) == ["hot"]
    assert op.start_columns(dict(point, res="bcs"), limits) == []
    assert op.start_columns(dict(point, vcc="2.625"), limits) == []
    assert op.start_columns(dict(point, process="tt"), limits) == []
    del point["res"]
    assert op.start_columns(point, limits) == []


def test_without_dacs_drops_only_slicer_dac_nodes():
    start = {"v(xlane.xeven.xdp.casp)": 1.0, "v(xlane.xodd.xdl.x3.d)": 0.5, "v(xlane.xeven.xsp.q)": 2.0,
             "v(xlane.xdme.xd1.q)": 1.5, "v(xlane.vtt)": 1.8}
    assert op.without_dacs(start) == {"v(xlane.xeven.xsp.q)": 2.0, "v(xlane.xdme.xd1.q)": 1.5, "v(xlane.vtt)": 1.8}


def test_first_point_takes_node_voltages_at_time_zero():
    waves = {"time": np.array([0.0, 1e-12]), "v(a)": np.array([1.5, 1.0]), "v(b)": np.array([0.2, 0.3]),
             "i(v.x.vm)": np.array([1e-3, 2e-3])}
    assert op.first_point(waves) == {"v(a)": 1.5, "v(b)": 0.2}
