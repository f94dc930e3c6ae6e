import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lockrun  # noqa: E402
import loop_model  # noqa: E402


def one_pole_loop(k_hz, pole_hz, freq):
    return [2 * math.pi * k_hz / complex(0, 2 * math.pi * f) / complex(1, f / pole_hz) for f in freq]


def exact_crossover(k_hz, pole_hz):
    low, high = 1.0, 1e9
    for _ in range(200):
        mid = math.sqrt(low * high)
        if k_hz / mid / math.hypot(1, mid / pole_hz) > 1:
            low = mid
        else:
            high = mid
    return low


# CROSSOVER AND MARGIN
class Crossover(unittest.TestCase):
    freq = [10 ** (2 + k / 20) for k in range(121)]

    def test_integrator_with_one_pole(self):
        for k_hz, pole_hz in ((30e3, 300e3), (30e3, 40e3), (100e3, 50e3)):
            f_c, pm = loop_model.crossover(self.freq, one_pole_loop(k_hz, pole_hz, self.freq))
            expected = exact_crossover(k_hz, pole_hz)
            self.assertAlmostEqual(f_c / expected, 1, delta=0.005)
            self.assertAlmostEqual(pm, 90 - math.degrees(math.atan(expected / pole_hz)), delta=0.3)

    def test_gain_that_never_crosses_fails(self):
        gain = [complex(0.5, -0.1)] * len(self.freq)
        with self.assertRaises(lockrun.MeasureError):
            loop_model.crossover(self.freq, gain)

    def test_fitted_gain_of_plain_integrator(self):
        fit = {"k": 2 * math.pi * 20e3, "r_ota": 0.0, "c_eff": 1e-11, "tau_ripple": 1e-15,
               "tau_env": 1e-15, "tau_vi": 1e-15}
        f_c, pm = loop_model.crossover(self.freq, [loop_model.fitted_gain(f, fit) for f in self.freq])
        self.assertAlmostEqual(f_c, 20e3, delta=100)
        self.assertAlmostEqual(pm, 90, delta=0.1)

    def test_right_half_plane_zero_takes_phase(self):
        fit = {"k": 2 * math.pi * 20e3, "r_ota": 1 / (2 * math.pi * 200e3 * 1e-11), "c_eff": 1e-11,
               "tau_ripple": 1e-15, "tau_env": 1e-15, "tau_vi": 1e-15}
        _, pm = loop_model.crossover(self.freq, [loop_model.fitted_gain(f, fit) for f in self.freq])
        self.assertAlmostEqual(pm, 90 - math.degrees(math.atan(0.1)), delta=0.2)


# AVERAGES AND CURVES
class Waveforms(unittest.TestCase):
    def test_average_of_ramp_and_sine(self):
        ts = [k * 1e-3 for k in range(1001)]
        self.assertAlmostEqual(loop_model.average(ts, ts, 0.2, 0.6), 0.4, places=9)
        sine = [math.sin(2 * math.pi * t / 0.25) for t in ts]
        self.assertAlmostEqual(loop_model.average(ts, sine, 0.1, 0.6), 0, delta=1e-4)

    def test_inverse_of_rising_curve(self):
        xs = [0.0, 1.0, 2.0]
        ys = [10.0, 30.0, 40.0]
        self.assertAlmostEqual(loop_model.inverse(xs, ys, 20.0), 0.5)
        self.assertAlmostEqual(loop_model.inverse(xs, ys, 35.0), 1.5)
        with self.assertRaises(lockrun.MeasureError):
            loop_model.inverse(xs, ys, 50.0)

    def test_missing_and_garbled_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(lockrun.MeasureError):
                loop_model.columns(os.path.join(folder, "none.txt"))
            path = os.path.join(folder, "garbled.txt")
            with open(path, "w") as handle:
                handle.write("1 2\n3 x\n5 6\n")
            with self.assertRaises(lockrun.MeasureError):
                loop_model.columns(path)


