import dataclasses
import re

import pytest
from conftest import SUBCIRCUITS, fake_context, kit_context

from obringdelay import bench, cells, chain, context, effort, extract, flow, pending, simulate

TAU = 4.0e-12


def kit(*names):
    return [cells.load(name, "R", SUBCIRCUITS) for name in names]


def line(tau, g, p):
    return {fanout: tau * (g * fanout + p) for fanout in effort.FANOUTS + effort.UNSEEN_FANOUTS}


def synthetic_runs(lines):
    """lines: {(cell, pin, side): {h: delay}}"""
    return {(cell, pin, side, fanout): effort.EffortRun(cell, pin, side, fanout, delay, delay, 1e-9)
            for (cell, pin, side), delays in lines.items() for fanout, delay in delays.items()}


def fit(nand_b):
    inverter, nand = kit("INVx2", "NAND2xp5")
    chosen = {("INVx2", "A"): inverter.side_states()["A"][0], ("NAND2xp5", "A"): nand.side_states()["A"][0],
              ("NAND2xp5", "B"): nand.side_states()["B"][0]}
    runs = synthetic_runs({("INVx2", "A", "none"): line(TAU, 1, 0.4), ("NAND2xp5", "A", "B=1"): line(TAU, 1.25, 1.2),
                           ("NAND2xp5", "B", "A=1"): nand_b})
    capacitance = {"INVx2": {"A": effort.largest_capacitance({"none": (1.17e-15, 1.17e-15)})},
                   "NAND2xp5": {"A": effort.largest_capacitance({"B=1": (0.49e-15, 0.47e-15)}),
                                "B": effort.largest_capacitance({"A=1": (0.52e-15, 0.52e-15)})}}
    return effort.fit_inputs([inverter, nand], chosen, runs, capacitance)


def test_g_and_p_from_straight_lines():
    slope, intercept = effort.fit_line(effort.FANOUTS, [TAU * 1.4 * h + TAU * 0.9 for h in effort.FANOUTS])
    assert slope == pytest.approx(TAU * 1.4, rel=1e-12, abs=0) and intercept == pytest.approx(TAU * 0.9, rel=1e-12, abs=0)
    tau, inputs, left_out = fit(line(TAU, 1.4, 0.9))
    assert tau == pytest.approx(TAU, rel=1e-12, abs=0)
    found = {(entry["cell"], entry["pin"]): (entry["g"], entry["p"]) for entry in inputs}
    assert found[("INVx2", "A")] == pytest.approx((1, 0.4), rel=1e-9, abs=0)
    assert found[("NAND2xp5", "A")] == pytest.approx((1.25, 1.2), rel=1e-9, abs=0)
    assert found[("NAND2xp5", "B")] == pytest.approx((1.4, 0.9), rel=1e-9, abs=0)
    assert left_out == []
    assert [entry["capacitance"] for entry in inputs] == pytest.approx([1.17e-15, 0.48e-15, 0.52e-15], rel=1e-12,
                                                                       abs=0)


@pytest.mark.parametrize("factor, left", [(1.01, True), (0.99, False)])
def test_unseen_miss_just_past_the_allowance_leaves_the_input_out(factor, left):
    delays = line(TAU, 1.4, 0.9)
    # 2.5 h at these values is 17.6 ps, so the 2 ps floor is its allowance
    delays[2.5] -= factor * 2e-12
    tau, inputs, left_out = fit(delays)
    named = [(entry["cell"], entry["pin"]) for entry in left_out]
    assert named == ([("NAND2xp5", "B")] if left else [])
    if left:
        worst = left_out[0]["worst_unseen"]
        assert worst["fanout"] == 2.5 and worst["ratio"] == pytest.approx(1.01, rel=1e-6, abs=0)
    assert len(inputs) == (2 if left else 3)


@pytest.mark.parametrize("delays, expected", [
    ({"B=0": 48e-12, "B=1": 45e-12}, "B=0"),
    ({"B=0": 45e-12, "B=1": 48e-12}, "B=1"),
])
def test_slowest_side_state_in_both_orders(delays, expected):
    assert effort.slowest(delays) == expected
    assert effort.slowest(dict(reversed(delays.items()))) == expected


