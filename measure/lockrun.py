"""Lock the master loop on csf_top, then hold vint and run a slave measurement.

Every session of one sample reads the netlist of benches/lock.sp, so the mismatch draws agree.
The lock session leaves the slave and the DAC out (csf_top's slave=0), which halves its CPU
without moving a draw of the loop blocks. The held session has them back, adds a source on vint
and holds the logic lines static, because ngspice cannot clock the d_cosim logic in a DC
operating point. The 0.1% check on ictl_m at the held vint guards both differences.
"""

import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.getcwd()
LOCK_DECK = os.path.join(ROOT, "benches", "lock.sp")
AFTER_LOCK_MARK = "* READY AFTER LOCK"        # the lock bench goes on with ready and its steps from here
HOLD_LIMIT = 1e-3        # ictl_m at the held vint against the locked value
HELD_GMIN = ".option gmin=1e-10\n"
NO_TRANSIENT_OP = "optran 1 1 1 0 0 0\n"       # Newton, gmin and source stepping, no transient op
POWER_UP = "optran 0 0 0 2n 4u 0\n"           # transient op alone, a power-up from zero
LOCK_TOLERANCE = ".option xtrtol=7\n"
# Lock sessions whose decks agree to the byte, with the same cells and logic image, give the same
# record, so one sign-off runs each only once: noise, iip3 and trim share the nominal sessions of
# a corner, and psrr and trim the tt samples. The record is kept by the hash of what ngspice reads.
SESSIONS = os.path.join(ROOT, "build", "lock_sessions")

RESULT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class MeasureError(Exception):
    pass


# DECK PIECES

def holds(line, value):
    """True when the header line already ends in this value."""
    match = re.search(r"[-+]?[0-9.]+(?:e[-+]?[0-9]+)?\s*$", line, flags=re.I)
    try:
        return bool(match) and float(match.group()) == float(value)
    except ValueError:
        return False


def header(temp=None, vdd=None, vddd=None):
    """The corner's header, with temperature and supplies replaced where asked.

    A line that already holds the value asked for stays as written, so that a session at the
    corner's own conditions reads byte for byte as another bench's and is run once.
    """
    path = os.environ.get("SIGNOFF_HEADER")
    if not path or not os.path.isfile(path):
        raise MeasureError("SIGNOFF_HEADER is not set or missing")
    lines = []
    for line in open(path).read().splitlines():
        low = line.strip().lower()
        if temp is not None and low.startswith(".temp"):
            line = line if holds(low, temp) else f".temp {temp}"
        elif vdd is not None and re.match(r"\.param\s+vdd\s*=", low):
            line = line if holds(low, vdd) else f".param vdd={vdd}"
        elif vddd is not None and re.match(r"\.param\s+vddd\s*=", low):
            line = line if holds(low, vddd) else f".param vddd={vddd}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def cells():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not os.path.isfile(path):
        raise MeasureError("SIGNOFF_NETLIST is not set or missing")
    return f".include {path}\n"


def lock_netlist(code, trim):
    """The netlist part of the lock deck, with the code and trim pins set."""
    text = open(LOCK_DECK).read()
    body, control = text.split(".control", 1)
    title, rest = body.split("\n", 1)
    rest = inline(rest)

    def pin(match):
        name, bus, bit = match.group(1), match.group(2), int(match.group(3))
        value = code if bus == "code" else trim
        level = "{vddd}" if (value >> bit) & 1 else "0"
        return f"{name} {bus}{bit} 0 {level}"

    rest = re.sub(r"^(v[ct]\d)\s+(code|trim)(\d)\s+0\s+.*$", pin, rest, flags=re.M)
    return rest, control


def inline(text):
    """Inline the project's own includes with $ROOT set, as signoff does for decks."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+\$ROOT/(\S+)\s*$", line, flags=re.I)
        if match:
            path = os.path.join(ROOT, match.group(1))
            if not os.path.isfile(path):
                raise MeasureError(f"missing include {match.group(1)}")
            lines.append(inline(open(path).read()))
        else:
            lines.append(line.replace("$ROOT", ROOT).replace("$PDK_ROOT", pdk))
    return "\n".join(lines) + "\n"


def lock_control(control):
    """The lock deck's control section up to the reference and code steps, closed."""
    if AFTER_LOCK_MARK not in control:
        raise MeasureError("lock deck has no marker after the lock")
    control = control.split(AFTER_LOCK_MARK)[0]
    if not re.search(r"^tran ", control, flags=re.M):
        raise MeasureError("lock deck has no lock transient")
    return ".control" + control + ".endc\n.end\n"


