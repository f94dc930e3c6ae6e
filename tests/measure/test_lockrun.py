import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import lockrun  # noqa: E402

FAKE = os.path.join(ROOT, "tests", "cases", "lockrun", "fake_macro.sp")


def fake_lock_deck(tau, start=0, glitch=0):
    """The lock bench's own netlist and control section around a macro whose lock is known."""
    text = open(os.path.join(ROOT, "benches", "lock.sp")).read()
    body, control = text.split(".control", 1)
    board = open(os.path.join(ROOT, "benches", "board.inc")).read()
    board = re.sub(r"^\.include .*$", "", board, flags=re.M)
    body = re.sub(r"^\.include \$ROOT/benches/board\.inc$", lambda _: board, body, flags=re.M)
    body = re.sub(r"^\.include .*$", "", body, flags=re.M)
    title, rest = body.split("\n", 1)
    deck = (title + "\n" + f".param tau={tau} start={start} glitch={glitch} vdd=3.3 vddd=1.2\n" + open(FAKE).read() + rest
            + ".control" + control)
    return deck


def run_deck(deck):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "lock.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        proc = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                              text=True, timeout=600)
    return proc.returncode, lockrun.parse(proc.stdout), proc.stdout + proc.stderr


# LOCK CONTROL SECTION
class LockControl(unittest.TestCase):
    def test_fast_loop_settles_at_known_time(self):
        code, values, log = run_deck(fake_lock_deck("2u"))
        self.assertEqual(code, 0, log[-2000:])
        # 1% of a first-order step: tau ln(100) after release
        self.assertAlmostEqual(values["settle_us"], 2 * 4.60517, delta=0.3)
        self.assertAlmostEqual(values["ictl_m_ua"], 100.0, delta=0.1)
        self.assertLess(values["code_step_pct"], 0.1)

    def test_spike_counts_in_settle_and_not_in_the_period_mean(self):
        # a 2% spike of 2 ns at 16.75 us; the period means are within 1% from tau ln(100)
        code, values, log = run_deck(fake_lock_deck("2u", glitch="-2u"))
        self.assertEqual(code, 0, log[-2000:])
        self.assertAlmostEqual(values["settle_us"], 16.75, delta=0.02)
        self.assertGreater(values["settle_mean_us"], 2 * 4.60517 - 0.5)
        self.assertLess(values["settle_mean_us"], 2 * 4.60517 + 0.6)

    def test_slower_loop_reads_its_own_settling(self):
        code, values, log = run_deck(fake_lock_deck("5u"))
        self.assertEqual(code, 0, log[-2000:])
        self.assertAlmostEqual(values["settle_us"], 5 * 4.60517, delta=0.5)
        self.assertAlmostEqual(values["ictl_m_ua"], 100.0, delta=0.1)

    def test_approach_from_above_reads_its_settling(self):
        # vint starts at 2 (1 - exp(-1.5)) = 1.554 at release and falls to 1, so ictl_m never
        # crosses the upper edge of the band from below: 0.554 exp(-t/tau) = 0.01 at 8.03 us.
        code, values, log = run_deck(fake_lock_deck("2u", start=2))
        self.assertEqual(code, 0, log[-2000:])
        self.assertAlmostEqual(values["settle_us"], 2 * math.log(55.4), delta=0.3)
        self.assertAlmostEqual(values["ictl_m_ua"], 100.0, delta=0.1)

    def test_slow_loop_is_not_passed_on_an_early_value(self):
        # A 12 us loop reaches 1% only 55 us after release; its eight-period averages still
        # differ by 0.44% at the last check, 56 us after release, so the lock fails instead of
        # passing settle.
        code, values, log = run_deck(fake_lock_deck("12u"))
        self.assertNotEqual(code, 0)
        self.assertNotIn("settle_us", values)

    def test_loop_that_never_settles_fails(self):
        code, values, log = run_deck(fake_lock_deck("60u"))
        self.assertNotEqual(code, 0)
        self.assertNotIn("settle_us", values)


# HELD SESSION CHECK
class HoldCheck(unittest.TestCase):
    def test_equal_values_pass(self):
        self.assertEqual(lockrun.check_hold(100.0, 100.0), 0.0)

    def test_off_by_two_tenths_fails_either_way(self):
        for locked, held in ((100.0, 100.2), (100.2, 100.0), (100.0, 99.8), (99.8, 100.0)):
            with self.assertRaises(lockrun.MeasureError):
                lockrun.check_hold(locked, held)

    def test_within_limit_passes_either_way(self):
        for locked, held in ((100.0, 100.05), (100.05, 100.0)):
            self.assertLess(lockrun.check_hold(locked, held), 1e-3)


