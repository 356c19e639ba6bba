from pathlib import Path

import numpy as np
import pytest

from strobe_dll import mismatch, spice

PS = 1e-12
CELLS = Path(__file__).resolve().parent.parent / "cells"

LIBRARY = """
.subckt inv a y vdd vss
Np y a vdd vdd pmos_slvt nfin=4 $ pull-up
Nn y a vss vss nmos_slvt
+ nfin=2
Cw y vss {cwire}
.ends inv
* two stages
.subckt pair in out vdd vss
X1 in mid vdd vss inv
X2 mid out vdd vss inv
Cg mid 0 1f
.ends
"""


def product_library():
    texts = [(CELLS / f"{name}.sp").read_text() for name in
             ("dcell0", "dcell", "dcei", "strobe_buf", "ckbuf", "bbpd", "master_line", "slave_line")]
    return mismatch.subcircuits(*texts)


def devices(count, fins):
    return [f"n.x.d{index} d g s b nmos_slvt nfin={fins}" for index in range(count)]


# flattening

def test_flatten_maps_ports_and_names_inner_nets_by_path():
    lines = mismatch.flatten(mismatch.subcircuits(LIBRARY), "Xtop a b vdd gnd pair")
    assert lines == [
        "n.xtop.x1.np xtop.mid a vdd vdd pmos_slvt nfin=4",
        "n.xtop.x1.nn xtop.mid a 0 0 nmos_slvt nfin=2",
        "c.xtop.x1.cw xtop.mid 0 {cwire}",
        "n.xtop.x2.np b xtop.mid vdd vdd pmos_slvt nfin=4",
        "n.xtop.x2.nn b xtop.mid 0 0 nmos_slvt nfin=2",
        "c.xtop.x2.cw b 0 {cwire}",
        "c.xtop.cg xtop.mid 0 1f",
    ]


def test_flatten_of_the_product_deck():
    env = spice.Env(Path("header.spice"), Path("cells.spice"), Path("."), "tt", 0.7, 25.0, {"fwck": 3.2e9})
    library = product_library()
    text = mismatch.deck(env, 0, 49, 12, [(0.0, 1)], 0.5e-9, 0.4e-9, 1e-12)
    assert "$" not in text
    assert "PULSE(0 {vdd} 5.000000e-11" in text
    assert "PULSE({vdd} 0 5.000000e-11" in mismatch.deck(env, 0, 49, 12, [(0.0, 1)], 0.5e-9, 0.4e-9, 1e-12,
                                                         falling_first=True)

    lines = mismatch.matched_devices(library, text)
    transistors = [line for line in lines if line.startswith("n.")]
    names = [line.split()[0] for line in transistors]
    assert len(names) == len(set(names))
    assert {name.split(".")[1] for name in names} == set(mismatch.MATCHED)
    assert sum(name.startswith("n.xfeedback.") for name in names) == 4

    values = mismatch.offsets(lines, 3)
    expanded = mismatch.expand(text, library, values)
    offset = [line for line in expanded.splitlines() if "delvtrand=" in line]
    assert len(offset) == len(transistors)
    assert "Xdetector ref fb" in expanded and "Xregister strobe" in expanded
    assert not any(line.lower().startswith(("xmaster", "xslave", "xfeedback", "xreference"))
                   for line in expanded.splitlines())


def test_the_deck_stops_once_fb_is_high_after_the_window():
    env = spice.Env(Path("header.spice"), Path("cells.spice"), Path("."), "tt", 0.7, 25.0, {"fwck": 3.2e9})
    text = mismatch.deck(env, 0, 49, 12, [(0.0, 1)], 0.5e-9, 0.4e-9, 1.5e-12)
    lines = text.splitlines()
    assert ".tran 1p 5.000000e-10 0 1.500e-12 uic" in lines
    stop = lines.index("stop when v(fb) > 0.525 when time > 4.000000e-10")
    assert lines[stop + 1] == "run"
    assert lines.index(spice.END_OF_RUN) > lines.index("wrdata edges.txt v(wck) v(ref) v(fb) v(strobe)") > stop


