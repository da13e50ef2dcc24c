"""Controller reset test"""

import os
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from scripts import reset_test

ROOT = Path(__file__).resolve().parent.parent


class PortTest(unittest.TestCase):
    def test_ports_in_order_with_widths(self):
        text = """module jersamp_ctrl #(parameter int W = 2048) (
          input  logic       clk90,   // clock
          input  logic [2:0] addr,
          output logic [7:0] rdata,
          output logic       locked
        );"""
        self.assertEqual(reset_test.module_ports(text),
                         [("input", "clk90", 1), ("input", "addr", 3),
                          ("output", "rdata", 8), ("output", "locked", 1)])

    def test_garbled_port_fails(self):
        text = "module jersamp_ctrl (input logic clk90, output 3 bad);"
        with self.assertRaises(reset_test.ResetTestError):
            reset_test.module_ports(text)

    def test_missing_module_fails(self):
        with self.assertRaises(reset_test.ResetTestError):
            reset_test.module_ports("module other (input logic a, output logic b);")


class CountTest(unittest.TestCase):
    def test_distinct_bits_counted_once(self):
        log = "UNKNOWN trim 0 1\nUNKNOWN trim 0 2\nUNKNOWN trim 3 2\nUNKNOWN band 1 5\nSAMPLED 64 53\n"
        count, bits = reset_test.count_unknown(log)
        self.assertEqual(count, 3)
        self.assertIn(("trim", "3"), bits)

    def test_unfinished_log_fails(self):
        with self.assertRaises(reset_test.ResetTestError):
            reset_test.count_unknown("UNKNOWN trim 0 1\n")


class CornerRecordTest(unittest.TestCase):
    def test_reads_both_corner_files(self):
        folder = Path(tempfile.mkdtemp())
        try:
            (folder / "h.spice").write_text("* tt\n.temp 27\n")
            (folder / "n.spice").write_text("* filter\n")
            environ = {"SIGNOFF_HEADER": str(folder / "h.spice"), "SIGNOFF_NETLIST": str(folder / "n.spice")}
            with mock.patch.dict(os.environ, environ):
                record = reset_test.corner_record()
            self.assertEqual(len(record), 2)
            self.assertTrue(record[0].endswith(": * tt"))
            with mock.patch.dict(os.environ, {"SIGNOFF_NETLIST": str(folder / "missing.spice")}):
                with self.assertRaises(reset_test.ResetTestError):
                    reset_test.corner_record()
        finally:
            shutil.rmtree(folder)


class RunTest(unittest.TestCase):
    def setUp(self):
        self.work = Path(tempfile.mkdtemp(prefix="reset_test_"))

    def tearDown(self):
        shutil.rmtree(self.work, ignore_errors=True)

    def copy_rtl(self):
        target = self.work / "rtl"
        shutil.copytree(ROOT / "rtl", target)
        return target

    def test_clean_rtl_has_no_unknown_output(self):
        print("reset test: clean RTL", flush=True)
        count, bits = reset_test.run(ROOT / "rtl", self.work / "clean")
        self.assertEqual((count, bits), (0, []))

    def test_planted_unknown_output_counts(self):
        print("reset test: trim without its reset value", flush=True)
        rtl = self.copy_rtl()
        top = rtl / "jersamp_ctrl.sv"
        text = top.read_text()
        line = "      trim            <= 4'd8;\n"
        self.assertEqual(text.count(line), 1, "the reset value of trim moved; update this test")
        top.write_text("// Deliberate test bug: trim loses its reset value\n" + text.replace(line, ""))
        count, bits = reset_test.run(rtl, self.work / "planted")
        self.assertGreaterEqual(count, 4)
        self.assertEqual({index for name, index in bits if name == "trim"}, {"0", "1", "2", "3"})

    def test_missing_icarus_fails(self):
        empty = self.work / "empty"
        empty.mkdir()
        with mock.patch.dict(os.environ, {"PATH": str(empty)}):
            self.assertEqual(reset_test.main(["--work", str(self.work / "noicarus")]), 1)

    def test_broken_rtl_fails(self):
        print("reset test: RTL that does not compile", flush=True)
        rtl = self.copy_rtl()
        top = rtl / "jersamp_ctrl.sv"
        top.write_text("// Deliberate test bug: a syntax error\n" + top.read_text().replace("endmodule", "endmodul", 1))
        self.assertEqual(reset_test.main(["--rtl", str(rtl), "--work", str(self.work / "broken")]), 1)


if __name__ == "__main__":
    unittest.main()
