"""The control logic's own tests: the RTL testbench, and the SPICE generator's refusals."""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HD = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd")


def test_rtl_testbench_passes():
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH: the RTL test can't run")
    run = subprocess.run(["make", "-s", "-C", os.path.join(ROOT, "rtl"), "test"],
                         capture_output=True, text=True, timeout=600)
    out = run.stdout + run.stderr
    m = re.search(r"^(\d+) passed, (\d+) failed", out, re.M)
    assert run.returncode == 0, out[-2000:]
    assert m is not None, "the testbench printed no closing line"
    assert int(m.group(1)) > 1000 and int(m.group(2)) == 0


def _convert(tmp_path, verilog_text):
    src = tmp_path / "bad.v"
    src.write_text(verilog_text)
    out = tmp_path / "out.spice"
    run = subprocess.run(
        [sys.executable, os.path.join(ROOT, "scripts/ctrl_to_spice.py"),
         "--verilog", str(src), "--cells", os.path.join(HD, "spice/sky130_fd_sc_hd.spice"),
         "--models", os.path.join(HD, "verilog/sky130_fd_sc_hd__blackbox.v"),
         "--rtl", os.path.join(ROOT, "rtl/adc_ctrl.sv"), "--out", str(out)],
        capture_output=True, text=True, timeout=120)
    return run, out


def test_generator_refuses_an_unknown_cell(tmp_path):
    text = ("module adc_ctrl(clk, rst_n, d, azr, oosr, ampr, latr, park, dout, dvalid);\n"
            "input clk; input rst_n; input [15:1] d; output azr; output oosr; output ampr;\n"
            "output latr; output park; output [3:0] dout; output dvalid;\n"
            "nokit_cell_1 u0 (.A(clk), .Y(azr));\nendmodule\n")
    run, out = _convert(tmp_path, text)
    assert run.returncode != 0
    assert "unknown cell nokit_cell_1" in run.stderr, run.stderr
    assert not out.exists()


def test_generator_refuses_a_truncated_netlist(tmp_path):
    text = ("module adc_ctrl(clk, rst_n, d, azr, oosr, ampr, latr, park, dout, dvalid);\n"
            "input clk; input rst_n; input [15:1] d; output azr;\n"
            "sky130_fd_sc_hd__inv_1 u0 (.A(clk), .Y(")
    run, out = _convert(tmp_path, text)
    assert run.returncode != 0
    assert "unexpected end of the Verilog" in run.stderr, run.stderr
    assert not out.exists()
