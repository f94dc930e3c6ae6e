import cmath
import math
import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases", "measure")
VVP = os.path.join(ROOT, "build", "measure", "wrdata_measure.vvp")
BUILD = ["iverilog", "-g2012", "-o", VVP,
         os.path.join(ROOT, "measure", "measure_pkg.sv"), os.path.join(ROOT, "measure", "wrdata_measure.sv")]


def setUpModule():
    os.makedirs(os.path.dirname(VVP), exist_ok=True)
    subprocess.run(BUILD, check=True)


def run(*plusargs):
    result = subprocess.run(["vvp", "-n", VVP, *plusargs], capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stdout + result.stderr


def write_rows(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{value: .9e}" for value in row) + "\n")
        handle.write("\n")


# SYNTHETIC RESPONSES
def log_grid(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (i / per_decade) for i in range(count + 1)]


def butterworth(frequency, cutoff, order=5):
    s = 1j * frequency / cutoff
    response = 1.0
    for k in range(1, order + 1):
        pole = cmath.exp(1j * math.pi * (2 * k + order - 1) / (2 * order))
        response /= s - pole
    return response


def biquad_lowpass(frequency, f0, q):
    x = frequency / f0
    return 1.0 / (1.0 - x * x + 1j * x / q)


def record(duration, step, signal):
    count = int(round(duration / step))
    return [(n * step, signal(n * step)) for n in range(count)]


class ThreeDbFinder(unittest.TestCase):
    def test_first_order_with_gain(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ac.txt")
            write_rows(path, [(f, 6.0 - 10 * math.log10(1 + (f / 1e6) ** 2)) for f in log_grid(1e4, 1e8, 20)])
            code, figures, text = run("+mode=f3db", f"+file={path}")
        self.assertEqual(code, 0, text)
        self.assertAlmostEqual(figures["f3db_hz"] / 1e6, 1.0, delta=0.005)

    def test_butterworth_complex(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ac.txt")
            rows = []
            for f in log_grid(1e5, 1e9, 40):
                h = butterworth(f, 20e6)
                rows.append((f, h.real, h.imag))
            write_rows(path, rows)
            code, figures, text = run("+mode=f3db", f"+file={path}", "+form=complex", "+prefix=slave_")
        self.assertEqual(code, 0, text)
        self.assertAlmostEqual(figures["slave_f3db_hz"] / 20e6, 1.0, delta=0.003)

    def test_peaking_biquad(self):
        # The -3 dB point of a Q 2 low-pass lies at x^2 = (1.75 + sqrt(7.0625)) / 2 above f0.
        expected = 2e6 * math.sqrt((1.75 + math.sqrt(7.0625)) / 2)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ac.txt")
            write_rows(path, [(f, 20 * math.log10(abs(biquad_lowpass(f, 2e6, 2.0)))) for f in log_grid(1e4, 1e8, 50)])
            code, figures, text = run("+mode=f3db", f"+file={path}")
        self.assertEqual(code, 0, text)
        self.assertAlmostEqual(figures["f3db_hz"] / expected, 1.0, delta=0.003)

    def test_first_crossing_of_a_dip(self):
        # Gains 0, -1, -4, -1, -10 dB at 1..5 MHz cross -3 dB first at 2 x 1.5^(2/3) MHz.
        code, figures, text = run("+mode=f3db", f"+file={os.path.join(CASES, 'dip.txt')}")
        self.assertEqual(code, 0, text)
        self.assertAlmostEqual(figures["f3db_hz"] / (2e6 * 1.5 ** (2 / 3)), 1.0, delta=1e-5)

    def test_no_crossing_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ac.txt")
            write_rows(path, [(f, -2.0 * f / 1e8) for f in log_grid(1e4, 1e8, 10)])
            code, figures, text = run("+mode=f3db", f"+file={path}")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("never falls", text)

    def test_too_short_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ac.txt")
            write_rows(path, [(1e6, -10.0)])
            code, figures, _ = run("+mode=f3db", f"+file={path}")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_falling_frequency_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ac.txt")
            write_rows(path, [(3e6, 0.0), (2e6, -1.0), (1e6, -6.0)])
            code, figures, _ = run("+mode=f3db", f"+file={path}")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_bad_files_fail(self):
        for name in ("garbled.txt", "empty.txt", "ragged.txt", "missing.txt"):
            with self.subTest(name=name):
                code, figures, _ = run("+mode=f3db", f"+file={os.path.join(CASES, name)}")
                self.assertNotEqual(code, 0)
                self.assertEqual(figures, {})


class TwoTone(unittest.TestCase):
    F1 = 10e6
    F2 = 11e6

    def two_tone_file(self, folder, low, high, step=1e-9, jitter=False):
        def signal(t):
            return (0.02 + 0.1 * math.cos(2 * math.pi * self.F1 * t + 0.3)
                    + 0.1 * math.cos(2 * math.pi * self.F2 * t - 1.1)
                    + low * math.cos(2 * math.pi * (2 * self.F1 - self.F2) * t + 0.7)
                    + high * math.cos(2 * math.pi * (2 * self.F2 - self.F1) * t - 0.2)
                    + 0.003 * math.cos(2 * math.pi * 3 * self.F1 * t))
        rows = record(2e-6, step, signal)
        if jitter:
            rows[700] = (rows[700][0] + 0.3 * step, rows[700][1])
        path = os.path.join(folder, "tran.txt")
        write_rows(path, rows)
        return path

    def measure(self, path, *extra):
        return run("+mode=twotone", f"+file={path}", "+start=0.5e-6", "+window=1e-6",
                   f"+f1={self.F1}", f"+f2={self.F2}", "+level=-30", *extra)

    def test_upper_product_worse(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, text = self.measure(self.two_tone_file(folder, 1e-4, 3e-4))
        self.assertEqual(code, 0, text)
        self.assertAlmostEqual(figures["im3_low_dbc"], -60.0, delta=0.01)
        self.assertAlmostEqual(figures["im3_high_dbc"], 20 * math.log10(3e-3), delta=0.01)
        self.assertAlmostEqual(figures["iip3_dbvrms"], -30 - 10 * math.log10(3e-3), delta=0.01)

    def test_lower_product_worse(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, text = self.measure(self.two_tone_file(folder, 3e-4, 1e-4))
        self.assertEqual(code, 0, text)
        self.assertAlmostEqual(figures["im3_low_dbc"], 20 * math.log10(3e-3), delta=0.01)
        self.assertAlmostEqual(figures["im3_high_dbc"], -60.0, delta=0.01)
        self.assertAlmostEqual(figures["iip3_dbvrms"], -30 - 10 * math.log10(3e-3), delta=0.01)

    def test_level_shifts_iip3(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.two_tone_file(folder, 1e-3, 1e-3)
            code, figures, text = run("+mode=twotone", f"+file={path}", "+start=0.5e-6", "+window=1e-6",
                                      f"+f1={self.F1}", f"+f2={self.F2}", "+level=-25")
        self.assertEqual(code, 0, text)
        self.assertAlmostEqual(figures["iip3_dbvrms"], -25 + 20.0, delta=0.01)

    def test_window_not_whole_periods_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.two_tone_file(folder, 1e-4, 3e-4)
            code, figures, text = run("+mode=twotone", f"+file={path}", "+start=0.5e-6", "+window=1.05e-6",
                                      f"+f1={self.F1}", f"+f2={self.F2}", "+level=-30")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("whole periods", text)

    def test_window_past_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.two_tone_file(folder, 1e-4, 3e-4)
            code, figures, _ = run("+mode=twotone", f"+file={path}", "+start=1.5e-6", "+window=1e-6",
                                   f"+f1={self.F1}", f"+f2={self.F2}", "+level=-30")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_non_uniform_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, text = self.measure(self.two_tone_file(folder, 1e-4, 3e-4, jitter=True))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("uniformly", text)

    def test_missing_product_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, text = self.measure(self.two_tone_file(folder, 0.0, 0.0))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_plusarg_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.two_tone_file(folder, 1e-4, 3e-4)
            code, figures, text = run("+mode=twotone", f"+file={path}", "+start=0.5e-6", "+window=1e-6",
                                      f"+f1={self.F1}", "+level=-30")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("+f2", text)

    def test_garbled_record_fails(self):
        code, figures, _ = self.measure(os.path.join(CASES, "garbled.txt"))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


class Multitone(unittest.TestCase):
    TONES = [1e6] + [f * 1e6 for f in range(15, 26)]
    CUTOFF = 20.4e6

    def write_records(self, folder):
        def level(index):
            return 0.01 * (1 + 0.1 * index)

        def source(t):
            return sum(level(i) * math.cos(2 * math.pi * f * t + 0.37 * i) for i, f in enumerate(self.TONES))

        def filtered(t):
            total = 0.0
            for i, f in enumerate(self.TONES):
                h = 2.0 * butterworth(f, self.CUTOFF)
                total += level(i) * abs(h) * math.cos(2 * math.pi * f * t + 0.37 * i + cmath.phase(h))
            return total

        input_path = os.path.join(folder, "in.txt")
        output_path = os.path.join(folder, "out.txt")
        write_rows(input_path, record(2e-6, 1e-9, source))
        write_rows(output_path, record(2e-6, 1e-9, filtered))
        return input_path, output_path

    def tone_list(self):
        return "+tones=" + ",".join(f"{f:.6e}" for f in self.TONES)

    def test_cutoff_against_input_record(self):
        with tempfile.TemporaryDirectory() as folder:
            input_path, output_path = self.write_records(folder)
            code, figures, text = run("+mode=tones", f"+file={output_path}", f"+infile={input_path}",
                                      self.tone_list(), "+start=0.5e-6", "+window=1e-6")
        self.assertEqual(code, 0, text)
        self.assertAlmostEqual(figures["f3db_hz"] / self.CUTOFF, 1.0, delta=0.003)
        self.assertAlmostEqual(figures["gain_ref_db"], 20 * math.log10(2.0), delta=0.01)

    def test_cutoff_against_fixed_amplitude(self):
        # Equal input tones of 10 mV against the filtered copy of a single 10 mV tone set.
        def filtered(t):
            return sum(0.01 * abs(butterworth(f, self.CUTOFF)) * math.cos(2 * math.pi * f * t) for f in self.TONES)

        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "out.txt")
            write_rows(path, record(2e-6, 1e-9, filtered))
            code, figures, text = run("+mode=tones", f"+file={path}", "+inamp=0.01",
                                      self.tone_list(), "+start=0.5e-6", "+window=1e-6")
        self.assertEqual(code, 0, text)
        self.assertAlmostEqual(figures["f3db_hz"] / self.CUTOFF, 1.0, delta=0.003)
        self.assertAlmostEqual(figures["gain_ref_db"], 0.0, delta=0.01)

    def test_tone_off_the_window_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            input_path, output_path = self.write_records(folder)
            code, figures, _ = run("+mode=tones", f"+file={output_path}", f"+infile={input_path}",
                                   "+tones=1e6,15.5e6,30e6", "+start=0.5e-6", "+window=1e-6")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_garbled_tone_list_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            input_path, output_path = self.write_records(folder)
            code, figures, _ = run("+mode=tones", f"+file={output_path}", f"+infile={input_path}",
                                   "+tones=1e6,,20e6", "+start=0.5e-6", "+window=1e-6")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_unknown_mode_fails(self):
        code, figures, _ = run("+mode=noise", f"+file={os.path.join(CASES, 'dip.txt')}")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
