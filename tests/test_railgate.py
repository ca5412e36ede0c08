# Rail-gate bench's device search

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import railgate  # noqa: E402
from trim_search import BenchError  # noqa: E402

P = "sky130_fd_pr__pfet_g5v0d10v5"
N = "sky130_fd_pr__nfet_g5v0d10v5"


def extracted(tmp_path, drop=None):
    """A trim reference as an extraction writes it, devices numbered and channels either way round."""
    devices = [
        f"X3 vdd psl irh vdd {P} w=2 l=16",
        f"X7 irh psl vdd vdd {P} w=2 l=16",
        f"X9 vss spd irh vss {N} w=1.4 l=20",
        f"X1 gl nsl vss vss {N} w=1 l=20",
        f"X12 vss nsl gl vss {N} w=1 l=20",
        f"X20 gl gl vdd vdd {P} w=2 l=16",
        f"X21 vdd gl gl vdd {P} w=2 l=16",
        f"X22 irl gl vdd vdd {P} w=2 l=16",
        f"X30 spd spd vss vss {N} w=1.33 l=20",
        f"X31 psl psl vdd vdd {P} w=2 l=16",
    ]
    if drop:
        devices = [line for line in devices if not line.startswith(drop + " ")]
    path = tmp_path / "cells.spice"
    path.write_text("\n".join([".subckt nanrail_other a b", f"X3 a b a b {P} w=2 l=16", ".ends",
                               ".subckt nanrail_trimref vdd vss pdh enh pb idac irh irl nsl psl snd spd",
                               *devices, ".ends"]) + "\n")
    return path


def test_finds_each_probed_device_by_its_terminals(tmp_path):
    print("device search in an extracted trim reference")
    assert railgate.renames(extracted(tmp_path)) == {
        "xhr1": "x3", "xhr2": "x7", "xhc1": "x9", "xlr1": "x1", "xlr2": "x12", "xlg1": "x20", "xlg2": "x21"}


def test_schematic_names_map_to_themselves():
    print("device search in the schematic")
    names = railgate.renames(ROOT / "cells" / "nanrail_trimref.spice")
    assert names == {name: name for name in ("xhr1", "xhr2", "xhc1", "xlr1", "xlr2", "xlg1", "xlg2")}


def test_a_missing_device_fails(tmp_path):
    print("device search with a reference unit missing")
    with pytest.raises(BenchError, match="1 devices of xhr"):
        railgate.renames(extracted(tmp_path, drop="X7"))
