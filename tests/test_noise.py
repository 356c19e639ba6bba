import math
from string import Template

import numpy as np
import pytest

from strobe_dll import noise, spice

PERIOD = 312.5e-12
CASES = spice.ROOT / "tests" / "cases"
RESISTANCE = 10e3
CAPACITANCE = 10e-15
VDD = 0.7
TEMP = 25.0


def square(period, rise_at, fall_at, count, step=0.1e-12, edge=10e-12):
    """A wave that rises through VDD / 2 at rise_at and falls through it at fall_at in every period."""
    time = np.arange(0.0, count * period, step)
    phase = time % period
    up = np.clip((phase - rise_at) / edge + 0.5, 0, 1)
    down = np.clip((phase - fall_at) / edge + 0.5, 0, 1)
    wave = VDD * np.where(rise_at < fall_at, up - down, up - down + 1)
    return time, wave


def edge_table(rises, falls):
    return {"rise": np.asarray(rises, dtype=float), "fall": np.asarray(falls, dtype=float)}


# reference and shifts

def test_reference_edges_of_a_periodic_wave():
    found = edge_table([100e-12 + cycle * PERIOD for cycle in range(4)],
                       [250e-12 + cycle * PERIOD for cycle in range(4)])
    assert noise.reference_edges(found, PERIOD, PERIOD) == {"rise": pytest.approx(100e-12 + PERIOD),
                                                            "fall": pytest.approx(250e-12 + PERIOD)}


def test_a_reference_that_drifts_or_lacks_an_edge_fails():
    drifting = edge_table([100e-12 + cycle * (PERIOD + 0.2e-12) for cycle in range(4)],
                          [250e-12 + cycle * PERIOD for cycle in range(4)])
    with pytest.raises(spice.SimulationError):
        noise.reference_edges(drifting, PERIOD, PERIOD)
    short = edge_table([100e-12 + cycle * PERIOD for cycle in range(2)],
                       [250e-12 + cycle * PERIOD for cycle in range(4)])
    with pytest.raises(spice.SimulationError):
        noise.reference_edges(short, PERIOD, PERIOD)


def test_shift_of_the_edge_after_a_kick_by_direction_and_sign():
    free = edge_table([100e-12 + cycle * PERIOD for cycle in range(3)],
                      [250e-12 + cycle * PERIOD + 0.1e-12 * cycle for cycle in range(3)])
    found = edge_table([100e-12, 100e-12 + PERIOD - 0.3e-12, 100e-12 + 2 * PERIOD],
                       [250e-12, 250e-12 + PERIOD + 0.6e-12, 250e-12 + 2 * PERIOD + 0.2e-12])
    assert noise.shift_after(found, free, "rise", 90e-12 + PERIOD, PERIOD) == pytest.approx(-0.3e-12)
    assert noise.shift_after(found, free, "fall", 90e-12 + PERIOD, PERIOD) == pytest.approx(0.5e-12)
    assert noise.shift_after(found, free, "rise", 120e-12 + PERIOD, PERIOD) == pytest.approx(0.0, abs=1e-18)


def test_no_edge_after_a_kick_fails():
    found = edge_table([100e-12], [250e-12])
    with pytest.raises(spice.SimulationError):
        noise.shift_after(found, found, "rise", 200e-12, PERIOD)
    with pytest.raises(spice.SimulationError):
        noise.shift_after(found, edge_table([], [250e-12]), "rise", 50e-12, PERIOD)


def kick_runs(reference, kicks, rise_shifts, fall_shifts, cycles=6):
    """Edges of a kick-free run with some solver wobble, and of a kicked run with the given shifts on the
    edges after the sampled kicks."""
    wobble = 0.05e-12 * np.sin(np.arange(-1, cycles))
    rises = reference["rise"] + PERIOD * np.arange(-1, cycles) + wobble
    falls = reference["fall"] + PERIOD * np.arange(-1, cycles) - wobble
    free = edge_table(rises, falls)
    shifted = {"rise": rises.copy(), "fall": falls.copy()}
    for edge, shifts in (("rise", rise_shifts), ("fall", fall_shifts)):
        own = sorted((kick for kick in kicks if kick.sample and kick.edge == edge), key=lambda kick: kick.time)
        for kick, shift in zip(own, shifts):
            index = np.nonzero(shifted[edge] > kick.time)[0][0]
            shifted[edge][index] += shift
    return edge_table(shifted["rise"], shifted["fall"]), free


