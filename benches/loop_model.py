"""Linear model of the tuning loop from block decks, run by hand outside signoff.

    python3 benches/loop_model.py [--corner tt] [--out build/loop_model]
"""

import argparse
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.getcwd(), "measure"))
import lockrun

LIMITS = "signoff/csf.limits.toml"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
F_REF = 2e6
PARALLEL = 2        # ngspice runs at once, one thread each

# Locked ictl_m and vint of the lock bench (clean-clone CI run of commit eb594e7, nominal sample)
LOCKED = {
    "tt": {"ictl_lock": 101.957e-6, "vint_lock": 0.995846},
    "slow_cold": {"ictl_lock": 93.7374e-6, "vint_lock": 1.11859},
    "fast_hot": {"ictl_lock": 110.482e-6, "vint_lock": 0.827652},
}

# Settle from power-down release in the same run
BENCH = {
    "tt": {"lock_settle_us": 5.46},
    "slow_cold": {"lock_settle_us": 16.75},
    "fast_hot": {"lock_settle_us": 6.22},
}

# Logic timing after release, in the lock bench's clock phase: int_rst ends 3.25 us and acq
# 15.75 us after release (two synchronizer periods, then 5 and 30 counted periods).
T_RESET = 3.25e-6
T_ACQ = 15.75e-6


# DECKS

