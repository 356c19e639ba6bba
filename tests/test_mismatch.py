from pathlib import Path

import numpy as np
import pytest

from strobe_dll import blocks, loop, mismatch, spice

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


def test_the_deck_saves_the_probes_alone():
    env = spice.Env(Path("header.spice"), Path("cells.spice"), Path("."), "tt", 0.7, 25.0, {"fwck": 3.2e9})
    lines = mismatch.deck(env, 0, 49, 12, [(0.0, 1)], 0.5e-9, 0.4e-9, 1.5e-12).splitlines()
    saves = [line for line in lines if line.split()[:1] in (["save"], [".save"])]
    assert saves == ["save v(wck) v(ref) v(fb) v(strobe)"]
    assert lines.index(saves[0]) < lines.index("run")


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


# band choice

def test_the_search_code_is_120():
    assert mismatch.SEARCH_CODE == blocks.SEARCH_CODE == 120


def test_a_band_the_top_code_rule_rejects_is_taken_when_the_search_code_reaches_the_period():
    # ff: band 0 reads 313 ps at code 120, but 330 ps less 20 ps at code 128 misses 312.5 ps
    delays = {(0, 120): 313e-12, (0, 128): 330e-12, (0, 0): 140e-12}
    assert not loop.reaches(312.5e-12)(np.array([330e-12]))
    bench = Recorded(delays)
    start, dm0, step, searched = bench.lock()
    assert bench.calls == [(0, 120), (0, 128), (0, 0)]
    assert (start.band, start.lock_code, start.code) == (0, 116, 116)
    assert dm0 == {0: 140e-12}
    assert step[0] == pytest.approx(190e-12 / 128)
    assert searched == {0: 313e-12}


def test_a_band_the_top_code_rule_takes_is_passed_over_when_the_search_code_misses_the_period():
    # band 0 reaches 340 ps at code 128 but only 310 ps at code 120, so the search goes on to band 1
    delays = {(0, 120): 310e-12, (0, 128): 340e-12, (1, 120): 330e-12, (1, 128): 345e-12, (1, 0): 150e-12}
    assert loop.reaches(312.5e-12)(np.array([340e-12]))
    bench = Recorded(delays)
    start, dm0, step, searched = bench.lock()
    assert bench.calls == [(0, 120), (1, 120), (1, 128), (1, 0)]
    assert (start.band, start.lock_code) == (1, 107)
    assert dm0 == {1: 150e-12}
    assert searched == {0: 310e-12, 1: 330e-12}


@pytest.mark.parametrize("delay, band", [(312.5e-12, 0), (312.49e-12, 1)])
def test_the_search_code_delay_must_reach_the_period(delay, band):
    delays = {(0, 120): delay, (0, 128): 330e-12, (0, 0): 140e-12,
              (1, 120): 400e-12, (1, 128): 420e-12, (1, 0): 180e-12}
    start = Recorded(delays).lock()[0]
    assert start.band == band


@pytest.mark.parametrize("search_delays", [(313e-12, 330e-12, 360e-12, 400e-12), (250e-12, 312e-12, 312.6e-12, 400e-12),
                                           (250e-12, 290e-12, 311e-12, 312.5e-12)])
def test_the_band_follows_the_band_search_of_the_logic(search_delays):
    period = 312.5e-12
    tables = {band: np.linspace(0.45, 1.1, 129) * delay for band, delay in enumerate(search_delays)}
    for band, delay in enumerate(search_delays):
        tables[band][120] = delay
    expected = next(band for band in mismatch.BANDS if blocks.searched(period)(tables[band]))
    bench = Recorded({(band, code): tables[band][code] for band in tables for code in (0, 120, 128)}, period)
    assert bench.lock()[0].band == expected
    assert [call for call in bench.calls if call[1] == 120] == [(band, 120) for band in range(expected + 1)]


def test_lock_fails_when_no_band_reaches_the_period():
    bench = Recorded({(band, 120): 300e-12 for band in mismatch.BANDS})
    with pytest.raises(ValueError, match="no band"):
        bench.lock()
    assert bench.calls == [(band, 120) for band in mismatch.BANDS]


def test_lock_start_takes_the_code_nearest_the_period_on_the_line():
    start = mismatch.lock_start(1, 268e-12, 2.2e-12, 312.5e-12)
    assert (start.band, start.lock_code, start.code) == (1, 20, 20)
    assert mismatch.lock_start(0, 140e-12, 2.0e-12, 312.5e-12).lock_code == 86


# the runs of the bench

def levels(time, toggles, start=0.0):
    """A wave that starts at start and changes level at each toggle."""
    flips = np.searchsorted(np.sort(toggles), time, side="right")
    return np.where(flips % 2 == 0, start, 1.0 - start)


