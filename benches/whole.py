"""The whole macro with its logic, from a supply ramp to a power-down from operation.

vcc comes up while vddd is still at 0 V, then vddd, both with the VGA driving from the vcm pin.
After pd release and lock, a multitone at code 56 gives the cutoff, then a code step to 126, a
full-scale input and a power-down with the VGA still driving. Every npn13G2 instance carries a
Vce measure over the whole record.
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "measure"))
import lockrun

T_VCC, T_VDDD, T_RELEASE = 4e-6, 6e-6, 8e-6     # ends of the ramps, pd release
T_LOCKED = T_RELEASE + 36e-6                      # settle row is 30 us
TONES = [2e6, 14e6, 16e6, 18e6, 20e6, 22e6, 24e6, 26e6]
TONE_PEAK = 0.01                                  # 10 mV a tone, differential
T_TONES, T_TONE_SETTLE, T_TONE_WINDOW = T_LOCKED, 1e-6, 1e-6
T_STEP = T_TONES + T_TONE_SETTLE + T_TONE_WINDOW  # code 56 to 126
T_FULL = T_STEP + 2e-6                            # full-scale input, 0.5 V peak-to-peak
FULL_PEAK, FULL_FREQ = 0.25, 5e6
T_PD = T_FULL + 2e-6                              # pd raised with the VGA driving
T_END = T_PD + 2e-6


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def stimulus(netlist):
    """Replace the lock deck's static supplies and pins by the whole bench's sequence."""
    ramp = 0.2e-6
    replacements = {
        r"^vcc vcc 0 .*$": "vcc vcc 0 " + pwl([(0, 0), (T_VCC, "{vdd}")]),
        r"^vdd_d vddd 0 .*$": "vdd_d vddd 0 " + pwl([(0, 0), (T_VCC, 0), (T_VDDD, "{vddd}")]),
        r"^vpd pd 0 .*$": "vpd pd 0 " + pwl([(0, 0), (T_VCC, 0), (T_VDDD, "{vddd}"),
                                             (T_RELEASE, "{vddd}"), (T_RELEASE + ramp, 0),
                                             (T_PD, 0), (T_PD + ramp, "{vddd}")]),
    }
    for pattern, line in replacements.items():
        netlist, count = re.subn(pattern, line, netlist, flags=re.M)
        if count != 1:
            raise lockrun.MeasureError(f"whole: no line for {pattern}")

    # code 56 until the step, then 126; trim 8 throughout
    for bit in range(7):
        before, after = (56 >> bit) & 1, (126 >> bit) & 1
        level = lambda on: "{vddd}" if on else 0
        line = (f"vc{bit} code{bit} 0 " +
                pwl([(0, 0), (T_VCC, 0), (T_VDDD, level(before)), (T_STEP, level(before)),
                     (T_STEP + ramp, level(after))]))
        netlist, count = re.subn(rf"^vc{bit} code{bit} 0 .*$", line, netlist, flags=re.M)
        if count != 1:
            raise lockrun.MeasureError(f"whole: no code pin {bit}")
    line = "vt3 trim3 0 " + pwl([(0, 0), (T_VCC, 0), (T_VDDD, "{vddd}")])
    netlist, count = re.subn(r"^vt3 trim3 0 .*$", line, netlist, flags=re.M)
    if count != 1:
        raise lockrun.MeasureError("whole: no trim pin 3")

    # multitone until the code step, the full-scale tone after it
    tones = " + ".join(f"sin(6.283185307*{freq:.6g}*time)" for freq in TONES)
    gate = f"(time >= {T_TONES:.6g})*(time < {T_STEP:.6g})"
    full = f"(time >= {T_FULL:.6g})*{FULL_PEAK}*sin(6.283185307*{FULL_FREQ:.6g}*(time-{T_FULL:.6g}))"
    line = f"bsig sig 0 v={gate}*{TONE_PEAK}*({tones}) + {full}"
    netlist, count = re.subn(r"^vsig sig 0 0\s*$", line, netlist, flags=re.M)
    if count != 1:
        raise lockrun.MeasureError("whole: no signal source")
    return netlist


def probes(workdir, files):
    control = os.path.join(workdir, "vce_control.sp")
    save = os.path.join(workdir, "vce_save.sp")
    command = [sys.executable, os.path.join(lockrun.ROOT, "measure", "vce_probes.py"),
               "--top", "xdut", "--control", control, "--save", save] + files
    proc = subprocess.run(command, capture_output=True, text=True)
    if proc.returncode != 0:
        raise lockrun.MeasureError("vce probe writer failed: " + proc.stderr.strip())
    return open(save).read(), open(control).read()


def measure(workdir):
    netlist, _ = lockrun.lock_netlist(56, 8)
    netlist = stimulus(netlist)
    base = "whole macro\n" + lockrun.header() + lockrun.cells() + netlist
    base_path = os.path.join(workdir, "whole_base.sp")
    with open(base_path, "w") as handle:
        handle.write(base + ".end\n")
    save, vce = probes(workdir, [base_path, os.environ["SIGNOFF_NETLIST"]])

    record = os.path.join(workdir, "tones.dat")
    t0 = T_TONES + T_TONE_SETTLE
    control = "\n".join([
        save,
        ".save v(outp) v(outn) i(vcc) v(vgap) v(inp)",
        ".control",
        f"tran 1n {T_END:.6g} uic",
        vce,
        f"meas tran supply_avg avg i(vcc) from={T_TONES - 4e-6:.6g} to={T_TONES:.6g}",
        "let supply_ma = -supply_avg*1e3",
        'echo "supply_ma = $&supply_ma"',
        f"meas tran input_pd max par('abs(v(vgap)-v(inp))/200') from=1e-6 to={T_RELEASE:.6g}",
        "let input_pd_ua = input_pd*1e6",
        'echo "input_pd_ua = $&input_pd_ua"',
        "linearize",
        "let vout = v(outp)-v(outn)",
        f"wrdata {record} vout",
        ".endc",
        ".end",
    ])
    values = lockrun.run(base + control + "\n", "whole", workdir)
    supply, input_pd, vce_max = lockrun.need(values, "supply_ma", "input_pd_ua", "vce_max_v")
    tones = lockrun.tone_gains(record, TONES, TONE_PEAK, t0, T_TONE_WINDOW)
    return {"fc20_mhz": tones["f3db"] / 1e6, "supply_ma": supply, "vce_max_v": vce_max,
            "input_pd_ua": input_pd}


if __name__ == "__main__":
    lockrun.main(measure)