class Recorded(mismatch.Bench):
    """A bench whose nominal runs return delays from a table and record their order."""

    def __init__(self, delays, period=312.5e-12):
        env = spice.Env(Path("header.spice"), Path("cells.spice"), Path("."), "tt", 0.7, 25.0,
                        {"fwck": 1 / period})
        super().__init__(env, {})
        self.delays, self.calls = delays, []

    def master(self, band, code, limit):
        self.calls.append((band, code))
        return self.delays[band, code]


def test_lock_skips_the_code_0_run_of_a_band_that_misses_the_period():
    bench = Recorded({(0, 0): 110e-12, (0, 128): 320e-12, (1, 0): 140e-12, (1, 128): 361e-12})
    start, dm0, step = bench.lock()
    assert bench.calls == [(0, 128), (1, 128), (1, 0)]
    assert (start.band, start.lock_code) == (1, 100)
    assert dm0 == {1: 140e-12}
    assert step[1] == pytest.approx(221e-12 / 128)


def test_lock_stays_in_the_first_band_that_reaches_the_period():
    bench = Recorded({(0, 0): 192.4e-12, (0, 128): 401.2e-12})
    start, _, _ = bench.lock()
    assert bench.calls == [(0, 128), (0, 0)]
    assert (start.band, start.lock_code) == (0, 74)


def test_lock_fails_when_no_band_reaches_the_period():
    bench = Recorded({(band, 128): 300e-12 for band in mismatch.BANDS})
    with pytest.raises(ValueError, match="no band"):
        bench.lock()
    assert bench.calls == [(band, 128) for band in mismatch.BANDS]


def test_nominal_runs_keep_1_ps_and_seed_runs_take_the_ceiling_given(monkeypatch):
    bench = Recorded({})
    runs = []
    monkeypatch.setattr(mismatch.Bench, "run", lambda self, *args, **kwargs: runs.append((args, kwargs)) or
                        (312e-12, 78e-12))
    mismatch.Bench.master(bench, 0, 128, 0.75e-9)
    bench.quarter(0, 74, 3, 1.2e-12)
    assert runs[0][0][8] == mismatch.NOMINAL_CEILING_S == 1e-12
    assert runs[1][0][8] == 1.2e-12
    assert runs[1][1]["earliest"] == pytest.approx(0.75 * 312.5e-12)


def test_only_the_quarter_runs_leave_idle_cells_out(monkeypatch):
    bench = Recorded({})
    runs = []
    monkeypatch.setattr(mismatch.Bench, "run", lambda self, *args, **kwargs: runs.append(kwargs) or
                        (312e-12, 78e-12))
    mismatch.Bench.master(bench, 0, 0, 0.33e-9)
    bench.quarter(0, 57, 3, 1.5e-12)
    assert runs[0].get("idle", ()) == ()
    assert runs[1]["idle"] == list(range(9, 17))


@pytest.mark.parametrize("dm0, ceiling", [(192.43e-12, 1.5e-12), (272.6e-12, 1.5e-12), (140.1e-12, 1.0945e-12)])
def test_seed_ceiling_follows_the_code_0_delay_up_to_1p5_ps(dm0, ceiling):
    assert mismatch.seed_ceiling(dm0) == pytest.approx(ceiling, rel=1e-3)


@pytest.mark.parametrize("dm0", [0.0, -1e-12, float("nan")])
def test_seed_ceiling_of_a_bad_delay_fails(dm0):
    with pytest.raises(ValueError):
        mismatch.seed_ceiling(dm0)


@pytest.mark.parametrize("text, reason", [
    (".subckt inv a y\nNp y a vdd vdd pmos_slvt nfin=1\n", "no .ends"),
    (".subckt inv a y w=1\nNp y a vdd vdd pmos_slvt nfin=1\n.ends\n", "parameters"),
    (".subckt inv a y\nEa y 0 a 0 2\n.ends\n", "does not know"),
    (".subckt inv a y\nNp y a vdd\n.ends\n", "short"),
    (".subckt inv a y\n.include x.sp\n.ends\n", "inside"),
    (".ends\n", "no subcircuit open"),
    ("+ nfin=2\n", "follows no line"),
])
def test_garbled_netlists_fail(text, reason):
    with pytest.raises(ValueError, match=reason):
        mismatch.flatten(mismatch.subcircuits(text), "X1 in out inv")


