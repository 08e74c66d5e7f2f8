# Tests of the device stress script

import contextlib
import importlib.util
import io
import os
import re
import shutil
import struct
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "stress.py")
CASES = os.path.join(ROOT, "tests", "cases", "stress")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ALL_FIGURES = ["lv_vmax_v", "hv_vds_max_v", "hv_vgs_max_v", "hv_vgd_max_v"]


def load_script():
    spec = importlib.util.spec_from_file_location("stress", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


STRESS = load_script()


def run(*args):
    # Run in this process, because a fresh interpreter per case is slow on a busy machine
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        try:
            code = STRESS.main(list(args))
        except SystemExit as stop:
            code = stop.code
    return subprocess.CompletedProcess(args, code, output.getvalue(), errors.getvalue())


def case(name):
    return os.path.join(CASES, name)


def vector_type(name):
    if name == "time":
        return "time"
    return "current" if name.startswith("i(") else "voltage"


def raw_bytes(names, rows, binary=True, plotname="Transient Analysis", flags="real"):
    # Same layout as ngspice's write command
    lines = ["Title: stress test", "Date: none", "Command: hand-written", f"Plotname: {plotname}",
             f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{vector_type(name)}" for index, name in enumerate(names)]
    if binary:
        header = "\n".join(lines + ["Binary:"]) + "\n"
        return header.encode() + b"".join(struct.pack(f"<{len(names)}d", *row) for row in rows)
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return ("\n".join(lines) + "\n").encode()


# Hierarchy case: node voltages, and decoys under names that a mapping slip would read

HIERARCHY = {
    "v(vled)": 3.3, "v(vdd)": 1.2, "v(gate)": 0.95, "v(out)": 2.9,
    "v(xdut.mid)": 0.4, "v(xdut.xcore.x)": -0.15, "i(vdd)": -1e-3,
    "v(xdut.vd)": 2.2, "v(xdut.g)": 2.6, "v(xdut.o)": 0.1, "v(xdut.xcore.top)": 3.05,
    "v(xdut.xcore.ctl)": 2.75, "v(vd)": 2.45, "v(g)": 2.85, "v(mid)": 3.15,
}


def hierarchy_bytes(binary=True, leave_out=(), points=4):
    names = ["time"] + [vector for vector in HIERARCHY if vector not in leave_out]
    rows = [[index * 1e-9] + [HIERARCHY[name] for name in names[1:]] for index in range(points)]
    return raw_bytes(names, rows, binary)


class StressCase(unittest.TestCase):
    title = "stress"

    @classmethod
    def setUpClass(cls):
        sys.stderr.write(f"\nchecking {cls.title}\n")
        sys.stderr.flush()

    def setUp(self):
        folder = tempfile.TemporaryDirectory(prefix="stress_")
        self.addCleanup(folder.cleanup)
        self.folder = folder.name

    def path(self, name):
        return os.path.join(self.folder, name)

    def write_bytes(self, name, data):
        with open(self.path(name), "wb") as handle:
            handle.write(data)
        return self.path(name)

    def write_text(self, name, text):
        with open(self.path(name), "w") as handle:
            handle.write(text)
        return self.path(name)

    def hierarchy_raw(self, name="hierarchy.raw", binary=True, leave_out=()):
        return self.write_bytes(name, hierarchy_bytes(binary, leave_out))

    def figures(self, expected, *args):
        result = run(*args)
        self.assertEqual(result.returncode, 0, result.stderr)
        found = {}
        for line in result.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                self.assertNotIn(match.group(1), found, f"figure printed twice: {line}")
                found[match.group(1)] = float(match.group(2))
        self.assertEqual(sorted(found), sorted(expected), result.stdout)
        return found, result.stdout

    def assert_fails(self, says, *args):
        result = run(*args)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        lines = result.stderr.strip().splitlines()
        self.assertEqual(len(lines), 1, result.stderr)
        self.assertIn(says, lines[0])
        self.assertFalse([line for line in result.stdout.splitlines() if FIGURE.match(line)], result.stdout)

    def diagnostic(self, output, label):
        lines = [line for line in output.splitlines() if line.startswith(label + ":")]
        self.assertEqual(len(lines), 1, output)
        return lines[0]


# Hierarchy

class HierarchyTest(StressCase):
    title = "hierarchy"

    def test_known_voltages(self):
        # Swapping d and s trades hv vgs with vgd, swapping g and d moves 2.1 V into hv vds
        found, output = self.figures(ALL_FIGURES, case("hierarchy.sp"), self.hierarchy_raw())
        self.assertAlmostEqual(found["lv_vmax_v"], 1.35, places=9)
        self.assertAlmostEqual(found["hv_vds_max_v"], 2.5, places=9)
        self.assertAlmostEqual(found["hv_vgs_max_v"], 2.1, places=9)
        self.assertAlmostEqual(found["hv_vgd_max_v"], 1.95, places=9)
        self.assertIn("devices: 2 lv, 2 hv", output)

    def test_diagnostics_name_device_and_nodes(self):
        _, output = self.figures(ALL_FIGURES, case("hierarchy.sp"), self.hierarchy_raw())
        lv = self.diagnostic(output, "lv largest")
        self.assertIn("|vds| 1.3500 V on xdut.xcore.xn1 at 0 ns", lv)
        self.assertIn("d on vdd at 1.2000 V, s on xdut.xcore.x at -0.1500 V", lv)
        self.assertIn("xdut.xhv", self.diagnostic(output, "hv vds"))
        self.assertIn("g on vdd at 1.2000 V, s on vled at 3.3000 V", self.diagnostic(output, "hv vgs"))
        self.assertIn("g on gate at 0.9500 V, d on out at 2.9000 V", self.diagnostic(output, "hv vgd"))

    def test_binary_and_ascii_agree(self):
        binary = run(case("hierarchy.sp"), self.hierarchy_raw("binary.raw"))
        ascii = run(case("hierarchy.sp"), self.hierarchy_raw("ascii.raw", binary=False))
        self.assertEqual(binary.returncode, 0, binary.stderr)
        self.assertEqual(ascii.returncode, 0, ascii.stderr)
        self.assertEqual(binary.stdout, ascii.stdout)

    def test_missing_node_fails(self):
        raw = self.hierarchy_raw(leave_out=["v(xdut.xcore.x)"])
        self.assert_fails("no v(xdut.xcore.x), terminal s of xdut.xcore.xn1", case("hierarchy.sp"), raw)

    def test_missing_bulk_node_fails(self):
        raw = self.hierarchy_raw(leave_out=["v(vled)"])
        self.assert_fails("no v(vled)", case("hierarchy.sp"), raw)


# Worst case over time and devices

TIMES = [index * 1e-9 for index in range(11)]


def timed_rows():
    # lv peaks at -1.3 V at 3 ns, the hv drain at 3.5 V at 7 ns
    rows = []
    for time in TIMES:
        a = -1.3 if abs(time - 3e-9) < 1e-12 else 0.6
        c = 3.5 if abs(time - 7e-9) < 1e-12 else 2.0
        rows.append([time, a, -0.2, c, 1.0, 0.3])
    return rows


ORDERED = [
    "XBIG a g 0 0 sg13_lv_nmos w=1u l=1u",
    "XSMALL b g 0 0 sg13_lv_nmos w=1u l=1u",
    "XMID c g 0 0 sg13_lv_pmos w=1u l=1u",
    "XHA hd hg hs 0 sg13_hv_nmos w=1u l=0.6u",
    "XHB hs hg hd 0 sg13_hv_nmos w=1u l=0.6u",
]


class WorstTest(StressCase):
    title = "worst case"

    def test_lv_and_hv_at_different_times(self):
        netlist = self.write_text("times.sp", "Stress times\nXL a b 0 0 sg13_lv_nmos\nXH c d e 0 sg13_hv_nmos\n.end\n")
        names = ["time", "v(a)", "v(b)", "v(c)", "v(d)", "v(e)"]
        raw = self.write_bytes("times.raw", raw_bytes(names, timed_rows()))
        found, output = self.figures(ALL_FIGURES, netlist, raw)
        self.assertAlmostEqual(found["lv_vmax_v"], 1.3, places=9)
        self.assertAlmostEqual(found["hv_vds_max_v"], 3.2, places=9)
        self.assertAlmostEqual(found["hv_vgs_max_v"], 0.7, places=9)
        self.assertAlmostEqual(found["hv_vgd_max_v"], 2.5, places=9)
        self.assertIn("on xl at 3 ns", self.diagnostic(output, "lv largest"))
        self.assertIn("on xh at 7 ns", self.diagnostic(output, "hv vds"))
        self.assertIn("on xh at 7 ns", self.diagnostic(output, "hv vgd"))
        self.assertIn("on xh at 0 ns", self.diagnostic(output, "hv vgs"))

    def test_either_device_order(self):
        # XBIG and XHA hold the maxima, XHB mirrors XHA with d and s swapped
        names = ["time", "v(a)", "v(b)", "v(c)", "v(g)", "v(hd)", "v(hg)", "v(hs)"]
        rows = [[0.0, 0.5, 0.2, 0.9, 0.1, 3.0, 1.1, 0.4], [1e-9, 1.4, 0.3, 1.0, 0.1, 3.3, 1.1, 0.4]]
        raw = self.write_bytes("order.raw", raw_bytes(names, rows))
        outputs = []
        for label, lines in (("forward", ORDERED), ("backward", ORDERED[::-1])):
            netlist = self.write_text(f"{label}.sp", "Stress order\n" + "\n".join(lines) + "\n")
            found, output = self.figures(ALL_FIGURES, netlist, raw)
            self.assertAlmostEqual(found["lv_vmax_v"], 1.4, places=9)
            self.assertAlmostEqual(found["hv_vds_max_v"], 2.9, places=9)
            self.assertAlmostEqual(found["hv_vgs_max_v"], 2.2, places=9)
            self.assertAlmostEqual(found["hv_vgd_max_v"], 2.2, places=9)
            outputs.append(output)
        self.assertEqual(outputs[0], outputs[1])
        self.assertIn("on xbig at 1 ns", self.diagnostic(outputs[0], "lv largest"))
        self.assertIn("on xhb", self.diagnostic(outputs[0], "hv vgs"))
        self.assertIn("on xha", self.diagnostic(outputs[0], "hv vgd"))

    def test_operating_point_and_several_plots(self):
        netlist = self.write_text("one.sp", "Stress plots\nXL a b 0 0 sg13_lv_nmos\n")
        point = raw_bytes(["v(a)", "v(b)"], [[0.9, 0.2]], plotname="Operating Point")
        sweep = raw_bytes(["time", "v(a)", "v(b)"], [[0.0, 0.5, 0.2], [1e-9, 1.1, 0.2]])
        found, output = self.figures(["lv_vmax_v"], netlist, self.write_bytes("op.raw", point))
        self.assertAlmostEqual(found["lv_vmax_v"], 0.9, places=9)
        self.assertIn("at the operating point", output)
        self.assertIn("no hv devices", output)
        found, output = self.figures(["lv_vmax_v"], netlist, self.write_bytes("both.raw", point + sweep))
        self.assertAlmostEqual(found["lv_vmax_v"], 1.1, places=9)
        self.assertIn("at 1 ns of plot 2 (Transient Analysis)", output)


# Failures

class FailureTest(StressCase):
    title = "failures"

    def test_missing_files_fail(self):
        raw = self.hierarchy_raw()
        self.assert_fails("cannot read", self.path("none.sp"), raw)
        self.assert_fails("cannot read", case("hierarchy.sp"), self.path("none.raw"))
        netlist = self.write_text("top.sp", "Stress include\n.include gone.spice\n")
        self.assert_fails("gone.spice: No such file or directory (included from", netlist, raw)

    def test_truncated_raw_fails(self):
        data = hierarchy_bytes()
        self.assert_fails("truncated, plot 1 holds 3 of 4 points", case("hierarchy.sp"),
                          self.write_bytes("cut.raw", data[:-20]))
        self.assert_fails("truncated in the header", case("hierarchy.sp"), self.write_bytes("header.raw", data[:200]))
        text = hierarchy_bytes(binary=False)
        self.assert_fails("truncated, plot 1 holds 3 of 4 points", case("hierarchy.sp"),
                          self.write_bytes("cut.raw", text[:text.index(b"\n 3\t")]))
        self.assert_fails("truncated, plot 1 holds 2 of 4 points", case("hierarchy.sp"),
                          self.write_bytes("cut.raw", text[:text.index(b"\n 2\t") + 40]))

    def test_garbled_raw_fails(self):
        self.assert_fails("not an ngspice raw file", case("hierarchy.sp"),
                          self.write_text("notes.raw", "time v(out)\n0 1\n"))
        self.assert_fails("empty file", case("hierarchy.sp"), self.write_text("empty.raw", ""))
        text = hierarchy_bytes(binary=False).replace(b"9.500000000000000e-01", b"x.5e-01", 1)
        self.assert_fails("garbled, value 'x.5e-01'", case("hierarchy.sp"), self.write_bytes("bad.raw", text))
        tail = hierarchy_bytes() + b"\x00" * 16
        self.assert_fails("not an ngspice raw file", case("hierarchy.sp"), self.write_bytes("tail.raw", tail))
        complex_raw = raw_bytes(["frequency", "v(out)"], [[1.0, 0.0]], flags="complex")
        self.assert_fails("complex data", case("hierarchy.sp"), self.write_bytes("ac.raw", complex_raw))

    def test_unknown_subcircuit_fails(self):
        netlist = self.write_text("unknown.sp", "Stress unknown\nXM1 a b 0 0 sg13_lv_nmos\nXU a b nokit_buffer\n")
        self.assert_fails("xu uses unknown subcircuit nokit_buffer", netlist, self.hierarchy_raw())

    def test_port_count_mismatch_fails(self):
        netlist = self.write_text("ports.sp", "Stress ports\n.subckt cell a b\nXM1 a b 0 0 sg13_lv_nmos\n.ends\n"
                                              "Xone n1 n2 n3 cell\n")
        self.assert_fails("xone has 3 nodes, but cell has 2 ports", netlist, self.hierarchy_raw())
        netlist = self.write_text("mos.sp", "Stress terminals\nXM1 a b 0 sg13_hv_nmos\n")
        self.assert_fails("xm1 has 3 nodes, but sg13_hv_nmos has 4 terminals", netlist, self.hierarchy_raw())

    def test_netlist_without_kit_mos_fails(self):
        netlist = self.write_text("passive.sp", "Stress passive\nXR a 0 0 rppd w=1u l=2u\nR1 a 0 1k\n")
        self.assert_fails("no kit MOS device", netlist, self.hierarchy_raw())

    def test_bad_structure_fails(self):
        nested = "Stress nested\n.subckt a x\n.subckt b y\n.ends\n.ends\n"
        self.assert_fails(".subckt inside .subckt a", self.write_text("nested.sp", nested), self.hierarchy_raw())
        open_cell = "Stress open\n.subckt a x\nXM1 x x 0 0 sg13_lv_nmos\n"
        self.assert_fails("has no .ends", self.write_text("open.sp", open_cell), self.hierarchy_raw())
        loop = "Stress loop\n.subckt a x\nXinner x a\n.ends\nXtop n a\n"
        self.assert_fails("a instantiates itself", self.write_text("loop.sp", loop), self.hierarchy_raw())


# Real ngspice output

@unittest.skipUnless(shutil.which("ngspice"), "ngspice is not on PATH")
class NgspiceTest(StressCase):
    title = "ngspice raw files"

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.runs = tempfile.TemporaryDirectory(prefix="stress_ngspice_")
        result = subprocess.run(["ngspice", "-b", case("standin.sp")], cwd=cls.runs.name,
                                capture_output=True, text=True, timeout=60)
        if result.returncode != 0:
            cls.runs.cleanup()
            raise RuntimeError(f"ngspice failed on standin.sp: {result.stderr.strip()[-300:]}")

    @classmethod
    def tearDownClass(cls):
        cls.runs.cleanup()

    def test_transient_in_both_formats(self):
        # Resistive stand-ins take the kit names, so the naming of nodes is ngspice's own
        outputs = []
        for name in ("standin_binary.raw", "standin_ascii.raw"):
            found, output = self.figures(ALL_FIGURES, case("standin.sp"), os.path.join(self.runs.name, name))
            self.assertAlmostEqual(found["lv_vmax_v"], 3.3, places=5)
            self.assertAlmostEqual(found["hv_vds_max_v"], 3.05, places=5)
            self.assertAlmostEqual(found["hv_vgs_max_v"], 0.95, places=5)
            self.assertAlmostEqual(found["hv_vgd_max_v"], 2.1, places=5)
            outputs.append(output)
        self.assertEqual(outputs[0], outputs[1])
        self.assertIn("on xa.xleg.xn at 2 ns", outputs[0])

    def test_operating_point(self):
        found, _ = self.figures(ALL_FIGURES, case("standin.sp"), os.path.join(self.runs.name, "standin_op.raw"))
        self.assertAlmostEqual(found["lv_vmax_v"], 1.2, places=5)
        self.assertAlmostEqual(found["hv_vds_max_v"], 0.25, places=5)
        self.assertAlmostEqual(found["hv_vgd_max_v"], 1.2, places=5)


class CommandLineTest(StressCase):
    title = "command line"

    def test_script_runs_alone(self):
        result = subprocess.run([sys.executable, SCRIPT, case("hierarchy.sp"), self.hierarchy_raw()],
                                capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("hv_vds_max_v = 2.5", result.stdout.splitlines())

    def test_script_fails_alone(self):
        result = subprocess.run([sys.executable, SCRIPT, case("hierarchy.sp")],
                                capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 2)
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main(verbosity=2)
