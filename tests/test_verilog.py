"""Verilog model tests."""
import shutil
import subprocess

import pytest

from magtrack.geometry import Port
from magtrack.views.verilog import VerilogError, verilog_text

INV_PORTS = [Port("A", "INPUT"), Port("Y", "OUTPUT"), Port("VGND", "INOUT", "GROUND"),
             Port("VNB", "INOUT", "GROUND"), Port("VPB", "INOUT", "POWER"), Port("VPWR", "INOUT", "POWER")]


def test_inverter_model_text():
    text = verilog_text("mt_dense__inv_2", INV_PORTS, {"Y": "~A"})
    assert "module mt_dense__inv_2 (" in text
    assert "assign Y = ~A;" in text
    assert "written by magtrack.views.verilog" in text.splitlines()[0]


def test_function_for_a_missing_output_fails():
    with pytest.raises(VerilogError, match="outputs"):
        verilog_text("c", INV_PORTS, {"Z": "~A"})


def test_output_without_function_fails():
    with pytest.raises(VerilogError, match="outputs"):
        verilog_text("c", INV_PORTS, {})


@pytest.mark.parametrize("define", [[], ["-DUSE_POWER_PINS"]])
def test_models_compile_and_simulate(tmp_path, define):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is needed for this test"
    model = tmp_path / "inv.v"
    model.write_text(verilog_text("mt_dense__inv_2", INV_PORTS, {"Y": "~A"}))
    bench = tmp_path / "tb.v"
    pins = ".VGND(), .VNB(), .VPB(), .VPWR()," if define else ""
    bench.write_text(f"""`timescale 1ns/1ps
module tb; reg a; wire y;
mt_dense__inv_2 dut({pins} .A(a), .Y(y));
initial begin a = 0; #1 if (y !== 1'b1) $display("FAIL0"); a = 1; #1 if (y !== 1'b0) $display("FAIL1");
$display("DONE"); end
endmodule
""")
    subprocess.run([iverilog, "-g2005", *define, "-o", str(tmp_path / "a.vvp"), str(model), str(bench)], check=True)
    out = subprocess.run(["vvp", str(tmp_path / "a.vvp")], capture_output=True, text=True, check=True).stdout
    assert "DONE" in out and "FAIL" not in out
