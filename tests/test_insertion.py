import numpy as np
import pytest

from strobe_dll import insertion, line, spice

PS = 1e-12
PERIOD = 312.5 * PS
LAUNCH = line.LEAD_S
STOP = LAUNCH + line.FIRST_LIMIT_S


def wave(rises):
    time = np.arange(0, 1200) * PS
    clock = np.zeros_like(time)
    for edge in LAUNCH + PERIOD * np.arange(3):
        clock[(time >= edge) & (time < edge + PERIOD / 2)] = 1.0
    output = np.zeros_like(time)
    for rise in rises:
        output[(time >= rise * PS) & (time < rise * PS + 100 * PS)] = 1.0
    return time, clock, output, 0.5


def test_known_answer():
    waves = {"master": wave([LAUNCH / PS + 211.5]), "slave": wave([LAUNCH / PS + 52.5])}
    ins_m, ins_s = insertion.delays(waves, LAUNCH, STOP, PERIOD)
    found = insertion.summary(ins_m, ins_s)
    assert found["ins_m_ps"] == pytest.approx(212.0, abs=0.01)
    assert found["ins_s_ps"] == pytest.approx(53.0, abs=0.01)
    assert found["error_ps"] == pytest.approx(0.0, abs=0.01)


def test_swapped_paths_change_the_sign():
    master, slave = wave([LAUNCH / PS + 199.5]), wave([LAUNCH / PS + 51.5])
    found = insertion.summary(*insertion.delays({"master": master, "slave": slave}, LAUNCH, STOP, PERIOD))
    swapped = insertion.summary(*insertion.delays({"master": slave, "slave": master}, LAUNCH, STOP, PERIOD))
    assert found["error_ps"] == pytest.approx(2.0, abs=0.01)
    assert swapped["error_ps"] == pytest.approx(200 - 52 / 4, abs=0.01)


def test_an_edge_before_the_launch_is_not_taken():
    waves = {"master": wave([100.5, LAUNCH / PS + 203.5]), "slave": wave([LAUNCH / PS + 50.5])}
    assert insertion.delays(waves, LAUNCH, STOP, PERIOD)[0] == pytest.approx(204 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("missing", ["master", "slave"])
def test_a_path_not_probed_fails(missing):
    waves = {"master": wave([LAUNCH / PS + 200.5]), "slave": wave([LAUNCH / PS + 50.5])}
    del waves[missing]
    with pytest.raises(ValueError):
        insertion.delays(waves, LAUNCH, STOP, PERIOD)


@pytest.mark.parametrize("rises", [[], [LAUNCH / PS + 50.5, LAUNCH / PS + 250.5]])
def test_no_edge_or_two_edges_fail(rises):
    waves = {"master": wave([LAUNCH / PS + 200.5]), "slave": wave(rises)}
    with pytest.raises(ValueError):
        insertion.delays(waves, LAUNCH, STOP, PERIOD)


def test_the_deck_launches_once_at_code_zero_and_stops_on_the_master_edge():
    env = spice.Env(None, None, None, "ss", 0.665, 110.0, {"fwck": 3.2e9})
    body, probes = insertion.deck(env, STOP)
    assert probes == ["v(wck)", "v(out)", "v(strobe)"]
    sources = {text.split()[0]: text for text in body.splitlines() if text.startswith("V")}
    assert sources["Vgate"].count("e-") == 2
    assert sources["Vmturn0"].endswith("PWL(0 0.665)") and sources["Vmturn1"].endswith("PWL(0 0.665)")
    assert sources["Vmturn2"].endswith("PWL(0 0)")
    assert sources["Vmen0"].endswith("PWL(0 0.665)") and sources["Vmen1"].endswith("PWL(0 0)")
    assert all(sources[f"Vmw{unit}"].endswith("PWL(0 0)") for unit in range(8))
    assert sources["Vband0"].endswith(" 0") and sources["Vband1"].endswith(" 0")
    stop = next(text for text in body.splitlines() if text.startswith("stop when")).split()
    assert float(stop[4]) == LAUNCH and stop[6] == "v(out)"
