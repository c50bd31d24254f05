import re
from pathlib import Path

import numpy as np
import pytest

from adpll import bench_env, deck
from adpll.bench_env import BenchError

DITHERED = """.subckt adpll_top ref outp outn t31 t30
+ ckr f7 restart
+ d3 d2 d1 d0 vcc vdd vss
xbias bias_en ib vcc vss bias
.ends
"""

MACROS = {"PRESET_FINE": 124, "PRESET_COARSE": 20, "PRESET_SEL": 1, "PRESET_PM1": 7, "PRESET_S": 0}


def instance_ports(text, name):
    joined = re.sub(r"\n\+", " ", text)
    line = next(line for line in joined.splitlines() if line.startswith(name + " "))
    return line.split()[1:-1]


def pwl_points(text):
    fields = text[text.index("(") + 1:text.rindex(")")].split()
    return [(float(time), value) for time, value in zip(fields[::2], fields[1::2])]


# PORTS

def test_ports_follow_continuation_lines():
    assert deck.subckt_ports(DITHERED, "adpll_top") == ["ref", "outp", "outn", "t31", "t30", "ckr", "f7", "restart",
                                                         "d3", "d2", "d1", "d0", "vcc", "vdd", "vss"]
    assert deck.subckt_ports(".subckt cell a b params: w=1\n+ l=2\n", "cell") == ["a", "b"]
    assert deck.subckt_ports(".subckt cell a b w=1\n", "CELL") == ["a", "b"]


def test_missing_subckt_fails():
    with pytest.raises(BenchError):
        deck.subckt_ports(DITHERED, "nokit_top")


def test_instance_holds_every_port_of_the_top():
    text = deck.top()
    ports = deck.subckt_ports(text, "adpll_top")
    stimulus = deck.stimulus_text(text, "adpll_top", MACROS)
    mapped = instance_ports(stimulus, "xtop")
    assert len(mapped) == len(ports)
    assert mapped[ports.index("vss")] == "0"
    for port, node in zip(ports, mapped):
        if port != "vss":
            assert node == port
    for name in ["ref", "ckr", "restart", "vcc", "vdd"] + deck.THERM + deck.FINE + deck.COUNTS + deck.DITHER:
        assert name in mapped


def test_dither_ports_follow_the_logic():
    stimulus = deck.stimulus_text(DITHERED, "adpll_top", MACROS)
    assert instance_ports(stimulus, "xtop")[8:12] == deck.DITHER
    logic = deck.logic_text("filter.vvp")
    outputs = re.search(r"^afilter \[.*?\] \[(.*?)\]", logic, re.MULTILINE).group(1).split()
    assert outputs[:5] == ["l_d3", "l_d2", "l_d1", "l_d0", "l_restart"]
    for name in deck.DITHER:
        assert f"rdrive_{name} o_{name} {name} {deck.CODE_DRIVE_OHMS}" in logic
        assert f"rcode_{name} " not in stimulus


def test_dither_ports_rest_low_at_power_up():
    stimulus = deck.stimulus_text(DITHERED, "adpll_top", MACROS, power_up=True)
    for name in deck.DITHER:
        assert f"rcode_{name} {name} 0 {deck.CODE_DRIVE_OHMS}" in stimulus


def test_other_cells_tie_their_dither_ports_low():
    text = deck.instance("xcell", "cell", ["a", "d0"], {"a": "n1"})
    assert f"rxcell_d0 xcell_d0 0 {deck.CODE_DRIVE_OHMS}" in text


def test_unknown_port_fails():
    with pytest.raises(BenchError, match="trim"):
        deck.stimulus_text(DITHERED.replace(" vcc vdd vss", " trim vcc vdd vss"), "adpll_top", MACROS)
    with pytest.raises(BenchError, match="trim"):
        deck.instance("xcell", "cell", ["a", "trim"], {"a": "n1"})


def test_settle_top_keeps_its_own_ports():
    text = deck.settle_top()
    mapped = instance_ports(deck.stimulus_text(text, "behav_settle_top", MACROS, outputs_loaded=False), "xtop")
    assert len(mapped) == len(deck.subckt_ports(text, "behav_settle_top"))


