import re
from pathlib import Path

import numpy as np
import pytest

from adpll import bench_env, deck, fine_bus
from adpll.bench_env import BenchError

DITHERED = """.subckt adpll_top ref outp outn t31 t30
+ ckr ft14 restart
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
    assert deck.subckt_ports(DITHERED, "adpll_top") == ["ref", "outp", "outn", "t31", "t30", "ckr", "ft14", "restart",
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
    with pytest.raises(BenchError, match="f7"):
        deck.stimulus_text(DITHERED.replace(" ft14 ", " f7 "), "adpll_top", MACROS)
    with pytest.raises(BenchError, match="trim"):
        deck.stimulus_text(DITHERED.replace(" vcc vdd vss", " trim vcc vdd vss"), "adpll_top", MACROS)
    with pytest.raises(BenchError, match="trim"):
        deck.instance("xcell", "cell", ["a", "trim"], {"a": "n1"})


def test_tops_carry_the_fine_bus():
    bus = [f"ft{cell}" for cell in range(14, -1, -1)] + ["f3", "f2", "f1", "f0"]
    assert deck.FINE == bus
    for text, name in ((deck.top(), "adpll_top"), (deck.settle_top(), "behav_settle_top")):
        ports = deck.subckt_ports(text, name)
        assert ports[ports.index("ckr") + 1:ports.index("c4")] == bus
        assert not {"f7", "f6", "f5", "f4"} & set(ports)
        for line in bus:
            assert f"xw_{line} {line} vss cparasitic c=30f" in text
    joined = re.sub(r"\n\+", " ", deck.top())
    for band in ("lb", "hb"):
        words = next(line for line in joined.splitlines() if line.startswith(f"xdco_{band} ")).split()
        assert words[7:26] == bus


def test_ports_named_like_a_parameter_sit_where_ngspice_keeps_them():
    # ngspice 45 reads a port after the 99th that shares its name with a .param as that parameter.
    names = {"vdd", "vcc", "temp"} | set(deck.default_params())
    files = sorted((deck.ROOT / "spice").glob("*.sp")) + sorted((deck.ROOT / "spice" / "behav").glob("*.sp"))
    checked = 0
    for path in files:
        text = path.read_text()
        for name in re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE):
            ports = deck.subckt_ports(text, name)
            assert not names & set(ports[99:]), f"{path.name}: {name}"
            checked += len(ports) > 99
    assert checked == 2


def test_settle_top_keeps_its_own_ports():
    text = deck.settle_top()
    mapped = instance_ports(deck.stimulus_text(text, "behav_settle_top", MACROS, outputs_loaded=False), "xtop")
    assert len(mapped) == len(deck.subckt_ports(text, "behav_settle_top"))


def test_behavioural_block_swap():
    text = deck.top(["divider"])
    assert re.search(r"^xdiv .*\bbehav_divider$", re.sub(r"\n\+", " ", text), re.MULTILINE)
    assert re.search(r"^xdco_hb .*\bdco_hb$", re.sub(r"\n\+", " ", text), re.MULTILINE)


# LOGIC

def test_logic_outputs_match_the_wrapper_ports():
    widths = [int(width) + 1 for width in re.findall(r"output \[(\d+):0\]", deck.ADAPTER)]
    assert widths == [len(deck.DITHER), len(deck.LOGIC_OUT) - len(deck.DITHER) - len(deck.FINE), len(deck.FINE)]
    assert deck.LOGIC_OUT[:len(deck.DITHER)] == deck.DITHER
    assert deck.LOGIC_OUT[-len(deck.FINE):] == deck.FINE
    text = deck.logic_text(Path("logic.vvp"))
    for line in deck.FINE:
        assert f"rdrive_{line} o_{line} {line} {deck.CODE_DRIVE_OHMS}" in text


def test_static_codes_hold_the_preset_on_the_bus():
    codes = deck.static_codes(MACROS, power_up=True)
    high = {line.split()[1] for line in codes.splitlines() if line.split()[2] == "vdd"}
    assert {line for line in high if line.startswith("f")} == {f"ft{cell}" for cell in range(7)} | {"f3", "f2"}
    assert {line for line in deck.FINE if f"rcode_{line} {line} 0 " in codes} == set(deck.FINE) - high
    assert not any(line.startswith("rcode_f") for line in deck.static_codes(MACROS, power_up=False).splitlines())


def test_logic_puts_out_every_code_in_port_order(tmp_path):
    from adpll import loop_measure, ngspice

    macros = {"PRESET_FINE": 91, "PRESET_COARSE": 20, "PRESET_SEL": 1, "PRESET_PM1": 6, "PRESET_S": 2,
              "KP": 18, "KI": 18, "LOAD_CYCLES": 2}
    vvp = deck.compile_logic(tmp_path, "logic", macros)
    lines = ["logic port order", ".param vdd=1.2", "vdd vdd 0 {vdd}", "vreset rst_n 0 pwl(0 0 2n 0 2.1n {vdd})",
             "vckr ckr 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)"]
    lines += [f"v{name} {name} 0 {'{vdd}' if index % 2 else '0'}" for index, name in enumerate(deck.THERM)]
    lines += [deck.logic_text(vvp),
              deck.control_text("order", 20e-9, 50e-12, ["v(ckr)"], ["l_" + name for name in deck.LOGIC_OUT])]
    ngspice.run("\n".join(lines), tmp_path, "order")
    signals = loop_measure.read_vcd(tmp_path / "order.vcd")
    # Restart falls on the second CKR edge after reset, with the preset on the bus until the loop's first update.
    assert loop_measure.level_at(signals["l_restart"], [14e-9])[0] == 1
    levels = {name: int(loop_measure.level_at(signals["l_" + name], [17e-9])[0]) for name in deck.LOGIC_OUT}
    expected = {"restart": 0, "s1": 1, "s0": 0, "pm1_2": 1, "pm1_1": 1, "pm1_0": 0, "en_hb": 1, "en_lb": 0,
                "sel": 1, "c4": 1, "c3": 0, "c2": 1, "c1": 0, "c0": 0, "d3": 0, "d2": 0, "d1": 0, "d0": 0}
    expected.update(fine_bus.levels(91))
    assert levels == expected


# BEHAVIOURAL MODELS

@pytest.mark.parametrize("code", [15, 16, 91, 255])
def test_behavioural_oscillators_read_the_bus(tmp_path, code):
    from adpll import dco_sweep, ngspice

    levels = dco_sweep.code_levels(16, code)
    pins = " ".join(dco_sweep.PINS)
    lines = ["behavioural fine bus", ".param vdd=1.2 vcc=1.5", deck.behavioural(["dco_hb", "oscdiv"]),
             (deck.ROOT / "spice" / "behav" / "params.sp").read_text(),
             "vdd vdd 0 {vdd}", "vcc vcc 0 {vcc}", "ven en 0 {vdd}", "vrestart restart 0 0", "rib ib 0 1k",
             f"xdco en {pins} ib outp outn vcc vdd 0 behav_dco_hb", f"xosc en {pins} restart div vdd 0 behav_oscdiv"]
    lines += [f"v{name} {name} 0 {'{vdd}' if level else '0'}" for name, level in levels.items()]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "tran 10p 0.5n",
              "wrdata fine.txt v(xdco.x1.fine) v(xosc.fine)", "quit", ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", tmp_path, "fine")
    columns = ngspice.read_columns(tmp_path / "fine.txt")
    assert columns["v(xdco.x1.fine)"][-1] == pytest.approx(code)
    assert columns["v(xosc.fine)"][-1] == pytest.approx(code)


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
    assert calls[0][3] + calls[1][3] == pytest.approx(deck.POWER_UP_S + deck.VBN_SETTLE_S)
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