def test_sensitivity_reads_each_kick_on_its_own_edge():
    reference = {"rise": 100e-12 + PERIOD, "fall": 250e-12 + PERIOD}
    windows = {"rise": (60e-12 + PERIOD, 99e-12 + PERIOD), "fall": (200e-12 + PERIOD, 249e-12 + PERIOD)}
    charge = 1e-16
    kicks = noise.schedule("x", windows, charge, PERIOD, count=3)
    rise_gamma, fall_gamma = np.array([1e3, 4e3, 2e3]), np.array([-5e3, -1e3, -3e3])
    found, free = kick_runs(reference, kicks, rise_gamma * charge, fall_gamma * charge)
    result = noise.node_sensitivity("x", found, free, reference, kicks, windows, PERIOD)
    assert result.gamma["rise"] == pytest.approx(rise_gamma, rel=1e-6)
    assert result.gamma["fall"] == pytest.approx(fall_gamma, rel=1e-6)
    assert np.all((result.times["rise"] > windows["rise"][0]) & (result.times["rise"] < windows["rise"][1]))
    assert np.all((result.times["fall"] > windows["fall"][0]) & (result.times["fall"] < windows["fall"][1]))
    assert result.linger == pytest.approx(0.0, abs=1e-9)


def test_a_kick_that_lingers_fails():
    reference = {"rise": 100e-12 + PERIOD, "fall": 250e-12 + PERIOD}
    windows = {"rise": (60e-12 + PERIOD, 99e-12 + PERIOD), "fall": (200e-12 + PERIOD, 249e-12 + PERIOD)}
    charge = 1e-16
    kicks = noise.schedule("x", windows, charge, PERIOD, count=2)
    found, free = kick_runs(reference, kicks, [4e-13, 4e-13], [3e-13, 3e-13])
    found["fall"][1] += 2e-13
    with pytest.raises(spice.SimulationError):
        noise.node_sensitivity("x", found, free, reference, kicks, windows, PERIOD)


def test_only_the_linger_node_gets_the_lone_kick():
    windows = {"rise": (60e-12 + PERIOD, 99e-12 + PERIOD), "fall": (200e-12 + PERIOD, 249e-12 + PERIOD)}
    with_linger = noise.schedule("x", windows, 1e-17, PERIOD, count=3)
    without = noise.schedule("x", windows, 1e-17, PERIOD, count=3, linger=False)
    assert len(with_linger) == 7 and not with_linger[0].sample
    assert len(without) == 6 and all(kick.sample for kick in without)
    assert [kick.time + PERIOD for kick in without] == pytest.approx([kick.time for kick in with_linger[1:]])
    assert windows["rise"][0] < without[0].time < windows["rise"][1]


def test_staggered_kicks_take_one_node_a_cycle():
    windows = {"rise": (60e-12 + PERIOD, 99e-12 + PERIOD), "fall": (200e-12 + PERIOD, 249e-12 + PERIOD)}
    charges = {"x": 1e-17, "y": 2e-17, "z": 3e-17}
    found = noise.staggered({node: windows for node in charges}, charges, PERIOD, count=3, linger="y")
    cycles = {node: sorted({math.floor((kick.time - PERIOD) / PERIOD) for kick in kicks})
              for node, kicks in found.items()}
    assert cycles == {"x": [0, 1, 2], "y": [3, 4, 5, 6], "z": [7, 8, 9]}
    assert [kick.sample for kick in found["y"]].count(False) == 1 and not found["y"][0].sample
    assert all(kick.charge == charges[node] for node, kicks in found.items() for kick in kicks)
    alone = noise.schedule("z", windows, 3e-17, PERIOD, count=3, linger=False)
    assert [kick.time for kick in found["z"]] == pytest.approx([kick.time + 7 * PERIOD for kick in alone])
    noise.pwl([kick for kicks in found.values() for kick in kicks])


