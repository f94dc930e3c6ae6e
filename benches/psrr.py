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

* MASTER LOCK ERROR, small-signal f0 of the master at the locked control current
alter @vsig[acmag] = 0
alter @vcc[acmag] = 0
alter @imaster[acmag] = 1
ac lin 81 1.6meg 2.4meg
let lp = (v(xdut.lpp)-v(xdut.lpn))/(v(xdut.sqp)-v(xdut.sqn))
let lp_phase = cph(lp)*180/pi
meas ac master_f0 when lp_phase=-90
let master_err_pct = 100*(master_f0/2meg - 1)
echo "master_err_pct = $&master_err_pct"
"""

# AC current into the master's input, at zero amplitude until the lock error run
MASTER_SOURCE = "imaster xdut.sqn xdut.sqp dc 0 ac 0\n"


def measure(workdir):
    locked = lockrun.lock(workdir)
    values = lockrun.held(workdir, locked, ANALYSIS, signal_ac=True, supply_ac=True,
                          extra=MASTER_SOURCE)
    psrr_1m, psrr_10m, master_err = lockrun.need(values, "psrr_1m", "psrr_10m", "master_err_pct")
    return {"psrr_1m_db": psrr_1m, "psrr_10m_db": psrr_10m, "settle_us": locked["settle_us"],
            "settle_mean_us": locked["settle_mean_us"],
            "master_err_pct": master_err, "ictl_m_ua": locked["ictl_m_ua"]}


if __name__ == "__main__":
    lockrun.main(measure)
