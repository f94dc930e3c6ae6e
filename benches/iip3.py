"""Passband IIP3 from two tones at 10 and 11 MHz, vint held at lock.

The row gates at -30 dBVrms a tone; -35 and -25 dBVrms are printed beside it because the
fifth-order term takes over above about -40 dBVrms.
"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "measure"))
import lockrun

F1, F2 = 10e6, 11e6
LEVELS = {"m35": -35.0, "m30": -30.0, "m25": -25.0}
SETTLE, WINDOW = 2e-6, 1e-6          # the window holds 10 and 11 periods


def measure(workdir):
    locked = lockrun.lock(workdir)
    figures = {}
    for name, level in LEVELS.items():
        peak = math.sqrt(2) * 10 ** (level / 20)
        signal = (f"vsig sig tone2 dc 0 sin(0 {peak:.6g} {F1:.6g})\n"
                  f"vsig2 tone2 0 dc 0 sin(0 {peak:.6g} {F2:.6g})")
        record = f"{workdir}/tones_{name}.dat"
        analysis = "\n".join([
            "save outp outn",
            f"tran 0.25n {SETTLE + WINDOW:.6g} {SETTLE - 0.1e-6:.6g}",
            "linearize",
            "let vout = v(outp)-v(outn)",
            f"wrdata {record} vout",
        ])
        lockrun.held(workdir, locked, analysis, signal=signal, tag=f"held_{name}")
        result = lockrun.two_tone(record, F1, F2, level, SETTLE, WINDOW)
        figures[f"iip3_{name}_dbvrms"] = result["iip3_dbvrms"]
        if name == "m30":
            figures["iip3_dbvrms"] = result["iip3_dbvrms"]
            figures["im3_low_dbc"] = result["im3_low_dbc"]
            figures["im3_high_dbc"] = result["im3_high_dbc"]
    return figures


if __name__ == "__main__":
    lockrun.main(measure)