def node_voltages(state):
    """Node voltages written by wrnodev, as text keyed by the lower-case node name."""
    if not os.path.isfile(state):
        raise MeasureError(f"missing operating point state {state}")
    voltages = {}
    for line in open(state).read().splitlines():
        match = re.match(r"^\s*\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", line, flags=re.I)
        if match and "#" not in match.group(1):
            voltages[match.group(1).lower()] = match.group(2)
    if not voltages:
        raise MeasureError(f"no node voltages in the operating point state {state}")
    return voltages


def nodesets(state):
    """Node voltages written by wrnodev, as .nodeset lines."""
    return "".join(f".nodeset v({node})={value}\n" for node, value in node_voltages(state).items())


def without_slave(netlist):
    """The lock netlist with the slave and the DAC left out, and the open outputs tied off."""
    netlist, count = re.subn(r"(\+ trim3 trim2 trim1 trim0 pd vint ready vcc vddd 0 csf_top)",
                             r"\1 slave=0", netlist)
    if count != 1:
        raise MeasureError("could not leave the slave out of xdut")
    return netlist + "rtie_p outp 0 1g\nrtie_n outn 0 1g\n"


# RUNS

def local_images(deck_text, workdir):
    """Copy every d_cosim image beside the deck and name it relatively.

    ngspice folds a model line to lower case, quoted paths included, so an image under a folder
    with capitals would not be found.
    """
    def local(match):
        source = match.group(1)
        if not os.path.isfile(source):
            raise MeasureError(f"missing d_cosim image {source}")
        name = os.path.basename(source).lower()
        shutil.copyfile(source, os.path.join(workdir, name))
        return f'sim_args=["./{name}"]'
    return re.sub(r'sim_args=\["([^"]+)"\]', local, deck_text)


def session_key(deck_text):
    """The hash of the deck, its cells and logic image, and the model files' and ngspice's stamps.

    A record kept from an earlier sign-off is taken only where nothing that made it has changed.
    """
    digest = hashlib.sha256()
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    text = deck_text.replace(netlist, "SIGNOFF_NETLIST") if netlist else deck_text
    digest.update(text.encode())
    if netlist:
        # comment lines left out, since the first names the bench that the cells were written for
        with open(netlist) as handle:
            digest.update("".join(line for line in handle if not line.startswith("*")).encode())
    for path in re.findall(r'sim_args=\["([^"]+)"\]', deck_text):
        with open(path, "rb") as handle:
            digest.update(handle.read())
    included = re.findall(r"^\.(?:lib|include)\s+(\S+)", text, flags=re.M | re.I)
    for path in included + [shutil.which("ngspice") or "ngspice"]:
        stat = os.stat(path) if os.path.isfile(path) else None
        digest.update(f"{path} {stat.st_size if stat else -1} {stat.st_mtime_ns if stat else -1}\n"
                      .encode())
    return digest.hexdigest()


def ngspice(path, workdir):
    proc = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    return proc.returncode, proc.stdout + proc.stderr


def shared_session(key, path, workdir):
    """Run the deck, or take the record of the same deck already run in this sign-off.

    A session that another run is making is waited for under a file lock, not made twice.
    """
    os.makedirs(SESSIONS, exist_ok=True)
    with open(os.path.join(SESSIONS, key + ".lock"), "w") as lock_file:
        fcntl.flock(lock_file, fcntl.LOCK_EX)
        record = os.path.join(SESSIONS, key + ".json")
        if os.path.isfile(record):
            with open(record) as handle:
                kept = json.load(handle)
            note = (f"* the record of the same deck (sha256 {key}), run as {kept['deck']}\n")
            return kept["returncode"], note + kept["log"]
        returncode, log = ngspice(path, workdir)
        with open(record + ".tmp", "w") as handle:
            json.dump({"deck": path, "returncode": returncode, "log": log}, handle)
        os.replace(record + ".tmp", record)
        return returncode, log


def run(deck_text, name, workdir, shared=False):
    key = session_key(deck_text) if shared else None
    deck_text = local_images(deck_text, workdir)
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck_text)
    if key:
        returncode, log = shared_session(key, path, workdir)
    else:
        returncode, log = ngspice(path, workdir)
    with open(os.path.join(workdir, name + ".log"), "w") as handle:
        handle.write(log)
    if returncode != 0:
        raise MeasureError(f"ngspice failed in {name} (exit {returncode})")
    lowered = log.lower()
    # "simulation interrupted" is not a failure here: the lock record pauses at every check.
    for marker in ("fatal error", "no convergence", "timestep too small", "aborted"):
        if marker in lowered:
            raise MeasureError(f"ngspice reported '{marker}' in {name}")
    return parse(log)


def parse(log):
    values = {}
    for line in log.splitlines():
        match = RESULT.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"garbled result line: {line.strip()}") from None
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError("missing results: " + ", ".join(missing))
    return [values[name] for name in names]


