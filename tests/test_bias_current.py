# Bias-current bench's deck

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bias_current  # noqa: E402
import trim_search  # noqa: E402


def where(tmp_path):
    return trim_search.Conditions(root=ROOT, folder=tmp_path, header=tmp_path / "header.spice",
                                  netlist=tmp_path / "netlist.spice", top=ROOT / "cells" / "nanrail.spice")


def test_schematic_is_nested_in_its_wrapper(tmp_path):
    print("schematic copy of the bias-current deck")
    lines = bias_current.deck_lines(where(tmp_path))
    assert lines[:2] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'netlist.spice'}"]
    start = lines.index(".subckt bias_schematic vdd vss pdh enh nb pb nf casn casp abp abn")
    end = lines.index(".ends bias_schematic")
    inner = lines[start + 1:end]
    assert any(line.startswith(".subckt nanrail_bias ") for line in inner)
    assert ".ends nanrail_bias" in inner
    assert inner[-1].startswith("xcopy ") and inner[-1].endswith(" nanrail_bias")
    assert not any(line.lower().startswith(".include") for line in inner)


def test_both_copies_are_sensed_alike(tmp_path):
    print("unit copies of the bias-current deck")
    lines = bias_current.deck_lines(where(tmp_path))
    extracted = [line for line in lines if line.startswith(("xnu ", "xpu "))]
    schematic = [line for line in lines if line.startswith(("xnur ", "xpur "))]
    assert [line.split()[5:] for line in extracted] == [line.split()[5:] for line in schematic]
    for name in bias_current.FIGURES:
        assert f'echo "{name} = $&{name}"' in lines
