# Nanrail device currents at quiescence

import re

import trim_search
from trim_search import POINTS, BenchError, progress

RESULTS = "currents.txt"
DEVICE_LINE = re.compile(r"^device_current (\S+) (\S+) (\S+)\s*$", re.M)


def instances(top):
    """Block and nodes of each instance in the top netlist."""
    found = {}
    for line in top.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            found[words[0]] = (words[-1], words[1:-1])
    return found


def devices(path):
    """Ports of a block's schematic, and the model, drain, gate, source and body, and width and length of
    each MOSFET."""
    ports, found = None, {}
    for line in path.read_text().replace("\n+", " ").splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].startswith("x") and len(words) > 5 and "fet" in words[5]:
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            found[words[0]] = (words[5], words[1:5], (sizes.get("w"), sizes.get("l")))
    if ports is None:
        raise BenchError(f"no .subckt line in {path}")
    return ports, found


def deck_lines(where):
    lines = trim_search.operating_point_circuit(where)
    lines += [".control", "set num_threads=1", "let logic = @vlogic[dc]", "let code_bit = 0"]
    for point in POINTS:
        lines += [f"let {point.name}_code = {point.mid_code}"]
        lines += trim_search.apply_code_lines(f"{point.name}_code", point)
    lines += ["op", "let iq_ua = -1e6*i(vsupply)", 'echo "iq_ua = $&iq_ua"']
    for instance, (block, _) in instances(where.top).items():
        _, found = devices(where.root / "cells" / f"{block}.spice")
        for name, (model, _, _) in found.items():
            lines += [f"let id = @m.xdut.{instance}.{name}.m{model}[id]",
                      f'echo "device_current {instance} {name} $&id"']
    return lines + [".endc"]


def run():
    where = trim_search.conditions()
    deck = where.folder / "currents.sp"
    trim_search.write_deck(deck, "Nanrail device currents at quiescence", deck_lines(where))
    progress(f"currents: operating point of the buffer at mid-supply in {deck}")
    text = trim_search.run_ngspice(deck, where.folder / "currents.log")
    rows = DEVICE_LINE.findall(text)
    if not rows:
        raise BenchError("the operating point printed no device currents")
    with open(where.folder / RESULTS, "w") as stream:
        for instance, name, value in rows:
            stream.write(f"{instance} {name} {trim_search.number(value, f'{instance} {name} current'):.6g}\n")
    progress(f"currents: {len(rows)} device currents in {where.folder / RESULTS}")
    iq = re.findall(r"^iq_ua = (\S+)\s*$", text, re.M)
    if len(iq) != 1:
        raise BenchError("the operating point printed no supply current")
    trim_search.report({"iq_ua": trim_search.number(iq[0], "supply current")})


if __name__ == "__main__":
    trim_search.main(run)