def test_behavioural_block_swap():
    text = deck.top(["divider"])
    assert re.search(r"^xdiv .*\bbehav_divider$", re.sub(r"\n\+", " ", text), re.MULTILINE)
    assert re.search(r"^xdco_hb .*\bdco_hb$", re.sub(r"\n\+", " ", text), re.MULTILINE)


# REFERENCE

def test_reference_rises_where_asked():
    rises = [0.9e-9, 12.05e-9, 22.05e-9]
    points = pwl_points(deck.reference_pwl(rises, 40e-9))
    times = np.array([time for time, _ in points])
    high = np.array([value != "0" for _, value in points])
    assert np.all(np.diff(times) > 0)
    assert high[0] and not high[3]
    assert times[2] == pytest.approx(deck.REF_FALL_S + deck.REF_SLEW_S)
    starts = [times[index] for index in range(1, len(points)) if high[index] and not high[index - 1]]
    assert starts[:3] == pytest.approx([rise + deck.REF_SLEW_S for rise in rises])
    assert np.diff(starts[2:]) == pytest.approx(10e-9)
    assert starts[-1] + 10e-9 >= 40e-9 - deck.REF_SLEW_S
    falls = [times[index] for index in range(1, len(points)) if not high[index] and high[index - 1]]
    assert falls[1] - starts[0] == pytest.approx(5e-9, abs=1e-15)
    assert falls[2] - starts[1] == pytest.approx(5e-9, abs=1e-15)


def test_reference_without_repeat_stays_low():
    points = pwl_points(deck.reference_pwl([0.9e-9], 30e-9, repeat=False))
    assert points[-1] == (pytest.approx(0.9e-9 + 5e-9 + deck.REF_SLEW_S), "0")
    assert len(points) == 7


@pytest.mark.parametrize("rises", [[], [0.2e-9, 10e-9], [1e-9, 1.2e-9], [1e-9, 6e-9]])
def test_reference_without_room_fails(rises):
    with pytest.raises(BenchError):
        deck.reference_pwl(rises, 20e-9)


# INITIAL STATE

RAW = """Title: power up
Plotname: Transient Analysis
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\ti(vdd)\tcurrent
Values:
 0\t0.0
\t0.1
\t-1e-3
 1\t1e-9
\t1.2
\t-2e-3
"""


def test_initial_conditions_from_the_last_point(tmp_path):
    path = tmp_path / "up.raw"
    path.write_text(RAW)
    assert deck.initial_conditions(path, "up") == ".ic v(a)=1.2\n"
    assert deck.initial_conditions(path, "up", {"v(a)": 0.5}) == ".ic v(a)=0.5\n"
    with pytest.raises(BenchError, match="v\\(b\\)"):
        deck.initial_conditions(path, "up", {"v(b)": 0.5})


def test_override_copies_another_node(tmp_path):
    path = tmp_path / "up.raw"
    path.write_text(RAW.replace("v(a)", "v(xdco.tail)").replace("i(vdd)", "v(ibias)").replace("-2e-3", "0.46"))
    assert deck.initial_conditions(path, "up", {"v(xdco.tail)": "v(ibias)"}) == (
        ".ic v(xdco.tail)=0.46\n.ic v(ibias)=0.46\n")
    with pytest.raises(BenchError, match="nokit"):
        deck.initial_conditions(path, "up", {"v(xdco.tail)": "v(nokit)"})


@pytest.mark.parametrize("text", ["", RAW.replace("Values:", "Numbers:"), RAW.split("Values:")[0] + "Values:\n",
                                  RAW.replace("1.2", "high")])
def test_garbled_raw_fails(tmp_path, text):
    path = tmp_path / "up.raw"
    path.write_text(text)
    with pytest.raises(BenchError):
        deck.initial_conditions(path, "up")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(BenchError):
        deck.initial_conditions(tmp_path / "none.raw", "up")


# TRANSISTOR DECK

