#!/usr/bin/env python3
# Nanrail bench measurements

import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def read_points(text, key, width):
    """Rows of `width` numbers from log lines that start with `key`."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != key:
            continue
        if len(words) != width + 1:
            raise MeasureError(f"{key}: expected {width} numbers in {line!r}")
        try:
            row = tuple(float(word) for word in words[1:])
        except ValueError as error:
            raise MeasureError(f"{key}: unreadable number in {line!r}") from error
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{key}: non-finite value in {line!r}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"no {key} lines")
    return rows


def flatness(points, reference):
    """Largest deviation in percent from the reference value, and where it lies."""
    if reference <= 0:
        raise MeasureError(f"reference value {reference} is not positive")
    worst, where = -1.0, None
    for position, value in points:
        if value <= 0:
            raise MeasureError(f"value {value} at {position} is not positive")
        deviation = 100 * abs(value / reference - 1)
        if deviation > worst:
            worst, where = deviation, position
    return worst, where


def read_waveform(path):
    """Time and value columns written by ngspice wrdata."""
    times, values = [], []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}: expected two columns in {line!r}")
        try:
            time, value = float(words[0]), float(words[1])
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable number in {line!r}") from error
        if times and time < times[-1]:
            raise MeasureError(f"{path}: time runs backwards at {time}")
        times.append(time)
        values.append(value)
    if len(times) < 10:
        raise MeasureError(f"{path}: only {len(times)} samples")
    return times, values


def settling(times, values, release, target, band=5e-3, window=5e-6, flat=1e-3, centre=20e-3):
    """Time from release until the value stays within band of its final value.

    The final value is the mean over the last window. A record whose end is not flat,
    or whose final value lies away from the target, has not settled, and the whole
    record after release is returned so that the figure fails.
    """
    end = times[-1]
    if end - window <= release:
        raise MeasureError("record ends before the final window")
    tail = [value for time, value in zip(times, values) if time >= end - window]
    final = sum(tail) / len(tail)
    if max(tail) - min(tail) > flat or abs(final - target) > centre:
        return end - release, final

    # last sample outside the band, then the crossing into it
    last = None
    for index, (time, value) in enumerate(zip(times, values)):
        if time >= release and abs(value - final) > band:
            last = index
    if last is None:
        return 0.0, final
    time0, value0 = times[last], abs(values[last] - final) - band
    time1, value1 = times[last + 1], abs(values[last + 1] - final) - band
    crossing = time0 + (time1 - time0) * value0 / (value0 - value1)
    return crossing - release, final


def sweep_figures(text, point_key, mid_key, name, scale):
    """Mid-supply value and its largest deviation over a common-mode sweep."""
    mid = read_points(text, mid_key, 1)
    if len(mid) != 1:
        raise MeasureError(f"{len(mid)} {mid_key} lines, expected one")
    points = read_points(text, point_key, 2)
    deviation, where = flatness(points, mid[0][0])
    return {f"{name}_mid_{scale[0]}": mid[0][0] * scale[1],
            f"{name}_dev_pct": deviation,
            f"{name}_dev_cm_v": where}


def power_down_levels(path, release, pulse, after=2e-6):
    """pdh just before the first release, and its peak within `after` of the pd pulse."""
    if not Path(path).is_file():
        raise MeasureError(f"{path} is missing")
    times, values = read_waveform(path)
    before = [value for time, value in zip(times, values) if time < release]
    during = [value for time, value in zip(times, values) if pulse <= time <= pulse + after]
    if not before or not during:
        raise MeasureError(f"{path}: the pdh record does not span the power-down and the pd pulse")
    return before[-1], max(during)


def wake_figures(folder, release=1e-6, pulse=31e-6, width=100e-9, target=1.65, limit=5e-6):
    """Wake figures for each code the wake deck recorded.

    Each record holds a wake from a long power-down released at `release` and, after a pd
    pulse of `width` at `pulse`, a second wake. The first part ends at the pulse and the
    second starts there, so each part has a final window of its own. The drift is the
    largest distance of the first wake from its final value after the limit. The pd pulse
    must raise pdh past half the level that it holds in the first power-down, else there is
    no second wake to time.
    """
    files = sorted(Path(folder).glob("wake_code_*"))
    if len(files) != 2:
        raise MeasureError(f"expected two wake records in {folder}, found {len(files)}")
    figures = []
    for path in files:
        times, values = read_waveform(path)
        first = [(time, value) for time, value in zip(times, values) if time < pulse]
        second = [(time, value) for time, value in zip(times, values) if time >= pulse]
        if len(first) < 10 or len(second) < 10:
            raise MeasureError(f"{path}: the record does not span both wakes")

        # long power-down, then the drift after the limit
        time, final = settling(*zip(*first), release, target)
        late = [abs(value - final) for moment, value in first if moment >= release + limit]
        if not late:
            raise MeasureError(f"{path}: nothing recorded after the wake limit")
        figures.append(("wake_us", time * 1e6))
        figures.append(("wake_final_v", final))
        figures.append(("wake_drift_mv", max(late) * 1e3))

        # short pd pulse, which must have powered the macro down
        held, peak = power_down_levels(path.with_name(path.name.replace("wake_code_", "wake_pdh_")), release, pulse)
        if peak < held / 2:
            raise MeasureError(f"{path.name}: the pd pulse left pdh at {peak:.3g} V against {held:.3g} V in "
                               "power-down, so the macro was not powered down")
        time, final = settling(*zip(*second), pulse + width, target)
        figures.append(("wake_short_pd_us", time * 1e6))
        figures.append(("wake_short_pd_final_v", final))
    return figures


def device_tables(text, point_key):
    """Vds, Vdsat and Id of every MOSFET listed by ngspice's show at each swept level.

    show prints a few devices at a time: a row of names, a row of models, then one row for
    each parameter, so every block is matched to the level printed before it.
    """
    tables = []
    names = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == point_key:
            if len(words) != 2:
                raise MeasureError(f"{point_key}: expected one level in {line!r}")
            try:
                tables.append((float(words[1]), {}))
            except ValueError as error:
                raise MeasureError(f"{point_key}: unreadable level in {line!r}") from error
            names = None
        elif words[0] == "device":
            if not tables:
                raise MeasureError(f"device table before any {point_key} line")
            names = words[1:]
            for name in names:
                tables[-1][1].setdefault(name, {})
        elif words[0] in ("vds", "vdsat", "id") and names is not None:
            if len(words) != len(names) + 1:
                raise MeasureError(f"{words[0]}: expected {len(names)} values in {line!r}")
            for name, word in zip(names, words[1:]):
                try:
                    value = float(word)
                except ValueError as error:
                    raise MeasureError(f"{words[0]}: unreadable value in {line!r}") from error
                if not math.isfinite(value):
                    raise MeasureError(f"{words[0]}: non-finite value in {line!r}")
                tables[-1][1][name][words[0]] = value
    if not tables:
        raise MeasureError(f"no {point_key} lines")
    return tables


def triode_margin(tables, prefix, conducting=1e-7):
    """Smallest |Vds| - |Vdsat| of the conducting devices under prefix, with its level and device.

    Devices carrying under 100 nA are the layout's dummies and are left out.
    """
    worst = None
    for level, devices in tables:
        seen = 0
        for name, values in devices.items():
            if not name.startswith(prefix):
                continue
            if set(values) != {"vds", "vdsat", "id"}:
                raise MeasureError(f"{name} at {level:g} V: missing one of vds, vdsat, id")
            if abs(values["id"]) < conducting:
                continue
            seen += 1
            margin = abs(values["vds"]) - abs(values["vdsat"])
            if worst is None or margin < worst[0]:
                worst = (margin, level, name)
        if seen == 0:
            raise MeasureError(f"no conducting device under {prefix} at {level:g} V")
    return worst


def read_columns(path, names):
    """Named columns of a file that ngspice wrdata wrote with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0][1:] != names:
        raise MeasureError(f"{path}: expected the columns {names}, found {lines[0] if lines else 'nothing'}")
    columns = [[] for _ in lines[0]]
    for words in lines[1:]:
        if len(words) != len(columns):
            raise MeasureError(f"{path}: expected {len(columns)} columns in {' '.join(words)!r}")
        try:
            row = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable number in {' '.join(words)!r}") from error
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: non-finite value in {' '.join(words)!r}")
        for column, value in zip(columns, row):
            column.append(value)
    if len(columns[0]) < 10:
        raise MeasureError(f"{path}: only {len(columns[0])} points")
    return columns


