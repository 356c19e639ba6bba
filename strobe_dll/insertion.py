"""Bench insertion: the master's and the slave's code-0 paths from one launch."""

from strobe_dll import line, spice

BAND = 0
CODE = 0


def deck(env, stop):
    """Both paths at code 0 with the steering that the logic gives code 0, and the entry gates open for the
    first WCK edge alone. The run stops once the master's edge is out, which is the later of the two."""
    _, _, _, gate = line.schedule(env.period)
    bits = line.control_bits("m", CODE, CODE, line.MASTER_CELLS, 0.0)
    bits.update(line.control_bits("s", CODE, CODE, line.SLAVE_CELLS, 0.0, enables=False))
    return line.paths_deck(env, BAND, gate[:2], bits, True, stop, stop_after=0)


def delays(waves, launch, stop, period):
    """ins_m and ins_s in seconds from the master and slave waves of one launch."""
    missing = {"master", "slave"} - set(waves)
    if missing:
        raise ValueError(f"no {' or '.join(sorted(missing))} output was probed")
    window = [(launch, 0.0, stop)]
    return (line.launched_delays(*waves["master"], window, period)[0],
            line.launched_delays(*waves["slave"], window, period)[0])


def summary(ins_m, ins_s):
    return {"ins_m_ps": ins_m * 1e12, "ins_s_ps": ins_s * 1e12, "error_ps": (ins_s - ins_m / 4) * 1e12}


def measure(env):
    stop = line.LEAD_S + line.FIRST_LIMIT_S
    waves = line.path_waves(env, "insertion", *deck(env, stop))
    return summary(*delays(waves, line.LEAD_S, stop, env.period))


def main():
    spice.figures(measure(spice.Env.from_environment()))


if __name__ == "__main__":
    spice.command(main, "insertion")
