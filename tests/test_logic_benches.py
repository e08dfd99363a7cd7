import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = Path(os.environ.get("MODEL_DIR", ROOT / "model"))
REGISTER = Path("rtl/ambsar_ctrl.sv")

# a model that stops the simulation after 1 us, long before the bench's last check
STOPPING_MODEL = """
module ambsar_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        iin,
    input  logic [4:0] trim,
    output logic [7:0] dout,
    output logic       valid
);
    assign dout = 8'h00;
    assign valid = 1'b0;
    initial #1000 $finish;
endmodule
"""


@pytest.fixture
def tree(tmp_path):
    for folder in ("tb", "rtl", "tests/faults"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def run(tree, bench, model=MODEL):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["MODEL_DIR"] = str(model)
    result = subprocess.run([str(tree / "tb" / "run.sh"), bench], capture_output=True, text=True,
                            env=environment)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (-?\d+)$", result.stdout, re.MULTILINE):
        assert name not in figures, f"{name} printed twice"
        figures[name] = int(value)
    return result.returncode, figures


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def test_reset_outputs_of_the_register_are_known(tree):
    assert run(tree, "logic_reset") == (0, {"samples": 69, "unknown_outputs": 0})


@pytest.mark.parametrize("line, unknown", [("            dout     <= 8'h00;\n", 8),
                                           ("            valid    <= 1'b0;\n", 1)])
def test_reset_counts_each_output_bit_left_unreset(tree, line, unknown):
    edit(tree / REGISTER, line, "")
    code, figures = run(tree, "logic_reset")
    assert code == 0
    assert figures["unknown_outputs"] == unknown


def test_reset_fails_without_the_register(tree):
    (tree / REGISTER).unlink()
    assert run(tree, "logic_reset") == (1, {"unknown_outputs": 19})


def test_reset_fails_on_a_garbled_register(tree):
    edit(tree / REGISTER, "    output logic       valid\n", "    output logic       valid,,\n")
    assert run(tree, "logic_reset") == (1, {"unknown_outputs": 19})


def test_logic_bench_passes_on_the_register(tree):
    code, figures = run(tree, "logic")
    assert code == 0
    assert figures["failures"] == 0
    assert figures["checks"] > 30000


def test_logic_bench_counts_a_wrong_reset_value(tree):
    # dout resets to 1: each of the 4 resets fails its check on assertion and after each clock edge
    # held in reset (1 + 2 + 2 + 1 edges), and the 9 checks that dout holds in the conversion after it
    edit(tree / REGISTER, "            dout     <= 8'h00;\n", "            dout     <= 8'h01;\n")
    code, figures = run(tree, "logic")
    assert code == 0
    assert figures["failures"] == 4 * (1 + 9) + (0 + 2 + 2 + 1)


def test_logic_bench_catches_the_planted_fault(tree):
    subprocess.run(["patch", "-p1", "-i", "tests/faults/dout_before_last_decision.patch"], cwd=tree, check=True,
                   capture_output=True)
    code, figures = run(tree, "logic")
    assert code == 0
    assert figures["failures"] > 1000


def test_logic_bench_fails_without_the_model(tree):
    assert run(tree, "logic", model=tree / "missing") == (1, {"failures": 1})


def test_logic_bench_fails_when_the_simulation_ends_early(tree):
    model = tree / "stopping"
    model.mkdir()
    (model / "ambsar_model.sv").write_text(STOPPING_MODEL)
    (model / "ambsar_core_model.sv").write_text("module ambsar_core_model;\nendmodule\n")
    assert run(tree, "logic", model=model) == (1, {"failures": 1})
