# ==============================================================================
# tests/test_verilog.py : Verilog models, combinational and latch
# ==============================================================================

import shutil
import subprocess
from types import SimpleNamespace

import pytest

from tarn.cells import MODULES
from tarn.verilog import model


def cell(**values):
    base = {"NAME": "probe_1", "PINS": {"D": "input", "GATE": "input", "Q": "output"},
            "FUNCTION": {"Q": "IQ"}, "LATCH": {"state": "IQ", "enable": "GATE", "data_in": "D"}}
    base.update(values)
    return SimpleNamespace(**base)


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def test_combinational_cell_has_no_state():
    text = model(MODULES["tl_inv_1"])
    assert "assign Y = ~A;" in text
    assert "reg" not in text and "always" not in text


def test_latch_group_becomes_a_level_sensitive_state():
    text = model(cell())
    assert "reg    IQ;" in text
    assert "always @(*)\n    if (GATE)\n      IQ = D;" in text
    assert "assign Q = IQ;" in text


def test_latch_enable_and_data_are_functions():
    text = model(cell(PINS={"D": "input", "GATE_N": "input", "Q": "output"},
                      LATCH={"state": "IQ", "enable": "!GATE_N", "data_in": "D"}, FUNCTION={"Q": "!IQ"}))
    assert "if (~GATE_N)" in text
    assert "assign Q = ~IQ;" in text


@pytest.mark.parametrize("latch, message", [
    ({"state": "IQ", "enable": "GATE"}, "lacks data_in"),
    ({"state": "IQ", "enable": "GATE", "data_in": "D", "clear": "R"}, "clear is not known"),
    ({"state": "Q", "enable": "GATE", "data_in": "D"}, "must be a new name, not a pin"),
    ({"state": "I Q", "enable": "GATE", "data_in": "D"}, "must be a new name"),
    ({"state": "IQ", "enable": "CLK", "data_in": "D"}, "CLK is not an input pin or state"),
    ({"state": "IQ", "enable": "GATE", "data_in": "D &"}, "cannot read"),
    ("GATE D", "must be a table"),
])
def test_garbled_latch_fails_clearly(latch, message):
    with pytest.raises(ValueError, match=message):
        model(cell(LATCH=latch))


def test_output_of_a_state_that_is_not_declared():
    module = cell()
    del module.LATCH
    with pytest.raises(ValueError, match="IQ is not an input pin or state"):
        model(module)


# ------------------------------------------------------------------------------
# Simulation of the latch model
# ------------------------------------------------------------------------------

BENCH = """
`timescale 1ns / 1ps
module bench;
  reg D = 0, GATE = 0;
  wire Q;
  tl_cfglat_1 dut (.D(D), .GATE(GATE), .Q(Q));
  initial begin
    GATE = 1; D = 1; #1 $display("open 1 %b", Q);
    D = 0;           #1 $display("open 0 %b", Q);
    D = 1;           #1 GATE = 0; #1 D = 0; #1 $display("held 1 %b", Q);
    GATE = 1;        #1 GATE = 0; #1 D = 1; #1 $display("held 0 %b", Q);
    $finish;
  end
endmodule
"""


def test_latch_model_is_transparent_while_gate_is_high_and_holds_otherwise(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed on the PATH"
    (tmp_path / "cell.v").write_text(model(MODULES["tl_cfglat_1"]))
    (tmp_path / "bench.v").write_text(BENCH)
    subprocess.run(["iverilog", "-o", "bench.vvp", "bench.v", "cell.v"], cwd=tmp_path, check=True,
                   capture_output=True, text=True, timeout=60)
    done = subprocess.run(["vvp", "bench.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True,
                          timeout=60)
    lines = [line for line in done.stdout.splitlines() if line.startswith(("open", "held"))]
    assert lines == ["open 1 1", "open 0 0", "held 1 1", "held 0 0"], done.stdout