def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner):
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    models = MODELS.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def spiceinit(workdir):
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    osdi = os.path.join(pdk, "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        lines.append(f"osdi {osdi}/{name}.osdi")
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_deck(name, corner, params, workdir):
    path = os.path.join(lockrun.ROOT, "benches", name + ".sp")
    title, body = open(path).read().split("\n", 1)
    extra = "".join(f".param {key}={value:.6g}\n" for key, value in params.items())
    deck = title + "\n" + header(corner) + extra + lockrun.inline(body)
    return lockrun.run(deck, name, workdir)


def run_corner_decks(names, todo, base):
    """Runs (deck, corner) pairs, two at a time; returns their printed figures."""
    table = corners()
    results = {}

    def one(item):
        name, corner = item
        workdir = os.path.join(base, corner)
        os.makedirs(workdir, exist_ok=True)
        spiceinit(workdir)
        return item, run_deck(name, table[corner], todo[corner], workdir)

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        items = [(name, corner) for corner in todo for name in names]
        for item, values in pool.map(one, items):
            results[item] = values
    return results


# WAVEFORM FILES

def columns(path):
    if not os.path.isfile(path):
        raise lockrun.MeasureError(f"missing {path}")
    try:
        rows = [[float(x) for x in line.split()] for line in open(path) if line.strip()]
    except ValueError:
        raise lockrun.MeasureError(f"garbled number in {path}") from None
    if len(rows) < 3:
        raise lockrun.MeasureError(f"{path} holds too few points")
    return rows


def interpolate(xs, ys, x):
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    lo, hi = 0, len(xs) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if xs[mid] <= x:
            lo = mid
        else:
            hi = mid
    w = (x - xs[lo]) / (xs[hi] - xs[lo])
    return ys[lo] + w * (ys[hi] - ys[lo])


def average(ts, ys, start, stop):
    """Trapezoid average of a sampled waveform over [start, stop]."""
    points = [(start, interpolate(ts, ys, start))]
    points += [(t, y) for t, y in zip(ts, ys) if start < t < stop]
    points.append((stop, interpolate(ts, ys, stop)))
    area = sum((t1 - t0) * (y0 + y1) / 2 for (t0, y0), (t1, y1) in zip(points, points[1:]))
    return area / (stop - start)


def phase(z):
    return math.atan2(z.imag, z.real)


# BLOCK FIGURES

def vi_figures(workdir, values):
    dc = columns(os.path.join(workdir, "vi_dc.txt"))
    ac = columns(os.path.join(workdir, "vi_ac.txt"))
    freq = [row[0] for row in ac]
    gain = [complex(row[1], row[2]) for row in ac]
    k100 = gain[min(range(len(freq)), key=lambda i: abs(freq[i] - 1e5))]
    f100 = freq[min(range(len(freq)), key=lambda i: abs(freq[i] - 1e5))]
    return {
        "vint": [row[0] for row in dc],
        "ictl": [row[1] for row in dc],
        "ictl_at_lock": values["vi_ictl_at_lock_ua"] * 1e-6,
        "freq": freq,
        "gain": gain,
        "kvi": gain[0].real,
        "pole_hz": f100 / math.tan(-phase(k100)),
    }


def integrator_figures(workdir, values):
    ac = columns(os.path.join(workdir, "int_ac.txt"))
    freq = [row[0] for row in ac]
    zint = [complex(row[1], row[2]) for row in ac]
    zvo = [complex(row[4], row[5]) for row in ac]
    i10k = min(range(len(freq)), key=lambda i: abs(freq[i] - 1e4))
    i100k = min(range(len(freq)), key=lambda i: abs(freq[i] - 1e5))
    omega = 2 * math.pi * freq[i10k]
    ripple = zint[i100k] / zvo[i100k]
    return {
        "freq": freq,
        "z": zint,
        "c_eff": 1 / (omega * zvo[i10k].imag),
        "r_ota": zvo[i10k].real,
        "ripple_hz": freq[i100k] / math.tan(-phase(ripple)),
        "vref": values["int_vref_v"],
        "vconv": values["int_conveyor_in_v"],
        "detector_dc_ua": values["int_detector_dc_ua"],
        "lock_offset": values["int_lock_offset_na"] * 1e-9,
    }


def master_figures(workdir, log_path, ictl_lock):
    points = []
    for line in open(log_path):
        match = re.match(r"^master_point\s+(\S+)\s+(\S+)\s+(\S+)\s*$", line)
        if match:
            current, real, imag = (float(x) for x in match.groups())
            points.append((current, complex(real, imag)))
    if len(points) != 23:
        raise lockrun.MeasureError(f"master deck printed {len(points)} points, not 23")
    currents = [p[0] for p in points]
    phases = [phase(p[1]) for p in points]
    amps = [abs(p[1]) for p in points]

    def at(ratio):
        return min(range(len(currents)), key=lambda i: abs(currents[i] / ictl_lock - ratio))

    lo, hi = at(0.99), at(1.01)
    dphi_dlni = (phases[hi] - phases[lo]) / math.log(currents[hi] / currents[lo])

    ac = columns(os.path.join(workdir, "master_ac.txt"))
    freq = [row[0] for row in ac]
    ph = [phase(complex(row[1], row[2])) for row in ac]
    f0 = None
    for i in range(len(freq) - 1):
        if ph[i] > -math.pi / 2 >= ph[i + 1]:
            w = (ph[i] + math.pi / 2) / (ph[i] - ph[i + 1])
            f0 = math.exp(math.log(freq[i]) + w * math.log(freq[i + 1] / freq[i]))
            k0 = i
            break
    if f0 is None:
        raise lockrun.MeasureError("master phase never crosses -90 degrees")
    q = -0.5 * (ph[k0 + 1] - ph[k0 - 1]) / math.log(freq[k0 + 1] / freq[k0 - 1])
    kr = min(range(len(freq)), key=lambda i: abs(freq[i] - F_REF))
    dphi_dlnf = (ph[kr + 1] - ph[kr - 1]) / math.log(freq[kr + 1] / freq[kr - 1])
    return {
        "currents": currents,
        "phases": phases,
        "amps": amps,
        "phase_lock": phases[at(1.0)],
        "amp_lock": amps[at(1.0)],
        "dphi_dlni": dphi_dlni,
        "f0": f0,
        "q": q,
        "sens": -dphi_dlni / dphi_dlnf,
    }


def detector_figures(workdir, ictl_lock):
    rows = columns(os.path.join(workdir, "detector_tran.txt"))
    ts = [row[0] for row in rows]
    idiff = [row[1] for row in rows]
    lp = [row[3] for row in rows]
    levels = [(1.0, 5e-6), (1.01, 8e-6), (0.99, 11e-6), (1.02, 14e-6), (0.98, 17e-6)]
    mean = {ratio: average(ts, idiff, stop - 1e-6, stop) for ratio, stop in levels}
    slope1 = (mean[1.01] - mean[0.99]) / math.log(1.01 / 0.99)
    slope2 = (mean[1.02] - mean[0.98]) / math.log(1.02 / 0.98)
    xs = [math.log(r) for r in mean]
    ys = list(mean.values())
    xm, ym = sum(xs) / len(xs), sum(ys) / len(ys)
    fit = sum((x - xm) * (y - ym) for x, y in zip(xs, ys)) / sum((x - xm) ** 2 for x in xs)
    null_ratio = math.exp(xm - ym / fit)
    lp_peak = max(y for t, y in zip(ts, lp) if 4e-6 <= t <= 5e-6)

    # envelope lag from the one-period running average after the +1% and -2% steps
    step = 1e-9
    grid = [4e-6 + k * step for k in range(int(7e-6 / step))]
    uniform = []
    j = 0
    for t in grid:
        while ts[j + 1] < t:
            j += 1
        w = (t - ts[j]) / (ts[j + 1] - ts[j])
        uniform.append(idiff[j] + w * (idiff[j + 1] - idiff[j]))
    n = round(0.5e-6 / step)
    total = [0.0]
    for y in uniform:
        total.append(total[-1] + y)
    running = [(total[k + 1] - total[k + 1 - n]) / n if k >= n - 1 else None for k in range(len(uniform))]

    def error(tau):
        sum_sq = 0.0
        for t0, before, after in ((5.01e-6, mean[1.0], mean[1.01]), (8.01e-6, mean[1.01], mean[0.99])):
            model = [before if t < t0 else after + (before - after) * math.exp(-(t - t0) / tau) for t in grid]
            mtotal = [0.0]
            for y in model:
                mtotal.append(mtotal[-1] + y)
            for k in range(len(grid)):
                if t0 <= grid[k] <= t0 + 2.5e-6:
                    model_avg = (mtotal[k + 1] - mtotal[k + 1 - n]) / n
                    sum_sq += ((running[k] - model_avg) / (after - before)) ** 2
        return sum_sq

    low, high = 0.05e-6, 2e-6
    for _ in range(40):
        a = low + 0.382 * (high - low)
        b = low + 0.618 * (high - low)
        if error(a) < error(b):
            high = b
        else:
            low = a
    return {
        "levels": mean,
        "gx": (slope1 + slope2) / 2,
        "linearity": slope2 / slope1,
        "null_ratio": null_ratio,
        "lp_peak": lp_peak,
        "tau_env": (low + high) / 2,
    }


# LOOP GAIN

def loop_gain(vi, integ, detector, ictl_lock):
    """Return ratio at each frequency of the V-I and integrator decks."""
    if len(vi["freq"]) != len(integ["freq"]):
        raise lockrun.MeasureError("the V-I and integrator decks use different frequency grids")
    gain = []
    for f, kvi, z in zip(vi["freq"], vi["gain"], integ["z"]):
        envelope = 1 / complex(1, 2 * math.pi * f * detector["tau_env"])
        gain.append(-detector["gx"] / ictl_lock * envelope * z * kvi)
    return vi["freq"], gain


def fitted_gain(f, fit):
    s = complex(0, 2 * math.pi * f)
    return (fit["k"] / s * (1 - s * fit["r_ota"] * fit["c_eff"]) / (1 + s * fit["tau_ripple"])
            / (1 + s * fit["tau_env"]) / (1 + s * fit["tau_vi"]))


def crossover(freq, gain):
    """Unity-gain frequency and phase margin, from log interpolation."""
    for i in range(len(freq) - 1):
        if abs(gain[i]) >= 1 > abs(gain[i + 1]):
            w = math.log(abs(gain[i])) / math.log(abs(gain[i]) / abs(gain[i + 1]))
            f = math.exp(math.log(freq[i]) + w * math.log(freq[i + 1] / freq[i]))
            p0 = math.degrees(phase(gain[i]))
            p1 = math.degrees(phase(gain[i + 1]))
            if p1 - p0 > 180:
                p1 -= 360
            return f, 180 + p0 + w * (p1 - p0)
    raise lockrun.MeasureError("loop gain never crosses unity")


# TIME-DOMAIN MODEL

def detector_curve(master, detector, ictl_lock):
    """Average detector current against ictl_m, from the master's phase and amplitude.

    The multiplier gives A sin(phi - phi_null) for a hard-switched LO. It is scaled to the slope
    that the detector deck measured, and nulled at the bench's locked ictl_m.
    """
    currents, phases, amps = master["currents"], master["phases"], master["amps"]
    phi_null = interpolate(currents, phases, ictl_lock)
    amp_null = interpolate(currents, amps, ictl_lock)
    raw = [a / amp_null * math.sin(p - phi_null) for a, p in zip(amps, phases)]
    d = 0.005 * ictl_lock
    slope = (interpolate(currents, raw, ictl_lock + d) - interpolate(currents, raw, ictl_lock - d)) / (2 * d)
    scale = detector["gx"] / (slope * ictl_lock)
    return currents, [scale * r for r in raw]


def simulate(fit, curve, vi, sens, t_reset, vint_start, ictl_lock, check, step_at=None, t_stop=None,
             acquisition=None, t_acq=0.0):
    """The loop from the end of the reset, with a 2% reference step at step_at.

    With check set, the record follows the lock bench: checks every eight reference periods from
    20 us after release, then the step 0.25 us after the check that found it locked. Before t_acq
    the integrator takes the figures of acquisition (c_eff, r_ota, tau_ripple), and the integrator
    output keeps its value at the change, as the switched capacitor does.
    """
    dt = 5e-9
    currents, currents_id = curve
    vints, ictls = vi["vint"], vi["ictl"]
    ratio_ref = 1.0
    ictl = interpolate(vints, ictls, vint_start)
    idet = interpolate(currents, currents_id, ictl)
    charge = vint_start
    vint = vint_start
    times, trace = [0.0, t_reset], [ictl, ictl]
    t = t_reset
    t_hold = None
    n_check = 5
    period8 = 4e-6
    locked_fit = fit
    if acquisition is not None and t < t_acq:
        fit = dict(locked_fit, **acquisition)
    decay = {name: math.exp(-dt / fit[name]) for name in ("tau_env", "tau_ripple", "tau_vi")}
    while True:
        if fit is not locked_fit and t >= t_acq:
            fit = locked_fit
            decay = {name: math.exp(-dt / fit[name]) for name in ("tau_env", "tau_ripple", "tau_vi")}
        if check and t_hold is None and t >= n_check * period8:
            avg_a = average(times, trace, t - 2 * period8, t - period8)
            avg_b = average(times, trace, t - period8, t)
            if abs(avg_b - avg_a) < 1e-3 * avg_b:
                t_hold = t
                step_at = t + 0.25e-6
                t_stop = step_at + 24 * 0.5e-6 / 1.02 + 1e-6
            elif n_check == 14:
                raise lockrun.MeasureError("model did not lock by the last check")
            n_check += 1
        if step_at is not None and t >= step_at:
            ratio_ref = 1.02
        if t_stop is not None and t >= t_stop:
            break
        target = interpolate(currents, currents_id, ictl * ratio_ref ** (-1 / sens))
        idet = target + (idet - target) * decay["tau_env"]
        charge -= idet * dt / fit["c_eff"]
        out = charge + fit["r_ota"] * idet
        vint = out + (vint - out) * decay["tau_ripple"]
        goal = interpolate(vints, ictls, vint)
        ictl = goal + (ictl - goal) * decay["tau_vi"]
        t += dt
        times.append(t)
        trace.append(ictl)
    return times, trace, t_hold, step_at


def bench_figures(times, trace, t_hold, step_at):
    """The lock bench's own figures from a record: settle, overshoot and 10% settling."""
    final = average(times, trace, t_hold - 4e-6, t_hold) if t_hold else trace[0]
    figures = {}
    if t_hold:
        outside = [t for t, y in zip(times, trace) if t <= t_hold and abs(y - final) > 0.01 * final]
        figures["settle_us"] = max(outside) * 1e6 if outside else 0.0
        figures["ictl_ua"] = final * 1e6
    period = 0.5e-6 / 1.02
    avgs = [average(times, trace, step_at + k * period, step_at + (k + 1) * period) for k in range(24)]
    final_ref = sum(avgs[16:24]) / 8
    step = final_ref - final
    peak = max(avgs) if step > 0 else min(avgs)
    figures["step_pct"] = 100 * step / final
    figures["overshoot_pct"] = 100 * (peak - final_ref) / step
    last = -1
    for k, a in enumerate(avgs):
        if abs(a - final_ref) > 0.1 * abs(step):
            last = k
    figures["settle_10_us"] = (last + 1) * period * 1e6
    return figures


def inverse(xs, ys, y):
    """x at which a rising sampled curve reaches y."""
    for i in range(len(ys) - 1):
        if ys[i] <= y <= ys[i + 1]:
            return xs[i] + (y - ys[i]) / (ys[i + 1] - ys[i]) * (xs[i + 1] - xs[i])
    raise lockrun.MeasureError(f"{y:.4g} is outside the curve")


def corner_model(corner, workdir, stage1, acq_workdir, acq_values):
    lock = LOCKED[corner]
    ictl_lock = lock["ictl_lock"]
    vi = vi_figures(workdir, stage1[("loop_vi", corner)])
    integ = integrator_figures(workdir, stage1[("loop_integrator", corner)])
    integ_acq = integrator_figures(acq_workdir, acq_values)
    master = master_figures(workdir, os.path.join(workdir, "loop_master.log"), ictl_lock)
    detector = detector_figures(workdir, ictl_lock)

    freq, gain = loop_gain(vi, integ, detector, ictl_lock)
    f_c, pm = crossover(freq, gain)
    fit = {
        "k": detector["gx"] * vi["kvi"] / (ictl_lock * integ["c_eff"]),
        "c_eff": integ["c_eff"],
        "r_ota": integ["r_ota"],
        "tau_ripple": 1 / (2 * math.pi * integ["ripple_hz"]),
        "tau_env": detector["tau_env"],
        "tau_vi": 1 / (2 * math.pi * vi["pole_hz"]),
    }
    fit_c, fit_pm = crossover(freq, [fitted_gain(f, fit) for f in freq])
    freq_acq, gain_acq = loop_gain(vi, integ_acq, detector, ictl_lock)
    acq_c, acq_pm = crossover(freq_acq, gain_acq)
    acquisition = {
        "c_eff": integ_acq["c_eff"],
        "r_ota": integ_acq["r_ota"],
        "tau_ripple": 1 / (2 * math.pi * integ_acq["ripple_hz"]),
    }

    curve = detector_curve(master, detector, ictl_lock)
    vint_locked = inverse(vi["vint"], vi["ictl"], ictl_lock)
    times, trace, _, _ = simulate(fit, curve, vi, master["sens"], 0.0, vint_locked, ictl_lock,
                                  check=False, step_at=1e-6, t_stop=81e-6)
    step = bench_figures(times, trace, None, 1e-6)
    settled = trace[-1]
    rise = settled - trace[0]
    late = [t for t, y in zip(times, trace) if abs(y - settled) > 0.1 * abs(rise)]
    true_overshoot = 100 * (max(trace) - settled) / rise
    true_settle = (max(late) - 1e-6) * 1e6
    late = [t for t, y in zip(times, trace) if abs(y - settled) > 0.01 * abs(rise)]
    true_settle_1 = (max(late) - 1e-6) * 1e6
    reached = 100 * (average(times, trace, 1e-6 + 23 * 0.5e-6 / 1.02, 1e-6 + 24 * 0.5e-6 / 1.02)
                     - trace[0]) / rise
    times, trace, t_hold, step_at = simulate(fit, curve, vi, master["sens"], T_RESET, integ["vref"],
                                             ictl_lock, check=True, acquisition=acquisition,
                                             t_acq=T_ACQ)
    procedure = bench_figures(times, trace, t_hold, step_at)
    reset_ictl = interpolate(vi["vint"], vi["ictl"], integ["vref"])

    return {
        "kvi_ua_per_v": vi["kvi"] * 1e6,
        "vi_pole_mhz": vi["pole_hz"] / 1e6,
        "vi_ictl_at_vint_ua": vi["ictl_at_lock"] * 1e6,
        "c_eff_pf": integ["c_eff"] * 1e12,
        "r_ota_kohm": integ["r_ota"] / 1e3,
        "rhp_zero_khz": 1 / (2 * math.pi * integ["r_ota"] * integ["c_eff"]) / 1e3,
        "ripple_pole_khz": integ["ripple_hz"] / 1e3,
        "vref_v": integ["vref"],
        "reset_ictl_ua": reset_ictl * 1e6,
        "reset_error_pct": 100 * (reset_ictl / ictl_lock - 1),
        "conveyor_in_v": integ["vconv"],
        "master_f0_mhz": master["f0"] / 1e6,
        "master_q": master["q"],
        "master_phase_deg": math.degrees(master["phase_lock"]),
        "master_gain": master["amp_lock"],
        "dphi_dlni_rad": master["dphi_dlni"],
        "f0_sens": master["sens"],
        "gx_ua": detector["gx"] * 1e6,
        "gx_linearity": detector["linearity"],
        "kd_ua_per_rad": detector["gx"] / master["dphi_dlni"] * 1e6,
        "kd_na_per_pct_f0": detector["gx"] / master["sens"] / 100 * 1e9,
        "null_offset_pct": 100 * (detector["null_ratio"] - 1),
        "detector_at_lock_na": detector["levels"][1.0] * 1e9,
        "conveyor_offset_na": integ["lock_offset"] * 1e9,
        "lp_peak_mv": detector["lp_peak"] * 1e3,
        "tau_env_us": detector["tau_env"] * 1e6,
        "env_pole_khz": 1 / (2 * math.pi * detector["tau_env"]) / 1e3,
        "k_khz": fit["k"] / (2 * math.pi) / 1e3,
        "crossover_khz": f_c / 1e3,
        "pm_deg": pm,
        "acq_c_eff_pf": integ_acq["c_eff"] * 1e12,
        "acq_r_ota_kohm": integ_acq["r_ota"] / 1e3,
        "acq_ripple_pole_khz": integ_acq["ripple_hz"] / 1e3,
        "acq_crossover_khz": acq_c / 1e3,
        "acq_pm_deg": acq_pm,
        "fit_crossover_khz": fit_c / 1e3,
        "fit_pm_deg": fit_pm,
        "step_overshoot_pct": step["overshoot_pct"],
        "step_settle_us": step["settle_10_us"],
        "true_overshoot_pct": true_overshoot,
        "true_settle_10_us": true_settle,
        "true_settle_1_us": true_settle_1,
        "reached_at_period_24_pct": reached,
        "bench_step_pct": procedure["step_pct"],
        "bench_overshoot_pct": procedure["overshoot_pct"],
        "bench_settle_10_us": procedure["settle_10_us"],
        "bench_lock_settle_us": procedure["settle_us"],
        "bench_t_hold_us": t_hold * 1e6,
        "bench_ictl_ua": procedure["ictl_ua"],
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(LOCKED))
    parser.add_argument("--out", default="build/loop_model")
    args = parser.parse_args()
    chosen = args.corner or ["tt", "slow_cold", "fast_hot"]
    base = os.path.abspath(args.out)

    try:
        todo = {corner: dict(LOCKED[corner], acq_mode=0) for corner in chosen}
        stage1 = run_corner_decks(["loop_vi", "loop_integrator"], todo, base)
        acq_base = os.path.join(base, "acquisition")
        acq_todo = {corner: dict(LOCKED[corner], acq_mode=1) for corner in chosen}
        acq_stage = run_corner_decks(["loop_integrator"], acq_todo, acq_base)
        for corner in chosen:
            todo[corner]["vconv"] = stage1[("loop_integrator", corner)]["int_conveyor_in_v"]
        run_corner_decks(["loop_master", "loop_detector"], todo, base)
        results = {corner: corner_model(corner, os.path.join(base, corner), stage1,
                                        os.path.join(acq_base, corner),
                                        acq_stage[("loop_integrator", corner)])
                   for corner in chosen}
    except lockrun.MeasureError as error:
        print(f"loop model failed: {error}")
        return 1

    lines = []
    for key in results[chosen[0]]:
        row = "  ".join(f"{results[corner][key]:10.4g}" for corner in chosen)
        lines.append(f"{key:22s} {row}")
    lines.append("")
    for corner in chosen:
        lines.append(f"{corner}: bench lock settle {BENCH[corner]['lock_settle_us']} us")
    text = f"{'':22s} " + "  ".join(f"{corner:>10s}" for corner in chosen) + "\n" + "\n".join(lines)
    print(text)
    with open(os.path.join(base, "summary.txt"), "w") as handle:
        handle.write(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