def printed_value(text, name):
    """The number that a deck printed as `name = number`, exactly once."""
    found = [line.split("=", 1)[1] for line in text.splitlines()
             if "=" in line and line.split("=", 1)[0].strip() == name]
    if len(found) != 1:
        raise MeasureError(f"{name} printed {len(found)} times, not once")
    try:
        value = float(found[0].split()[0])
    except (ValueError, IndexError) as error:
        raise MeasureError(f"{name}: unreadable number {found[0]!r}") from error
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def gain_margin(freqs, magnitudes, phases, ugf):
    """Distance below 0 dB of the loop gain's highest point past the UGF, and where it lies.

    Past the UGF the gain falls to a first minimum, and a resonance of the cascode sources can lift it
    again there without the phase crossing -180 deg. The margin is taken from the highest point after
    that minimum, or at the -180 deg crossing, or at the end of the sweep where the gain keeps falling.
    """
    worst, where, fallen = None, None, False
    for k in range(1, len(freqs) - 1):
        if freqs[k] <= ugf:
            continue
        if not fallen and magnitudes[k] < magnitudes[k - 1] and magnitudes[k] <= magnitudes[k + 1]:
            fallen = True
        if phases[k] <= -180:
            fallen = True
        if fallen and (worst is None or magnitudes[k] > worst):
            worst, where = magnitudes[k], freqs[k]
    if worst is None:
        worst, where = magnitudes[-1], freqs[-1]
    return -worst, where


