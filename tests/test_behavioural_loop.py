import subprocess
import sys

from strobe_dll import spice


def test_the_logic_locks_the_behavioural_loop(tmp_path):
    done = subprocess.run([sys.executable, "-m", "strobe_dll.loop", "--behavioural", str(tmp_path)],
                          capture_output=True, text=True, cwd=spice.ROOT, timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    found = spice.values(done.stdout)
    assert found["locked"] == 1
    assert found["settle_updates"] <= 16
    assert abs(found["quarter_err_ps"]) < 1.5
    assert abs(found["master_code"] - found["lock_code"]) <= 1
