"""Production trim at 27 C and 3.3 V, then cutoff over codes at the corner with the chosen trim.

The trim code is found on transistors: one AC run at the power-on code 8 gives the estimate,
since cutoff scales with (30 + T), and the estimate and its neighbours are measured.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "measure"))
import lockrun

F_REF = 2e6
TRIM_CODE = 56
LINEARITY_CODES = [0, 16, 32, 48, 64, 80, 96, 112, 126]
ROOM = {"temp": 27, "vdd": 3.3, "vddd": 1.2}


def ideal(code):
    return F_REF * (2 + code / 7)


def sweep(workdir, locked, runs, conditions, tag):
    """One held session; each (code, trim) is set by alterparam and reset, so the sample stays.

    ictl_m is checked at the session's first operating point only, because an op before each AC
    run would double the CPU. Code and trim set the DAC and its references, and vint stays held.
    A later attempt, after a failed operating point, takes only the runs that have no record.
    """
    records = [f"{workdir}/{tag}_{index}.dat" for index in range(len(runs))]
    for record in records:
        if os.path.exists(record):
            os.remove(record)

    def analysis(attempt):
        lines = []
        for index, (code, trim) in enumerate(runs):
            if os.path.exists(records[index]):
                continue
            lines += [f"alterparam held_code={code}", f"alterparam held_trim={trim}", "reset",
                      "ac dec 40 100k 200meg",
                      lockrun.guard("frequency").rstrip(),
                      "let gain_db = db(v(outp)-v(outn))",
                      f"wrdata {records[index]} gain_db",
                      "destroy all"]
        return "\n".join(lines)

    lockrun.held(workdir, locked, analysis, code=TRIM_CODE, trim=8, signal_ac=True, tag=tag,
                 **conditions)
    return [lockrun.response(record, at=[80e6]) for record in records]


def error_pct(code, f3db):
    return 100 * (f3db - ideal(code)) / ideal(code)


def measure(workdir):
    corner = {"temp": float(os.environ["SIGNOFF_TEMP"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
              "vddd": float(os.environ["SIGNOFF_VDDD"])}

    # TRIM AT ROOM CONDITIONS
    room_lock = lockrun.lock(workdir, code=TRIM_CODE, tag="lock_room", **ROOM)
    (first,) = sweep(workdir, room_lock, [(TRIM_CODE, 8)], ROOM, "room_t8")
    err_t8 = error_pct(TRIM_CODE, first["f3db"])
    estimate = round((30 + 8) * ideal(TRIM_CODE) / first["f3db"] - 30)
    candidates = sorted({min(15, max(0, estimate + step)) for step in (-1, 0, 1)})
    results = sweep(workdir, room_lock, [(TRIM_CODE, t) for t in candidates], ROOM, "room_search")
    errors = {t: error_pct(TRIM_CODE, r["f3db"]) for t, r in zip(candidates, results)}
    best = min(errors, key=lambda t: abs(errors[t]))

    # CUTOFF OVER CODES AT THE CORNER
    if corner == ROOM:
        corner_lock = room_lock
    else:
        corner_lock = lockrun.lock(workdir, code=TRIM_CODE, tag="lock_corner", **corner)
    codes = [TRIM_CODE] + LINEARITY_CODES
    results = sweep(workdir, corner_lock, [(c, best) for c in codes], corner, "corner")
    by_code = dict(zip(codes, results))
    linearity = max(abs(error_pct(c, by_code[c]["f3db"])) for c in LINEARITY_CODES)
    passband = by_code[TRIM_CODE]
    return {
        "err4_pct": error_pct(0, by_code[0]["f3db"]),
        "err20_pct": error_pct(TRIM_CODE, passband["f3db"]),
        "err40_pct": error_pct(126, by_code[126]["f3db"]),
        "linearity_pct": linearity,
        "atten80_db": passband["reference_db"] - passband["at"][0],
        "err20_before_trim_pct": err_t8,
        "trim_code": best,
        "fc20_mhz": passband["f3db"] / 1e6,
    }


if __name__ == "__main__":
    lockrun.main(measure)