# PARSING AND PINS
class Parsing(unittest.TestCase):
    def test_results_and_other_lines(self):
        values = lockrun.parse("settle_us = 12.5\nvint_v = 1.6e0\nnot a result\nx = \n")
        self.assertEqual(values, {"settle_us": 12.5, "vint_v": 1.6})

    def test_garbled_number_fails(self):
        with self.assertRaises(lockrun.MeasureError):
            lockrun.parse("settle_us = 1.2.3\n")

    def test_missing_result_fails(self):
        with self.assertRaises(lockrun.MeasureError):
            lockrun.need({"vint_v": 1.6}, "vint_v", "ictl_m_ua")

    def test_code_and_trim_pins(self):
        netlist, _ = lockrun.lock_netlist(56, 8)
        high = set(re.findall(r"^v[ct]\d (code\d|trim\d) 0 \{vddd\}$", netlist, flags=re.M))
        self.assertEqual(high, {"code5", "code4", "code3", "trim3"})
        netlist, _ = lockrun.lock_netlist(1, 7)
        high = set(re.findall(r"^v[ct]\d (code\d|trim\d) 0 \{vddd\}$", netlist, flags=re.M))
        self.assertEqual(high, {"code0", "trim0", "trim1", "trim2"})

    def test_lock_session_leaves_the_slave_out(self):
        netlist, _ = lockrun.lock_netlist(56, 8)
        lock_only = lockrun.without_slave(netlist)
        self.assertRegex(lock_only, r"vddd 0 csf_top slave=0\n")
        self.assertIn("rtie_p outp 0 1g", lock_only)
        with self.assertRaises(lockrun.MeasureError):
            lockrun.without_slave(netlist.replace("csf_top", "other_top"))

    def test_cosim_image_is_copied_beside_the_deck(self):
        with tempfile.TemporaryDirectory() as folder:
            source_dir = os.path.join(folder, "Build With Capitals")
            os.makedirs(source_dir)
            image = os.path.join(source_dir, "Logic.vvp")
            with open(image, "w") as handle:
                handle.write("image")
            workdir = os.path.join(folder, "run")
            os.makedirs(workdir)
            deck = f'.model m d_cosim(simulation="ivlng" sim_args=["{image}"])\n'
            local = lockrun.local_images(deck, workdir)
            self.assertIn('sim_args=["./logic.vvp"]', local)
            self.assertTrue(os.path.isfile(os.path.join(workdir, "logic.vvp")))
            with self.assertRaises(lockrun.MeasureError):
                lockrun.local_images(deck.replace("Logic.vvp", "Missing.vvp"), workdir)

    def test_header_keeps_a_line_that_holds_the_value(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "header.spice")
            with open(path, "w") as handle:
                handle.write("* slow_cold\n.temp -20\n.param vdd=3.0\n.param vddd=1.08\n")
            with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": path}):
                same = lockrun.header(temp=-20.0, vdd=3.0, vddd=1.08)
                room = lockrun.header(temp=27, vdd=3.3, vddd=1.2)
            with open(path) as handle:
                self.assertEqual(same, handle.read())
            self.assertIn(".temp 27\n", room)
            self.assertIn(".param vdd=3.3\n", room)
            self.assertIn(".param vddd=1.2\n", room)
            self.assertNotIn("-20", room)

    def test_missing_header_fails(self):
        saved = os.environ.pop("SIGNOFF_HEADER", None)
        try:
            with self.assertRaises(lockrun.MeasureError):
                lockrun.header()
        finally:
            if saved is not None:
                os.environ["SIGNOFF_HEADER"] = saved


# LOCK SESSION CONTROL
class LockSession(unittest.TestCase):
    def test_lock_session_stops_before_the_steps(self):
        _, control = lockrun.lock_netlist(56, 8)
        text = lockrun.lock_control(control)
        self.assertNotIn(lockrun.AFTER_LOCK_MARK, text)
        self.assertIn("\ntran ", text)
        self.assertTrue(text.endswith(".endc\n.end\n"))

    def test_deck_without_the_marker_fails(self):
        with self.assertRaises(lockrun.MeasureError):
            lockrun.lock_control("\ntran 2n 10u\n")


