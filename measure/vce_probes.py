#!/usr/bin/env python3
import argparse
import re
import sys

GROUND = {"0", "gnd"}
NPN = "npn13g2"
KIT_CELLS = {
    "rsil", "rppd", "rhigh", "cap_cmim", "cap_rfcmim", "npn13g2l", "npn13g2v", "pnpmpa",
    "dantenna", "dpantenna", "ptap1", "ntap1", "sg13_hv_svaricap", "schottky_nbl1",
}
KIT_PREFIXES = ("sg13_", "sg13g2_")


class NetlistError(Exception):
    pass


class Subcircuit:
    def __init__(self, name, ports, source):
        self.name = name
        self.ports = ports
        self.source = source
        self.instances = []


# READING
def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    line = re.split(r"\s\$(?=\s|$)|;", " " + line, maxsplit=1)[0]
    return line.strip()


def logical_lines(path):
    with open(path, encoding="utf-8", errors="replace") as handle:
        raw = handle.read().splitlines()
    lines = []
    for number, text in enumerate(raw, start=1):
        stripped = text.strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + strip_comment(stripped[1:]))
        else:
            lines.append((number, strip_comment(text)))
    return [(number, text.lower()) for number, text in lines if text]


def split_fields(text):
    text = re.sub(r"\{[^}]*\}|'[^']*'", "{}", text)
    text = re.sub(r"\s*=\s*", "=", text)
    return text.split()


def read_netlists(paths):
    subcircuits = {}
    top = Subcircuit("", [], "top level")
    globals_ = set(GROUND)
    for path in paths:
        current = top
        in_control = False
        for number, text in logical_lines(path):
            fields = split_fields(text)
            keyword = fields[0]
            where = f"{path}:{number}"
            if in_control:
                in_control = keyword != ".endc"
                continue
            if keyword == ".control":
                in_control = True
            elif keyword == ".subckt":
                if current is not top:
                    raise NetlistError(f"{where}: nested .subckt")
                if len(fields) < 2:
                    raise NetlistError(f"{where}: .subckt without a name")
                ports = []
                for field in fields[2:]:
                    if "=" in field or field == "params:":
                        break
                    ports.append(field)
                current = Subcircuit(fields[1], ports, where)
                if current.name in subcircuits:
                    raise NetlistError(f"{where}: {current.name} is defined twice")
                subcircuits[current.name] = current
            elif keyword == ".ends":
                if current is top:
                    raise NetlistError(f"{where}: .ends outside a .subckt")
                current = top
            elif keyword == ".global":
                globals_.update(fields[1:])
            elif keyword.startswith("x"):
                plain = [field for field in fields if "=" not in field and field != "params:"]
                if len(plain) < 2:
                    raise NetlistError(f"{where}: instance {keyword} has no subcircuit")
                current.instances.append((plain[0], plain[1:-1], plain[-1], where))
        if current is not top:
            raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return top, subcircuits, globals_


# HIERARCHY
def flat_net(net, path, port_map, globals_):
    if net in globals_:
        return "0" if net in GROUND else net
    if net in port_map:
        return port_map[net]
    return f"{path}.{net}" if path else net


def find_npn(top, subcircuits, globals_, top_instance):
    matches = [instance for instance in top.instances if instance[0] == top_instance]
    if not matches:
        raise NetlistError(f"top instance {top_instance} is not in any top level of the files read")
    if len(matches) > 1:
        raise NetlistError(f"top instance {top_instance} appears {len(matches)} times")

    found = []

    def expand(instance, parent_path, parent_map, stack):
        name, nets, cell, where = instance
        flat = [flat_net(net, parent_path, parent_map, globals_) for net in nets]
        path = f"{parent_path}.{name}" if parent_path else name
        if cell == NPN:
            if len(flat) < 3:
                raise NetlistError(f"{where}: npn13G2 instance {name} has {len(flat)} terminals")
            found.append((path, flat[0], flat[2]))
            return
        if cell not in subcircuits:
            if cell in KIT_CELLS or cell.startswith(KIT_PREFIXES):
                return
            raise NetlistError(f"{where}: {name} uses {cell}, which no file read defines")
        if cell in stack:
            raise NetlistError(f"{where}: {cell} instantiates itself")
        definition = subcircuits[cell]
        if len(flat) != len(definition.ports):
            raise NetlistError(
                f"{where}: {name} connects {len(flat)} nets to {cell}, "
                f"which has {len(definition.ports)} ports ({definition.source})")
        port_map = dict(zip(definition.ports, flat))
        for child in definition.instances:
            expand(child, path, port_map, stack + [cell])

    expand(matches[0], "", {}, [])
    if not found:
        raise NetlistError(f"no npn13G2 instance under {top_instance}")
    return found


# WRITING
def voltage(net):
    return None if net == "0" else f"v({net})"


def vce_expression(collector, emitter):
    high, low = voltage(collector), voltage(emitter)
    if high and low:
        return f"{high} - {low}"
    if high:
        return high
    if low:
        return f"-{low}"
    raise NetlistError("an npn13G2 has both collector and emitter on ground")


def write_probes(devices, control, save, window):
    interval = f" from={window[0]} to={window[1]}" if window else ""
    nets = sorted({net for _, collector, emitter in devices for net in (collector, emitter) if net != "0"})
    for net in nets:
        save.write(f".save v({net})\n")

    for index, (path, collector, emitter) in enumerate(devices, start=1):
        control.write(f"* {path}\n")
        control.write(f"let vce_probe_{index} = {vce_expression(collector, emitter)}\n")
        control.write(f"meas tran vce_peak_{index} max vce_probe_{index}{interval} > /dev/null\n")

    control.write("let vce_max_v = vce_peak_1\n")
    control.write("let vce_max_index = 1\n")
    for index in range(2, len(devices) + 1):
        control.write(f"if vce_peak_{index} > vce_max_v\n")
        control.write(f"  let vce_max_v = vce_peak_{index}\n")
        control.write(f"  let vce_max_index = {index}\n")
        control.write("end\n")
    control.write("echo vce_max_v = $&vce_max_v\n")
    for index, (path, _, _) in enumerate(devices, start=1):
        control.write(f"if vce_max_index eq {index}\n")
        control.write(f"  echo vce_max_instance {path}\n")
        control.write("end\n")


def main():
    parser = argparse.ArgumentParser(
        description="Write ngspice lines that measure the largest Vce of every npn13G2 under one instance.")
    parser.add_argument("files", nargs="+", help="the deck and every netlist that it includes")
    parser.add_argument("--top", required=True, help="top instance, for example xdut")
    parser.add_argument("--control", required=True, help="lines for the .control block, after tran")
    parser.add_argument("--save", required=True, help=".save lines for the deck")
    parser.add_argument("--window", nargs=2, metavar=("FROM", "TO"), help="measure only inside this interval")
    arguments = parser.parse_args()

    try:
        top, subcircuits, globals_ = read_netlists(arguments.files)
        devices = find_npn(top, subcircuits, globals_, arguments.top.lower())
        with open(arguments.control, "w") as control, open(arguments.save, "w") as save:
            write_probes(devices, control, save, arguments.window)
    except (NetlistError, OSError) as error:
        print(f"vce_probes: {error}", file=sys.stderr)
        return 1
    print(f"vce_probes: {len(devices)} npn13G2 instances under {arguments.top}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
