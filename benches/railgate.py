# Nanrail rail gates, probed by their devices' terminals

import re
from pathlib import Path

import trim_search
from model_bench import bench_deck_lines
from trim_search import BenchError, progress

# Each probed device of the deck, found in the trim reference by its model,
# gate and channel nets, since an extracted leaf renames its devices.
DEVICES = {
    "xhr": ("pfet", "psl", {"irh", "vdd"}, 2),
    "xhc": ("nfet", "spd", {"irh", "vss"}, 1),
    "xlr": ("nfet", "nsl", {"gl", "vss"}, 2),
    "xlg": ("pfet", "gl", {"gl", "vdd"}, 2),
}
FIGURES = ("closed_pct", "open_pct", "high_gate_at_low_pct", "low_gate_at_high_pct")


def trimref_devices(netlist):
    """Name, model, gate and channel nets of every MOSFET in the trim reference."""
    text = Path(netlist).read_text().replace("\n+", " ")
    found = re.search(r"^\.subckt nanrail_trimref .*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"no nanrail_trimref in {netlist}")
    devices = []
    for line in found.group(0).splitlines():
        words = line.split("$")[0].split()
        if len(words) > 5 and words[0][0] in "xX" and "fet_g5v0d10v5" in words[5]:
            drain, gate, source = words[1:4]
            devices.append((words[0].lower(), "pfet" if "pfet" in words[5] else "nfet", gate, {drain, source}))
    return devices


def renames(netlist):
    """Schematic name of each probed device against its name in the netlist under test."""
    devices = trimref_devices(netlist)
    names = {}
    for prefix, (kind, gate, channel, count) in DEVICES.items():
        matches = sorted(name for name, model, device_gate, device_channel in devices
                         if model == kind and device_gate == gate and device_channel == channel)
        if len(matches) != count:
            raise BenchError(f"{len(matches)} devices of {prefix} in the trim reference, not {count}")
        for index, name in enumerate(matches, 1):
            names[f"{prefix}{index}"] = name
    return names


def run():
    where = trim_search.conditions()
    names = renames(where.netlist)
    progress("railgate: " + ", ".join(f"{old} is {new}" for old, new in names.items()))
    lines = []
    for line in bench_deck_lines(where, "railgate.sp"):
        for old, new in names.items():
            line = line.replace(f"xdut.xtrimref.{old}.", f"xdut.xtrimref.{new}.")
        lines.append(line)
    deck = where.folder / "railgate.sp"
    trim_search.write_deck(deck, "Nanrail rail gates against the common mode", lines)
    text = trim_search.run_ngspice(deck, where.folder / "railgate.log")
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"the rail gate deck printed {len(found)} values of {name}, not 1")
        values[name] = trim_search.number(found[0], name)
    trim_search.report(values)


if __name__ == "__main__":
    trim_search.main(run)
