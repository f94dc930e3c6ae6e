"""Largest npn13G2 Vce of csf_top over the states that set it.

Both records start from the operating point with vint held and the logic lines static at code
126. The first runs the full-scale input, powers down with the VGA still driving and releases
again. The second steps every code line to 0 on one edge with no input, as the logic does at a
clk_ref edge, and runs until the slave has settled at code 0.
"""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "measure"))
import lockrun

CODE, TRIM = 126, 8
VINT = {"tt": 1.03, "slow_cold": 1.30, "fast_hot": 0.70}      # ictl_m near 100 uA
FULL_PEAK, FULL_FREQ = 0.25, 5e6                              # full-scale input, as in whole
T_PD, T_RELEASE, T_END = 1.0e-6, 2.0e-6, 3.0e-6              # pd at a zero crossing of the input
EDGE = 10e-9
T_STEP, STEP_EDGE, T_STEP_END = 20e-9, 1.5e-9, 1.5e-6        # code 126 to 0 through the kit buffers


def held_vint():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in VINT:
        raise lockrun.MeasureError(f"no held vint known for corner '{corner}'")
    return VINT[corner]


def held(text, replacements):
    """Static supplies, the static logic at CODE and vint held, with the record's own lines."""
    # lock_det holds no npn13G2 and has nothing to watch with vint held and the logic static. With
    # it in, the fast_hot record at 3.6 V stopped 180 ns after the release at 2 and 1 ns alike.
    replacements = replacements + [
        (r"^vcc vcc 0 .*$", "vcc vcc 0 dc {vdd}"),
        (r"^vdd_d vddd 0 .*$", "vdd_d vddd 0 dc {vddd}"),
        (r"(\+ trim3 trim2 trim1 trim0 pd vint ready vcc vddd 0 csf_top)",
         rf"\1 logic_static=1 code={CODE} trim={TRIM} ready_det=0"),
    ]
    for pattern, line in replacements:
        text, count = re.subn(pattern, lambda match: match.expand(line), text, flags=re.M)
        if count != 1:
            raise lockrun.MeasureError(f"vce_peak: no line for {pattern}")
    return text + f"vhold vint 0 dc {held_vint()}\n"


def netlist():
    text, _ = lockrun.lock_netlist(CODE, TRIM)

    # The static logic follows the pd pin through kit cells: run is its inverse and the
    # acquisition line its copy, as the logic sets them in power-down. The integrator stays in
    # reset, since vint is held.
    static = [
        ("xbuf_run run_v vddd vddd gnd sg13g2_buf_1", "xbuf_run run_v pd vddd gnd sg13g2_inv_1"),
        ("xbuf_acq acq_v gnd vddd gnd sg13g2_buf_1", "xbuf_acq acq_v pd vddd gnd sg13g2_buf_1"),
    ]
    for old, new in static:
        if text.count(old) != 1:
            raise lockrun.MeasureError(f"vce_peak: no static line '{old}'")
        text = text.replace(old, new)

    pd = (f"pwl(0 0 {T_PD:.6g} 0 {T_PD + EDGE:.6g} {{vddd}} {T_RELEASE:.6g} {{vddd}} "
          f"{T_RELEASE + EDGE:.6g} 0)")
    signal = f"sin(0 {FULL_PEAK} {FULL_FREQ:.6g})"

    return held(text, [(r"^vpd pd 0 .*$", f"vpd pd 0 {pd}"),
                       (r"^vsig sig 0 0\s*$", f"vsig sig 0 {signal}")])


