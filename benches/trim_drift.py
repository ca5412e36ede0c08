# Nanrail trimmed offset against temperature

import os

import trim_search
from trim_search import BenchError

TEMPERATURES = (0, 110)


def drift_figures(search, own_temperature):
    """Offsets at the found code at each temperature, and the largest move from the trim temperature."""
    missing = [temperature for temperature in TEMPERATURES if temperature not in search.drifts]
    if missing:
        raise BenchError(f"no offset at the found code at {missing} C")
    values = {}
    worst = 0.0
    for temperature in TEMPERATURES:
        offset = search.drifts[temperature]
        values[f"offset_{temperature:g}c_mv"] = offset / 1000
        worst = max(worst, abs(offset - search.final_offset_uv))
    values["trim_temp_c"] = own_temperature
    values["drift_mv"] = worst / 1000
    return values


def run():
    where = trim_search.conditions()
    own_temperature = trim_search.number(os.environ.get("SIGNOFF_TEMP", ""), "SIGNOFF_TEMP")
    search = trim_search.operating_point_search(where, temperatures=TEMPERATURES)
    values = trim_search.figures(search)
    values["offset_found_mv"] = search.final_offset_uv / 1000
    values.update(drift_figures(search, own_temperature))
    trim_search.report(values)


if __name__ == "__main__":
    trim_search.main(run)
