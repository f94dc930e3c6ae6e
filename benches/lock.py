"""Lock from power-down release and a full-scale code step, the deck benches/lock.sp.

The deck ends with a 2% reference step of 60 periods, which gates no row and is the longest
record of the bench. It runs only with LOCK_REF_STEP=1 (make lock-ref-step).

With LOCK_SUPPLY_ORDER=1 (make lock-supply-order) the bench makes only the lock record up to two
windows past ready's rise, without the slave, with vcc ramped from 10 to 11 us after the release
at 3 us, and prints its own figures in place of the lock rows' figures.
"""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "measure"))
sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
import lockrun
import lock_relock

REF_STEP_MARK = "* REFERENCE STEP"
FIGURES = ["settle_us", "settle_mean_us", "ictl_m_ua", "vint_v", "t_lock_us", "master_lp_peak_mv", "code_step_pct",
           "quad_vce_min_v", "ready_us", "ready_err_pct"]
REF_FIGURES = ["ref_step_pct", "ref_step_overshoot_pct", "ref_step_settle_us"]
SUPPLY_FIGURES = ["supply_settle_vcc_us", "supply_settle_release_us", "supply_ictl_m_ua",
                  "supply_vint_v", "supply_t_lock_us", "supply_vcc_ok_us", "supply_rst_end_us",
                  "supply_ready_vcc_us", "supply_ready_err_pct"]

AFTER_READY_MARK = "* FULL-SCALE CODE STEP"
VCC_LATE = "vcc vcc 0 pwl(0 0 10u 0 11u {vdd})"
SUPPLY_ORDER = """* SUPPLY ORDER
* vcc is present from 11 us, after the release at 3 us, so settling is taken from both. The
* record goes on two windows past ready's rise for the error while ready is high.
let t_vcc = 11u
let t_after = t_ready + 2*period8
delete all
stop when time > $&t_after
resume
let t_end = time[length(time)-1]
if t_end lt t_after - 1n
  echo "supply order record stopped early"
  quit 1
end
let outside = abs(i(v.xdut.vprobe_m) - final) gt 0.01*final
let t_out = time*outside*(time le t_hold)
let t_last = vecmax(t_out)
let supply_settle_vcc_us = (t_last - t_vcc)*1e6
let supply_settle_release_us = (t_last - release)*1e6
let supply_ictl_m_ua = final*1e6
let supply_t_lock_us = t_hold*1e6
let supply_ready_vcc_us = (t_ready - t_vcc)*1e6
let ready_err = abs(i(v.xdut.vprobe_m) - final)*(time ge t_ready)*(v(ready) gt half_logic)
let supply_ready_err_pct = 100*vecmax(ready_err)/final
echo "supply_settle_vcc_us = $&supply_settle_vcc_us"
echo "supply_settle_release_us = $&supply_settle_release_us"
echo "supply_ictl_m_ua = $&supply_ictl_m_ua"
echo "supply_vint_v = $&vint_final"
echo "supply_t_lock_us = $&supply_t_lock_us"
echo "supply_ready_vcc_us = $&supply_ready_vcc_us"
echo "supply_ready_err_pct = $&supply_ready_err_pct"

* RESET RELEASE, vcc_ok rising and the last fall of the integrator reset
let half_d = 0.5*v(vddd)[length(time)-1]
let half_a = 0.5*v(vcc)[length(time)-1]
let t_ok = -1
let t_rst = -1
meas tran t_ok when v(xdut.vcc_ok)=$&half_d rise=1
meas tran t_rst when v(xdut.rst)=$&half_a fall=last
let supply_vcc_ok_us = t_ok*1e6
let supply_rst_end_us = t_rst*1e6
echo "supply_vcc_ok_us = $&supply_vcc_ok_us"
echo "supply_rst_end_us = $&supply_rst_end_us"
.endc
.end
"""


def deck(with_ref_step):
    text = open(lockrun.LOCK_DECK).read()
    title, body = text.split("\n", 1)
    if not with_ref_step:
        if body.count(REF_STEP_MARK) != 1 or ".endc" not in body:
            raise lockrun.MeasureError("lock deck has no single reference step section")
        head, tail = body.split(REF_STEP_MARK)
        body = head + tail[tail.index(".endc"):]
    return title + "\n" + lockrun.header() + lockrun.cells() + lockrun.inline(body)


def supply_order_deck():
    """The lock record up to ready, with vcc late and the slave and the DAC left out."""
    text = open(lockrun.LOCK_DECK).read()
    title, body = text.split("\n", 1)
    body, count = re.subn(r"^vcc vcc 0 pwl\(.*\)\s*$", VCC_LATE, body, flags=re.M)
    if count != 1 or body.count(AFTER_READY_MARK) != 1:
        raise lockrun.MeasureError("lock deck has no single vcc source or code step section")
    body = body.split(AFTER_READY_MARK)[0]
    netlist, control = body.split(".control", 1)
    netlist = lockrun.without_slave(netlist)

    # vcc_ok and the integrator reset are saved with the record and timed after it
    saved = "\nsave i(v.xdut.vprobe_m)"
    if control.count(saved) != 1:
        raise lockrun.MeasureError("lock deck has no single save line of ictl_m")
    control = control.replace(saved, "\nsave v(xdut.vcc_ok) v(xdut.rst) v(vcc) i(v.xdut.vprobe_m)", 1)
    return (title + "\n" + lockrun.header() + lockrun.cells()
            + lockrun.inline(netlist + ".control" + control + SUPPLY_ORDER))


def measure(workdir):
    if os.environ.get("LOCK_SUPPLY_ORDER", "0") == "1":
        values = lockrun.run(supply_order_deck(), "lock_supply_order", workdir)
        figures = dict(zip(SUPPLY_FIGURES, lockrun.need(values, *SUPPLY_FIGURES)))
        # both times start at -1, so a failed measure cannot pass as a time
        if figures["supply_vcc_ok_us"] <= 0 or figures["supply_rst_end_us"] <= 0:
            raise lockrun.MeasureError("vcc_ok or the integrator reset was not timed")
        return figures

    # the relock cases of benches/lock_relock.py (make lock-relock) replace the record
    if os.environ.get("LOCK_CASE"):
        return lock_relock.measure(workdir)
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
