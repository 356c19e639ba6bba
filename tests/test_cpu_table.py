import pytest

from strobe_dll import cpu_table, spice


def test_the_last_cpu_figure_of_a_log_is_taken():
    assert cpu_table.run_cpu("dmin_ps = 188.9\ncpu_s = 12.5\nnote\ncpu_s = 404.25\n") == 404.25


@pytest.mark.parametrize("log", ["", "blocks_cpu_s = 12\n", "cpu_s = many\n"])
def test_a_log_without_a_cpu_figure_fails(log):
    with pytest.raises(ValueError):
        cpu_table.run_cpu(log)


def write(spec, bench, run, text):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_runs_are_tabled_by_corner_with_the_longest_bench_first(tmp_path):
    spec = tmp_path / "spec"
    write(spec, "line", "tt_0p70v_25c", "cpu_s = 100\n")
    write(spec, "line", "ff_0p735v_m40c", "cpu_s = 50\n")
    write(spec, "model", "tt_0p70v_25c_fwck_2400000000.0", "cpu_s = 300\n")
    write(spec, "model", "tt_0p70v_25c_fwck_3200000000.0", "cpu_s = 200\n")
    write(spec, "ripple", "tt_0p70v_25c", "dither_ps = 1\n")
    text = cpu_table.table(cpu_table.collect(spec))
    lines = text.splitlines()
    assert lines[2] == "| `model` | 300 s, 200 s |  |  |"
    assert lines[3] == "| `line` | 100 s |  | 50 s |"
    assert lines[4] == "| `ripple` | not printed |  |  |"
    assert "rows: 10.8 CPU minutes over 5 runs, 1 without a cpu_s figure" in text


def test_no_run_logs_fail(tmp_path):
    with pytest.raises(ValueError):
        cpu_table.collect(tmp_path / "spec")


def test_figures_carry_the_run_cpu_unless_given(capsys):
    spice.figures({"dmin_ps": 1.0})
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "dmin_ps = 1" and printed[1].startswith("cpu_s = ")
    spice.figures({"cpu_s": 7.0})
    assert capsys.readouterr().out == "cpu_s = 7\n"
