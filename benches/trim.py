"""Production trim at 27 C and 3.3 V, then cutoff over codes at the corner with the chosen trim.

The trim code is found on transistors: one AC run at the power-on code 8 gives the estimate,
since cutoff scales with (30 + T), and the estimate and its neighbours are measured.

The linearity codes take each binary bit of dac7 alone (1, 2 and 4, and 8 within the trim code
56) and both sides of every segment boundary. A mismatch sample run, whose rows read only the
4, 20 and 40 MHz codes, measures those three.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "measure"))
import lockrun

F_REF = 2e6
TRIM_CODE = 56
LINEARITY_CODES = [0, 1, 2, 4, 15, 16, 31, 32, 47, 48, TRIM_CODE, 63, 64, 79, 80, 95, 96, 111,
                   112, 126]
SAMPLE_CODES = [0, TRIM_CODE, 126]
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
    return dict(zip(runs, (lockrun.response(record, at=[80e6]) for record in records)))


def error_pct(code, f3db):
    return 100 * (f3db - ideal(code)) / ideal(code)


def mismatch_sample():
    """True when the corner's header draws mismatch, as in a sample run."""
    header = lockrun.header().lower()
    return any(line.startswith(".lib") and line.endswith("_mismatch")
               for line in (raw.strip() for raw in header.splitlines()))


def measure(workdir):
    corner = {"temp": float(os.environ["SIGNOFF_TEMP"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
              "vddd": float(os.environ["SIGNOFF_VDDD"])}
    sample = mismatch_sample()

    # TRIM AT ROOM CONDITIONS
    room_lock = lockrun.lock(workdir, code=TRIM_CODE, tag="lock_room", **ROOM)
    room = sweep(workdir, room_lock, [(TRIM_CODE, 8)], ROOM, "room_t8")
    err_t8 = error_pct(TRIM_CODE, room[(TRIM_CODE, 8)]["f3db"])
    estimate = round((30 + 8) * ideal(TRIM_CODE) / room[(TRIM_CODE, 8)]["f3db"] - 30)
    candidates = sorted({min(15, max(0, estimate + step)) for step in (-1, 0, 1)})
    search = [(TRIM_CODE, t) for t in candidates if (TRIM_CODE, t) not in room]
    if search:
        room.update(sweep(workdir, room_lock, search, ROOM, "room_search"))
    errors = {t: error_pct(TRIM_CODE, room[(TRIM_CODE, t)]["f3db"]) for t in candidates}
    best = min(errors, key=lambda t: abs(errors[t]))

    # CUTOFF OVER CODES AT THE CORNER
    # At room conditions the corner is the room lock's, so its records stand for the corner.
    if corner == ROOM:
        corner_lock = room_lock
        by_code = {code: result for (code, trim), result in room.items() if trim == best}
    else:
        corner_lock = lockrun.lock(workdir, code=TRIM_CODE, tag="lock_corner", **corner)
        by_code = {}
    codes = SAMPLE_CODES if sample else LINEARITY_CODES
    runs = [(code, best) for code in codes if code not in by_code]
    if runs:
        measured = sweep(workdir, corner_lock, runs, corner, "corner")
        by_code.update({code: result for (code, _), result in measured.items()})

    passband = by_code[TRIM_CODE]
    figures = {
        "err4_pct": error_pct(0, by_code[0]["f3db"]),
        "err20_pct": error_pct(TRIM_CODE, passband["f3db"]),
        "err40_pct": error_pct(126, by_code[126]["f3db"]),
    }
    if not sample:
        figures["linearity_pct"] = max(abs(error_pct(code, by_code[code]["f3db"]))
                                       for code in LINEARITY_CODES)
    figures.update({
        "atten80_db": passband["reference_db"] - passband["at"][0],
        "err20_before_trim_pct": err_t8,
        "trim_code": best,
        "fc20_mhz": passband["f3db"] / 1e6,
        "settle_us": corner_lock["settle_us"],
        "settle_room_us": room_lock["settle_us"],
    })
    return figures


if __name__ == "__main__":
    lockrun.main(measure)