def test_unknown_cell_and_wrong_node_count_fail():
    library = mismatch.subcircuits(LIBRARY)
    with pytest.raises(ValueError, match="no netlist defines"):
        mismatch.flatten(library, "X1 a b vdd 0 nand")
    with pytest.raises(ValueError, match="ports"):
        mismatch.flatten(library, "X1 a b vdd pair")


def test_a_cell_defined_twice_differently_fails():
    other = LIBRARY.replace("nfin=4", "nfin=6")
    assert mismatch.subcircuits(LIBRARY, LIBRARY)
    with pytest.raises(ValueError, match="twice"):
        mismatch.subcircuits(LIBRARY, other)


# idle cells

@pytest.mark.parametrize("code, first", [(0, 2), (6, 2), (7, 2), (8, 3), (57, 9), (114, 16), (127, 17), (128, 17)])
def test_idle_cells_start_beyond_the_farthest_tap(code, first):
    assert mismatch.idle_cells(code) == list(range(first, 17))


MASTER = ("Xmaster wck gate vss " + " ".join(f"mturn{cell}" for cell in range(17))
          + " " + " ".join(f"men{cell}" for cell in range(17)) + " "
          + " ".join(f"mw{unit}" for unit in range(8)) + " b0 b1 out vdd vss master_line")


def test_idle_cells_are_left_out_and_the_farthest_tap_sees_the_line_end():
    library = product_library()
    full = mismatch.flatten(library, MASTER)
    pruned = mismatch.flatten(mismatch.without_cells(library, list(range(9, 17))), MASTER)

    dropped = [f".xcell{cell}." for cell in range(9, 17)] + [".xdummy."]
    kept = [line for line in full if not any(name in line.split()[0] for name in dropped)]
    # the eight idle cells and the dummy beyond the line
    assert len(full) - len(pruned) == 9 * (24 + 15)
    changed = [(before, after) for before, after in zip(kept, pruned) if before != after]
    assert [line.split()[0] for line, _ in changed] == ["n.xmaster.xcell8.nrp2", "n.xmaster.xcell8.nrn2",
                                                         "n.xmaster.xcell8.npp2", "n.xmaster.xcell8.npn2"]
    assert [after.split()[2] for _, after in changed] == ["vdd", "vdd", "vss", "vss"]
    assert [before.split()[2] for before, _ in changed] == ["xmaster.ret_a9"] * 2 + ["xmaster.ret_b9"] * 2


def test_the_idle_chain_returns_the_line_end_levels():
    # walk the disabled cells from the dummy: each inverts rti onto rto and rpi onto rpo
    definition = product_library()["master_line"]
    cells = {element.split()[0]: element.split() for element in definition.elements}
    level = {"vdd": 1, "vss": 0}
    for name in ["xdummy"] + [f"xcell{cell}" for cell in range(16, 8, -1)]:
        _, _, _, rti, rto, rpi, rpo, *_ = cells[name]
        level[rto], level[rpo] = 1 - level[rti], 1 - level[rpi]
    boundary = cells["xcell8"]
    assert (level[boundary[3]], level[boundary[5]]) == (level["vdd"], level["vss"])


def test_no_idle_cells_leaves_the_library_alone():
    library = product_library()
    assert mismatch.without_cells(library, []) is library


@pytest.mark.parametrize("idle", [[9, 10], [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16], [16, 15]])
def test_idle_cells_must_end_the_line_after_cell_0(idle):
    with pytest.raises(ValueError, match="end of the master line"):
        mismatch.without_cells(product_library(), idle)


@pytest.mark.parametrize("missing", ["xcell3", "xdummy"])
def test_a_master_line_short_of_a_cell_fails(missing):
    library = product_library()
    definition = library["master_line"]
    kept = [line for line in definition.elements if not line.startswith(f"{missing} ")]
    library["master_line"] = mismatch.Subcircuit(definition.ports, kept)
    with pytest.raises(ValueError, match=missing):
        mismatch.without_cells(library, [16])