def test_a_node_inside_the_staggered_run_reads_no_linger_from_the_next_node():
    reference = {"rise": 100e-12 + PERIOD, "fall": 250e-12 + PERIOD}
    windows = {"rise": (60e-12 + PERIOD, 99e-12 + PERIOD), "fall": (200e-12 + PERIOD, 249e-12 + PERIOD)}
    charges = {"x": 1e-16, "z": 1e-16}
    schedules = noise.staggered({node: windows for node in charges}, charges, PERIOD, count=2, linger="x")
    kicks = [kick for found in schedules.values() for kick in found]
    found, free = kick_runs(reference, kicks, [2e-13, 3e-13, 4e-13, 5e-13], [-1e-13, -2e-13, -3e-13, -4e-13],
                            cycles=7)
    first = noise.node_sensitivity("x", found, free, reference, schedules["x"], windows, PERIOD, trailing=False)
    assert first.gamma["rise"] == pytest.approx([2e3, 3e3], rel=1e-6)
    assert first.linger == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(spice.SimulationError):
        noise.node_sensitivity("x", found, free, reference, schedules["x"], windows, PERIOD, trailing=True)
    last = noise.node_sensitivity("z", found, free, reference, schedules["z"], windows, PERIOD, trailing=True)
    assert last.gamma["fall"] == pytest.approx([-3e3, -4e3], rel=1e-6)
    assert last.linger == pytest.approx(0.0, abs=1e-9)
    inside = noise.node_sensitivity("z", found, free, reference, schedules["z"], windows, PERIOD, trailing=False)
    assert math.isnan(inside.linger)


def test_kicks_that_overlap_fail():
    kicks = [noise.Kick("x", 100e-12, 1e-17, "rise"), noise.Kick("x", 101e-12, 1e-17, "rise")]
    with pytest.raises(ValueError):
        noise.pwl(kicks)


