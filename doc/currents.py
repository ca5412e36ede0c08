#!/usr/bin/env python3
# Nanrail table of supply and device currents

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from currents import RESULTS, devices, instances  # noqa: E402

RUN = ROOT / "build/signoff/currents/spec/currents/tt"
TOP = ROOT / "cells/nanrail.spice"
OUTPUT = ROOT / "doc/currents.rst"

# Device groups that carry less than this are switches, clamps and logic, and are left out of the table
SHOWN_UA = 0.5

HEAD = """.. Written by doc/currents.py from the currents bench, run make currents to remake it.

The table gives each block's current from ``vdd`` and the currents of its biased devices, with the macro as a unit-gain buffer at mid-supply, mid-codes and no load current, at tt, 3.3 V, 27 C, on the schematics (``make currents``, which runs the ``currents`` bench with ``--schematic`` and then ``doc/currents.py``). A block's supply current is the sum of the drain and source currents of its devices on ``vdd``. Repeated units are given as their count times the current of one, the largest of the group. Devices that carry under {shown} uA (switches, clamps, logic and power-down devices) are left out.

"""

UNIT = re.compile(r"^(\D\w*?)(\d+)$")
IQ_LINE = re.compile(r"^iq_ua = (\S+)\s*$", re.M)


def read_currents():
    """Drain current of every MOSFET by instance and device, and the supply current of the macro."""
    results = RUN / RESULTS
    if not results.exists():
        raise SystemExit(f"no currents at {results}: run the currents bench first (see doc/currents.rst)")
    currents = defaultdict(dict)
    for line in results.read_text().splitlines():
        instance, name, value = line.split()
        currents[instance][name] = float(value)
    iq = IQ_LINE.findall((RUN / "command.log").read_text())
    if len(iq) != 1:
        raise SystemExit(f"{RUN / 'command.log'}: expected one supply current, found {len(iq)}")
    return currents, float(iq[0])


def natural(name):
    match = UNIT.match(name)
    return (match.group(1), int(match.group(2))) if match else (name, -1)


def block_rows(currents):
    """Supply current and device groups of each block instance."""
    rows = []
    for instance, (block, nodes) in instances(TOP).items():
        ports, netlist = devices(ROOT / "cells" / f"{block}.spice")
        supply_port = ports[nodes.index("vdd")]
        measured = currents.get(instance, {})
        missing = sorted(set(netlist) - set(measured))
        if missing:
            raise SystemExit(f"{instance}: no current for {', '.join(missing)}")
        supply = 0.0
        groups = defaultdict(list)
        for name, (model, (drain, gate, source, _), size) in netlist.items():
            # The kit's Id is positive from drain to source in an NMOS and from source to drain in a PMOS.
            current = measured[name]
            into_drain = current if "nfet" in model else -current
            supply += into_drain * ((drain == supply_port) - (source == supply_port))
            # Repeated units share a name but for their number, their nodes and their size
            match = UNIT.match(name)
            base = match.group(1) if match else name
            groups[(base, model, drain, gate, source, size)].append((name, abs(current)))
        shown = []
        for members in groups.values():
            largest = max(current for _, current in members)
            if largest * 1e6 < SHOWN_UA:
                continue
            names = sorted((name for name, _ in members), key=natural)
            label = names[0] if len(names) == 1 else f"{names[0]} to {names[-1]}"
            shown.append((largest * len(members), label, len(members), largest))
        shown.sort(reverse=True)
        rows.append((instance, block, supply, shown))
    return rows


def table(rows, iq_ua):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Block", "     - Supply current", "     - Devices"]
    total = 0.0
    for instance, block, supply, shown in rows:
        total += supply
        parts = []
        for _, label, count, largest in shown:
            value = f"{largest * 1e6:.3g} uA"
            parts.append(f"``{label}`` {value}" if count == 1 else f"``{label}`` {count} x {value}")
        lines += [f"   * - ``{block}`` (``{instance}``)", f"     - {supply * 1e6:.1f} uA", f"     - {', '.join(parts) or 'none'}"]
    lines += ["   * - All blocks", f"     - {total * 1e6:.1f} uA", f"     - the supply source reads {iq_ua:.1f} uA"]
    return lines, total * 1e6


def main():
    currents, iq_ua = read_currents()
    rows = block_rows(currents)
    lines, total_ua = table(rows, iq_ua)
    if abs(total_ua - iq_ua) > 0.01 * iq_ua:
        raise SystemExit(f"the blocks add up to {total_ua:.1f} uA against {iq_ua:.1f} uA from the supply")
    OUTPUT.write_text(HEAD.format(shown=SHOWN_UA) + "\n".join(lines) + "\n")
    print(f"currents: wrote {OUTPUT.relative_to(ROOT)}, {total_ua:.1f} uA in {len(rows)} blocks")


if __name__ == "__main__":
    main()