def test_no_side_state_fails():
    with pytest.raises(effort.EffortError):
        effort.slowest({})


@pytest.mark.parametrize("states, expected", [
    ({"B=0": (0.90e-15, 0.88e-15), "B=1": (0.95e-15, 0.94e-15)}, (0.95e-15, 0.94e-15, 0.945e-15)),
    ({"B=0": (0.95e-15, 0.94e-15), "B=1": (0.90e-15, 0.88e-15)}, (0.95e-15, 0.94e-15, 0.945e-15)),
    ({"B=0": (0.95e-15, 0.80e-15), "B=1": (0.90e-15, 0.90e-15)}, (0.95e-15, 0.90e-15, 0.90e-15)),
    ({"B=0": (0.90e-15, 0.90e-15), "B=1": (0.95e-15, 0.80e-15)}, (0.95e-15, 0.90e-15, 0.90e-15)),
])
def test_pin_capacitance_is_the_largest_side_state(states, expected):
    found = effort.largest_capacitance(states)
    assert (found["rise"], found["fall"], found["capacitance"]) == pytest.approx(expected, rel=1e-12, abs=0)


def test_effort_loads_count_the_capacitance_of_the_state_used():
    pins = {"A": effort.largest_capacitance({"B=0": (0.90e-15, 0.88e-15), "B=1": (0.95e-15, 0.94e-15)})}
    assert effort.state_capacitance(pins, "A", "B=0") == pytest.approx(0.89e-15, rel=1e-12, abs=0)
    assert effort.state_capacitance(pins, "A", "B=1") == pytest.approx(0.945e-15, rel=1e-12, abs=0)


def test_negative_charge_fails():
    nand, = kit("NAND2xp5")
    with pytest.raises(effort.EffortError, match="not positive"):
        effort.pin_capacitance(nand, {("A", "B=1"): (-0.48e-15, 0.48e-15), ("B", "A=1"): (0.5e-15, 0.5e-15)})


@pytest.mark.parametrize("sense, copies, rises", [
    ("negative_unate", 2, False), ("negative_unate", 3, True), ("positive_unate", 2, True),
    ("positive_unate", 3, True)])
def test_first_output_edge(sense, copies, rises):
    state = cells.SideState("A", (("B", 1),), sense)
    assert effort.first_output_rises(state, copies) is rises


def test_effort_deck_loads_every_stage_with_the_next_pin_and_h_minus_one_capacitances():
    nand, = kit("NAND2xp5")
    state = nand.side_states()["B"][0]
    capacitance = 0.52e-15
    point = effort.effort_point(0.35, 4, capacitance, 200e-12)
    deck = effort.render_effort(fake_context(), nand, state, capacitance, [point], supply=0.7)
    lines = deck.splitlines()
    instances = {fields[0]: fields[1:] for fields in map(str.split, lines) if fields and fields[0].startswith("x")}
    loads = {fields[1]: fields[3] for fields in map(str.split, lines) if fields and re.match(r"c\w+$", fields[0])}
    side_load = float(re.search(r"alterparam cx=(\S+)", deck).group(1))
    end_load = float(re.search(r"alterparam cl=(\S+)", deck).group(1))
    assert side_load == pytest.approx(3 * capacitance, rel=1e-12, abs=0)
    assert end_load == pytest.approx(4 * capacitance, rel=1e-12, abs=0)

    # pins in subcircuit order: VSS VDD A B Y; B is driven and A holds 1
    assert [instances[name] for name in ("xcopy1", "xcopy2", "xdut", "xload")] == [
        ["0", "vdd", "vdd", f"e{index}", f"e{index + 1}", "NAND2xp5_ASAP7_75t_R"] for index in range(4)]
    assert loads == {"e1": "{cx}", "e2": "{cx}", "e3": "{cx}", "e4": "{cl}"}