def lock(workdir, code=56, trim=8, temp=None, vdd=None, vddd=None, tag="lock"):
    """Lock from power-down release; returns the settled vint and ictl_m."""
    netlist, control = lock_netlist(code, trim)
    netlist = without_slave(netlist)
    # the session ends at lock, before lock_det's windows count, so lock_det is left out too
    netlist, count = re.subn(r"( csf_top slave=0)$", r"\1 ready_det=0", netlist, flags=re.M)
    if count != 1:
        raise MeasureError("could not leave lock_det out of xdut")
    deck = ("lock session\n" + header(temp, vdd, vddd) + cells() + netlist
            + lock_control(control))

    # The usual truncation tolerance (trtol 7) takes a third fewer steps, and moved ictl_m by
    # 0.005% at tt and fast_hot. It once stopped the record at a clock edge as the master
    # started, so a stopped session is run again at ngspice's XSPICE setting (trtol 1).
    try:
        values = run(deck.replace(".control\n", LOCK_TOLERANCE + ".control\n", 1), tag, workdir,
                     shared=True)
    except MeasureError:
        values = run(deck, tag + "_trtol1", workdir, shared=True)
    vint, ictl, settle, settle_mean = need(values, "vint_v", "ictl_m_ua", "settle_us",
                                           "settle_mean_us")
    return {"vint": vint, "ictl_m_ua": ictl, "settle_us": settle, "settle_mean_us": settle_mean}


def held(workdir, locked, analysis, code=56, trim=8, temp=None, vdd=None, vddd=None,
         tag="held", signal_ac=False, supply_ac=False, signal=None, extra=""):
    """The same netlist with vint held at the locked value and the logic lines static.

    analysis is the bench's own control text, or a function of the attempt's number that
    returns it, so a sweep can go on where a failed attempt stopped. It runs after an operating
    point whose ictl_m is compared with the locked value.
    """
    netlist, _ = lock_netlist(code, trim)
    netlist = re.sub(r"(\+ trim3 trim2 trim1 trim0 pd vint ready vcc vddd 0 csf_top)",
                     r"\1 logic_static=1 code={held_code} trim={held_trim}", netlist)
    if "logic_static=1" not in netlist:
        raise MeasureError("could not set the held logic on xdut")
    if signal is None and signal_ac:
        signal = "vsig sig 0 dc 0 ac 1"
    if signal is not None:
        netlist, count = re.subn(r"^vsig sig 0 0\s*$", signal, netlist, flags=re.M)
        if count != 1:
            raise MeasureError("could not place the signal source")
    supply = "vcc vcc 0 dc {vdd} ac 0" if supply_ac else "vcc vcc 0 dc {vdd}"
    netlist, count = re.subn(r"^vcc vcc 0 .*$", supply, netlist, flags=re.M)
    netlist, count_d = re.subn(r"^vdd_d vddd 0 .*$", "vdd_d vddd 0 dc {vddd}", netlist, flags=re.M)
    if count != 1 or count_d != 1:
        raise MeasureError("could not place the supply sources")
    netlist += f".param held_code={code} held_trim={trim}\n"
    netlist += f"vhold vint 0 dc {locked['vint']:.9g}\n" + extra
    start = "held session\n" + header(temp, vdd, vddd) + cells() + netlist

    # OPERATING POINT ATTEMPTS
    # The first attempt is Newton with gmin 1e-10 (100 pA at 1 V), then gmin and source stepping.
    # ngspice would then fall back on a transient op, which took 5 to 14 minutes of CPU to fail
    # here and whose end state gave the wrong AC response (gain 0.329 against 0.478 from Newton
    # on the same tt noise deck, every slave node within 0.1 mV), so the transient op is off in
    # every analysis. The second attempt runs that power-up transient alone, 2 ns steps for 4 us,
    # only to write its end state, and starts Newton from it as nodesets. A session stops at its
    # first failed op, since ngspice would otherwise repeat the failing search for every later
    # analysis, and the next attempt takes only the sweep points without a record.
    attempts = [("newton", tag), ("power_up", tag + "_power_up")]
    failure = None
    for number, (kind, name) in enumerate(attempts):
        text = analysis(number) if callable(analysis) else analysis
        # reset brings back ngspice's own op ladder, so the setting is made again after it
        text = re.sub(r"^reset\s*$", "reset\n" + NO_TRANSIENT_OP.rstrip(), text, flags=re.M)
        control = (".control\n"
                   + NO_TRANSIENT_OP +
                   "op\n"
                   + guard("i(v.xdut.vprobe_m)") +
                   "let ictl_hold = i(v.xdut.vprobe_m)*1e6\n"
                   'echo "ictl_hold_ua = $&ictl_hold"\n'
                   + text + "\n.endc\n.end\n")
        try:
            if kind == "newton":
                options = HELD_GMIN
            else:
                state = os.path.join(workdir, name + ".ic")
                if os.path.exists(state):
                    os.remove(state)
                # wrnodev takes a bare name, since ngspice folds the line to lower case
                run(start + ".control\n" + POWER_UP + "op\n" + guard("i(v.xdut.vprobe_m)")
                    + f"wrnodev {name}.ic\n.endc\n.end\n", name + "_state", workdir)
                options = nodesets(state)
            values = run(start + options + control, name, workdir)
        except MeasureError as error:
            failure = error
            continue
        (ictl_hold,) = need(values, "ictl_hold_ua")
        check_hold(locked["ictl_m_ua"], ictl_hold)
        return values
    raise MeasureError(f"every operating point attempt failed, the last with: {failure}")


