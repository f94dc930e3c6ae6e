import argparse
import os
import re
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "measure"))
import lockrun
import vce_probes

TRIM = 8
VCE_LIMIT = 1.45          # any state, headroom ledger
OPERATING_VINT = {"slow_cold": 1.30, "fast_hot": 0.70}      # ictl_m near 100 uA

# The logic's power-down state (pd asserted): run low, the integrator held in reset, ready low,
# code lines low and the power-on trim. The static branch of csf_ctrl ties run and ready high
# and the reset low, so those three buffers are turned over in the deck's copy.
POWER_DOWN_LINES = [
    ("xbuf_run run_v vddd vddd gnd sg13g2_buf_1", "xbuf_run run_v gnd vddd gnd sg13g2_buf_1"),
    ("xbuf_int_rst int_rst_v gnd vddd gnd sg13g2_buf_1",
     "xbuf_int_rst int_rst_v vddd vddd gnd sg13g2_buf_1"),
    ("xbuf_ready ready vddd vddd gnd sg13g2_buf_1", "xbuf_ready ready gnd vddd gnd sg13g2_buf_1"),
]

# NODES OF THE LEDGER
MASTER, SLAVE = "xdut.xmaster", "xdut.xslave"
IIN = {MASTER: "xdut.ictl_m", SLAVE: "xdut.ictl_s"}     # gm_bias inputs
LOADS = [MASTER + ".xlbp", MASTER + ".xllp"] + [f"{SLAVE}.xl{n}" for n in range(1, 6)]
LOAD_NODES = {MASTER + ".xlbp": (MASTER + ".bpp", MASTER + ".bpn"),
              MASTER + ".xllp": ("xdut.lpp", "xdut.lpn"),
              SLAVE + ".xl1": (SLAVE + ".n1p", SLAVE + ".n1n"),
              SLAVE + ".xl2": (SLAVE + ".n2p", SLAVE + ".n2n"),
              SLAVE + ".xl3": (SLAVE + ".n3p", SLAVE + ".n3n"),
              SLAVE + ".xl4": (SLAVE + ".n4p", SLAVE + ".n4n"),
              SLAVE + ".xl5": ("outp", "outn")}
HOLDS = {MASTER + ".xlbp": MASTER + ".holdb", MASTER + ".xllp": MASTER + ".holdl"}
HOLDS.update({f"{SLAVE}.xl{n}": f"{SLAVE}.hold{n}" for n in range(1, 6)})
VI_NODES = {name: "xdut.xvi." + name for name in
            ["pc", "pb", "f1", "og", "tl", "n1", "n2", "vbc", "fb", "it"]}
VI_NODES["ibias"] = "xdut.ibleed"
INT_NODES = {name: "xdut.xint." + name for name in ["vo", "sum", "f1", "f2", "pb", "vref"]}
INT_NODES.update({"iinp": "xdut.ipdp", "iinn": "xdut.ipdn", "ibias": "xdut.ib3"})
GM_BIAS_NODES = ["vtune", "xbias.c1", "xbias.c2", "xbias.d2", "xbias.vb"]

# nodes held at vcm in power-down, given as offsets from it
AT_VCM = {"ref_" + name: "xdut." + name for name in ["lop", "lon", "sqp", "sqn"]}
AT_VCM["ref_sqc"] = "xdut.xref.sqc"
AT_VCM.update({"pd_" + name: "xdut.xpd." + name for name in
               ["fc", "fp", "fn", "ep", "en", "cpa", "cna", "qp", "qn", "re", "rc", "rd", "clamp"]})
DETECTOR_GATES = ["cgate", "fgate"]

# BIAS_GEN DEVICES OF THE LEDGER
BIAS_PMOS = ["xm3", "xm4", "xmob", "xmo1", "xmo2", "xmo3", "xmostk"]
BIAS_NMOS = ["xmn1", "xmn2"]
BIAS_NPN = ["xq1", "xq2a", "xqd1a", "xqd1b", "xqd1c", "xqd1d", "xqd2a", "xqd2b", "xqd2c", "xqd2d"]


def mos_device(name):
    kind = "pmos" if name in BIAS_PMOS else "nmos"
    return f"n.xdut.xbias.{name}.nsg13_hv_{kind}"


