"""Figures that ngspice prints as name = value."""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(text):
    """{name: last value} of every 'name = number' line; other lines are passed over."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and math.isfinite(value := float(match[2])):
            found[match[1].lower()] = value
    return found
