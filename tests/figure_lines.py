# Figure lines printed by the extractors

import re

FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (-?\d+\.\d+)$")


def parse_figures(out):
    figures = {}
    for line in out.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        figures[match[1]] = float(match[2])
    return figures
