"""The whole macro with its logic, from a supply ramp to a power-down from operation.

vcc comes up while vddd is still at 0 V, then vddd, both with the VGA driving from the vcm pin.
After pd release the record runs until the lock has settled, then a multitone at code 56 gives
the cutoff, then a code step to 126, a full-scale input and a power-down with the VGA still
driving. The later events are switched by alter at pauses of the record, so their times follow
the lock. Every npn13G2 instance carries a Vce measure over the whole record.
"""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "measure"))
import lockrun

T_VCC, T_VDDD, T_RELEASE = 4e-6, 6e-6, 8e-6     # ends of the ramps, pd release
PERIOD8 = 4e-6                                    # eight reference periods
CHECKS = 14                                       # last lock check, in eight-period chunks
TONES = [2e6, 14e6, 16e6, 18e6, 20e6, 22e6, 24e6, 26e6]
TONE_PEAK = 0.01                                  # 10 mV a tone, differential
TONE_SETTLE, TONE_WINDOW = 1e-6, 1e-6
FULL_PEAK, FULL_FREQ = 0.25, 5e6                  # full-scale input, 0.5 V peak-to-peak
PHASE = 2e-6                                      # length of each later phase
EDGE = "10k"                                      # with 1 pF, 10 ns edges on switched pins
KLU = ".option klu\n"
CODE_BEFORE, CODE_AFTER = 56, 126


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def switched(name, node, points):
    """A pin driven by its power-up PWL plus a DC source that alter can step, through an RC edge."""
    return (f"{name} {node}_s {node}_x " + pwl(points) + "\n"
            f"{name}x {node}_x 0 0\n"
            f"r{name} {node}_s {node} {EDGE}\n"
            f"c{name} {node} 0 1p")


def stimulus(netlist):
    """Replace the lock deck's supplies, pins and signal by the whole bench's sequence."""
    ramp = 0.2e-6
    replacements = {
        r"^vcc vcc 0 .*$": "vcc vcc 0 " + pwl([(0, 0), (T_VCC, "{vdd}")]),
        r"^vdd_d vddd 0 .*$": "vdd_d vddd 0 " + pwl([(0, 0), (T_VCC, 0), (T_VDDD, "{vddd}")]),
        r"^vpd pd 0 .*$": switched("vpd", "pd", [(0, 0), (T_VCC, 0), (T_VDDD, "{vddd}"),
                                                 (T_RELEASE, "{vddd}"), (T_RELEASE + ramp, 0)]),
    }
    for pattern, line in replacements.items():
        netlist, count = re.subn(pattern, lambda _: line, netlist, flags=re.M)
        if count != 1:
            raise lockrun.MeasureError(f"whole: no line for {pattern}")

    # code 56 from the vddd ramp on, trim 8
    for bit in range(7):
        level = "{vddd}" if (CODE_BEFORE >> bit) & 1 else 0
        line = switched(f"vc{bit}", f"code{bit}", [(0, 0), (T_VCC, 0), (T_VDDD, level)])
        netlist, count = re.subn(rf"^vc{bit} code{bit} 0 .*$", lambda _: line, netlist, flags=re.M)
        if count != 1:
            raise lockrun.MeasureError(f"whole: no code pin {bit}")
    line = "vt3 trim3 0 " + pwl([(0, 0), (T_VCC, 0), (T_VDDD, "{vddd}")])
    netlist, count = re.subn(r"^vt3 trim3 0 .*$", line, netlist, flags=re.M)
    if count != 1:
        raise lockrun.MeasureError("whole: no trim pin 3")

    # multitone and full-scale tone, each gated by a switched level
    tones = " + ".join(f"sin(6.283185307*{freq:.6g}*time)" for freq in TONES)
    line = "\n".join([
        f"bsig sig 0 v=v(gate_tones)*{TONE_PEAK}*({tones})"
        f" + v(gate_full)*{FULL_PEAK}*sin(6.283185307*{FULL_FREQ:.6g}*time)",
        switched("vgt", "gate_tones", [(0, 0)]),
        switched("vgf", "gate_full", [(0, 0)]),
    ])
    netlist, count = re.subn(r"^vsig sig 0 0\s*$", lambda _: line, netlist, flags=re.M)
    if count != 1:
        raise lockrun.MeasureError("whole: no signal source")
    return netlist


def run_until(target):
    """Resume the record up to the control vector target, failing if it stops early."""
    return [
        "delete all",
        f"stop when time > $&{target}",
        "resume",
        "let t_end = time[length(time)-1]",
        f"if t_end lt {target} - 1n",
        '  echo "whole: record stopped early"',
        "  quit 1",
        "end",
    ]