def test_one_deck_for_run_b_and_the_full_run(tmp_path, monkeypatch):
    calls = []

    def power_up(bench, body, name, override=None, stop=deck.POWER_UP_S):
        calls.append((name, body, override, stop))
        return ".ic v(xtop.hbp)=1.3\n"

    def warm_up(bench, body, state, name, stop, override=None, method="trap", step=None):
        calls.append((name, body, state, stop, method))
        return f".ic v(xtop.hbp)={1.2 if method == 'gear' else 1.1}\n"

    monkeypatch.setattr(deck, "power_up", power_up)
    monkeypatch.setattr(deck, "warm_up", warm_up)
    bench = bench_env.Bench("loop", Path("h.spice"), Path("c.spice"), tmp_path, "tt", 1.2, 1.5, 27.0, 1)
    reference = deck.reference_pwl([0.9e-9, 11e-9], 30e-9)
    text = deck.transistor_deck(bench, "loop transistor run b", "xtor", MACROS, tmp_path / "logic.vvp", 30e-9,
                                ["v(xtop.div)"], ["l_ckr"], reference=reference)
    assert text.startswith("loop transistor run b at tt\n")
    assert [call[0] for call in calls] == ["xtor_power_up", "xtor_power_hold", "xtor_warm_up"]
    assert "vref refsource 0 {vdd}" in calls[0][1]
    assert "pwl(0 0" in calls[0][1] and "vcc vcc 0 {vcc}" in calls[1][1] and "vcc vcc 0 {vcc}" in calls[2][1]
    assert calls[0][2] is None
    assert "rtilt" not in calls[0][1] and "rtilt xtop.muxn" in calls[1][1]
    assert "rtilt" not in calls[2][1] and "rtilt" not in text
    assert calls[0][3] + calls[1][3] == pytest.approx(deck.POWER_UP_S)
    assert calls[1][2] == ".ic v(xtop.hbp)=1.3\n" and calls[1][4] == "gear" and "ikick" not in calls[1][2]
    assert "ikick_hb 0 xtop.xdco_hb.ring1p" in calls[2][2] and ".ic v(xtop.hbp)=1.2" in calls[2][2]
    assert f"vref refsource 0 {reference}" in text
    assert "ikick_hb" not in text
    assert ".ic v(xtop.hbp)=1.1" in text
    assert "set num_threads=1" in text
    assert "restartdelay" not in text
    assert len(instance_ports(text, "xtop")) == len(deck.subckt_ports(deck.top(), "adpll_top"))
    delayed = deck.transistor_deck(bench, "loop full transistor run", "full", MACROS, tmp_path / "logic.vvp", 30e-9,
                                   ["v(ckr)"], ["l_ckr"], restart_delay=3e-9)
    assert "fall_delay=3.0000e-09" in delayed
    assert deck.reference_pulse() in delayed


def _fake_bench(tmp_path):
    return bench_env.Bench("loop", Path("h.spice"), Path("c.spice"), tmp_path, "tt", 1.2, 1.5, 27.0, 1)


def test_stalled_power_up_runs_again_with_a_finer_step(tmp_path, monkeypatch):
    decks = []

    def run(bench, text, name):
        decks.append(text)
        if len(decks) == 1:
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.3e-08\n")
            raise BenchError("ngspice error")
        (tmp_path / f"{name}.raw").write_text(RAW)
        return tmp_path / f"{name}.log", 1.0

    monkeypatch.setattr(deck, "run", run)
    assert deck.power_up(_fake_bench(tmp_path), "* body", "up") == ".ic v(a)=1.2\n"
    assert [re.search(r"^tran (\S+)", text, re.MULTILINE).group(1) for text in decks] == ["1.0e-09", "2.0e-10"]


def test_power_up_fails_on_other_errors_and_on_a_second_stall(tmp_path, monkeypatch):
    def run(bench, text, name):
        (tmp_path / f"{name}.log").write_text(message)
        raise BenchError("ngspice error")

    monkeypatch.setattr(deck, "run", run)
    for message in ("Error: unknown subckt\n", "Timestep too small\n"):
        with pytest.raises(BenchError):
            deck.power_up(_fake_bench(tmp_path), "* body", "up")


# LOW BAND

