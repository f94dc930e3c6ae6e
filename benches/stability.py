"""Stability of every feedback loop, one small deck a group of loops.

Each deck is a plain ngspice deck that prints its own margins. They run apart because the
common-mode circuits and the amplifier loops do not reach an operating point in one deck.
pm_cmfb_deg is printed by loop_cmfb.sp as the worst of every common-mode loop.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "measure"))
import lockrun

DECKS = ["stability.sp", "loop_cmfb.sp", "loop_gm_bias.sp", "loop_bias_gen.sp"]


def measure(workdir):
    figures = {}
    for name in DECKS:
        path = os.path.join(lockrun.ROOT, "benches", name)
        if not os.path.isfile(path):
            raise lockrun.MeasureError(f"missing deck benches/{name}")
        title, body = open(path).read().split("\n", 1)
        deck = title + "\n" + lockrun.header() + lockrun.cells() + lockrun.inline(body)
        values = lockrun.run(deck, os.path.splitext(name)[0], workdir)
        if not values:
            raise lockrun.MeasureError(f"benches/{name} printed no figure")
        for key, value in values.items():
            if key in figures:
                raise lockrun.MeasureError(f"{key} is printed by two decks")
            figures[key] = value
    return figures


if __name__ == "__main__":
    lockrun.main(measure)