class FakeEffort:
    """stands in for ngspice: each call takes the next fault (late second edge, late first edge, a failed
    measure or none), and the last one repeats"""

    def __init__(self, faults):
        self.faults = list(faults)
        self.calls = 0

    def __call__(self, sessions, run_root, cache_folder=None, jobs=None, label=""):
        fault = self.faults[min(self.calls, len(self.faults) - 1)]
        self.calls += 1
        for session in sessions:
            second = float(re.search(r"alterparam tsecond=(\S+)", session.deck).group(1))
            values = {"in_first": 40e-12, "out_first": 52e-12, "in_second": second + 30e-12,
                      "out_second": second + 40e-12, "end_first": 60e-12, "end_second": second + 50e-12}
            if fault == "late second":
                values["end_second"] = 2 * second
            elif fault == "late first":
                values["end_first"] = second - 1e-12
            elif fault == "failed":
                values["in_second"] = 0.0
            session.results = {point: dict(values) for point in session.expected}
        return sessions


@pytest.mark.parametrize("fault", ["late second", "late first", "failed"])
def test_short_window_doubles_and_edges_keep_their_sense(monkeypatch, fault):
    fake = FakeEffort([fault, None])
    monkeypatch.setattr(effort.simulate, "run_sessions", fake)
    monkeypatch.setattr(effort.simulate, "osdi_module", lambda: "module.osdi")
    nand, = kit("NAND2xp5")
    state = nand.side_states()["A"][0]
    runs = effort.run_effort(fake_context(), [(nand, state, 0.5e-15, (4,))], TAU)
    run = runs[("NAND2xp5", "A", "B=1", 4)]
    assert fake.calls == 2
    # two inverting copies: the input rises first, so the first output edge falls
    assert run.delay_fall == pytest.approx(12e-12, rel=1e-9, abs=0)
    assert run.delay_rise == pytest.approx(10e-12, rel=1e-9, abs=0)
    doubled = 2 * effort.window(TAU, 4)
    assert run.window == pytest.approx(effort.START + 2 * (effort.RAMP + doubled), rel=1e-9, abs=0)


def test_window_short_after_three_doublings_fails(monkeypatch):
    monkeypatch.setattr(effort.simulate, "run_sessions", FakeEffort(["late second"]))
    monkeypatch.setattr(effort.simulate, "osdi_module", lambda: "module.osdi")
    nand, = kit("NAND2xp5")
    with pytest.raises(effort.EffortError, match="after 3 doublings"):
        effort.run_effort(fake_context(), [(nand, nand.side_states()["A"][0], 0.5e-15, (4,))], TAU)


class FakeCapacitance:
    """stands in for ngspice in the pin capacitance deck: the output crossings come late on the first call"""

    def __init__(self):
        self.calls = 0
        self.stops = []

    def __call__(self, sessions, run_root, cache_folder=None, jobs=None, label=""):
        self.calls += 1
        for session in sessions:
            stop = float(session.deck.split("tran 0.1p ")[1].split()[0])
            self.stops.append(stop)
            late = 0.9 * stop if self.calls == 1 else 40e-12
            session.results = {0: {"rise_capacitance": 0.5e-15, "fall_capacitance": 0.48e-15, "out_first": 30e-12,
                                   "out_second": late if self.calls == 1 else stop / 2}}
        return sessions


def test_pin_capacitance_window_doubles_when_the_output_is_late(monkeypatch):
    fake = FakeCapacitance()
    monkeypatch.setattr(effort.simulate, "run_sessions", fake)
    monkeypatch.setattr(effort.simulate, "osdi_module", lambda: "module.osdi")
    nand, = kit("NAND2xp5")
    found = effort.measure_capacitance(fake_context(), [nand], 0.7)
    assert fake.calls == 2 and len(fake.stops) == 4
    assert fake.stops[2] - fake.stops[0] == pytest.approx(2 * effort.CAPACITANCE_SPAN, rel=1e-9, abs=0)
    assert found["NAND2xp5"]["B"]["capacitance"] == pytest.approx(0.49e-15, rel=1e-12, abs=0)