# ATTEMPTS OF THE HELD AND LOCK SESSIONS
class Attempts(unittest.TestCase):
    LOCKED = {"vint": 1.0, "ictl_m_ua": 100.0, "settle_us": 5.0}

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        header = os.path.join(self.folder.name, "header.spice")
        with open(header, "w") as handle:
            handle.write("* tt\n.temp 27\n.param vdd=3.3\n.param vddd=1.2\n")
        self.saved = {key: os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
        os.environ["SIGNOFF_HEADER"] = header
        os.environ["SIGNOFF_NETLIST"] = header
        self.decks = []
        self.real_run = lockrun.run

    def tearDown(self):
        lockrun.run = self.real_run
        for key, value in self.saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value
        self.folder.cleanup()

    def fake_run(self, failures, ictl="100.05"):
        def run(deck, name, workdir, shared=False):
            self.decks.append((name, deck))
            if len(self.decks) <= failures:
                raise lockrun.MeasureError(f"ngspice failed in {name} (exit 3)")
            return {"ictl_hold_ua": float(ictl), "vint_v": 1.0, "ictl_m_ua": 100.0,
                    "settle_us": 5.0, "settle_mean_us": 4.5}
        lockrun.run = run

    def test_newton_first_then_from_the_power_up_state(self):
        self.fake_run(failures=1)
        asked = []

        def analysis(attempt):
            asked.append(attempt)
            return f"* analysis {attempt}"
        fake = lockrun.run

        def run(deck, name, workdir, shared=False):
            if name == "held_power_up_state":
                with open(os.path.join(workdir, "held_power_up.ic"), "w") as handle:
                    handle.write("* state\n.ic v(xdut.xslave.n1p) = 1.61\n"
                                 ".ic v(xdut.xq1#base) = 0.7\n")
            return fake(deck, name, workdir)
        lockrun.run = run
        lockrun.held(self.folder.name, self.LOCKED, analysis)
        names = [name for name, _ in self.decks]
        self.assertEqual(names, ["held", "held_power_up_state", "held_power_up"])
        newton, power_up, second = (deck for _, deck in self.decks)
        self.assertIn(lockrun.HELD_GMIN, newton)
        self.assertLess(newton.index(lockrun.NO_TRANSIENT_OP), newton.index("\nop\n"))
        self.assertIn(lockrun.POWER_UP, power_up)
        self.assertIn("wrnodev held_power_up.ic", power_up)
        self.assertIn(".nodeset v(xdut.xslave.n1p)=1.61", second)
        self.assertNotIn("#base", second)
        self.assertNotIn(lockrun.POWER_UP, second)
        self.assertEqual(asked, [0, 1])
        self.assertIn("* analysis 1", second)
        self.assertLess(newton.index("quit 3"), newton.index("* analysis 0"))

    def test_every_attempt_failing_fails(self):
        self.fake_run(failures=5)
        with self.assertRaises(lockrun.MeasureError):
            lockrun.held(self.folder.name, self.LOCKED, "* analysis")
        self.assertEqual([name for name, _ in self.decks], ["held", "held_power_up_state"])

    def test_missing_or_empty_state_fails(self):
        with self.assertRaises(lockrun.MeasureError):
            lockrun.nodesets(os.path.join(self.folder.name, "none.ic"))
        empty = os.path.join(self.folder.name, "empty.ic")
        with open(empty, "w") as handle:
            handle.write("* Intermediate Transient Solution\n")
        with self.assertRaises(lockrun.MeasureError):
            lockrun.nodesets(empty)

    def test_held_current_off_the_lock_fails(self):
        self.fake_run(failures=0, ictl="100.2")
        with self.assertRaises(lockrun.MeasureError):
            lockrun.held(self.folder.name, self.LOCKED, "* analysis")

    def test_lock_falls_back_to_the_xspice_tolerance(self):
        self.fake_run(failures=1)
        shared = []
        fake = lockrun.run

        def run(deck, name, workdir, **options):
            shared.append(options.get("shared", False))
            return fake(deck, name, workdir)
        lockrun.run = run
        locked = lockrun.lock(self.folder.name)
        self.assertEqual(shared, [True, True])
        self.assertEqual(locked["ictl_m_ua"], 100.0)
        self.assertEqual([name for name, _ in self.decks], ["lock", "lock_trtol1"])
        self.assertIn(lockrun.LOCK_TOLERANCE, self.decks[0][1])
        self.assertNotIn("xtrtol", self.decks[1][1])

    def test_transient_op_is_off_in_ngspice(self):
        # a current into a bare capacitor has no DC solution, yet the transient op reports one
        deck = "no dc solution\ni1 0 a 1\nc1 a 0 1n\n.control\n{}op\n" + lockrun.guard("v(a)") \
            + 'echo "solved = 1"\n.endc\n.end\n'
        code, values, _ = run_deck(deck.format(""))
        self.assertEqual((code, values), (0, {"solved": 1.0}))
        code, values, _ = run_deck(deck.format(lockrun.NO_TRANSIENT_OP))
        self.assertEqual((code, values), (3, {}))

    def test_guard_stops_a_session_without_its_vector(self):
        deck = ("guard\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n" + lockrun.guard("v(a)")
                + 'echo "first = 1"\n' + lockrun.guard("v(missing)") + 'echo "second = 1"\n'
                ".endc\n.end\n")
        code, values, _ = run_deck(deck)
        self.assertEqual(code, 3)
        self.assertEqual(values, {"first": 1.0})


# LOCK SESSIONS SHARED WITHIN A SIGN-OFF
class SharedSessions(unittest.TestCase):
    DECK = ("shared session\n.include {cells}\nv1 a 0 {level}\nr1 a 0 1k\n.control\nop\n"
            'let level = v(a)\necho "level = $&level"\n{tail}.endc\n.end\n')

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.cells = os.path.join(self.folder.name, "cells.spice")
        with open(self.cells, "w") as handle:
            handle.write("* The cells of bench one\nrcell b 0 1k\n")
        self.saved = (os.environ.get("SIGNOFF_NETLIST"), lockrun.SESSIONS)
        os.environ["SIGNOFF_NETLIST"] = self.cells
        lockrun.SESSIONS = os.path.join(self.folder.name, "sessions")

    def tearDown(self):
        netlist, lockrun.SESSIONS = self.saved
        if netlist is None:
            os.environ.pop("SIGNOFF_NETLIST", None)
        else:
            os.environ["SIGNOFF_NETLIST"] = netlist
        self.folder.cleanup()

    def workdir(self, name):
        path = os.path.join(self.folder.name, name)
        os.makedirs(path)
        return path

    def deck(self, level="1", tail=""):
        return self.DECK.format(cells=self.cells, level=level, tail=tail)

    def test_same_deck_runs_once(self):
        first = lockrun.run(self.deck(), "lock", self.workdir("one"), shared=True)
        # the cells of another bench differ in their comment line only
        with open(self.cells, "w") as handle:
            handle.write("* The cells of bench two\nrcell b 0 1k\n")
        second = lockrun.run(self.deck(), "lock", self.workdir("two"), shared=True)
        self.assertEqual(first, {"level": 1.0})
        self.assertEqual(second, first)
        log = open(os.path.join(self.folder.name, "two", "lock.log")).read()
        self.assertTrue(log.startswith("* the record of the same deck"))
        self.assertIn(os.path.join(self.folder.name, "one", "lock.sp"), log.splitlines()[0])
        self.assertEqual(len([name for name in os.listdir(lockrun.SESSIONS)
                              if name.endswith(".json")]), 1)

    def test_other_deck_or_cells_run_again(self):
        lockrun.run(self.deck(), "lock", self.workdir("one"), shared=True)
        self.assertEqual(lockrun.run(self.deck(level="2"), "lock", self.workdir("two"),
                                     shared=True), {"level": 2.0})
        with open(self.cells, "w") as handle:
            handle.write("* The cells of bench one\nrcell b 0 2k\n")
        lockrun.run(self.deck(), "lock", self.workdir("three"), shared=True)
        log = open(os.path.join(self.folder.name, "three", "lock.log")).read()
        self.assertFalse(log.startswith("* the record"))
        self.assertEqual(len([name for name in os.listdir(lockrun.SESSIONS)
                              if name.endswith(".json")]), 3)

    def test_failed_session_fails_again_when_shared(self):
        deck = self.deck(tail="quit 3\n")
        for name in ("one", "two"):
            with self.assertRaises(lockrun.MeasureError):
                lockrun.run(deck, "lock", self.workdir(name), shared=True)
        log = open(os.path.join(self.folder.name, "two", "lock.log")).read()
        self.assertTrue(log.startswith("* the record of the same deck"))

    def test_unshared_run_keeps_no_record(self):
        lockrun.run(self.deck(), "held", self.workdir("one"))
        self.assertFalse(os.path.exists(lockrun.SESSIONS))


if __name__ == "__main__":
    unittest.main()