# BENCH FIGURES FROM A RECORD
class BenchFigures(unittest.TestCase):
    def record(self, tau, size):
        ts = [k * 1e-9 for k in range(20001)]
        ys = [100.0 if t < 1e-6 else 100.0 + size * (1 - math.exp(-(t - 1e-6) / tau)) for t in ts]
        return ts, ys

    def expected(self, tau):
        period = 0.5e-6 / 1.02
        avgs = [1 - tau / period * math.exp(-k * period / tau) * (1 - math.exp(-period / tau))
                for k in range(24)]
        final = sum(avgs[16:]) / 8
        return 100 * (avgs[-1] - final) / final

    def test_first_order_step_reads_its_truncation(self):
        for tau in (2e-6, 5e-6):
            figures = loop_model.bench_figures(*self.record(tau, 2.0), None, 1e-6)
            self.assertAlmostEqual(figures["overshoot_pct"], self.expected(tau), delta=0.02)

    def test_step_down_reads_the_same(self):
        up = loop_model.bench_figures(*self.record(5e-6, 2.0), None, 1e-6)
        down = loop_model.bench_figures(*self.record(5e-6, -2.0), None, 1e-6)
        self.assertAlmostEqual(up["overshoot_pct"], down["overshoot_pct"], places=6)
        self.assertAlmostEqual(up["settle_10_us"], down["settle_10_us"], places=6)
        self.assertLess(down["step_pct"], 0)


# DETECTOR RECORD
class DetectorRecord(unittest.TestCase):
    def write_record(self, folder, gain, offset, tau):
        steps = [(5.01e-6, 1.01), (8.01e-6, 0.99), (11.01e-6, 1.02), (14.01e-6, 0.98)]
        with open(os.path.join(folder, "detector_tran.txt"), "w") as handle:
            for k in range(8501):
                t = k * 2e-9
                level = offset
                for start, ratio in steps:
                    if t >= start:
                        previous = level
                        target = offset + gain * math.log(ratio)
                        level = target + (previous - target) * math.exp(-(t - start) / tau)
                ripple = 3e-6 * math.cos(2 * math.pi * 4e6 * t)
                handle.write(f"{t:.6e} {level + ripple:.9e} {t:.6e} {0.025:.6e}\n")

    def test_slope_null_and_lag(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_record(folder, 4e-6, 30e-9, 0.3e-6)
            figures = loop_model.detector_figures(folder, 100e-6)
        self.assertAlmostEqual(figures["gx"] / 4e-6, 1, delta=0.01)
        self.assertAlmostEqual(figures["null_ratio"], math.exp(-30e-9 / 4e-6), delta=2e-4)
        self.assertAlmostEqual(figures["tau_env"] / 0.3e-6, 1, delta=0.05)

    def test_sign_of_slope_is_kept(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_record(folder, -4e-6, 0.0, 0.3e-6)
            figures = loop_model.detector_figures(folder, 100e-6)
        self.assertAlmostEqual(figures["gx"] / -4e-6, 1, delta=0.01)


# TIME-DOMAIN LOOP
class Simulation(unittest.TestCase):
    def test_linear_loop_follows_its_time_constant(self):
        gain = 4e-6 / 100e-6          # detector A per A of ictl_m
        kvi = 60e-6                   # A/V
        cap = 12e-12
        curve = ([50e-6, 150e-6], [gain * (50e-6 - 100e-6), gain * (150e-6 - 100e-6)])
        vi = {"vint": [0.0, 2.0], "ictl": [100e-6 - kvi, 100e-6 + kvi]}
        fit = {"c_eff": cap, "r_ota": 0.0, "tau_ripple": 1e-15, "tau_env": 1e-15, "tau_vi": 1e-15}
        times, trace, _, _ = loop_model.simulate(fit, curve, vi, 1.0, 0.0, 1.0, 100e-6, check=False,
                                                 step_at=1e-6, t_stop=30e-6)
        tau = cap * 1.02 / (kvi * gain)
        i_tau = loop_model.interpolate(times, trace, 1e-6 + tau)
        self.assertAlmostEqual(trace[-1] / 102e-6, 1, delta=2e-3)
        self.assertAlmostEqual((i_tau - 100e-6) / 2e-6, 1 - math.exp(-1), delta=0.01)


if __name__ == "__main__":
    unittest.main()
