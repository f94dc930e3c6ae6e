"""Largest npn13G2 Vce of csf_top over the states that set it.

The record starts from the operating point with vint held and the logic lines static at code 126,
runs the full-scale input, powers down with the VGA still driving and releases again.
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


def netlist():
    text, _ = lockrun.lock_netlist(CODE, TRIM)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in VINT:
        raise lockrun.MeasureError(f"no held vint known for corner '{corner}'")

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

    # lock_det holds no npn13G2 and has nothing to watch with vint held and the logic static. With
    # it in, the fast_hot record at 3.6 V stopped 180 ns after the release at 2 and 1 ns alike.
    replacements = [
        (r"^vcc vcc 0 .*$", "vcc vcc 0 dc {vdd}"),
        (r"^vdd_d vddd 0 .*$", "vdd_d vddd 0 dc {vddd}"),
        (r"^vpd pd 0 .*$", f"vpd pd 0 {pd}"),
        (r"^vsig sig 0 0\s*$", f"vsig sig 0 {signal}"),
        (r"(\+ trim3 trim2 trim1 trim0 pd vint ready vcc vddd 0 csf_top)",
         rf"\1 logic_static=1 code={CODE} trim={TRIM} ready_det=0"),
    ]
    for pattern, line in replacements:
        text, count = re.subn(pattern, lambda match: match.expand(line), text, flags=re.M)
        if count != 1:
            raise lockrun.MeasureError(f"vce_peak: no line for {pattern}")
    return text + f"vhold vint 0 dc {VINT[corner]}\n"


def measure(workdir):
    base = "csf_top power-down from operation\n" + lockrun.header() + lockrun.cells() + netlist()
    base_path = os.path.join(workdir, "vce_peak_base.sp")
    with open(base_path, "w") as handle:
        handle.write(base + ".end\n")
    save, vce = lockrun.vce_probes(workdir, [base_path, os.environ["SIGNOFF_NETLIST"]])

    def control(step):
        return "\n".join([
            save,
            ".option method=gear reltol=1e-4",
            lockrun.HELD_GMIN.rstrip(),
            ".control",
            lockrun.NO_TRANSIENT_OP.rstrip(),
            f"tran {step} {T_END:.6g} 0 {step}",
            lockrun.guard("time").rstrip(),
            vce,
            ".endc",
            ".end",
        ])

    # Before the LO level shift in ref_driver, the 2 ns record at fast_hot and 3.6 V stopped with
    # "timestep too small" at the first clock edge after the release (2.75 us), so a stopped record
    # is run again at 1 ns. The 1 ns step moved the figure by 0.2 mV at fast_hot, 3.0 V and by
    # 1.5 mV at tt, 3.6 V.
    try:
        values = lockrun.run(base + control("2n") + "\n", "vce_peak", workdir)
        step_ns = 2.0
    except lockrun.MeasureError:
        values = lockrun.run(base + control("1n") + "\n", "vce_peak_1n", workdir)
        step_ns = 1.0
    (vce_max,) = lockrun.need(values, "vce_max_v")
    return {"vce_max_v": vce_max, "vce_step_ns": step_ns}


if __name__ == "__main__":
    lockrun.main(measure)