def nominal_table(launch=350.5 * PS):
    time = np.arange(0, 800) * PS
    return {"time": time, "wck": levels(time, [launch, launch + 150 * PS]),
            "ref": levels(time, [launch + 10 * PS, launch + 160 * PS]),
            "fb": levels(time, [launch + 312 * PS, launch + 460 * PS]),
            "strobe": levels(time, [launch + 80 * PS, launch + 230 * PS])}


def quarter_table():
    """A seed run at a 300 ps period: WCK starts high, falls at 50 ps, rises at the launch (200 ps) and falls
    again at 350 ps. The fb fall at 360.5 ps belongs to the edge that fell at 50 ps and must not be paired with
    the fall at 350 ps. Rising edge: Dm 292 ps, Ds 80 ps. Falling edge: Dm 286 ps, Ds 74 ps."""
    time = np.arange(0, 700) * PS
    wck = [50.5, 200.5, 350.5, 500.5, 650.5]
    return {"time": time, "wck": levels(time, np.array(wck) * PS, 1.0),
            "ref": levels(time, (np.array(wck) + 10) * PS, 1.0),
            "fb": levels(time, np.array([120.5, 360.5, 502.5, 646.5]) * PS),
            "strobe": levels(time, np.array([30.5, 124.5, 280.5, 424.5, 580.5]) * PS)}


def recorded_runs(monkeypatch, tables):
    runs = []

    def run(self, *args, **kwargs):
        runs.append((args, kwargs))
        return tables[len(runs) - 1]

    monkeypatch.setattr(mismatch.Bench, "run", run)
    return runs


def test_the_quarter_run_reads_both_edges_of_the_right_launches(monkeypatch):
    bench = Recorded({}, period=300 * PS)
    runs = recorded_runs(monkeypatch, [quarter_table()])
    found = bench.quarter(0, 57, 3, 1.5e-12)
    assert list(found) == ["rise", "fall"]
    # both errors against the rising Dm that the loop locks: 74 - 292 / 4, not 74 - 286 / 4
    for edge, (master, slave, error) in (("rise", (292.0, 80.0, 7.0)), ("fall", (286.0, 74.0, 1.0))):
        assert np.array(found[edge]) / PS == pytest.approx([master, slave, error], abs=0.01)

    args, kwargs = runs[0]
    assert kwargs["last"] == "fall" and kwargs["falling_first"]
    assert args[6] == pytest.approx(725 * PS)
    assert args[8] == pytest.approx(575 * PS)


@pytest.mark.parametrize("probe, toggles", [("fb", [120.5, 360.5, 502.5]), ("strobe", [30.5, 124.5, 280.5]),
                                            ("ref", [60.5, 210.5])])
def test_a_quarter_run_without_the_falling_crossing_fails(monkeypatch, probe, toggles):
    found = quarter_table()
    found[probe] = levels(found["time"], np.array(toggles) * PS, found[probe][0])
    recorded_runs(monkeypatch, [found])
    with pytest.raises(ValueError):
        Recorded({}, period=300 * PS).quarter(0, 57, 3, 1.5e-12)


def test_the_fb_fall_of_the_first_edge_is_not_paired_with_the_measured_fall():
    found = quarter_table()
    found["fb"] = levels(found["time"], np.array([120.5, 360.5, 502.5, 690.5]) * PS)
    assert mismatch.edges(found, 350.5 * PS, 300 * PS, 0.5, 225 * PS, "fall")[0] / PS == pytest.approx(330.0)
    with pytest.raises(ValueError):
        mismatch.edges(found, 350.5 * PS, 300 * PS, 0.5, 0.0, "fall")


def test_edges_of_an_unknown_direction_fail():
    with pytest.raises(ValueError, match="rise or fall"):
        mismatch.edges(quarter_table(), 350.5 * PS, 300 * PS, 0.5, 225 * PS, "both")


def test_nominal_runs_keep_1_ps_and_seed_runs_take_the_ceiling_given(monkeypatch):
    bench = Recorded({}, period=300 * PS)
    runs = recorded_runs(monkeypatch, [nominal_table(), quarter_table()])
    assert mismatch.Bench.master(bench, 0, 128, 0.75e-9) / PS == pytest.approx(302.0, abs=0.01)
    bench.quarter(0, 74, 3, 1.2e-12)
    assert runs[0][0][7] == mismatch.NOMINAL_CEILING_S == 1e-12
    assert runs[0][1].get("last", "rise") == "rise"
    assert runs[1][0][7] == 1.2e-12


def test_only_the_quarter_runs_leave_idle_cells_out(monkeypatch):
    bench = Recorded({}, period=300 * PS)
    runs = recorded_runs(monkeypatch, [nominal_table(), quarter_table()])
    mismatch.Bench.master(bench, 0, 0, 0.33e-9)
    bench.quarter(0, 57, 3, 1.5e-12)
    assert runs[0][1].get("idle", ()) == ()
    assert runs[1][1]["idle"] == list(range(9, 17))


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


