import pytest

from strobe_dll import spice

LOG = """Circuit: * line at tt
tpd                 =  3.766220e-10 targ=  1.177116e-09 trig=  8.004943e-10
dm_code0 = 2.5e-10
No. of Data Rows : 115
run ended
"""


def test_values_read_measures_and_echoes():
    found = spice.values(LOG)
    assert found["tpd"] == pytest.approx(3.76622e-10)
    assert found["dm_code0"] == pytest.approx(2.5e-10)
    assert "targ" not in found


def test_a_clean_log_passes_and_a_broken_one_fails():
    spice.check(LOG, "deck")
    for broken in (
        LOG.replace("run ended", ""),
        LOG + "doAnalyses: TRAN:  Timestep too small; time = 4.4e-10\n",
        LOG + "run simulation(s) aborted\n",
        LOG + "Error: measure  tpd  :  failed!\n",
    ):
        with pytest.raises(spice.SimulationError):
            spice.check(broken, "deck")


def test_header_parameters_and_environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(open("tests/cases/header_tt.spice").read())
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_0p70v_25c")
    env = spice.Env.from_environment()
    assert env.vdd == pytest.approx(0.7)
    assert env.temp == pytest.approx(25)
    assert env.period == pytest.approx(312.5e-12)
    assert env.params["cwire"] == pytest.approx(0.15e-15)

    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(spice.SimulationError):
        spice.Env.from_environment()


def test_tables_must_hold_every_vector(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.0 0 0.7\n1e-12 0.1 1e-12 0.6\n2e-12 0.2 2e-12 0.5\n")
    table = spice.read_table(path, ["a", "b"])
    assert table["b"][2] == pytest.approx(0.5)
    assert table["time"][1] == pytest.approx(1e-12)
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, ["a", "b", "c"])
    path.write_text("0 0.0 0 garbled\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, ["a", "b"])
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.txt", ["a"])


def test_control_puts_breakpoints_ahead_of_the_run():
    text = spice.control("wrdata x.txt v(a)", before=["stop when time > 1e-9 when v(a) > 0.5"]).splitlines()
    assert text[0] == ".control" and text[-1] == ".endc"
    assert text.index("stop when time > 1e-9 when v(a) > 0.5") < text.index("run") < text.index("wrdata x.txt v(a)")
    assert spice.control("wrdata x.txt v(a)").splitlines()[1] == "run"


def test_progress_reads_the_last_whole_reference_value():
    text = " Reference value :  1.25000e-09\r Reference value :  2.50000e-09\r Reference value :  3.7"
    assert spice.reference_time(text) == pytest.approx(2.5e-9)
    assert spice.reference_time("Circuit: * loop\nDoing analysis at TEMP = 25\n") is None


def test_a_garbled_progress_line_is_passed_over():
    text = " Reference value :  1.25000e-09\r Reference value :  nan?x\r Reference value : \r"
    assert spice.reference_time(text) == pytest.approx(1.25e-9)


def test_a_watched_run_reports_progress_and_keeps_a_clean_log(tmp_path, monkeypatch):
    startup = tmp_path / "init"
    startup.mkdir()
    (startup / ".spiceinit").write_text("set num_threads=1\nset norefvalue\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(startup))
    env = spice.Env(tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, "tt", 0.7, 25.0)
    for path in (env.header, env.netlist):
        path.write_text("* empty\n")
    seen = []

    class Watch:
        interval_s = 0.2

        def __call__(self, seconds, simulated):
            seen.append((seconds, simulated))

    body = "\n".join(["V1 a 0 pulse(0 1 0 10p 10p 100p 200p)", "R1 a b 1k", "C1 b 0 1p", ".tran 1p 400n",
                      spice.control()])
    run = spice.run(env, "watched", body, watch=Watch())
    assert "set norefvalue" not in (tmp_path / "watched" / "startup" / ".spiceinit").read_text()
    assert "Reference value" not in run.log
    times = [simulated for _, simulated in seen if simulated is not None]
    assert times and all(0 < value <= 400e-9 for value in times)
    assert times == sorted(times)


class StepRuns:
    def __init__(self, errors):
        self.errors = list(errors)
        self.names = []

    def __call__(self, env, name, body, includes=()):
        self.names.append((name, body))
        error = self.errors.pop(0)
        if error:
            raise spice.SimulationError(error)
        return name


def test_a_stepped_run_moves_down_its_ceilings_only_on_a_step_too_small(monkeypatch):
    runs = StepRuns(["deck.sp: doAnalyses: TRAN:  Timestep too small; time = 1e-9", None])
    monkeypatch.setattr(spice, "run", runs)
    found = spice.run_stepped(None, "deck", lambda step: f"max {step:g}", (3e-12, 2e-12, 1e-12))
    assert found == "deck_2ps"
    assert runs.names == [("deck_3ps", "max 3e-12"), ("deck_2ps", "max 2e-12")]


@pytest.mark.parametrize("errors", [["deck.sp: measure delay failed"],
                                    ["Timestep too small; time = 1e-9"] * 3])
def test_a_stepped_run_fails_on_other_errors_and_at_its_last_ceiling(monkeypatch, errors):
    runs = StepRuns(errors)
    monkeypatch.setattr(spice, "run", runs)
    with pytest.raises(spice.SimulationError):
        spice.run_stepped(None, "deck", lambda step: "", (3e-12, 2e-12, 1e-12))
    assert len(runs.names) == len(errors)
