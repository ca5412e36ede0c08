# Nanrail trim bench

import trim_search


def run():
    where = trim_search.conditions()
    search = trim_search.operating_point_search(where)
    trim_search.report(trim_search.figures(search))


if __name__ == "__main__":
    trim_search.main(run)