def step_netlist():
    text, _ = lockrun.lock_netlist(CODE, TRIM)

    # Every code line that is high at code 126 is driven from one source inside csf_ctrl, so its
    # buffer and level shifter give the edge that the logic's own lines would.
    lines = [f"m{bit}" for bit in range(7) if (CODE >> 4) > bit]
    lines += [f"l{bit}" for bit in range(4) if (CODE >> bit) & 1]
    step = (f"vcode_step code_step gnd pwl(0 {{vddd}} {T_STEP:.6g} {{vddd}} "
            f"{T_STEP + STEP_EDGE:.6g} 0)")
    for number, line in enumerate(lines):
        old = f"xbuf_{line} {line}_v vddd vddd gnd sg13g2_buf_1"
        new = f"xbuf_{line} {line}_v code_step vddd gnd sg13g2_buf_1"
        if number == 0:
            new = step + "\n" + new
        if text.count(old) != 1:
            raise lockrun.MeasureError(f"vce_peak: no static code line '{old}'")
        text = text.replace(old, new)

    return held(text, [])


def measure(workdir):
    base = "csf_top power-down from operation\n" + lockrun.header() + lockrun.cells() + netlist()
    base_path = os.path.join(workdir, "vce_peak_base.sp")
    with open(base_path, "w") as handle:
        handle.write(base + ".end\n")
    save, vce = lockrun.vce_probes(workdir, [base_path, os.environ["SIGNOFF_NETLIST"]])

    def control(step, end, extra=""):
        return "\n".join([
            save,
            ".option method=gear reltol=1e-4",
            lockrun.HELD_GMIN.rstrip(),
            ".control",
            lockrun.NO_TRANSIENT_OP.rstrip(),
            f"tran {step} {end:.6g} 0 {step}",
            lockrun.guard("time").rstrip(),
            vce,
            extra,
            ".endc",
            ".end",
        ])

    # Before the LO level shift in ref_driver, the 2 ns record at fast_hot and 3.6 V stopped with
    # "timestep too small" at the first clock edge after the release (2.75 us), so a stopped record
    # is run again at 1 ns. The 1 ns step moved the figure by 0.2 mV at fast_hot, 3.0 V and by
    # 1.5 mV at tt, 3.6 V.
    try:
        values = lockrun.run(base + control("2n", T_END) + "\n", "vce_peak", workdir)
        step_ns = 2.0
    except lockrun.MeasureError:
        values = lockrun.run(base + control("1n", T_END) + "\n", "vce_peak_1n", workdir)
        step_ns = 1.0
    (vce_max,) = lockrun.need(values, "vce_max_v")

    # CODE STEP RECORD
    # The same held operating point, and the same npn13G2 under xdut, so the probes are reused.
    # The settling of ictl_s is read against its mean over the last 100 ns of the record.
    settle = "\n".join([
        "let ictl_s = i(v.xdut.vprobe_s)*1e6",
        f"meas tran ictl_s_before avg ictl_s from=0 to={T_STEP:.6g}",
        f"meas tran ictl_s_after avg ictl_s from={T_STEP_END - 100e-9:.6g} to={T_STEP_END:.6g}",
        "let ictl_s_error = abs(ictl_s - ictl_s_after)",
        "let band = 0.01*ictl_s_after",
        "meas tran t_settled when ictl_s_error=$&band cross=LAST",
        f"let ictl_s_settle_ns = (t_settled - {T_STEP:.6g})*1e9",
        "echo ictl_s_before_ua = $&ictl_s_before",
        "echo ictl_s_after_ua = $&ictl_s_after",
        "echo ictl_s_settle_ns = $&ictl_s_settle_ns",
    ])
    step_base = ("csf_top code step from 126 to 0\n" + lockrun.header() + lockrun.cells()
                 + step_netlist())
    step_save = ".save i(v.xdut.vprobe_s)\n"
    step_values = lockrun.run(step_base + step_save + control("2n", T_STEP_END, settle) + "\n",
                              "vce_step", workdir)
    vce_step_max, before, after, settle_ns = lockrun.need(
        step_values, "vce_max_v", "ictl_s_before_ua", "ictl_s_after_ua", "ictl_s_settle_ns")
    return {"vce_max_v": vce_max, "vce_step_ns": step_ns, "vce_code_step_max_v": vce_step_max,
            "ictl_s_before_ua": before, "ictl_s_after_ua": after, "ictl_s_settle_ns": settle_ns}


if __name__ == "__main__":
    lockrun.main(measure)
