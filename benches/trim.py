# Nanrail trim bench

import trim_search

# Temperatures at which the found codes are measured again
DRIFT_TEMPERATURES = (0, 110)


def drift_figures(search, temperatures=DRIFT_TEMPERATURES):
    """Mid-supply offsets at the found codes at each temperature, and the largest move from the trim temperature."""
    missing = [temperature for temperature in temperatures if temperature not in search.drifts]
    if missing:
        raise trim_search.BenchError(f"no offset at the found codes at {missing} C")
    values = {}
    worst = 0.0
    for temperature in temperatures:
        offset = search.drifts[temperature]
        values[f"offset_{temperature:g}c_mv"] = offset / 1000
        worst = max(worst, abs(offset - search.final_offset_uv))
    values["drift_mv"] = worst / 1000
    return values


def run():
    where = trim_search.conditions()
    search = trim_search.operating_point_search(where, temperatures=DRIFT_TEMPERATURES, sweep=True)
    values = trim_search.figures(search)
    rows = trim_search.read_sweep(where.folder / trim_search.SWEEP_FILE, search.sweep_points)
    values.update(trim_search.span_figures(rows))
    values.update(drift_figures(search))
    trim_search.report(values)


if __name__ == "__main__":
    trim_search.main(run)