def test_kick_pulse_carries_its_charge():
    text = noise.pwl([noise.Kick("x", 100e-12, 3e-17, "rise")])
    values = [float(word) for word in text[4:-1].split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(currents, times) == pytest.approx(3e-17)


def test_window_covers_the_transition_and_stops_at_its_bounds():
    time, wave = square(PERIOD, 100e-12, 250e-12, 3)
    start, end = noise.transition_window(time, wave, 150e-12 + PERIOD, 300e-12 + PERIOD, VDD / 2)
    assert 240e-12 + PERIOD < start < 245e-12 + PERIOD
    assert 252e-12 + PERIOD < end < 256e-12 + PERIOD
    with pytest.raises(spice.SimulationError):
        noise.transition_window(time, np.full_like(time, VDD), 150e-12, 300e-12, VDD / 2)


# integrals

def test_grid_weights_cut_to_the_windows():
    widths = noise.grid_weights([1.0, 2.0, 3.0, 11.0, 12.0], [(0.5, 3.5), (10.5, 12.5)])
    assert widths == pytest.approx([1.0, 1.0, 1.0, 1.0, 1.0])
    with pytest.raises(ValueError):
        noise.grid_weights([2.0, 1.0], [(0.0, 3.0)])


def test_overlapping_windows_count_once():
    widths = noise.grid_weights([1.0, 2.0, 3.0], [(0.5, 2.5), (1.5, 3.5), (0.5, 2.5)])
    assert widths == pytest.approx([1.0, 1.0, 1.0])
    assert noise.union([(3.0, 4.0), (0.0, 1.0), (0.5, 2.0)]) == [(0.0, 2.0), (3.0, 4.0)]


def test_thermal_variance_is_gamma_squared_times_half_the_density():
    assert noise.thermal_variance([2e3, 1e3], [4e-24, 8e-24], [1e-12, 2e-12]) == pytest.approx(
        (4e6 * 4e-24 / 2 * 1e-12) + (1e6 * 8e-24 / 2 * 2e-12))


def test_flicker_variance_adds_amplitudes_over_the_cycle():
    found = noise.flicker_variance([1e3, -1e3], [1e-22, 1e-22], [1e-12, 1e-12], (1e6, 1e9))
    assert found == pytest.approx(0.0, abs=1e-60)
    found = noise.flicker_variance([1e3, 1e3], [1e-22, 4e-22], [1e-12, 1e-12], (1e6, 1e9))
    assert found == pytest.approx((1e3 * 1e-11 * 1e-12 + 1e3 * 2e-11 * 1e-12) ** 2 * 1e6 * math.log(1e3))
    with pytest.raises(ValueError):
        noise.flicker_variance([1.0], [1.0], [1.0], (1e9, 1e6))


def test_worse_edge_in_both_orders():
    assert noise.worse_edge({"rise": 0.3e-12, "fall": 0.2e-12}) == "rise"
    assert noise.worse_edge({"rise": 0.2e-12, "fall": 0.3e-12}) == "fall"
    with pytest.raises(ValueError):
        noise.worse_edge({"rise": 0.2e-12})
    with pytest.raises(ValueError):
        noise.worse_edge({"rise": 0.2e-12, "fall": float("nan")})


def test_stack_node_takes_gamma_by_conductance():
    elements = ["n.x.top y g mid vss nmos_slvt nfin=4", "n.x.bottom mid g vss vss nmos_slvt nfin=4"]
    conductance = np.array([[3.0, 1.0], [1.0, 0.0]])
    weights = noise.node_weights(elements, {"y": None}, conductance, ["mid"])
    assert weights["mid"]["y"] == pytest.approx([0.75, 1.0])
    gammas = {"y": np.array([2e3, 2e3])}
    assert noise.channel_gamma(elements[0], weights, gammas) == pytest.approx([500.0, 0.0])
    assert noise.channel_gamma(elements[1], weights, gammas) == pytest.approx([1500.0, 2000.0])


def test_candidates_reach_through_stacks_only():
    elements = ["n.x.top y g mid vss nmos_slvt nfin=4", "n.x.bottom mid g vss vss nmos_slvt nfin=4",
                "n.x.other z g vss vss nmos_slvt nfin=4"]
    assert noise.candidates(elements, {"y": None}) == elements[:2]
    assert noise.reached_nodes(elements[:2], {"y": None}, ["mid"]) == [{"y"}, {"y"}]


def flat_sensitivity(node, rise, fall, windows):
    found = noise.Sensitivity(node, windows=windows)
    for edge, value in (("rise", rise), ("fall", fall)):
        start, end = windows[edge]
        found.times[edge] = start + (np.arange(4) + 0.5) * (end - start) / 4
        found.gamma[edge] = np.full(4, value)
    return found


def test_estimate_of_a_resistor_on_a_kicked_node_by_edge():
    windows = {"rise": (100e-12, 120e-12), "fall": (250e-12, 260e-12)}
    sensitivities = {"n": flat_sensitivity("n", 2e3, 4e3, windows)}
    density = 4e-24

    def bias(times):
        return {"src": np.full(len(times), 0.7), "n": np.full(len(times), 0.3), "0": np.zeros(len(times))}

    def densities(rows):
        assert all(voltages == [0.7, 0.3] for _, voltages in rows)
        return np.full((len(rows), len(noise.NOISE_FREQUENCIES)), density)

    found = noise.estimate(["r.x.r1 src n 10k"], sensitivities, bias, densities, (1e6, 1.6e9))
    assert found.sigma["rise"] == pytest.approx(math.sqrt(2e3 ** 2 * density / 2 * 20e-12))
    assert found.sigma["fall"] == pytest.approx(math.sqrt(4e3 ** 2 * density / 2 * 10e-12))
    assert found.sigma["flicker_rise"] == 0.0
    assert noise.worse_edge(found.sigma) == "fall"


def test_node_shares_of_two_independent_nodes():
    windows = {"rise": (100e-12, 120e-12), "fall": (250e-12, 260e-12)}
    sensitivities = {"n": flat_sensitivity("n", 2e3, 2e3, windows), "m": flat_sensitivity("m", 1e3, 1e3, windows)}

    def bias(times):
        return {name: np.full(len(times), 0.3) for name in ("a", "b", "n", "m", "0")}

    def densities(rows):
        return np.full((len(rows), len(noise.NOISE_FREQUENCIES)), 4e-24)

    elements = ["r.x.r1 a n 10k", "r.x.r2 b m 10k"]
    total = noise.estimate(elements, sensitivities, bias, densities, (1e6, 1.6e9))
    shares = noise.node_shares(elements, sensitivities, bias, densities, (1e6, 1.6e9), total)
    assert shares["n"] == pytest.approx({"rise": 0.8, "fall": 0.8})
    assert shares["m"] == pytest.approx({"rise": 0.2, "fall": 0.2})


def test_runner_reuses_densities(monkeypatch, tmp_path):
    decks = []

    def run(env, name, body, **options):
        count = body.count(".noise") + body.count("noise v(")
        decks.append(count)
        log = "\n".join(f'"noise_{index} ' + " ".join(["1E-12"] * len(noise.NOISE_FREQUENCIES)) + '"'
                        for index in range(count))
        return spice.Run(tmp_path, log, {})

    monkeypatch.setattr(noise.spice, "run", run)
    runner = noise.Runner(None)
    line = "n.x.a d g s vss nmos_slvt nfin=4"
    rows = [(line, [0.1 * step, 0.2, 0.0, 0.0]) for step in range(12)]
    assert runner.densities(rows).shape == (12, len(noise.NOISE_FREQUENCIES))
    assert sorted(decks) == [2, 10] and runner.runs == 2
    assert runner.densities(rows[3:5] + rows[:1]).shape == (3, len(noise.NOISE_FREQUENCIES))
    assert runner.runs == 2 and len(decks) == 2


def test_estimate_without_an_element_on_a_kicked_node_fails():
    windows = {"rise": (100e-12, 120e-12), "fall": (250e-12, 260e-12)}
    with pytest.raises(ValueError):
        noise.estimate(["r.x.r1 src m 10k"], {"n": flat_sensitivity("n", 1.0, 1.0, windows)}, None, None,
                       (1e6, 1e9))


def test_equal_biases_share_one_noise_run():
    line = "n.x.a d g s vss nmos_slvt nfin=4"
    unique, index = noise.dedupe([(line, [0.1, 0.2, 0.0, 0.0]), (line, [0.3, 0.2, 0.0, 0.0]),
                                  ("n.y.b d g s vss nmos_slvt nfin=4", [0.10001, 0.2, 0.0, 0.0])])
    assert len(unique) == 2 and index == [0, 1, 0]


# noise decks

def test_noise_lines_are_read_and_squared():
    log = '"noise_0 1E-12 1E-12 1E-12 2E-12 1E-12 1E-12 1E-12"\n"noise_1 3E-12 2E-12 2E-12 2E-12 2E-12 2E-12 2E-12"\n'
    densities = noise.read_noise(log, 2)
    assert densities[1, 0] == pytest.approx(9e-24)
    thermal, flicker = noise.split_density(densities)
    assert thermal == pytest.approx([1e-24, 4e-24])
    assert flicker == pytest.approx([3e-24, 0.0])


def test_flicker_that_is_not_one_over_f_fails():
    pink = np.array([[1e-21 + 1e-24, 1e-22 + 1e-24] + [1e-24] * 5])
    thermal, flicker = noise.split_density(pink)
    assert flicker == pytest.approx([1e-22])
    with pytest.raises(spice.SimulationError):
        noise.split_density(np.array([[1e-20 + 1e-24, 1e-22 + 1e-24] + [1e-24] * 5]))


def test_a_missing_or_garbled_noise_line_fails():
    with pytest.raises(spice.SimulationError):
        noise.read_noise('"noise_0 1E-12 1E-12 1E-12 1E-12 1E-12 1E-12 1E-12"\n', 2)
    with pytest.raises(spice.SimulationError):
        noise.read_noise('"noise_0 1E-12 nan? 1E-12"\n', 1)
    with pytest.raises(spice.SimulationError):
        noise.read_noise('"noise_0 1E-12 1E-12"\n', 1)


def test_noise_instance_holds_every_terminal():
    lines = noise.noise_instance(3, "n.xslave.xcell0.nfp1 xslave.out0 xslave.xcell0.in vdd vdd pmos_slvt nfin=4",
                                 [0.2, 0.3, 0.7, 0.7])
    assert lines[:4] == ["Vb3_0 h3_0 0 0.200000", "Vb3_1 h3_1 0 0.300000", "Vb3_2 h3_2 0 0.700000",
                         "Vb3_3 h3_3 0 0.700000"]
    assert "N3 m3 h3_1 h3_2 h3_3 pmos_slvt nfin=4" in lines
    with pytest.raises(ValueError):
        noise.device_terminals("c.x.cw1 a vss 1f")


def test_source_table_round_trip_and_garbled_rows(tmp_path):
    found = noise.Estimate({"n.a": {"thermal_rise": 4e-26, "flicker_rise": 0.0, "thermal_fall": 1e-26,
                                    "flicker_fall": 0.0},
                            "n.b": {"thermal_rise": 1e-26, "flicker_rise": 0.0, "thermal_fall": 9e-26,
                                    "flicker_fall": 1e-28}}, {})
    rows = noise.source_table(found, tmp_path / "sources.csv")
    assert [row["source"] for row in rows] == ["n.b", "n.a"]
    read = noise.read_source_table(tmp_path / "sources.csv")
    assert read[0]["thermal_fall"] == pytest.approx(0.3, rel=1e-5)
    (tmp_path / "bad.csv").write_text("source,thermal_rise,flicker_rise,thermal_fall,flicker_fall\nn.a,x,0,0,0\n")
    with pytest.raises(ValueError):
        noise.read_source_table(tmp_path / "bad.csv")
    (tmp_path / "empty.csv").write_text("source,thermal_rise,flicker_rise,thermal_fall,flicker_fall\n")
    with pytest.raises(ValueError):
        noise.read_source_table(tmp_path / "empty.csv")


# the slave path

def test_the_strobe_window_starts_with_y():
    time, y = square(PERIOD, 100e-12, 250e-12, 3, edge=4e-12)
    phase = time % PERIOD
    up = np.clip((phase - 112e-12) / 30e-12 + 0.5, 0, 1)
    down = np.clip((phase - 262e-12) / 2e-12 + 0.5, 0, 1)
    table = {"time": time, "xslave.y": y, "strobe": VDD * (up - down)}
    reference = {"rise": 112e-12 + PERIOD, "fall": 262e-12 + PERIOD}
    plain = noise.edge_windows(table, "strobe", reference, PERIOD, VDD / 2)
    assert plain["rise"][1] < 280e-12
    found = noise.path_windows(table, "strobe", reference, PERIOD, VDD / 2)
    assert 90e-12 + PERIOD < found["rise"][0] < found["rise"][1] < reference["rise"]
    assert found["fall"] == pytest.approx(plain["fall"])


def test_lock_codes_and_path_nodes():
    assert noise.LOCK["tt_0p70v_25c"] == (0, 15)
    assert list(noise.path_nodes(15)) == [
        "xslave.xcell0.x", "xslave.xcell0.in", "xslave.out0", "xslave.out1", "xslave.xcell2.t", "xslave.ret_a2",
        "xslave.ret_a1", "xslave.ret_a0", "xslave.xinterp.ntail_a", "xslave.xinterp.ptail_a", "xslave.y", "strobe"]
    assert list(noise.path_nodes(29)) == [
        "xslave.xcell0.x", "xslave.xcell0.in", "xslave.out0", "xslave.out1", "xslave.out2", "xslave.out3",
        "xslave.xcell3.t", "xslave.xcell4.t", "xslave.ret_b3", "xslave.ret_b2", "xslave.ret_b1", "xslave.ret_b0",
        "xslave.ret_a4", "xslave.ret_a3", "xslave.ret_a2", "xslave.ret_a1", "xslave.ret_a0",
        "xslave.xinterp.ntail_b", "xslave.xinterp.ptail_b", "xslave.xinterp.ntail_a", "xslave.xinterp.ptail_a",
        "xslave.y", "strobe"]
    assert list(noise.path_nodes(2)) == [
        "xslave.xcell0.x", "xslave.xcell0.in", "xslave.out0", "xslave.xcell0.t", "xslave.xcell1.t",
        "xslave.ret_a0", "xslave.ret_b1", "xslave.ret_b0", "xslave.xinterp.ntail_a", "xslave.xinterp.ptail_a",
        "xslave.xinterp.ntail_b", "xslave.xinterp.ptail_b", "xslave.y", "strobe"]
    assert noise.path_nodes(2)["xslave.out0"] == "forward" and noise.path_nodes(2)["strobe"] == "strobe"


def test_a_tap_with_one_unit_or_none_is_left_out_with_its_tails():
    assert list(noise.path_nodes(0)) == ["xslave.xcell0.x", "xslave.xcell0.in", "xslave.xcell0.t", "xslave.ret_a0",
                                         "xslave.xinterp.ntail_a", "xslave.xinterp.ptail_a", "xslave.y", "strobe"]
    assert "xslave.xcell1.t" not in noise.path_nodes(32)
    assert "xslave.xcell2.t" not in noise.path_nodes(8) and "xslave.out1" not in noise.path_nodes(8)
    assert "xslave.xcell1.t" not in noise.path_nodes(15) and "xslave.ret_b0" not in noise.path_nodes(15)
    assert "xslave.xinterp.ntail_b" not in noise.path_nodes(15) and "xslave.xinterp.ptail_b" in noise.path_nodes(14)
    assert "xslave.xinterp.ntail_b" not in noise.path_nodes(0) and "xslave.xinterp.ptail_a" not in noise.path_nodes(8)
    assert "xslave.xcell1.t" in noise.path_nodes(14)
    assert all(role in noise.CHARGE_C for code in range(33) for role in noise.path_nodes(code).values())


def test_tails_take_the_windows_of_y():
    time, wave = square(PERIOD, 100e-12, 250e-12, 3)
    table = {"time": time, "xslave.y": wave, "xslave.xinterp.ntail_a": np.full_like(time, 1e-3)}
    reference = {"rise": 110e-12 + PERIOD, "fall": 260e-12 + PERIOD}
    found = noise.path_windows(table, "xslave.xinterp.ntail_a", reference, PERIOD, VDD / 2)
    assert found == noise.edge_windows(table, "xslave.y", reference, PERIOD, VDD / 2)


def test_stage_of_a_source():
    assert [noise.stage_of(name) for name in ("n.xslave.xcell0.nep1", "n.xslave.xcell0.ngn2", "n.xslave.xcell1.nfn2",
                                              "n.xslave.xcell2.nt0", "n.xslave.xcell2.nb1p", "n.xslave.xcell2.ntp1",
                                              "n.xslave.xcell0.nrn1", "n.xslave.xcell1.npp2",
                                              "n.xslave.xinterp.x3.nia", "n.xslave.xbuffer.np",
                                              "n.xregister.nn1")] == [
        "entry", "entry", "forward", "forward", "forward", "turn", "return", "return", "interpolator",
        "strobe buffer", "other"]


def test_slave_instance_ties_the_code_bits():
    words = noise.slave_instance(15, 0).split()
    assert words[3:8] == ["vss", "vdd", "vdd", "vss", "vss"]
    assert words[8:16] == ["vdd"] + ["vss"] * 7
    assert words[16:18] == ["vss", "vss"]


# known answer

def rc_env(tmp_path, capacitance):
    period = 16 * RESISTANCE * capacitance
    header = tmp_path / "header.sp"
    header.write_text(f".temp {TEMP}\n.param vdd={VDD}\n.param fwck={1 / period:.6e}\n")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text("* no cells\n")
    return spice.Env(header, netlist, tmp_path, "rc", VDD, TEMP, {"fwck": 1 / period})


def rc_sigma(tmp_path, capacitance):
    env = rc_env(tmp_path, capacitance)
    period, tau = env.period, RESISTANCE * capacitance
    first = 100e-12
    template = Template((CASES / "noise_rc.sp").read_text())

    def text(kicks, stop, probes):
        return template.substitute(first=f"{first:.6e}", width=f"{period / 2 - 1e-12:.6e}", period=f"{period:.6e}",
                                   resistance=f"{RESISTANCE:g}", capacitance=f"{capacitance:.6e}",
                                   kicks=noise.kick_sources(kicks), stop=f"{stop:.6e}",
                                   probes=" ".join(f"v({probe})" for probe in probes))

    # Gamma reaches back from the crossing as exp(-(t_c - tau) / RC), so six time constants hold it all
    def windows(table, node, reference, period, level):
        return {edge: (reference[edge] - 6 * tau, reference[edge] - 0.2e-12) for edge in noise.EDGES}

    kicked = noise.Kicked(env, text, "n", VDD / 2)
    found, _, _, _ = noise.kick_estimate(kicked, {"n": 5e-17}, ["r.x.r1 src n 10k"], first + 1.5 * period, count=20,
                                      windows=windows)
    slope = VDD / 2 / tau
    expected = math.sqrt(noise.BOLTZMANN * (TEMP + 273.15) / capacitance) / slope
    return found, expected


@pytest.mark.parametrize("scale", [1, 2])
def test_rc_node_gives_kt_over_c_at_its_crossing(tmp_path, scale):
    found, expected = rc_sigma(tmp_path, scale * CAPACITANCE)
    for edge in noise.EDGES:
        assert found.sigma[edge] == pytest.approx(expected, rel=0.2)
        assert found.sigma[f"flicker_{edge}"] == pytest.approx(0.0, abs=1e-6 * expected)
    print(f"C x {scale}: closed form {expected * 1e12:.4f} ps, estimate rise {found.sigma['rise'] * 1e12:.4f} ps, "
          f"fall {found.sigma['fall'] * 1e12:.4f} ps")


# lock code

def test_rising_delay_reads_the_strobe_after_wck():
    time, wck = square(PERIOD, 20e-12, 20e-12 + PERIOD / 2, 4)
    _, strobe = square(PERIOD, 98.5e-12, 110e-12 + PERIOD / 2, 4)
    table = {"time": time, "wck": wck, "strobe": strobe}
    assert noise.rising_delay(table, PERIOD, PERIOD, VDD / 2) == pytest.approx(78.5e-12, abs=0.05e-12)
    late = {"time": time, "wck": strobe, "strobe": wck}
    assert noise.rising_delay(late, PERIOD, PERIOD, VDD / 2) == pytest.approx(PERIOD - 78.5e-12, abs=0.05e-12)
    with pytest.raises(spice.SimulationError):
        noise.rising_delay(table, PERIOD, 2.5 * PERIOD, VDD / 2)
    drifting = dict(table, strobe=np.where(time > 2 * PERIOD, np.roll(strobe, 20), strobe))
    with pytest.raises(spice.SimulationError):
        noise.rising_delay(drifting, PERIOD, PERIOD, VDD / 2)


def test_the_slave_holds_inside_the_hysteresis():
    assert noise.holds_slave(2, 4 * 2.54)
    assert noise.holds_slave(28, 4 * 28.21)
    assert not noise.holds_slave(29, 4 * 28.21)
    assert not noise.holds_slave(15, 4 * 15.625)
    assert not noise.holds_slave(15, 4 * 14.375)


def test_a_held_code_off_the_crossing_fails_the_bench(monkeypatch):
    env = spice.Env(None, None, None, "ff_0p735v_m40c", VDD, TEMP, {"fwck": 1 / PERIOD})
    monkeypatch.setattr(noise, "quarter_crossing", lambda env, band, code, bench: 28.21)
    assert noise.check_lock_code(env, 0, 28, "noise") == pytest.approx(28.21)
    with pytest.raises(spice.SimulationError):
        noise.check_lock_code(env, 0, 29, "noise")

    def outside(env, band, code, bench):
        raise ValueError("the quarter lies outside the delays")

    monkeypatch.setattr(noise, "quarter_crossing", outside)
    with pytest.raises(spice.SimulationError):
        noise.check_lock_code(env, 0, 28, "noise")