HELD_LIMIT_UA = 1.0


def deadband_figures(text, points=("mid", "high", "low")):
    """Charge that a decision from the far rail moves into the driver gates at the worst trim point and
    direction, and the residual that this charge leaves undecided within the settling time of a bit."""
    from cosim import CLOCK_PERIOD, SETTLE_CYCLES

    # The logic takes cmp two cycles before the end of a trial, through its synchroniser.
    settle_ms = (SETTLE_CYCLES - 2) * CLOCK_PERIOD * 1e3
    residual_uv = printed_value(text, "residual_uv")
    charges = []
    for point in points:
        # The residual is set against the balance that the held out's current gives, so that must be found.
        held_ua = printed_value(text, f"held_{point}_ua")
        if abs(held_ua) > HELD_LIMIT_UA:
            raise MeasureError(f"out held at vdd/2 still carries {held_ua} uA at the {point} point's balance")
        gm_us = printed_value(text, f"gm_{point}_us")
        for direction in ("up", "down"):
            flip_ms = printed_value(text, f"flip_{direction}_{point}_ms")
            if gm_us <= 0 or flip_ms <= 0:
                raise MeasureError(f"gm {gm_us} uS and flip time {flip_ms} ms at {point} must be positive")
            charges.append((gm_us * residual_uv * flip_ms * 1e-3, residual_uv * flip_ms / settle_ms, point, direction))
    charge_pc, deadband_uv, point, direction = max(charges)
    print(f"largest charge {charge_pc:.4g} pC at the {point} point, {direction} from the far rail", file=sys.stderr)
    return [("charge_pc", charge_pc), ("settle_ms", settle_ms), ("deadband_uv", deadband_uv)]


def main(argv):
    kind = argv[1] if len(argv) > 1 else ""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        if kind == "ugf":
            figures = list(sweep_figures(log.read_text(), "ugf_point", "ugf_mid_point",
                                         "ugf", ("mhz", 1e-6)).items())
        elif kind == "gm":
            figures = list(sweep_figures(log.read_text(), "gm_point", "gm_mid_point",
                                         "gm", ("us", 1e6)).items())
        elif kind == "wake":
            figures = wake_figures(folder)
        elif kind == "loop":
            freqs, magnitudes, phases = read_columns(folder / "loop_gain.txt", ["magnitude", "phase"])
            ugf = printed_value(log.read_text(), "ugf_mhz") * 1e6
            margin, where = gain_margin(freqs, magnitudes, phases, ugf)
            figures = [("gain_margin_db", margin), ("gain_peak_mhz", where * 1e-6)]
        elif kind == "deadband":
            figures = deadband_figures(log.read_text())
        elif kind == "opmargin":
            margin, level, device = triode_margin(device_tables(log.read_text(), "margin_point"),
                                                  "m.xdut.xsum.")
            print(f"worst device {device} at {level:.4g} V", file=sys.stderr)
            figures = [("min_margin_mv", margin * 1e3), ("min_margin_input_v", level)]
        else:
            raise MeasureError(f"unknown measurement {kind!r}")
    except (MeasureError, OSError) as error:
        print(f"measure {kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
