import pathlib
import re

import pytest

from ambsar.gradient import GradientError, gradient_netlist, main, read_positions
from ambsar.gradientbench import failure, step_changes, step_of, worst_change

CASES = pathlib.Path(__file__).parent / "cases" / "gradient"
NETLIST = (CASES / "block.spice").read_text()
MV_PER_MM = 1e-6


def positions(name="block"):
    return read_positions((CASES / f"{name}.positions").read_text())


def sources(text):
    """{device: (gate net, source value)} from the vdvt lines."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^vdvt\.(\S+) (\S+) gdvt\.\1 dc (\S+)$", line)
        if match:
            found[match.group(1)] = (match.group(2), float(match.group(3)))
    return found


def test_one_mv_per_mm_along_x():
    # xn and xp sit 1000 um right of the centre: dvt = +1 mV, a pmos's gate source carries the opposite sign
    found = sources(gradient_netlist(NETLIST, positions(), MV_PER_MM, 0, "blk"))
    assert found["xn"][1] == pytest.approx(1e-3, abs=1e-9)
    assert found["xp"][1] == pytest.approx(-1e-3, abs=1e-9)
    assert found["xu1.xa"][1] == pytest.approx(-1e-3, abs=1e-9)
    assert found["xu2.xa"][1] == pytest.approx(0, abs=1e-12)
    assert found["xu2.xb"][1] == pytest.approx(0.5e-3, abs=1e-9)


def test_one_mv_per_mm_along_y():
    found = sources(gradient_netlist(NETLIST, positions(), 0, MV_PER_MM, "blk"))
    assert found["xn"][1] == pytest.approx(0, abs=1e-12)
    assert found["xu1.xa"][1] == pytest.approx(0.5e-3, abs=1e-9)
    assert found["xu1.xb"][1] == pytest.approx(-0.5e-3, abs=1e-9)
    assert found["xu2.xb"][1] == pytest.approx(0.25e-3, abs=1e-9)


def test_both_axes_add():
    found = sources(gradient_netlist(NETLIST, positions(), MV_PER_MM, 2 * MV_PER_MM, "blk"))
    assert found["xu1.xa"][1] == pytest.approx(-1e-3 + 1e-3, abs=1e-9)
    assert found["xu1.xb"][1] == pytest.approx(-1e-3 - 1e-3, abs=1e-9)


def test_offsets_are_taken_about_the_centre():
    shifted = {name: (x + 300, y - 700) for name, (x, y) in positions().items()}
    assert sources(gradient_netlist(NETLIST, shifted, MV_PER_MM, MV_PER_MM, "blk")) == \
        sources(gradient_netlist(NETLIST, positions(), MV_PER_MM, MV_PER_MM, "blk"))


def test_the_gate_sits_behind_its_source():
    lines = gradient_netlist(NETLIST, positions(), MV_PER_MM, 0, "blk").splitlines()
    assert "vdvt.xn in gdvt.xn dc 1.000000e-03" in lines
    assert "xn out gdvt.xn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1" in lines
    assert "xp out gdvt.xp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1" in lines


def test_units_are_written_inline():
    lines = gradient_netlist(NETLIST, positions(), 0, 0, "blk").splitlines()
    assert lines[0] == ".subckt blk vdd vss in out"
    assert lines[-1] == ".ends blk"
    assert "xu1.xa out gdvt.xu1.xa xu1.m vss sky130_fd_pr__nfet_01v8 w=4 l=20" in lines
    assert "xu1.xb xu1.m gdvt.xu1.xb vss vss sky130_fd_pr__nfet_01v8 w=4 l=20" in lines
    assert "xu2.xb xu2.m gdvt.xu2.xb vss vss sky130_fd_pr__nfet_01v8 w=4 l=20" in lines
    assert "xc out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in lines
    assert not any("blk_half" in line for line in lines)
    assert len(sources("\n".join(lines))) == 6


@pytest.mark.parametrize("name, says", [("missing", "no position"), ("extra", "lacks")])
def test_positions_must_match_the_devices(name, says):
    with pytest.raises(GradientError, match=says):
        gradient_netlist(NETLIST, positions(name), MV_PER_MM, 0, "blk")


@pytest.mark.parametrize("name", ["garbled", "empty"])
def test_a_garbled_or_empty_file_fails(name):
    with pytest.raises(GradientError):
        positions(name)


@pytest.mark.parametrize("text", ["xn 1 2\nxn 1 2\n", "xn 1\n", "xn 1 2 3\n", "xn nan 0\n", "\n\n"])
def test_garbled_positions_fail(text):
    with pytest.raises(GradientError):
        read_positions(text)


def test_the_command_fails_with_a_message(tmp_path, capsys):
    out = tmp_path / "out.spice"
    args = [str(CASES / "block.spice"), str(CASES / "missing.positions"), "--gx", "1e-6", "--gy", "0", "--cell", "blk",
            "-o", str(out)]
    assert main(args) == 1
    assert "no position for 1 MOS devices: xu2.xb" in capsys.readouterr().err
    assert not out.exists()


def test_an_unknown_cell_fails():
    with pytest.raises(GradientError, match="no subckt"):
        gradient_netlist(NETLIST, positions(), 0, 0, "ambsar_dac")


def test_step_changes_against_zero():
    steps = {"zero": 0.9995, "xplus": 1.083, "xminus": 0.9164}
    changes = step_changes(steps)
    assert changes == {"xplus": pytest.approx(0.0835), "xminus": pytest.approx(-0.0831)}


@pytest.mark.parametrize("changes, name", [({"a": 0.02, "b": -0.07, "c": 0.05}, "b"),
                                           ({"c": 0.05, "b": -0.07, "a": 0.02}, "b"),
                                           ({"a": 0.09, "b": -0.01}, "a"),
                                           ({"b": -0.01, "a": 0.09}, "a")])
def test_worst_change_in_both_orders(changes, name):
    assert worst_change(changes) == (name, changes[name])


@pytest.mark.parametrize("steps", [{}, {"xplus": 1.0}, {"zero": 1.0}, {"zero": 1.0, "xplus": float("nan")},
                                   {"zero": float("inf"), "xplus": 1.0}])
def test_missing_or_garbled_steps_fail(steps):
    with pytest.raises(ValueError):
        step_changes(steps)


@pytest.mark.parametrize("changes", [{}, {"a": float("nan")}])
def test_no_worst_of_garbled_changes(changes):
    with pytest.raises(ValueError):
        worst_change(changes)


def test_step_from_a_run():
    assert step_of("i_fs = 5.1e-05\nstep_mid_lsb = 0.99951\n") == pytest.approx(0.99951)


@pytest.mark.parametrize("text", ["i_fs = 5.1e-05\n", "step_mid_lsb = nan\n", "step_mid_lsb = x\n",
                                  "step_mid_lsb = 1.0\nstep_mid_lsb = 1.1\n"])
def test_a_missing_or_garbled_step_fails(text):
    with pytest.raises(ValueError):
        step_of(text)


def test_failures_in_a_log():
    assert failure("Circuit: dac bits: ratio error\nstep_mid_lsb = 1\n") is None
    assert failure("Error: no such vector lev\n") == "Error: no such vector lev"
    assert failure("doAnalyses: TRAN:  Timestep too small\n") is not None