def test_low_band_deck_kicks_and_reads_the_low_band(tmp_path, monkeypatch):
    kicked = []

    def power_up(bench, body, name, override=None, stop=deck.POWER_UP_S):
        return ""

    def warm_up(bench, body, state, name, stop, override=None, method="trap", step=None):
        kicked.append(state)
        return ""

    monkeypatch.setattr(deck, "power_up", power_up)
    monkeypatch.setattr(deck, "warm_up", warm_up)
    low = dict(MACROS, PRESET_SEL=0)
    deck.transistor_state(_fake_bench(tmp_path), "xtor", low)
    assert "ikick_lb 0 xtop.xdco_lb.ring1p" in kicked[-1] and "xdco_hb" not in kicked[-1]
    assert deck.dco_outputs(low) == ("xtop.lbp", "xtop.lbn")
    assert deck.dco_outputs(MACROS) == ("xtop.hbp", "xtop.hbn")
    codes = deck.static_codes(low, power_up=False)
    assert "rcode_sel sel 0" in codes and "rcode_en_lb en_lb vdd" in codes and "rcode_en_hb en_hb 0" in codes


def test_settling_top_enables_the_chosen_band():
    assert "xosc en_lb " in deck.settle_top("lb") and "xosc en_hb " not in deck.settle_top("lb")
    assert "xosc en_hb " in deck.settle_top("hb")
    with pytest.raises(BenchError):
        deck.settle_top("mb")


# SUPPLY HOLD

def test_stalled_hold_runs_again_with_fine_steps_around_the_stall(tmp_path, monkeypatch):
    runs = []

    def run(bench, text, name):
        tran = re.search(r"^tran (\S+) (\S+)", text, re.MULTILINE)
        runs.append((name, float(tran.group(1)), float(tran.group(2))))
        if name == "xtor_power_hold":
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 3.628e-08, "
                                                  "timestep = 1.25e-21\n")
            raise BenchError("ngspice error")
        (tmp_path / f"{name}.raw").write_text(RAW)
        return tmp_path / f"{name}.log", 1.0

    monkeypatch.setattr(deck, "run", run)
    state = deck.hold_supplies(_fake_bench(tmp_path), "* body", ".ic v(a)=1\n", "xtor_power_hold", 440e-9)
    assert state == ".ic v(a)=1.2\n"
    names = [name for name, _, _ in runs]
    assert names == ["xtor_power_hold", "xtor_power_hold_lead", "xtor_power_hold_fine", "xtor_power_hold_1"]
    steps = {name: (step, stop) for name, step, stop in runs}
    assert steps["xtor_power_hold_lead"] == pytest.approx((1e-9, 31.28e-9))
    assert steps["xtor_power_hold_fine"] == pytest.approx((50e-12, 20e-9))
    assert steps["xtor_power_hold_1"] == pytest.approx((1e-9, 440e-9 - 51.28e-9))


def test_hold_that_keeps_stalling_gives_up_after_its_tries(tmp_path, monkeypatch):
    runs = []

    def run(bench, text, name):
        runs.append(name)
        if "_lead" in name or "_fine" in name:
            (tmp_path / f"{name}.raw").write_text(RAW)
            return tmp_path / f"{name}.log", 1.0
        (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 3.0e-08\n")
        raise BenchError("ngspice error")

    monkeypatch.setattr(deck, "run", run)
    with pytest.raises(BenchError):
        deck.hold_supplies(_fake_bench(tmp_path), "* body", "", "hold", 440e-9)
    tries = [name for name in runs if not name.endswith(("_lead", "_fine"))]
    assert tries == ["hold"] + [f"hold_{attempt}" for attempt in range(1, deck.HOLD_TRIES)]
    assert len([name for name in runs if name.endswith("_fine")]) == deck.HOLD_TRIES - 1


def test_hold_that_fails_otherwise_is_not_run_again(tmp_path, monkeypatch):
    runs = []

    def run(bench, text, name):
        runs.append(name)
        (tmp_path / f"{name}.log").write_text("Error: unknown subckt\n")
        raise BenchError("ngspice error")

    monkeypatch.setattr(deck, "run", run)
    with pytest.raises(BenchError):
        deck.hold_supplies(_fake_bench(tmp_path), "* body", "", "xtor_power_hold", 440e-9)
    assert runs == ["xtor_power_hold"]
