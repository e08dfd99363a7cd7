"""The unit-current mirror's netlist is written by spice/ambsar_iunit.py: the committed file is its output, and
every group of parallel units carries the kit's mismatch area (mult) equal to the simulator's multiplier (m), so
that a group of n units draws 1/sqrt(n) of a unit's mismatch rather than one unit's."""
import importlib.util
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]


def generator():
    spec = importlib.util.spec_from_file_location("ambsar_iunit", ROOT / "spice" / "ambsar_iunit.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlist_is_the_generators_output():
    text = (ROOT / "spice" / "ambsar_iunit.spice").read_text()
    assert text.split("\n", 1)[1] == generator().netlist()


def multipliers(line):
    m = re.search(r"\sm=(\d+)", line)
    mult = re.search(r"\smult=(\d+)", line)
    return (int(m.group(1)) if m else 1), (int(mult.group(1)) if mult else 1)


def test_every_multiplier_carries_its_mismatch_area():
    devices = [line for line in generator().netlist().splitlines() if line.startswith("x")]
    assert devices
    for line in devices:
        m, mult = multipliers(line)
        assert m == mult, line


def test_unit_count_of_the_reference_and_the_output():
    lines = {line.split()[0]: line for line in generator().netlist().splitlines() if line.startswith("x")}
    # 40 reference units against 15 base units and the sixteenths mirror's one unit: 16 at mid trim, each
    # unit a stack of three devices
    for part in (1, 2, 3):
        assert multipliers(lines[f"xr_{part}"]) == (40, 40)
        assert multipliers(lines[f"xo_{part}"]) == (15, 15)
        assert multipliers(lines[f"xf_{part}"]) == (1, 1)


def test_a_multiplier_without_its_mismatch_area_is_found():
    assert multipliers("x1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=8 m=4") == (4, 1)