def test_the_deck_says_which_cells_are_left_out():
    env = spice.Env(Path("header.spice"), Path("cells.spice"), Path("."), "tt", 0.7, 25.0, {"fwck": 3.2e9})
    library = mismatch.without_cells(product_library(), list(range(9, 17)))
    text = mismatch.deck(env, 0, 57, 14, [(0.0, 1)], 0.5e-9, 0.4e-9, 1.5e-12, falling_first=True)
    values = mismatch.offsets(mismatch.matched_devices(library, text), 3)
    expanded = mismatch.expand(text, library, values, list(range(9, 17)))
    assert "master_line, flattened less idle cells 9 to 16" in expanded
    assert "xcell9." not in expanded and "xmaster.xcell8.nrp2" in expanded
    # the dummy cell and its turn gate in each line, less the idle cells and the master's dummy
    assert len(values) == 1270 + 2 * (24 + 6) - 9 * 24


# threshold offsets

def test_each_device_gets_its_own_value():
    values = mismatch.offsets(devices(50, 4), 1)
    assert len(set(values.values())) == 50


def test_sigma_scales_with_one_over_root_fins():
    one = np.array(list(mismatch.offsets(devices(4000, 1), 5).values()))
    four = np.array(list(mismatch.offsets(devices(4000, 4), 5).values()))
    assert one.std() == pytest.approx(25e-3, rel=0.05)
    assert four.std() == pytest.approx(12.5e-3, rel=0.05)
    assert abs(one.mean()) < 2e-3


def test_a_fixed_seed_repeats_and_another_differs():
    lines = devices(20, 2)
    first = mismatch.offsets(lines, 7)
    assert mismatch.offsets(lines, 7) == first
    other = mismatch.offsets(lines, 8)
    assert all(other[name] != first[name] for name in first)


def test_a_device_keeps_its_value_when_others_are_added():
    few = mismatch.offsets(devices(5, 4), 2)
    many = mismatch.offsets(devices(9, 4), 2)
    assert all(many[name] == value for name, value in few.items())


def test_the_nominal_seed_has_no_offset():
    assert set(mismatch.offsets(devices(10, 4), mismatch.NOMINAL_SEED).values()) == {0.0}


def test_offsets_reach_transistors_only():
    lines = mismatch.flatten(mismatch.subcircuits(LIBRARY), "Xtop a b vdd 0 pair")
    values = mismatch.offsets(lines, 1)
    assert len(values) == 4
    written = mismatch.with_offsets(lines, values)
    assert all(("delvtrand=" in line) == line.startswith("n.") for line in written)
    assert float(written[0].split("delvtrand=")[1]) == pytest.approx(values["n.xtop.x1.np"], rel=1e-6)


@pytest.mark.parametrize("line, reason", [
    ("n.x.d0 d g s b nmos_slvt", "no nfin"),
    ("n.x.d0 d g s b nmos_slvt nfin={fins}", "not a number"),
    ("n.x.d0 d g s b nmos_slvt nfin=0", "fins"),
    ("n.x.d0 d g s b nmos_slvt nfin=2 delvtrand=0.01", "already"),
])
def test_bad_devices_fail(line, reason):
    with pytest.raises(ValueError, match=reason):
        mismatch.offsets([line], 1)


def test_no_transistor_fails():
    with pytest.raises(ValueError):
        mismatch.offsets(["c.x.c1 a 0 1f"], 1)


# statistic

