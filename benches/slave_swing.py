#!/usr/bin/env python3
"""Hand runs of the slave alone (benches/slave_swing.sp) with an ideal control current."""

import argparse
import os
import re
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NGSPICE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
CELLS = ["bias_gen", "gm_bias", "gm_cell", "node_load", "cap_unit", "lpf5"]

# mos, res, cap, hbt, dio, vdd, temp, vcm for the noise run (bias_gen's vcm in the swing run)
CORNERS = {
    "tt": ("tt", "typ", "typ", "typ", "tt", 3.3, 27, 2.0875),
    "slow_cold": ("ss", "wcs", "wcs", "wcs", "ss", 3.0, -20, 2.0926),
    "fast_hot": ("ff", "bcs", "bcs", "bcs", "ff", 3.6, 85, 2.0814),
}
ICTL_56 = "100.24u"       # dac bench at tt, code 56, 20 uA reference
TONE_PEAK = 0.04472       # -30 dBVrms a tone, differential


def header(corner):
    mos, res, cap, hbt, dio, vdd, temp, _ = CORNERS[corner]
    models = os.path.join(NGSPICE, "models")
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{mos}",
        f".lib {models}/cornerMOShv.lib mos_{mos}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{dio}",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]) + "\n"


def spiceinit(workdir):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {NGSPICE}/osdi/{name}.osdi" for name in ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]]
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def substitute(text, pattern, line):
    text, count = re.subn(pattern, line, text, flags=re.M)
    if count != 1:
        raise SystemExit(f"slave_swing: no line for {pattern}")
    return text


