"""Relock cases of the lock session: current injected at the integrator input, and clk_ref stopped.

LOCK_CASE is inject_pos, inject_neg (100 nA into or out of loop_int's iinp, slow_cold) or
clock_stop (clk_ref stopped 8 us after ready's rise, at least 20 us after lock, for 20 us, then
back, tt). Each prints when ready rises, settle_us and the largest error of ictl_m while ready is
high under the lock rows' names, so signoff judges the settle and ready_lock_error rows on them;
clock_stop also prints when ready falls, the error while ready was still high after the stop, when
ready rises again and when ictl_m is back within 1% of its value before the stop (relock_us).
"""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "measure"))
import lockrun

INJECT = {"inject_pos": "100n", "inject_neg": "-100n"}

def wait_for_ready(flag, since, last, message):
    """Control lines that resume the record a window at a time until ready is high after since."""
    return f"""let {flag} = 0
while {flag} eq 0
  let ready_high = (v(ready) gt half_logic)*(time ge {since})
  if vecmax(ready_high) gt 0
    let {flag} = 1
    break
  end
  if t_check ge {last}
    break
  end
  delete all
  let t_check = t_check + 4u
  stop when time > $&t_check
  resume
  let t_end = time[length(time)-1]
  if t_end lt t_check - 1n
    echo "relock record stopped early"
    quit 1
  end
end
if {flag} eq 0
  echo "{message}"
  quit 1
end
"""


# ictl_m's final value is the mean of the last four periods of a record that runs two windows
# (8 us) past ready's rise, so a loop still moving there shows in ready_err_pct. The record is
# kept short: a lock record costs minutes of CPU for every ten microseconds.
CONTROL = """
.control
save i(v.xdut.vprobe_m) v(ready) v(vddd) v(vint) v(xdut.rst)
let release = 3u
let t_check = release + 20u
let t_last = release + 80u
stop when time > $&t_check
tran 2n 200u 0 5n uic
let half_logic = 0.5*v(vddd)[length(time)-1]
""" + wait_for_ready("risen", "release", "t_last", "ready did not rise") + """let t_ready = -1
meas tran t_ready when v(ready)=$&half_logic rise=1 from=$&release
let ready_us = (t_ready - release)*1e6
echo "ready_us = $&ready_us"
let t_final = t_ready + 8u
delete all
stop when time > $&t_final
resume
let t_end = time[length(time)-1]
if t_end lt t_final - 1n
  echo "relock record stopped early"
  quit 1
end
let t_from = t_final - 2u
let final = 0
meas tran final avg i(v.xdut.vprobe_m) from=$&t_from to=$&t_final
let ictl_m_ua = final*1e6
echo "ictl_m_ua = $&ictl_m_ua"
let vint_end = v(vint)[length(time)-1]
echo "vint_v = $&vint_end"
let outside = abs(i(v.xdut.vprobe_m) - final) gt 0.01*final
let t_out = time*outside*(time ge release)
let settle_us = (vecmax(t_out) - release)*1e6
echo "settle_us = $&settle_us"
let ready_err = abs(i(v.xdut.vprobe_m) - final)*(time ge t_ready)*(v(ready) gt half_logic)
let ready_err_pct = 100*vecmax(ready_err)/final
echo "ready_err_pct = $&ready_err_pct"
"""

STOP = """
* CLOCK STOPPED FOR 20 US, then back with its old edges
* lock_det's missing-clock check takes ready down and holds the integrator in reset, and the
* logic starts the loop again two cycles after the clock is back. The record runs until ready
* rises again, at most 60 us after the restart, and two windows past it.
let t_stop = t_final + 0.1u
let t_start = t_stop + 20u
delete all
stop when time > $&t_stop
resume
let vlogic = v(vddd)[length(time)-1]
alter @vclk[pulse] = [ 0 0 0.25u 1n 1n 0.249u 0.5u ]
delete all
stop when time > $&t_start
resume
alter @vclk[pulse] = [ 0 $&vlogic 0.25u 1n 1n 0.249u 0.5u ]
let t_check = t_start + 20u
let t_last = t_start + 60u
delete all
stop when time > $&t_check
resume
""" + wait_for_ready("back", "t_start", "t_last", "ready did not rise after the restart") + """let t_back = -1
meas tran t_back when v(ready)=$&half_logic rise=1 from=$&t_start
let ready_back_us = (t_back - t_start)*1e6
echo "ready_back_us = $&ready_back_us"
let t_end = t_back + 8u
delete all
stop when time > $&t_end
resume
let t_fall = -1
meas tran t_fall when v(ready)=$&half_logic fall=1 from=$&t_stop
let ready_fall_us = (t_fall - t_stop)*1e6
echo "ready_fall_us = $&ready_fall_us"
let stop_err = abs(i(v.xdut.vprobe_m) - final)*(time ge t_stop)*(v(ready) gt half_logic)
let stop_err_pct = 100*vecmax(stop_err)/final
echo "stop_err_pct = $&stop_err_pct"
let t_from = t_end - 2u
let final_back = 0
meas tran final_back avg i(v.xdut.vprobe_m) from=$&t_from to=$&t_end
let outside = abs(i(v.xdut.vprobe_m) - final) gt 0.01*final
let t_out = time*outside*(time ge t_start)*(time le t_end)
let relock_us = (vecmax(t_out) - t_start)*1e6
echo "relock_us = $&relock_us"
let back_pct = 100*(final_back - final)/final
echo "back_pct = $&back_pct"
let rst_stop = -1
meas tran rst_stop max v(xdut.rst) from=$&t_stop to=$&t_start
echo "rst_during_stop_v = $&rst_stop"
"""

FIGURES = ["ready_us", "ictl_m_ua", "vint_v", "settle_us", "ready_err_pct"]
STOP_FIGURES = ["ready_fall_us", "stop_err_pct", "ready_back_us", "relock_us", "back_pct",
                "rst_during_stop_v"]


def measure(workdir):
    case = os.environ.get("LOCK_CASE", "")
    if case not in INJECT and case != "clock_stop":
        raise lockrun.MeasureError(f"unknown LOCK_CASE '{case}'")
    netlist, _ = lockrun.lock_netlist(56, 8)
    netlist = lockrun.without_slave(netlist)
    if case in INJECT:
        # a source from gnd into the integrator input of the inlined csf_top
        netlist, count = re.subn(r"^(xint ipdp ipdn .*)$", r"\1\niinject gnd ipdp dc " + INJECT[case],
                                 netlist, flags=re.M)
        if count != 1:
            raise lockrun.MeasureError("could not place the injection source")
    control = CONTROL + (STOP if case == "clock_stop" else "") + ".endc\n.end\n"
    deck = "lock relock case\n" + lockrun.header() + lockrun.cells() + netlist + control
    values = lockrun.run(deck, case, workdir)
    names = FIGURES + (STOP_FIGURES if case == "clock_stop" else [])
    return dict(zip(names, lockrun.need(values, *names)))


if __name__ == "__main__":
    lockrun.main(measure)