def netlist(state, code, vint):
    text, _ = lockrun.lock_netlist(code, TRIM)
    pd_level = "{vddd}" if state == "power_down" else "0"
    vddd_level = "0" if state == "vddd_off" else "{vddd}"
    replacements = [
        (r"^vcc vcc 0 .*$", "vcc vcc 0 dc {vdd}"),
        (r"^vdd_d vddd 0 .*$", f"vdd_d vddd 0 dc {vddd_level}"),
        (r"^vpd pd 0 .*$", f"vpd pd 0 dc {pd_level}"),
        (r"^vclk clk_src 0 .*$", "vclk clk_src 0 dc 0"),
        (r"(\+ trim3 trim2 trim1 trim0 pd vint ready vcc vddd 0 csf_top)",
         rf"\1 logic_static=1 code={code} trim={TRIM}"),
    ]
    for pattern, line in replacements:
        text, count = re.subn(pattern, lambda match: match.expand(line), text, flags=re.M)
        if count != 1:
            raise lockrun.MeasureError(f"power_down: no line for {pattern}")

    if state != "operating":
        for old, new in POWER_DOWN_LINES:
            if text.count(old) != 1:
                raise lockrun.MeasureError(f"power_down: no static line '{old}'")
            text = text.replace(old, new)
    else:
        text += f"vhold vint 0 dc {vint:.6g}\n"
    return text