class FakeThreshold:
    """stands in for ngspice in the threshold deck, with the crossings given"""

    def __init__(self, crossings):
        self.crossings = crossings

    def __call__(self, sessions, run_root, cache_folder=None, jobs=None, label=""):
        for session in sessions:
            second = float(session.deck.split("tsecond=")[1].split()[0])
            session.results = {0: {"rise_capacitance": 0.5e-15, "fall_capacitance": 0.4e-15,
                                   **{name: second * share for name, share in self.crossings.items()}}}
        return sessions


IN_TIME = {"in_first": 0.5, "out_first": 0.6, "in_second": 1.5, "out_second": 1.6}


def ramp_context():
    """the fake context behind straight ramps"""
    found = fake_context()
    found.conditions.waveform = None
    found.conditions.slew_derate = 1.0
    return found


@pytest.mark.parametrize("crossings", [{**IN_TIME, "out_first": 0.0}, {**IN_TIME, "out_second": 0.0},
                                       {**IN_TIME, "out_first": 1.1}, {**IN_TIME, "in_second": 0.0},
                                       {**IN_TIME, "in_first": 0.0}, {**IN_TIME, "out_second": 0.9}])
def test_threshold_charge_of_a_pin_whose_input_or_output_did_not_cross_fails(monkeypatch, crossings):
    monkeypatch.setattr(effort.simulate, "run_sessions", FakeThreshold(crossings))
    monkeypatch.setattr(effort.simulate, "osdi_module", lambda: "module.osdi")
    nand, = kit("NAND2xp5")
    with pytest.raises(effort.EffortError, match="did not cross its threshold"):
        effort.measure_threshold_capacitance(ramp_context(), [nand], 320e-12, 0.5e-15)
    monkeypatch.setattr(effort.simulate, "run_sessions", FakeThreshold(IN_TIME))
    found = effort.measure_threshold_capacitance(ramp_context(), [nand], 320e-12, 0.5e-15)["NAND2xp5"]["A"]
    assert (found["rise"], found["fall"]) == (0.5e-15, 0.4e-15)


# a made-up inverter for a hand calculation: C from A to ground and C_M from A to Y, whose ideal output falls from
# the supply to ground as A passes a quarter of the supply
MILLER_C = 1.0e-15
MILLER_CM = 0.2e-15
MILLER_NETLIST = f""".subckt INVx2_ASAP7_75t_R VSS VDD A Y
c1 A VSS {MILLER_C}
cm A Y {MILLER_CM}
b1 Y VSS v={{v(VDD)/(1+exp((v(A)-0.25*v(VDD))/0.01))}}
.ends
"""


def miller_context(tmp_path):
    variant = kit_context(tmp_path)
    netlist = tmp_path / "miller.sp"
    netlist.write_text(MILLER_NETLIST)
    variant = dataclasses.replace(variant, netlist=str(netlist), inputs=(*variant.inputs[:-1], str(netlist)))
    assert variant.conditions.input_threshold_rise == variant.conditions.input_threshold_fall == 0.5
    return variant, cells.load("INVx2", "R", MILLER_NETLIST)


def test_threshold_charge_of_a_miller_pin_is_the_hand_calculation(tmp_path):
    """up to the 50% threshold a rising input moves A - Y by 1.5 supplies, for Y has fallen at a quarter, and a
    falling one by half a supply, for Y rises only past a quarter: C + 3 C_M and C + C_M"""
    variant, inverter = miller_context(tmp_path)
    found = effort.measure_threshold_capacitance(variant, [inverter], 80e-12, 0.5e-15)["INVx2"]["A"]
    assert found["rise"] == pytest.approx(MILLER_C + 3 * MILLER_CM, rel=0.01, abs=0)
    assert found["fall"] == pytest.approx(MILLER_C + MILLER_CM, rel=0.01, abs=0)


@pytest.mark.xfail(strict=True, reason="listed miss: the pin capacitance deck gives the made-up Miller pin 1.429 fF "
                                       "for its falling edge against C + 2 C_M = 1.4 fF, 2.1% over")
