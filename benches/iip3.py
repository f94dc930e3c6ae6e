"""Passband IIP3 from two tones at 10 and 11 MHz, vint held at lock.

The row gates at -30 dBVrms a tone, and CI runs that level alone. The fifth-order term of the
doublet takes over above about -40 dBVrms, so with IIP3_LEVELS=1 in the environment (make
iip3-levels) the bench runs -40 to -25 dBVrms in one held session and prints IIP3 at each level,
the slope of the IM3 product between levels and the worst IIP3. With --convergence it runs
-30 dBVrms at the step and at half of it instead. Both records are too long for CI.
"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "measure"))
import lockrun

F1, F2 = 10e6, 11e6
LEVELS = {"m40": -40.0, "m35": -35.0, "m30": -30.0, "m25": -25.0}
GATED = "m30"
STEP = 0.25e-9                       # fixed, with the lock deck's gear and reltol 1e-4
SETTLE, WINDOW = 2e-6, 1e-6          # the window holds 10 and 11 periods


def peak(level):
    return math.sqrt(2) * 10 ** (level / 20)


def tones(name, level, step, workdir):
    """One record of the two tones at a level, set by alter so the held state stays."""
    record = f"{workdir}/tones_{name}.dat"
    lines = [f"alter @vsig[sin] = [ 0 {peak(level):.6g} {F1:.6g} ]",
             f"alter @vsig2[sin] = [ 0 {peak(level):.6g} {F2:.6g} ]",
             f"tran {step:.6g} {SETTLE + WINDOW:.6g} {SETTLE - 0.1e-6:.6g} {step:.6g}",
             "linearize",
             "let vout = v(outp)-v(outn)",
             f"wrdata {record} vout"]
    return record, lines


def im3_out(level, result):
    """Level of the worse IM3 product at the output against the tone, in dB."""
    return level + max(result["im3_low_dbc"], result["im3_high_dbc"])


def held_tones(workdir, runs):
    """One lock and one held session with every (name, level, step) record."""
    locked = lockrun.lock(workdir)
    analysis = ["save outp outn"]
    records = {}
    for name, level, step in runs:
        records[name], lines = tones(name, level, step, workdir)
        analysis += lines
    first = runs[0][1]
    signal = (f"vsig sig tone2 dc 0 sin(0 {peak(first):.6g} {F1:.6g})\n"
              f"vsig2 tone2 0 dc 0 sin(0 {peak(first):.6g} {F2:.6g})")
    lockrun.held(workdir, locked, "\n".join(analysis), signal=signal, tag="held_tones")
    results = {name: lockrun.two_tone(records[name], F1, F2, level, SETTLE, WINDOW)
               for name, level, _ in runs}
    return locked, results


def gated(results):
    return {"iip3_dbvrms": results[GATED]["iip3_dbvrms"],
            "im3_low_dbc": results[GATED]["im3_low_dbc"],
            "im3_high_dbc": results[GATED]["im3_high_dbc"]}


def measure(workdir):
    level = LEVELS[GATED]
    locked, results = held_tones(workdir, [(GATED, level, STEP)])
    return {**gated(results), "settle_us": locked["settle_us"]}


def levels(workdir):
    locked, results = held_tones(workdir, [(name, level, STEP) for name, level in LEVELS.items()])
    figures = {f"iip3_{name}_dbvrms": result["iip3_dbvrms"] for name, result in results.items()}
    names = list(LEVELS)
    for lower, upper in zip(names, names[1:]):
        rise = im3_out(LEVELS[upper], results[upper]) - im3_out(LEVELS[lower], results[lower])
        figures[f"im3_slope_{lower}_{upper}"] = rise / (LEVELS[upper] - LEVELS[lower])
    figures["iip3_worst_dbvrms"] = min(result["iip3_dbvrms"] for result in results.values())
    return {**figures, **gated(results), "settle_us": locked["settle_us"]}


def convergence(workdir):
    level = LEVELS[GATED]
    locked, results = held_tones(workdir, [("step", level, STEP), ("half_step", level, STEP / 2)])
    return {"iip3_step_dbvrms": results["step"]["iip3_dbvrms"],
            "iip3_half_step_dbvrms": results["half_step"]["iip3_dbvrms"],
            "iip3_step_shift_db": abs(results["half_step"]["iip3_dbvrms"]
                                      - results["step"]["iip3_dbvrms"]),
            "settle_us": locked["settle_us"]}


if __name__ == "__main__":
    if "--convergence" in sys.argv[1:]:
        lockrun.main(convergence)
    elif os.environ.get("IIP3_LEVELS") == "1":
        lockrun.main(levels)
    else:
        lockrun.main(measure)
