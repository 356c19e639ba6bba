import numpy as np
import pytest

from strobe_dll import line, spice

PS = 1e-12
PERIOD = 300 * PS


def square(time, rises, width):
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + width)] = 1.0
    return wave


def waves(output_rises):
    time = np.arange(0, 2000) * PS
    clock = square(time, np.arange(100, 2000, 300) * PS, PERIOD / 2)
    return time, clock, square(time, np.asarray(output_rises) * PS, 60 * PS)


def test_each_launch_gets_its_own_edge_across_periods():
    time, clock, output = waves([300.5, 1500.5])
    windows = [(100 * PS, 0.0, 500 * PS), (700 * PS, 150 * PS, 2000 * PS)]
    delays = line.launched_delays(time, clock, output, 0.5, windows, PERIOD)
    assert np.allclose(np.array(delays) / PS, [201.0, 801.0], atol=0.01)


def test_a_glitch_between_windows_is_ignored():
    time, clock, output = waves([300.5, 600.5, 1500.5])
    windows = [(100 * PS, 0.0, 500 * PS), (700 * PS, 150 * PS, 2000 * PS)]
    delays = line.launched_delays(time, clock, output, 0.5, windows, PERIOD)
    assert delays[1] / PS == pytest.approx(801.0, abs=0.01)


def test_a_glitch_inside_a_window_fails():
    time, clock, output = waves([300.5, 1000.5, 1500.5])
    with pytest.raises(ValueError):
        line.launched_delays(time, clock, output, 0.5, [(700 * PS, 150 * PS, 2000 * PS)], PERIOD)


def test_a_missing_edge_fails():
    time, clock, output = waves([300.5])
    with pytest.raises(ValueError):
        line.launched_delays(time, clock, output, 0.5, [(700 * PS, 150 * PS, 2000 * PS)], PERIOD)


def test_a_launch_off_the_clock_fails():
    time, clock, output = waves([300.5])
    with pytest.raises(ValueError):
        line.launched_delays(time, clock, output, 0.5, [(250 * PS, 0.0, 500 * PS)], PERIOD)


def test_summary_known_answer():
    low = {0: 200 * PS, 1: 199 * PS}
    high = {0: 456 * PS, 1: 520 * PS}
    found = line.summary(low, high)
    assert found["dmin_ps"] == pytest.approx(199)
    assert found["dmax_ps"] == pytest.approx(520)
    assert found["overlap_ps"] == pytest.approx(456 - 199)
    assert found["q0_ps"] == pytest.approx(2.0)
    assert found["q1_ps"] == pytest.approx(321 / 128)
    assert "insertion_error_ps" not in found
    assert "ins_s_ps" not in found and "ds32_ps" not in found


@pytest.mark.parametrize("tops, expected", [([400, 480, 560], 199), ([500, 380, 560], 178)])
def test_least_overlap_wins_in_either_order(tops, expected):
    bottoms = [200, 201, 202]
    low = {band: bottoms[band] * PS for band in range(3)}
    high = {band: tops[band] * PS for band in range(3)}
    found = line.summary(low, high)
    assert found["overlap_ps"] == pytest.approx(expected)


def test_mismatched_bands_fail():
    with pytest.raises(ValueError):
        line.summary({0: 200 * PS}, {1: 400 * PS})
    with pytest.raises(ValueError):
        line.summary({0: 200 * PS, 2: 201 * PS}, {0: 400 * PS, 2: 500 * PS})


def test_the_fastest_band_that_reaches_the_period_at_code_120():
    low = {band: 200 * PS for band in range(4)}
    high = {0: 400 * PS, 1: 440 * PS, 2: 480 * PS, 3: 520 * PS}
    # code 120 sits at 200 + (high - 200) * 120 / 128: 387.5, 425, 462.5 and 500 ps
    assert line.chosen_band(low, high, 1 / 2.4e9) == 1
    assert line.chosen_band(low, high, 387 * PS) == 0
    assert line.chosen_band(low, high, 388 * PS) == 1
    assert line.chosen_band(low, high, 501 * PS) == -1


def test_the_chosen_band_does_not_depend_on_the_order_of_the_bands():
    low = {3: 200 * PS, 1: 200 * PS, 2: 200 * PS, 0: 200 * PS}
    high = {2: 480 * PS, 0: 400 * PS, 3: 520 * PS, 1: 440 * PS}
    assert line.chosen_band(low, high, 420 * PS) == 1