def run(workdir, text):
    path = os.path.join(workdir, "run.sp")
    with open(path, "w") as handle:
        handle.write(text)
    proc = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=workdir))
    with open(os.path.join(workdir, "run.log"), "w") as handle:
        handle.write(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise SystemExit(f"slave_swing: ngspice failed, see {workdir}/run.log")
    return proc.stdout


def printed(output, names):
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", output, flags=re.M)
        if not match:
            raise SystemExit(f"slave_swing: no {name} in the log")
        print(f"{name} = {float(match.group(1)):.6g}")


# FULL-SCALE RECORD
def swing(workdir, base, stop):
    control, save = os.path.join(workdir, "vce_control.sp"), os.path.join(workdir, "vce_save.sp")
    files = [os.path.join(workdir, "base.sp")] + [os.path.join(ROOT, "ip", f"{cell}.sp") for cell in CELLS]
    subprocess.run([sys.executable, os.path.join(ROOT, "measure", "vce_probes.py"), "--top", "xslave",
                    "--control", control, "--save", save, "--window", "3.5u", stop] + files, check=True)
    figures = f"""
let out_cm = (v(outp) + v(outn))/2
let out_dm = v(outp) - v(outn)
let n4_dm = v(xslave.n4p) - v(xslave.n4n)
meas tran out_cm_avg avg out_cm from=4.5u to={stop}
meas tran out_dm_pk max out_dm from=4.5u to={stop}
meas tran n4_dm_pk max n4_dm from=4.5u to={stop}
meas tran outn_max max v(outn) from=4.5u to={stop}
meas tran vcm_avg avg v(vcm) from=4.5u to={stop}
meas tran supply_avg avg i(vcc) from=4.5u to={stop}
let supply_ma = -supply_avg*1e3
print supply_ma
"""
    output = run(workdir, base + open(save).read() + ".control\n" + f"tran 1n {stop} 0 2n uic\n"
                 + open(control).read() + figures + ".endc\n.end\n")
    print(re.search(r"^vce_max_v = .*$", output, flags=re.M).group(0))
    print(re.search(r"^vce_max_instance .*$", output, flags=re.M).group(0))
    printed(output, ["out_cm_avg", "out_dm_pk", "n4_dm_pk", "outn_max", "vcm_avg", "supply_ma"])


# NOISE AT 1 MHZ
# vcm comes from an ideal source because bias_gen's operating point needs gmin stepping, which
# .noise does not repeat. .save lines are dropped, since with them .noise finds no output.
def noise(workdir, base, corner):
    base = re.sub(r"^\.save .*\n", "", base, flags=re.M)
    base = substitute(base, r"^xbias pdn .*$", f"vvcm vcm 0 {CORNERS[corner][7]}")
    base = re.sub(r"^xqb[l123] .*\n", "", base, flags=re.M)
    base = substitute(base, r"^vcc vcc 0 .*$", "vcc vcc 0 {vdd}")
    base = substitute(base, r"^vpdn pdn 0 .*$", "vpdn pdn 0 {vdd}")
    base = substitute(base, r"^ictl vcc ictl .*$", "ictl vcc ictl {ictl}")
    base = substitute(base, r"^bsig sig 0 .*$", "vsig sig 0 dc 0 ac 1")
    output = run(workdir, base + "\n".join([
        ".control", "op",
        "noise v(outp,outn) vsig lin 2 1meg 2meg",
        "setplot noise1", "let vn_1m_nv = inoise_spectrum[0]*1e9", "print vn_1m_nv", "setplot",
        "ac lin 1 1meg 1meg", "let gain_1m = mag(v(outp)-v(outn))", "print gain_1m",
        ".endc", ".end", ""]))
    printed(output, ["vn_1m_nv", "gain_1m"])


# TWO TONES AT 10 AND 11 MHZ
# Fixed 0.25 ns steps and a 2 us window, whole periods of both tones and their products.
def tones(workdir, base):
    base = re.sub(r"^\.save .*\n", "", base, flags=re.M)
    two = "+".join(f"sin(6.283185307*{freq}*(time-4u))" for freq in ["10e6", "11e6"])
    base = substitute(base, r"^bsig sig 0 .*$", f"bsig sig 0 v={TONE_PEAK}*({two})*(time > 4u)")
    record = os.path.join(workdir, "tones.dat")
    run(workdir, base + "\n".join([
        ".save v(outp) v(outn)", ".control", "tran 0.25n 8u 0 0.25n uic",
        "linearize v(outp) v(outn)", f"wrdata {record} v(outp)-v(outn)", ".endc", ".end", ""]))
    data = numpy.loadtxt(record)
    time, out = data[:, 0], data[:, 1]
    window = (time >= 6e-6 - 1e-13) & (time < 8e-6 - 1e-13)
    time, out = time[window], out[window]

    def amplitude(freq):
        return 2 * abs(numpy.mean(out * numpy.exp(-2j * numpy.pi * freq * time)))

    worst = max(20 * numpy.log10(amplitude(im) / amplitude(tone)) for im, tone in [(9e6, 10e6), (12e6, 11e6)])
    print(f"im3_dbc = {worst:.4g}")
    print(f"iip3_dbvrms = {-30 - worst / 2:.4g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--mode", default="swing", choices=["swing", "noise", "tones"])
    parser.add_argument("--ictl", help="control current, for example 212u (default 200.5u for swing, "
                        f"{ICTL_56} for noise and tones)")
    parser.add_argument("--peak", help="differential input peak of the swing run, in V")
    parser.add_argument("--stop", default="6u", help="end of the swing record")
    parser.add_argument("--out", required=True, help="work folder")
    arguments = parser.parse_args()

    workdir = os.path.abspath(arguments.out)
    os.makedirs(workdir, exist_ok=True)
    spiceinit(workdir)

    title, body = open(os.path.join(ROOT, "benches", "slave_swing.sp")).read().split("\n", 1)
    ictl = arguments.ictl or (ICTL_56 if arguments.mode != "swing" else None)
    if ictl:
        body = substitute(body, r"^\.param ictl=\S+", f".param ictl={ictl}")
    if arguments.peak:
        body = substitute(body, r"^\.param peak=\S+", f".param peak={arguments.peak}")
    includes = "".join(f".include {ROOT}/ip/{cell}.sp\n" for cell in CELLS)
    base = title + "\n" + header(arguments.corner) + includes + body
    with open(os.path.join(workdir, "base.sp"), "w") as handle:
        handle.write(base + ".end\n")

    if arguments.mode == "swing":
        swing(workdir, base, arguments.stop)
    elif arguments.mode == "noise":
        noise(workdir, base, arguments.corner)
    else:
        tones(workdir, base)


if __name__ == "__main__":
    main()
