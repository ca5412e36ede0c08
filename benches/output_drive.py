# Nanrail output drivers at quiescence, drawn against schematic

import os
import re

import trim_search
from trim_search import BenchError, progress

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
FIGURES = ("ip_drawn_ua", "ip_schematic_ua", "in_drawn_ua", "in_schematic_ua", "ip_error_pct", "in_error_pct",
           "drive_error_pct")

# Driver gates at quiescence, pdrv and ndrv in V, from an operating point of the macro's schematic as a
# unity-gain buffer at mid-supply with every trim code at mid-code
GATES = {
    "tt": (2.0907, 0.99256),
    "ss": (1.7369, 1.0143),
    "ff": (2.4770, 0.98592),
}


def deck_lines(where, corner):
    if corner not in GATES:
        raise BenchError(f"no quiescent driver gates for corner {corner}")
    pdrv, ndrv = GATES[corner]
    schematic = where.root / "cells" / "nanrail_output.spice"
    if not schematic.is_file():
        raise BenchError(f"{schematic} is missing")
    pins = "pdrv ndrv out pdh enh tmh tmh_b ftb fbb nb pb"
    return [
        f".include {where.header}",
        f".include {where.netlist}",
        "",
        "* Schematic copy, local to its wrapper so that the drawn leaf keeps the name nanrail_output",
        f".subckt output_schematic vdd vss {pins}",
        f".include {schematic}",
        f"xcopy vdd vss {pins} nanrail_output",
        ".ends output_schematic",
        "",
        "* Each copy on supplies of its own, so that its driver currents can be read",
        "vvdd_drawn vdd_drawn 0 {vdd}",
        "vvss_drawn vss_drawn 0 0",
        "vvdd_schematic vdd_schematic 0 {vdd}",
        "vvss_schematic vss_schematic 0 0",
        "",
        "* Gates at quiescence, out at mid-supply, powered up and out of trim mode",
        f"vpdrv pdrv 0 {pdrv}",
        f"vndrv ndrv 0 {ndrv}",
        "vout out 0 {vdd/2}",
        "vtmh tmh 0 0",
        "vtmh_b tmh_b 0 {vdd}",
        "vpdh pdh 0 0",
        "venh enh 0 {vdd}",
        "vftb ftb 0 {vdd-0.6}",
        "vfbb fbb 0 0.6",
        "vnb nb 0 1.1",
        "vpb pb 0 {vdd-1.3}",
        "",
        f"xdrawn vdd_drawn vss_drawn {pins} nanrail_output",
        f"xschematic vdd_schematic vss_schematic {pins} output_schematic",
        "",
        ".control",
        "op",
        "let ip_drawn_ua = -1e6*i(vvdd_drawn)",
        "let ip_schematic_ua = -1e6*i(vvdd_schematic)",
        "let in_drawn_ua = 1e6*i(vvss_drawn)",
        "let in_schematic_ua = 1e6*i(vvss_schematic)",
        "let ip_error_pct = 100*abs(ip_drawn_ua/ip_schematic_ua - 1)",
        "let in_error_pct = 100*abs(in_drawn_ua/in_schematic_ua - 1)",
        "let drive_error_pct = max(ip_error_pct, in_error_pct)",
        *[f'echo "{name} = $&{name}"' for name in FIGURES],
        ".endc",
    ]


def run():
    where = trim_search.conditions()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    deck = where.folder / "output_drive.sp"
    trim_search.write_deck(deck, "Nanrail output drivers at quiescence, drawn against schematic",
                           deck_lines(where, corner))
    progress(f"drive: operating point of the drawn and schematic output stages at {corner} in {deck}")
    text = trim_search.run_ngspice(deck, where.folder / "output_drive.log")
    found = dict(FIGURE_LINE.findall(text))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the operating point printed no {', '.join(missing)}")
    values = {name: trim_search.number(found[name], name) for name in FIGURES}
    if min(values["ip_schematic_ua"], values["in_schematic_ua"]) < 1.0:
        raise BenchError("a schematic driver carries under 1 uA: the gates are not at quiescence")
    trim_search.report(values)


if __name__ == "__main__":
    trim_search.main(run)
