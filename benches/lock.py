"""Lock from power-down release and a full-scale code step, the deck benches/lock.sp.

The deck ends with a 2% reference step of 60 periods, which gates no row and is the longest
record of the bench. It runs only with LOCK_REF_STEP=1 (make lock-ref-step).
"""

import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "measure"))
import lockrun

REF_STEP_MARK = "* REFERENCE STEP"
FIGURES = ["settle_us", "ictl_m_ua", "vint_v", "t_lock_us", "master_lp_peak_mv", "code_step_pct",
           "quad_vce_min_v"]
REF_FIGURES = ["ref_step_pct", "ref_step_overshoot_pct", "ref_step_settle_us"]


def deck(with_ref_step):
    text = open(lockrun.LOCK_DECK).read()
    title, body = text.split("\n", 1)
    if not with_ref_step:
        if body.count(REF_STEP_MARK) != 1 or ".endc" not in body:
            raise lockrun.MeasureError("lock deck has no single reference step section")
        head, tail = body.split(REF_STEP_MARK)
        body = head + tail[tail.index(".endc"):]
    return title + "\n" + lockrun.header() + lockrun.cells() + lockrun.inline(body)


def measure(workdir):
    with_ref_step = os.environ.get("LOCK_REF_STEP", "0") == "1"
    values = lockrun.run(deck(with_ref_step), "lock", workdir)
    names = FIGURES + (REF_FIGURES if with_ref_step else [])
    figures = dict(zip(names, lockrun.need(values, *names)))
    # the quad measure starts at -1, so a failed one cannot pass as a voltage
    if figures["quad_vce_min_v"] <= 0:
        raise lockrun.MeasureError("quad Vce was not measured")
    return figures


if __name__ == "__main__":
    lockrun.main(measure)
