import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases", "measure")
SCRIPT = os.path.join(ROOT, "measure", "vce_probes.py")
NETLIST = [os.path.join(CASES, name) for name in ("vce_deck.sp", "vce_leaf.sp", "vce_top.sp")]


def probes(files, top="xdut", folder=None):
    folder = folder or tempfile.mkdtemp()
    control = os.path.join(folder, "control.sp")
    save = os.path.join(folder, "save.sp")
    result = subprocess.run([sys.executable, SCRIPT, *files, "--top", top, "--control", control, "--save", save],
                            capture_output=True, text=True, timeout=60)
    text = {}
    for name, path in (("control", control), ("save", save)):
        if os.path.exists(path):
            with open(path) as handle:
                text[name] = handle.read()
    return result.returncode, text, result.stderr


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Hierarchy(unittest.TestCase):
    def test_flat_names(self):
        code, text, error = probes(NETLIST)
        self.assertEqual(code, 0, error)
        control = text["control"]
        self.assertIn("* xdut.xp.xqa\nlet vce_probe_1 = v(outp) - v(xdut.tail)\n", control)
        self.assertIn("* xdut.xp.xqb\nlet vce_probe_2 = v(outn) - v(xdut.tail)\n", control)
        self.assertIn("* xdut.xt.xqt\nlet vce_probe_3 = v(xdut.tail) - v(xdut.xt.emit)\n", control)
        self.assertEqual(len(re.findall(r"^meas tran vce_peak_\d+ max", control, re.M)), 3)
        self.assertEqual(text["save"].split("\n")[:-1],
                         [".save v(outn)", ".save v(outp)", ".save v(xdut.tail)", ".save v(xdut.xt.emit)"])

    def test_no_npn_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = write(folder, "deck.sp", "t\nxdut a b 0 plain\n.subckt plain a b gnd\nr1 a b 1k\n.ends\n.end\n")
            code, _, error = probes([deck], folder=folder)
        self.assertNotEqual(code, 0)
        self.assertIn("no npn13G2", error)

    def test_undefined_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = write(folder, "deck.sp", "t\nxdut a b 0 amp2\n.end\n")
            code, _, error = probes([deck, *NETLIST[1:]], folder=folder)
        self.assertNotEqual(code, 0)
        self.assertIn("amp2", error)

    def test_port_count_mismatch_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = write(folder, "deck.sp", "t\nxdut inp inn outp outn vb 0 amp\n.end\n")
            code, _, error = probes([deck, *NETLIST[1:]], folder=folder)
        self.assertNotEqual(code, 0)
        self.assertIn("ports", error)

    def test_missing_top_fails(self):
        code, _, error = probes(NETLIST, top="xmissing")
        self.assertNotEqual(code, 0)
        self.assertIn("xmissing", error)

    def test_missing_file_fails(self):
        code, _, _ = probes([*NETLIST, os.path.join(CASES, "absent.sp")])
        self.assertNotEqual(code, 0)


class LargestVce(unittest.TestCase):
    # A resistor stands in for npn13G2, so ngspice runs the written lines without the kit.
    CELLS = """.subckt npn13G2 c b e bn
rce c e 1meg
.ends npn13G2
.subckt stage c1 c2 e gnd
xqa c1 gnd e gnd npn13G2
xqb c2 gnd e gnd npn13G2
.ends stage
"""

    def largest(self, first_peak, second_peak):
        with tempfile.TemporaryDirectory() as folder:
            deck_lines = ["largest vce test",
                          f"va c1 0 pwl(0 0.5 1u {first_peak} 2u 0.5)",
                          f"vb c2 0 pwl(0 0.5 1.5u {second_peak} 2u 0.5)",
                          "ve e 0 0.2",
                          "xdut c1 c2 e 0 stage"]
            deck = write(folder, "deck.sp", "\n".join(deck_lines) + "\n" + self.CELLS + ".end\n")
            code, _, error = probes([deck], folder=folder)
            self.assertEqual(code, 0, error)
            body = "\n".join(deck_lines) + "\n" + self.CELLS + ".include save.sp\n.control\ntran 10n 2u\n"
            with open(os.path.join(folder, "control.sp")) as handle:
                body += handle.read()
            write(folder, "run.sp", body + ".endc\n.end\n")
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=120)
        value = re.search(r"^vce_max_v = (\S+)", result.stdout, re.M)
        instance = re.search(r"^vce_max_instance (\S+)", result.stdout, re.M)
        self.assertIsNotNone(value, result.stdout + result.stderr)
        return float(value.group(1)), instance.group(1)

    def test_second_instance_larger(self):
        value, instance = self.largest(1.2, 1.6)
        self.assertAlmostEqual(value, 1.4, delta=1e-3)
        self.assertEqual(instance, "xdut.xqb")

    def test_first_instance_larger(self):
        value, instance = self.largest(1.6, 1.2)
        self.assertAlmostEqual(value, 1.4, delta=1e-3)
        self.assertEqual(instance, "xdut.xqa")


if __name__ == "__main__":
    unittest.main()