def sample(rise, fall):
    return {"rise": rise, "fall": fall}


def spread(master, slave, errors):
    """Seed samples in seconds whose master delay steps by 1 ps a seed, with the quarter errors given in ps."""
    return [((master + index) * PS, slave * PS, error * PS) for index, error in enumerate(errors)]


RISE_ERRORS = [-2.0, -1.0, 0.0, 1.0, 2.0]
FALL_ERRORS = [-1.5, 0.5, 2.5, 4.5, 6.5]


def samples_of(rise_errors, fall_errors):
    return [sample(rise, fall) for rise, fall in zip(spread(312, 78, rise_errors), spread(306, 77, fall_errors))]


def test_summary_takes_the_falling_edge_when_it_is_worse():
    # rising: mean 0, sigma sqrt 2.5; falling: mean 2.5, sigma 2 sqrt 2.5
    nominal = sample((312 * PS, 77 * PS, -1.5 * PS), (306 * PS, 78 * PS, 1.25 * PS))
    found = mismatch.summary(nominal, samples_of(RISE_ERRORS, FALL_ERRORS))
    assert found["quarter_3sigma_rise_ps"] == pytest.approx(3 * np.sqrt(2.5))
    assert found["quarter_3sigma_fall_ps"] == pytest.approx(2.5 + 6 * np.sqrt(2.5))
    assert found["quarter_3sigma_ps"] == pytest.approx(2.5 + 6 * np.sqrt(2.5))
    assert found["worse_edge"] == 1
    assert found["quarter_mean_rise_ps"] == pytest.approx(0.0, abs=1e-9)
    assert found["quarter_mean_fall_ps"] == pytest.approx(2.5)
    assert found["quarter_sigma_rise_ps"] == pytest.approx(np.sqrt(2.5))
    assert found["quarter_sigma_fall_ps"] == pytest.approx(2 * np.sqrt(2.5))
    assert found["quarter_nominal_rise_ps"] == pytest.approx(-1.5)
    assert found["quarter_nominal_fall_ps"] == pytest.approx(1.25)
    assert found["master_sigma_rise_ps"] == pytest.approx(np.sqrt(2.5))
    assert found["slave_sigma_fall_ps"] == pytest.approx(0.0, abs=1e-9)
    assert found["seeds"] == 5


def test_summary_takes_the_rising_edge_when_it_is_worse():
    # the same errors on the other edges, the rising ones negated: mean -2.5, sigma 2 sqrt 2.5
    nominal = sample((312 * PS, 77 * PS, 0.0), (306 * PS, 78 * PS, 0.0))
    found = mismatch.summary(nominal, samples_of([-error for error in FALL_ERRORS], RISE_ERRORS))
    assert found["quarter_3sigma_rise_ps"] == pytest.approx(2.5 + 6 * np.sqrt(2.5))
    assert found["quarter_3sigma_fall_ps"] == pytest.approx(3 * np.sqrt(2.5))
    assert found["quarter_3sigma_ps"] == pytest.approx(2.5 + 6 * np.sqrt(2.5))
    assert found["worse_edge"] == 0
    assert found["quarter_mean_rise_ps"] == pytest.approx(-2.5)


@pytest.mark.parametrize("edge, word", [("rise", "rising"), ("fall", "falling")])
def test_seeds_that_do_not_move_the_master_fail(edge, word):
    samples = samples_of(RISE_ERRORS, FALL_ERRORS)
    for index, found in enumerate(samples):
        found[edge] = (312 * PS, 78 * PS, index * PS)
    with pytest.raises(ValueError, match=f"{word} edge spreads"):
        mismatch.summary(sample((312 * PS, 78 * PS, 0.0), (306 * PS, 78 * PS, 0.0)), samples)


def test_a_single_seed_fails():
    found = sample((312 * PS, 78 * PS, 0.0), (306 * PS, 78 * PS, 0.0))
    with pytest.raises(ValueError):
        mismatch.summary(found, [found])


@pytest.mark.parametrize("garbled", [{"rise": (312 * PS, 78 * PS, 0.0)}, (312 * PS, 78 * PS, 0.0),
                                     {"rise": (312 * PS, 78 * PS, 0.0), "fall": (306 * PS, 78 * PS, 0.0),
                                      "both": (0.0, 0.0, 0.0)}])
def test_a_sample_without_exactly_both_edges_fails(garbled):
    samples = samples_of(RISE_ERRORS, FALL_ERRORS)
    with pytest.raises(ValueError, match="edges"):
        mismatch.summary(samples[0], samples[:2] + [garbled] + samples[3:])
    with pytest.raises(ValueError, match="edges"):
        mismatch.summary(garbled, samples)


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
