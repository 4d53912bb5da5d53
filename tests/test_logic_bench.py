# ----------------------------------------------------------------------------
# test_logic_bench.py   counts read from the logic benches
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench as lb  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


class LogicOutput(unittest.TestCase):
    def test_known_counts(self):
        self.assertEqual(lb.read_logic(case("logic_tb_counts.log")), {"failures": 2, "checks": 11222})

    def test_other_lines_skipped(self):
        text = "held = 3 mV\nfailures   =   7\nchecks = 9\n"
        self.assertEqual(lb.read_logic(text), {"failures": 7, "checks": 9})

    def test_missing_line_fails(self):
        with self.assertRaises(lb.BenchError):
            lb.read_logic(case("logic_tb_no_checks_line.log"))

    def test_garbled_count_fails(self):
        with self.assertRaises(lb.BenchError):
            lb.read_logic(case("logic_tb_garbled.log"))

    def test_fraction_and_sign_fail(self):
        for text in ("failures = 1.5\nchecks = 9\n", "failures = -1\nchecks = 9\n", "failures =\nchecks = 9\n"):
            with self.subTest(text=text), self.assertRaises(lb.BenchError):
                lb.read_logic(text)

    def test_printed_twice_fails(self):
        with self.assertRaises(lb.BenchError):
            lb.read_logic("failures = 0\nchecks = 9\nfailures = 3\n")

    def test_no_checks_fails(self):
        with self.assertRaises(lb.BenchError):
            lb.read_logic("failures = 0\nchecks = 0\n")

    def test_more_failures_than_checks_fails(self):
        with self.assertRaises(lb.BenchError):
            lb.read_logic("failures = 10\nchecks = 9\n")

    def test_empty_output_fails(self):
        with self.assertRaises(lb.BenchError):
            lb.read_logic("")


class ResetOutput(unittest.TestCase):
    def test_known_count(self):
        counts = lb.read_reset(case("logic_reset_counts.log"))
        self.assertEqual(counts["unknown_outputs"], 1)

    def test_cut_short_fails(self):
        with self.assertRaises(lb.BenchError):
            lb.read_reset(case("logic_reset_cut_short.log"))

    def test_no_check_point_fails(self):
        with self.assertRaises(lb.BenchError):
            lb.read_reset("check_points = 0\nunknown_outputs = 0\n")


class Tools(unittest.TestCase):
    def run_with(self, iverilog, vvp):
        """The bench run with stand-ins for iverilog and vvp first on PATH."""
        with tempfile.TemporaryDirectory() as folder:
            for name, body in (("iverilog", iverilog), ("vvp", vvp)):
                path = Path(folder) / name
                path.write_text("#!/bin/sh\n" + body + "\n")
                path.chmod(0o755)
            environment = dict(os.environ, PATH=folder + os.pathsep + os.environ["PATH"], SIGNOFF_DIR=folder)
            return subprocess.run([sys.executable, str(ROOT / "benches" / "logic_bench.py")],
                                  capture_output=True, text=True, env=environment, timeout=60)

    def test_compile_error_fails(self):
        result = self.run_with("echo 'syntax error' >&2; exit 2", "exit 0")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("iverilog failed", result.stderr)
        self.assertNotIn("failures =", result.stdout)

    def test_simulator_error_fails(self):
        result = self.run_with("exit 0", "echo 'failures = 0'; exit 1")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("vvp failed", result.stderr)
        self.assertNotIn("failures =", result.stdout)

    def test_silent_simulator_fails(self):
        result = self.run_with("exit 0", "exit 0")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no line for", result.stderr)


if __name__ == "__main__":
    unittest.main()
