# Nanrail bias current, extracted against schematic

import re

import trim_search
from trim_search import BenchError, progress

FIGURES = ("ibias_ua", "ibias_schematic_ua", "bias_error_pct", "startup_us")


def deck_lines(where):
    # Nest the schematic inside a wrapper, where it is local and leaves the
    # top-level nanrail_bias to the netlist that signoff supplies.
    schematic = (where.root / "cells" / "nanrail_bias.spice").read_text().splitlines()
    return [
        f".include {where.header}",
        f".include {where.netlist}",
        "",
        "* schematic copy",
        ".subckt bias_schematic vdd vss pdh enh nb pb nf casn casp abp abn",
        *schematic,
        "xcopy vdd vss pdh enh nb pb nf casn casp abp abn nanrail_bias",
        ".ends bias_schematic",
        "",
        "* supply ramps over 100 us with the bias enabled, as in the macro",
        "vvdd vdd 0 pwl(0 0 100u {vdd})",
        "vpdh pdh 0 0",
        "xdut vdd 0 pdh vdd nb pb nf casn casp abp abn nanrail_bias",
        "xref vdd 0 pdh vdd nb_ref pb_ref nf_ref casn_ref casp_ref abp_ref abn_ref bias_schematic",
        "",
        "* unit copies on each gate line, drains held at mid-supply",
        "vnd nd 0 {vdd/2}",
        "vpd pd 0 {vdd/2}",
        "vndr ndr 0 {vdd/2}",
        "vpdr pdr 0 {vdd/2}",
        "xnu nd nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "xpu pd pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58",
        "xnur ndr nb_ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "xpur pdr pb_ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58",
        "",
        ".control",
        "set num_threads=1",
        "save i(vnd) i(vpd) i(vndr) i(vpdr)",
        "tran 200n 200u 0 1u",
        "",
        "* settled currents after the ramp",
        "meas tran in_ext avg i(vnd) from=180u to=200u",
        "meas tran ip_ext avg i(vpd) from=180u to=200u",
        "meas tran in_sch avg i(vndr) from=180u to=200u",
        "meas tran ip_sch avg i(vpdr) from=180u to=200u",
        "let ibias_ua = -in_ext*1e6",
        "let ibias_schematic_ua = -in_sch*1e6",
        "let bias_error_pct = 100*max(abs(in_ext/in_sch - 1), abs(ip_ext/ip_sch - 1))",
        "",
        "* start-up, time to 90% of the settled current",
        "let i90 = 0.9*in_ext",
        "meas tran t_start when i(vnd)=i90 fall=1",
        "let startup_us = t_start*1e6",
        *[f'echo "{name} = $&{name}"' for name in FIGURES],
        ".endc",
    ]


def run():
    where = trim_search.conditions()
    deck = where.folder / "bias_current.sp"
    trim_search.write_deck(deck, "Nanrail bias current, extracted against schematic", deck_lines(where))
    progress(f"current: 200 us transient of the extracted bias and its schematic in {deck}")
    text = trim_search.run_ngspice(deck, where.folder / "bias_current.log")
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"the transient printed no {name}")
        values[name] = trim_search.number(found[0], name)
    trim_search.report(values)


if __name__ == "__main__":
    trim_search.main(run)