def test_full_swing_charge_of_a_miller_pin_is_the_hand_calculation(tmp_path):
    """over a full swing A - Y moves by two supplies for either edge: C + 2 C_M"""
    variant, inverter = miller_context(tmp_path)
    full = effort.measure_capacitance(variant, [inverter], variant.conditions.supply)["INVx2"]["A"]
    assert full["rise"] == pytest.approx(MILLER_C + 2 * MILLER_CM, rel=0.01, abs=0)
    assert full["fall"] == pytest.approx(MILLER_C + 2 * MILLER_CM, rel=0.01, abs=0)


def held(*pins):
    nand, = kit("NAND2xp5")
    return {("NAND2xp5", pin): ({}, nand.side_states()[pin][0]) for pin in pins}


def test_input_neither_held_nor_pending_fails():
    inverter, nand = kit("INVx2", "NAND2xp5")
    with pytest.raises(bench.BenchError, match="NAND2xp5_ASAP7_75t_R B is neither in the parameter file nor"):
        bench.check_coverage([nand], "R", "R-tt", held("A"), [])


def test_left_out_input_in_the_pending_list_passes_only_with_its_error():
    nand, = kit("NAND2xp5")
    key = pending.effort_key("R-tt", "NAND2xp5_ASAP7_75t_R", "B")
    bench.check_coverage([nand], "R", "R-tt", held("A"), [(key, "left out: +5.6% at h = 5, ratio 1.12")])
    for reason in ("left out, misses", "misses the 5% allowance", "left out, 2 ps floor"):
        with pytest.raises(bench.BenchError, match="gives no measured error"):
            bench.check_coverage([nand], "R", "R-tt", held("A"), [(key, reason)])
    with pytest.raises(bench.BenchError, match="parameter file holds the input"):
        bench.check_coverage([nand], "R", "R-tt", held("A", "B"), [(key, "left out: 5.6%")])


def test_held_input_that_is_no_pin_fails():
    with pytest.raises(bench.BenchError, match="no input"):
        bench.held_inputs({"effort": {"inputs": [{"cell": "NAND2xp5", "pin": "C", "side": "A=1"}]}},
                          kit("NAND2xp5"))
    with pytest.raises(bench.BenchError, match="does not make the output follow"):
        bench.held_inputs({"effort": {"inputs": [{"cell": "NAND2xp5", "pin": "B", "side": "A=0"}]}},
                          kit("NAND2xp5"))
    with pytest.raises(bench.BenchError, match="run characterise again"):
        bench.held_inputs({"flavour": "R"}, kit("NAND2xp5"))


@pytest.fixture(scope="module")
def inverter_r_tt(tmp_path_factory):
    """INVx2 at R tt: its context, and the chain's inner stage at nominal supply with no added load"""
    variant = kit_context(tmp_path_factory.mktemp("effort"))
    nominal = variant.conditions.supply
    supplies = [round(nominal * factor, 6) for factor in flow.SWEEP_FACTORS]
    devices = extract.Devices(supplies, extract.sweep(variant, supplies), {"nmos": 6, "pmos": 6})
    stage = chain.run_chain(variant, devices, [(nominal, 0.0)])[0]
    return variant, cells.load_all("R", open(variant.netlist).read(), ("INVx2",))[0], stage


def test_input_capacitance_is_a_third_of_the_chain_stage_load(inverter_r_tt):
    variant, inverter, stage = inverter_r_tt
    found = effort.measure_capacitance(variant, [inverter], variant.conditions.supply)["INVx2"]["A"]
    assert found["capacitance"] == pytest.approx(stage.load_capacitance / 3, rel=0.03, abs=0)
    assert found["rise"] == pytest.approx(found["fall"], rel=0.01, abs=0)


def test_inverter_line_at_fanout_three_is_the_chain_stage(inverter_r_tt):
    """tau (3 + p) of INVx2 against the inner stage of the FO3 chain, whose pins are real gates"""
    variant, inverter, stage = inverter_r_tt
    capacitance = effort.measure_capacitance(variant, [inverter], variant.conditions.supply)["INVx2"]["A"]
    state = inverter.side_states()["A"][0]
    runs = effort.run_effort(variant, [(inverter, state, capacitance["capacitance"], effort.FANOUTS)], TAU)
    slope, intercept = effort.fit_line(effort.FANOUTS, [runs[("INVx2", "A", "none", h)].delay for h in effort.FANOUTS])
    tau, p = slope, intercept / slope
    assert tau * (3 + p) == pytest.approx(stage.stage_inner, rel=0.02, abs=0)