def control(state):
    lines = [
        ".control",
        lockrun.NO_TRANSIENT_OP.rstrip(),
        "op",
        lockrun.guard("v(vcc)").rstrip(),
        "let supply_vcc_ua = -i(vcc)*1e6",
        "let supply_vddd_ua = -i(vdd_d)*1e6",
        "let ictl_m_ua = i(v.xdut.vprobe_m)*1e6",
        "let ictl_s_ua = i(v.xdut.vprobe_s)*1e6",
    ]
    for name in ("supply_vcc_ua", "supply_vddd_ua", "ictl_m_ua", "ictl_s_ua"):
        lines.append(f'echo "{name} = $&{name}"')
    if state != "operating":
        for name, net in AT_VCM.items():
            lines.append(f"let {name}_vcm_uv = (v({net}) - v(vcm))*1e6")
            lines.append(f'echo "{name}_vcm_uv = $&{name}_vcm_uv"')
    else:
        for device in BIAS_PMOS + BIAS_NMOS:
            name = mos_device(device)
            lines.append(f"let {device}_vds = @{name}[vds]")
            lines.append(f"let {device}_vdss = @{name}[vdss]")
            lines.append(f'echo "{device}_vds = $&{device}_vds"')
            lines.append(f'echo "{device}_vdss = $&{device}_vdss"')
        lines.append("let ibleed_ua = @n.xdut.xbias.xmob.nsg13_hv_pmos[ids]*1e6")
        lines.append('echo "ibleed_ua = $&ibleed_ua"')
    lines += ["wrnodev state.ic", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_control():
    return (".control\n" + lockrun.NO_TRANSIENT_OP + "op\n" + lockrun.guard("v(vcc)")
            + "wrnodev start.ic\n.endc\n.end\n")


def volts(voltages, net):
    if net == "0":
        return 0.0
    if net not in voltages:
        raise lockrun.MeasureError(f"no voltage for node {net}")
    return voltages[net]


def vce_list(deck_path):
    top, subcircuits, globals_ = vce_probes.read_netlists([deck_path, os.environ["SIGNOFF_NETLIST"]])
    return vce_probes.find_npn(top, subcircuits, globals_, "xdut")


def report(state, values, voltages, devices):
    out = {}
    for name in ("supply_vcc_ua", "supply_vddd_ua", "ictl_m_ua", "ictl_s_ua"):
        out[name] = values[name]
    vcc = volts(voltages, "vcc")
    vcm = volts(voltages, "vcm")
    out["vcc_v"] = vcc
    out["vcm_v"] = vcm

    vce = sorted(((volts(voltages, c) - volts(voltages, e), path) for path, c, e in devices),
                 reverse=True)
    by_path = {path: value for value, path in vce}
    out["npn_count"] = len(vce)
    out["vce_max_v"] = vce[0][0]
    for value, path in vce[:5]:
        print(f"vce_largest {path} {value:.4f}")
    for value, path in vce:
        if value > VCE_LIMIT:
            print(f"vce_above_limit {path} {value:.4f}")

    if state != "operating":
        for block in (MASTER, SLAVE):
            tag = block.split(".")[-1]
            out[f"{tag}_iin_v"] = volts(voltages, IIN[block])
            for node in GM_BIAS_NODES:
                out[f"{tag}_{node.split('.')[-1]}_v"] = volts(voltages, f"{block}.{node}")
            out[f"{tag}_q2_vce_v"] = by_path[f"{block}.xbias.xq2"]
        for load in LOADS:
            tag = load.replace("xdut.", "").replace(".", "_")
            for side, net in zip("pn", LOAD_NODES[load]):
                out[f"{tag}_{side}_v"] = volts(voltages, net)
            out[f"{tag}_ta_v"] = volts(voltages, f"{load}.ta")
            out[f"{tag}_tb_v"] = volts(voltages, f"{load}.tb")
            out[f"{tag}_hold_v"] = volts(voltages, HOLDS[load])
        for node, net in VI_NODES.items():
            out[f"vi_{node}_v"] = volts(voltages, net)
        out["vint_v"] = volts(voltages, "vint")
        for node, net in INT_NODES.items():
            out[f"int_{node}_v"] = volts(voltages, net)
        for name in AT_VCM:
            out[f"{name}_vcm_uv"] = values[f"{name}_vcm_uv"]
        for node in DETECTOR_GATES:
            out[f"pd_{node}_v"] = volts(voltages, f"xdut.xpd.{node}")
        out["pdn_v"] = volts(voltages, "xdut.pdn")
    else:
        # PSP gives vds and vdss of a PMOS as magnitudes already
        for device in BIAS_PMOS + BIAS_NMOS:
            out[f"{device}_margin_v"] = values[f"{device}_vds"] - values[f"{device}_vdss"]
        for device in BIAS_NPN:
            out[f"{device}_vce_v"] = by_path[f"xdut.xbias.{device}"]
        out["ibleed_ua"] = values["ibleed_ua"]
        out["vint_v"] = volts(voltages, "vint")
    return out


def deck(state, code, vint):
    return (f"csf_top {state.replace('_', '-')} operating point\n" + lockrun.header()
            + lockrun.cells() + netlist(state, code, vint) + lockrun.HELD_GMIN)


def measure(workdir, state, code, vint):
    body = deck(state, code, vint)
    name = f"{state}_{code}"
    deck_path = os.path.join(workdir, name + "_netlist.sp")
    with open(deck_path, "w") as handle:
        handle.write(body + ".end\n")
    devices = vce_list(deck_path)

    start_path = os.path.join(workdir, "start.ic")
    state_path = os.path.join(workdir, "state.ic")
    if os.path.exists(state_path):
        os.remove(state_path)
    try:
        if state != "operating":
            # With vint free, Newton from ngspice's own start ends in NaN at tt and slow_cold.
            # vint rests at gnd in power-down, since the integrator output is held there, so the
            # deck is solved first with vint held at 0 V and then again with vint free,
            # starting from that solution. Without vddd even the held deck fails at slow_cold
            # and fast_hot, so it starts from the held power-down solution.
            steps = ["power_down", "vddd_off"] if state == "vddd_off" else [state]
            nodesets = ""
            for number, step in enumerate(steps):
                if os.path.exists(start_path):
                    os.remove(start_path)
                lockrun.run(deck(step, code, vint) + nodesets + "vstart vint 0 dc 0\n"
                            + start_control(), f"{name}_start{number}", workdir)
                nodesets = lockrun.nodesets(start_path)
            body += nodesets
        values = lockrun.run(body + control(state), name, workdir)
    except lockrun.MeasureError as error:
        print("converged = 0")
        raise lockrun.MeasureError(f"{name}: {error}") from None
    print("converged = 1")
    voltages = {node: float(value) for node, value in lockrun.node_voltages(state_path).items()}
    return report(state, values, voltages, devices)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--state", choices=["power_down", "vddd_off", "operating"],
                        default="power_down")
    parser.add_argument("--code", type=int, default=0, help="code lines in operation")
    parser.add_argument("--vint", type=float, help="held vint in operation")
    arguments = parser.parse_args()

    vint = arguments.vint
    if arguments.state == "operating" and vint is None:
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if corner not in OPERATING_VINT:
            parser.error(f"no held vint known for corner '{corner}', give --vint")
        vint = OPERATING_VINT[corner]
    code = arguments.code if arguments.state == "operating" else 0
    try:
        figures = measure(lockrun.workdir(), arguments.state, code, vint)
    except lockrun.MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