def test_statistics_known_answer():
    mean, sigma, worst = mismatch.statistics([1.0, 2.0, 3.0, 4.0, 5.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(np.sqrt(2.5))
    assert worst == pytest.approx(3.0 + 3 * np.sqrt(2.5))


@pytest.mark.parametrize("samples", [[-3.0, 1.0], [1.0, -3.0]])
def test_statistics_takes_the_worse_sign(samples):
    # mean -1, sigma 2 sqrt 2: |-1 - 6 sqrt 2| beats |-1 + 6 sqrt 2|
    assert mismatch.statistics(samples)[2] == pytest.approx(1 + 6 * np.sqrt(2))
    flipped = [-value for value in samples]
    assert mismatch.statistics(flipped)[2] == pytest.approx(1 + 6 * np.sqrt(2))


@pytest.mark.parametrize("samples", [[], [1.0], [1.0, float("nan")], [[1.0, 2.0], [3.0, 4.0]]])
def test_statistics_of_bad_samples_fail(samples):
    with pytest.raises(ValueError):
        mismatch.statistics(samples)


def test_summary_known_answer():
    samples = [(312e-12 + index * 1e-12, 78e-12, (index - 2) * 1e-12) for index in range(5)]
    found = mismatch.summary((312e-12, 77e-12, -1.5e-12), samples)
    assert found["quarter_mean_ps"] == pytest.approx(0.0, abs=1e-9)
    assert found["quarter_3sigma_ps"] == pytest.approx(3 * np.sqrt(2.5))
    assert found["quarter_nominal_ps"] == pytest.approx(-1.5)
    assert found["master_sigma_ps"] == pytest.approx(np.sqrt(2.5))
    assert found["seeds"] == 5


def test_seeds_that_do_not_move_the_master_fail():
    samples = [(312e-12, 78e-12, index * 1e-12) for index in range(5)]
    with pytest.raises(ValueError, match="spreads"):
        mismatch.summary((312e-12, 78e-12, 0.0), samples)


def test_a_single_seed_fails():
    with pytest.raises(ValueError):
        mismatch.summary((312e-12, 78e-12, 0.0), [(312e-12, 78e-12, 0.0)])


# edges

def square(time, rises, width=100 * PS):
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + width)] = 1.0
    return wave


def table(fb_rises, strobe_rises, period=300 * PS):
    time = np.arange(0, 1000) * PS
    launches = 100 * PS + np.arange(3) * period
    return {
        "time": time,
        "wck": square(time, launches + 0.5 * PS, period / 2),
        "ref": square(time, launches + 10.5 * PS),
        "fb": square(time, fb_rises),
        "strobe": square(time, strobe_rises),
    }


def test_edges_known_answer():
    master, slave = mismatch.edges(table([412.5 * PS], [180.5 * PS]), 100 * PS, 300 * PS, 0.5)
    assert master / PS == pytest.approx(302.0, abs=0.01)
    assert slave / PS == pytest.approx(80.0, abs=0.01)


def test_edges_of_a_later_launch_skip_the_edge_still_in_the_line():
    # launch 1 at 400 ps: the feedback edge of launch 0 lands just after it and is not paired with it
    found = table([412.5 * PS, 705.5 * PS], [180.5 * PS, 478.5 * PS])
    master, slave = mismatch.edges(found, 400 * PS, 300 * PS, 0.5, earliest=150 * PS)
    assert master / PS == pytest.approx(295.0, abs=0.01)
    assert slave / PS == pytest.approx(78.0, abs=0.01)
    with pytest.raises(ValueError):
        mismatch.edges(found, 400 * PS, 300 * PS, 0.5)


def test_a_missing_feedback_edge_fails():
    found = table([412.5 * PS], [180.5 * PS])
    found["fb"] = np.zeros_like(found["time"])
    with pytest.raises(ValueError):
        mismatch.edges(found, 100 * PS, 300 * PS, 0.5)


def test_a_missing_edge_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "edges.txt", mismatch.PROBES)


def test_lock_start_takes_the_fastest_band_that_reaches_the_period_with_margin():
    dm0 = {0: 270e-12, 1: 268e-12}
    step = {0: 0.3e-12, 1: 2.2e-12}
    start = mismatch.lock_start(dm0, step, 312.5e-12)
    assert (start.band, start.lock_code, start.code) == (1, 20, 20)
    start = mismatch.lock_start({0: 140e-12}, {0: 2.0e-12}, 312.5e-12)
    assert (start.band, start.lock_code) == (0, 86)


def test_lock_start_fails_when_no_band_reaches_the_period():
    with pytest.raises(ValueError):
        mismatch.lock_start({0: 140e-12}, {0: 1.0e-12}, 312.5e-12)
