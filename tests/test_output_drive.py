# Output-drive bench's deck

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import output_drive  # noqa: E402
import trim_search  # noqa: E402


def where(tmp_path):
    return trim_search.Conditions(root=ROOT, folder=tmp_path, header=tmp_path / "header.spice",
                                  netlist=tmp_path / "netlist.spice", top=ROOT / "cells" / "nanrail.spice")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_schematic_copy_is_local_to_its_wrapper(tmp_path, corner):
    print(f"schematic copy of the output-drive deck at {corner}")
    lines = output_drive.deck_lines(where(tmp_path), corner)
    start = lines.index(".subckt output_schematic vdd vss pdrv ndrv out pdh enh tmh tmh_b ftb fbb nb pb")
    end = lines.index(".ends output_schematic")
    assert lines[start + 1] == f".include {ROOT / 'cells' / 'nanrail_output.spice'}"
    assert lines[end - 1].startswith("xcopy ") and lines[end - 1].endswith(" nanrail_output")
    pdrv, ndrv = output_drive.GATES[corner]
    assert f"vpdrv pdrv 0 {pdrv}" in lines and f"vndrv ndrv 0 {ndrv}" in lines


def test_both_copies_share_every_pin_but_their_supplies(tmp_path):
    print("drawn and schematic instances of the output-drive deck")
    lines = output_drive.deck_lines(where(tmp_path), "tt")
    drawn = next(line for line in lines if line.startswith("xdrawn "))
    schematic = next(line for line in lines if line.startswith("xschematic "))
    assert drawn.split()[1:3] == ["vdd_drawn", "vss_drawn"]
    assert schematic.split()[1:3] == ["vdd_schematic", "vss_schematic"]
    assert drawn.split()[3:-1] == schematic.split()[3:-1]
    for name in output_drive.FIGURES:
        assert f'echo "{name} = $&{name}"' in lines


def test_unknown_corner_fails(tmp_path):
    print("output-drive deck at a corner with no quiescent gates")
    with pytest.raises(trim_search.BenchError, match="no quiescent driver gates"):
        output_drive.deck_lines(where(tmp_path), "fs")
