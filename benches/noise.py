"""Input-referred noise of the slave at 1 MHz, from .noise with vint held at lock."""

import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "measure"))
import lockrun

# Several points a sweep: a one-point sweep is a scalar in ngspice, which cannot be indexed.
ANALYSIS = """
ac dec 10 1meg 2meg
let gain = mag(v(outp)-v(outn))
let gain_1m = gain[0]
echo "gain_1m = $&gain_1m"
noise v(outp,outn) vsig lin 2 1meg 2meg
setplot noise1
let out_1m = onoise_spectrum[0]
echo "onoise_1m = $&out_1m"
"""


def measure(workdir):
    locked = lockrun.lock(workdir)
    values = lockrun.held(workdir, locked, ANALYSIS, signal_ac=True)
    gain, onoise = lockrun.need(values, "gain_1m", "onoise_1m")
    if gain <= 0:
        raise lockrun.MeasureError("no signal gain at 1 MHz")
    return {"vn_1m_nv": 1e9 * onoise / gain, "gain_1m_db": lockrun.db(gain),
            "ictl_m_ua": locked["ictl_m_ua"], "settle_us": locked["settle_us"]}


if __name__ == "__main__":
    lockrun.main(measure)
