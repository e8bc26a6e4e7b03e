"""Writes small ngspice raw files for the tests."""

import numpy as np


def write(path, names, columns, binary=True, plotname="Transient Analysis", cut=0):
    columns = [np.asarray(column, dtype=float) for column in columns]
    points = len(columns[0])
    head = [
        "Title: test waveform",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
        *(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)),
    ]
    if binary:
        data = np.column_stack(columns).astype("<f8").tobytes()
        body = b"Binary:\n" + data
    else:
        lines = ["Values:"]
        for point in range(points):
            lines.append(f" {point}\t{columns[0][point]:.15e}")
            lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
        body = ("\n".join(lines) + "\n").encode()
    text = ("\n".join(head) + "\n").encode() + body
    with open(path, "wb") as stream:
        stream.write(text[: len(text) - cut] if cut else text)