def test_two_driving_copies_are_enough(inverter_r_tt):
    variant, inverter, _ = inverter_r_tt
    state = inverter.side_states()["A"][0]
    delays = {}
    for copies in (2, 3):
        runs = effort.run_effort(variant, [(inverter, state, 1.174e-15, (4,))], TAU, f"copies{copies}", copies)
        delays[copies] = runs[("INVx2", "A", "none", 4)]
    assert delays[3].delay == pytest.approx(delays[2].delay, rel=0.01, abs=0)
    assert delays[3].delay_rise == pytest.approx(delays[2].delay_rise, rel=0.01, abs=0)


def real_pin_deck(deck, cell, state, flavour):
    """the effort deck with two pins of the same cell, outputs open, in place of 2 C_in on every driven node"""
    lines = []
    for line in deck.splitlines():
        match = re.match(r"c(copy\d|dut) (e\d) 0 \{cx\}$", line)
        if not match:
            lines.append(line)
            continue
        for side in ("a", "b"):
            lines.append(f"x{side}{match.group(1)} {cells.connections(cell, state, match.group(2), side + match.group(2))} "
                         f"{cell.full_name(flavour)}")
    return "\n".join(lines) + "\n"


def test_fitted_xnor2_matches_real_pins(tmp_path):
    """a second simulation of XNOR2xp5 A at R tt, h = 3, where the state used (B = 0) draws 6% less than the
    pin's largest capacitance: the fitted line against real pins with open outputs, like the chain's side loads;
    the effort runs are those of characterise_effort for INVx2 A and XNOR2xp5 A alone"""
    variant = kit_context(tmp_path, names=["INVx2", "XNOR2xp5"])
    inverter, xnor = cells.load_all("R", open(variant.netlist).read(), ("INVx2", "XNOR2xp5"))
    capacitance = effort.measure_capacitance(variant, [inverter, xnor], variant.conditions.supply)
    loads = lambda cell, state: effort.state_capacitance(capacitance[cell.name], state.pin, state.label)

    states = xnor.side_states()["A"]
    choice = effort.run_effort(variant, [(xnor, state, loads(xnor, state), (effort.CHOICE_FANOUT,)) for state in states],
                               TAU, "choice")
    side = effort.slowest({state.label: choice[("XNOR2xp5", "A", state.label, effort.CHOICE_FANOUT)].delay
                           for state in states})
    state = next(state for state in states if state.label == side)
    assert side == "B=0"
    fanouts = tuple(fanout for fanout in effort.FANOUTS if fanout != effort.CHOICE_FANOUT)
    inverter_state = inverter.side_states()["A"][0]
    runs = effort.run_effort(variant, [(inverter, inverter_state, loads(inverter, inverter_state), effort.FANOUTS),
                                       (xnor, state, loads(xnor, state), fanouts)], TAU)
    runs.update(choice)
    line = lambda cell, label: effort.fit_line(effort.FANOUTS, [runs[(cell, "A", label, fanout)].delay
                                                                for fanout in effort.FANOUTS])
    tau, _ = line("INVx2", "none")
    g, p = effort.effort_parameters(tau, *line("XNOR2xp5", side))

    point = effort.effort_point(0.35, 3, loads(xnor, state), 400e-12)
    deck = real_pin_deck(effort.render_effort(variant, xnor, state, loads(xnor, state), [point]), xnor, state, "R")
    session = simulate.Session("pins", deck, list(variant.inputs), {0: effort.EFFORT_MEASURES}, simulate.osdi_module())
    variant.sessions([session])
    values = session.results[0]
    real = (values["out_first"] - values["in_first"] + values["out_second"] - values["in_second"]) / 2
    # the pin's largest capacitance put the capacitor deck 4.2% above the real pins, the state's own 0.9%
    assert effort.predicted_delay(tau, g, p, 3) == pytest.approx(real, rel=0.025, abs=0)