def test_summary_reports_the_chosen_band_at_both_rates():
    low = {band: 200 * PS for band in range(4)}
    high = {0: 310 * PS, 1: 440 * PS, 2: 480 * PS, 3: 640 * PS}
    found = line.summary(low, high)
    assert found["band_3200mhz"] == 1
    assert found["band_2400mhz"] == 1
    high[1] = 420 * PS
    assert line.summary(low, high)["band_2400mhz"] == 2


def test_a_chosen_band_needs_both_codes():
    with pytest.raises(ValueError):
        line.chosen_band({0: 200 * PS}, {1: 400 * PS}, 300 * PS)
    with pytest.raises(ValueError):
        line.chosen_band({}, {}, 300 * PS)


def line_env():
    return spice.Env(None, None, None, "tt", 0.7, 25.0, {"fwck": 3.2e9})


def test_the_stop_arms_on_a_wck_rising_edge_after_the_second_launch():
    env = line_env()
    body, _ = line.deck(env, 1, 2.5e-9, armed=2)
    stop = [text for text in body.splitlines() if text.startswith("stop when")]
    assert len(stop) == 1
    words = stop[0].split()
    assert words[2:4] == ["time", ">"] and words[6:8] == ["v(out)", ">"]
    pulse = next(text for text in body.splitlines() if text.startswith("Vwck")).split()
    delay, repeat = float(pulse[5]), float(pulse[9].rstrip(")"))
    assert float(words[4]) == (line.SECOND_LAUNCH + 2) * repeat + delay
    assert float(words[8]) == pytest.approx(0.8 * 0.7)
    assert body.index("stop when") < body.index("\nrun\n")

    body, _ = line.deck(env, 1, 2.5e-9)
    assert "stop when" not in body
    assert ".option method=trap klu" in body


def test_a_band_deck_carries_the_master_path_alone():
    body, probes = line.deck(line_env(), 2, 2.5e-9, armed=1)
    assert probes == ["v(wck)", "v(out)"]
    assert "Xmaster " in body and "Xslave" not in body
    assert "Vband0 b0 0 0\n" in body and "Vband1 b1 0 0.7\n" in body


def test_band_decks_take_the_longer_ceiling_and_save_their_probes_alone():
    body, probes = line.deck(line_env(), 0, 2.5e-9, armed=0)
    lines = body.splitlines()
    assert ".tran 1p 2.500000e-09 0 1.500e-12 uic" in lines
    assert [text for text in lines if text.split()[:1] == ["save"]] == ["save v(wck) v(out)"]
    assert lines.index("save v(wck) v(out)") < lines.index("run")

    body, probes = line.paths_deck(line_env(), 0, [(0.0, 1)], {}, True, 2.5e-9)
    assert ".tran 1p 2.500000e-09 0 1.000e-12 uic" in body.splitlines()
    assert "save v(wck) v(out) v(strobe)" in body.splitlines()


def test_the_stop_waits_for_whole_periods_within_the_band_below():
    period = 312.5 * PS
    assert line.armed_periods(period, None) == 0
    for high, periods in ((401.6, 1), (791.1, 2), (955.8, 3), (300.0, 0)):
        assert line.armed_periods(period, high * PS) == periods
        assert periods * period <= high * PS < (periods + 1) * period


def test_a_run_that_stops_on_the_wrong_edge_is_repeated_in_full(monkeypatch):
    calls = []

    def run_band(env, band, limit, armed=None):
        calls.append((band, armed))
        if armed is not None and band == 1:
            raise ValueError("2 output edges follow the launch")
        return (190 - band) * PS, (400 + 90 * band) * PS

    monkeypatch.setattr(line, "run_band", run_band)
    found = line.measure(line_env(), bands=(0, 1, 2))
    assert calls == [(0, 0), (1, 1), (1, None), (2, 1)]
    assert found["dm128_1_ps"] == pytest.approx(490)
    assert found["dm0_2_ps"] == pytest.approx(188)


def test_a_full_run_that_fails_again_fails_the_bench(monkeypatch):
    def run_band(env, band, limit, armed=None):
        raise ValueError("0 output edges follow the launch")

    monkeypatch.setattr(line, "run_band", run_band)
    with pytest.raises(ValueError):
        line.measure(line_env(), bands=(0,))