def vce_probes(workdir, files):
    """The save lines and the Vce control lines of every npn13G2 under xdut in files."""
    control = os.path.join(workdir, "vce_control.sp")
    save = os.path.join(workdir, "vce_save.sp")
    command = [sys.executable, os.path.join(ROOT, "measure", "vce_probes.py"),
               "--top", "xdut", "--control", control, "--save", save] + files
    proc = subprocess.run(command, capture_output=True, text=True)
    if proc.returncode != 0:
        raise MeasureError("vce probe writer failed: " + proc.stderr.strip())
    return open(save).read(), open(control).read()


def guard(vector):
    """Control lines that end the session when the analysis before them gave no vector."""
    return ("let solved = 0\n"
            f"let solved = length({vector})\n"
            "if solved eq 0\n"
            '  echo "operating point failed"\n'
            "  quit 3\n"
            "end\n")


def check_hold(locked_ua, held_ua):
    error = abs(held_ua - locked_ua) / abs(locked_ua)
    if error > HOLD_LIMIT:
        raise MeasureError(f"ictl_m at the held vint is {held_ua:.4f} uA against "
                           f"{locked_ua:.4f} uA locked ({100 * error:.3f}%, limit 0.1%)")
    return error


# MEASUREMENT TOOL, the SystemVerilog package behind a wrdata reader

def measure_tool(**plusargs):
    image = os.path.join(ROOT, "build", "measure", "wrdata_measure.vvp")
    if not os.path.isfile(image):
        raise MeasureError("build/measure/wrdata_measure.vvp is missing (make measure)")
    command = ["vvp", "-n", image] + [f"+{key}={value}" for key, value in plusargs.items()]
    proc = subprocess.run(command, capture_output=True, text=True)
    if proc.returncode != 0 or "FATAL" in proc.stdout or "FATAL" in proc.stderr:
        raise MeasureError("measurement failed: " + (proc.stdout + proc.stderr).strip()[-400:])
    return parse(proc.stdout)


def response(path, at=()):
    """-3 dB point of an AC record (frequency, gain in dB), and the gain at given frequencies."""
    (f3db,) = need(measure_tool(mode="f3db", file=path, form="db"), "f3db_hz")
    rows = [line.split() for line in open(path).read().splitlines() if line.strip()]
    freq = [float(row[0]) for row in rows]
    gain = [float(row[1]) for row in rows]
    gains = []
    for target in at:
        if not freq[0] <= target <= freq[-1]:
            raise MeasureError(f"{target:g} Hz lies outside the record {path}")
        upper = next(i for i, f in enumerate(freq) if f >= target)
        lower = max(upper - 1, 0)
        if upper == lower:
            gains.append(gain[upper])
        else:
            share = math.log(target / freq[lower]) / math.log(freq[upper] / freq[lower])
            gains.append(gain[lower] + share * (gain[upper] - gain[lower]))
    return {"f3db": f3db, "reference_db": gain[0], "at": gains}


def two_tone(path, f1, f2, level, start, window):
    values = measure_tool(mode="twotone", file=path, f1=f"{f1:.9g}", f2=f"{f2:.9g}",
                          level=f"{level:.6g}", start=f"{start:.9g}", window=f"{window:.9g}")
    iip3, low, high = need(values, "iip3_dbvrms", "im3_low_dbc", "im3_high_dbc")
    return {"iip3_dbvrms": iip3, "im3_low_dbc": low, "im3_high_dbc": high}


def tone_gains(path, tones, amplitude, start, window):
    values = measure_tool(mode="tones", file=path, tones=",".join(f"{t:.9g}" for t in tones),
                          inamp=f"{amplitude:.9g}", start=f"{start:.9g}", window=f"{window:.9g}")
    f3db, reference = need(values, "f3db_hz", "gain_ref_db")
    return {"f3db": f3db, "reference_db": reference}


def db(value):
    return 20 * math.log10(value)


def workdir():
    path = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "lockrun")
    os.makedirs(path, exist_ok=True)
    return path


def main(bench):
    """Run a bench's measure(workdir) and print its figures; any failure exits non-zero."""
    try:
        figures = bench(workdir())
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