def sequence():
    """The record: lock until settled, then tones, code step, full-scale input, power-down."""
    # The first check falls 20 us after release, after the acquisition mode has ended, as in lock.sp.
    code_alters = []
    for bit in range(7):
        before, after = (CODE_BEFORE >> bit) & 1, (CODE_AFTER >> bit) & 1
        if before != after:
            sign = "" if after else "-"
            code_alters.append(f"alter vc{bit}x = {sign}$&vlogic")
    return "\n".join([
        f"let release = {T_RELEASE:.6g}",
        f"let period8 = {PERIOD8:.6g}",
        "let n_check = 5",
        f"let n_last = {CHECKS}",
        "let t_check = release + n_check*period8",
        "stop when time > $&t_check",
        "tran 2n 300u 0 2n uic",
        "let locked = 0",
        "while n_check le n_last",
        "  let t_end = time[length(time)-1]",
        "  if t_end lt t_check - 1n",
        '    echo "whole: record stopped early"',
        "    quit 1",
        "  end",
        "  let ta = t_check - 2*period8",
        "  let tb = t_check - period8",
        "  meas tran avg_a avg i(v.xdut.vprobe_m) from=$&ta to=$&tb",
        "  meas tran avg_b avg i(v.xdut.vprobe_m) from=$&tb to=$&t_check",
        "  if avg_b gt 1e-6",
        "    if abs(avg_b - avg_a) lt 1e-3*avg_b",
        "      let locked = 1",
        "      break",
        "    end",
        "  end",
        "  if n_check eq n_last",
        "    break",
        "  end",
        "  delete all",
        "  let n_check = n_check + 1",
        "  let t_check = release + n_check*period8",
        "  stop when time > $&t_check",
        "  resume",
        "end",
        "if locked eq 0",
        '  echo "whole: lock did not converge by the last check"',
        "  quit 1",
        "end",
        "let t_lock = t_check",
        "let t_lock_us = t_lock*1e6",
        'echo "t_lock_us = $&t_lock_us"',
        "let vlogic = v(vddd)[length(time)-1]",
        "",
        "* MULTITONE AT CODE 56",
        "alter vgtx = 1",
        f"let t_next = t_lock + {TONE_SETTLE + TONE_WINDOW:.6g}",
        *run_until("t_next"),
        "alter vgtx = 0",
        "",
        f"* CODE STEP TO {CODE_AFTER}",
        *code_alters,
        f"let t_next = t_next + {PHASE:.6g}",
        *run_until("t_next"),
        "",
        "* FULL-SCALE INPUT",
        "alter vgfx = 1",
        f"let t_next = t_next + {PHASE:.6g}",
        *run_until("t_next"),
        "",
        "* POWER-DOWN WITH THE VGA DRIVING",
        "alter vpdx = $&vlogic",
        f"let t_next = t_next + {PHASE:.6g}",
        *run_until("t_next"),
    ])


def measure(workdir):
    netlist, _ = lockrun.lock_netlist(CODE_BEFORE, 8)
    netlist = stimulus(netlist)
    base = "whole macro\n" + lockrun.header() + lockrun.cells() + netlist
    base_path = os.path.join(workdir, "whole_base.sp")
    with open(base_path, "w") as handle:
        handle.write(base + ".end\n")
    save, vce = lockrun.vce_probes(workdir, [base_path, os.environ["SIGNOFF_NETLIST"]])

    record = os.path.join(workdir, "tones.dat")
    control = "\n".join([
        save,
        ".save v(outp) v(outn) i(vcc) v(vgap) v(inp) i(v.xdut.vprobe_m) v(vddd)",
        ".option method=gear reltol=1e-4",
        "{solver}.control",
        sequence(),
        "",
        "* FIGURES",
        vce,
        "let t_supply = t_lock - period8",
        "meas tran supply_avg avg i(vcc) from=$&t_supply to=$&t_lock",
        "let supply_ma = -supply_avg*1e3",
        'echo "supply_ma = $&supply_ma"',
        "let input_current = abs(v(vgap)-v(inp))/200",
        f"meas tran input_pd max input_current from=1e-6 to={T_RELEASE:.6g}",
        "let input_pd_ua = input_pd*1e6",
        'echo "input_pd_ua = $&input_pd_ua"',
        "linearize v(outp) v(outn)",
        "let vout = v(outp)-v(outn)",
        f"wrdata {record} vout",
        ".endc",
        ".end",
    ])
    # KLU takes about a quarter off the record and gave the same figures at the three corners. A
    # record that it stops is made again with the default solver, as it once stopped the dac bench.
    try:
        values = lockrun.run(base + control.replace("{solver}", KLU) + "\n", "whole", workdir)
    except lockrun.MeasureError:
        values = lockrun.run(base + control.replace("{solver}", "") + "\n", "whole_sparse", workdir)
    supply, input_pd, vce_max, t_lock_us = lockrun.need(values, "supply_ma", "input_pd_ua",
                                                        "vce_max_v", "t_lock_us")
    start = t_lock_us * 1e-6 + TONE_SETTLE
    tones = lockrun.tone_gains(record, TONES, TONE_PEAK, start, TONE_WINDOW)
    return {"fc20_mhz": tones["f3db"] / 1e6, "supply_ma": supply, "vce_max_v": vce_max,
            "input_pd_ua": input_pd, "t_lock_us": t_lock_us}


if __name__ == "__main__":
    lockrun.main(measure)
