"""Slave line and strobe buffer under supply ripple: the strobe delay's peak-to-peak shift over a ripple
period."""

import numpy as np

from strobe_dll import codes, measure, spice

RIPPLE_PP = 14e-3
RIPPLE_HZ = 100e6
SETTLE = 1e-9
SLAVE_CELLS = 5
# slave code in lock at tt and 3.2 GHz (loop bench)
SLAVE_CODE = 12


def deck(env, code=SLAVE_CODE):
    period = env.period
    stop = SETTLE + 1 / RIPPLE_HZ
    bits = codes.steering(code, SLAVE_CELLS)
    lines = [
        "Vclean clean 0 {vdd}",
        f"Vdd vdd 0 sin({{vdd}} {RIPPLE_PP / 2:.4g} {RIPPLE_HZ:.4g} {SETTLE:.4g})",
        f"Vwck wck_source 0 pulse(0 {{vdd}} {period / 4:.4g} 20p 20p {period / 2 - 20e-12:.4g} {period:.6g})",
        "Rwck wck_source wck_in {200*rscale}",
        # the clock arrives from a driver on the clean supply
        "xclock wck_in wck clean 0 ckbuf",
    ]
    # static codes tied to the rippled supply, as the code register's outputs would be
    controls = ["vdd" if level else "0" for level in (*bits.turn, *bits.weight)]
    lines += [
        "xslave wck vdd " + " ".join(controls) + " 0 0 strobe vdd 0 slave_line",
        "Cstrobe strobe 0 {20f*cscale}",
        ".option method=trap klu",
        f".tran 1p {stop:.6g} 0 1p uic",
        spice.control(spice.wrdata_line("ripple.txt", ["v(wck)", "v(strobe)"])),
    ]
    return "\n".join(lines)


def delay_shift(table, vdd, start):
    wck = measure.crossings(table["time"], table["wck"], vdd / 2, "rise")
    strobe = measure.crossings(table["time"], table["strobe"], vdd / 2, "rise")
    delay = measure.delays(wck[wck >= start], strobe)
    return measure.peak_to_peak(delay), float(np.mean(delay))


def main():
    env = spice.Env.from_environment()
    run = spice.run(env, "ripple", deck(env), includes=("slave_line.sp",))
    shift, mean = delay_shift(run.table("ripple.txt", ["wck", "strobe"]), env.vdd, SETTLE)
    spice.figures({"shift_pp_ps": shift * 1e12, "delay_ps": mean * 1e12,
                   "sensitivity_ps_per_mv": shift * 1e12 / (RIPPLE_PP * 1e3)})


if __name__ == "__main__":
    spice.command(main, "ripple")
