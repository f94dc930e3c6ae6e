"""Differential PSRR at 1 and 10 MHz, vint held at lock, AC on vcc."""

import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "measure"))
import lockrun

ANALYSIS = """
ac lin 10 1meg 10meg
let sig = mag(v(outp)-v(outn))
alter @vsig[acmag] = 0
alter @vcc[acmag] = 1
ac lin 10 1meg 10meg
let sup = mag(v(outp)-v(outn))
let psrr = db(ac1.sig/sup)
let psrr_1m = psrr[0]
let psrr_10m = psrr[9]
echo "psrr_1m = $&psrr_1m"
echo "psrr_10m = $&psrr_10m"
"""


def measure(workdir):
    locked = lockrun.lock(workdir)
    values = lockrun.held(workdir, locked, ANALYSIS, signal_ac=True, supply_ac=True)
    psrr_1m, psrr_10m = lockrun.need(values, "psrr_1m", "psrr_10m")
    return {"psrr_1m_db": psrr_1m, "psrr_10m_db": psrr_10m}


if __name__ == "__main__":
    lockrun.main(measure)
