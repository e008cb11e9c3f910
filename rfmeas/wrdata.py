"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import pathlib

import numpy


class TableError(ValueError):
    pass


def read_table(path):
    """Columns by vector name; a vector named twice in a row is complex (real, imaginary)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path}: fewer than two rows of data")
    names = lines[0].split()
    try:
        rows = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise TableError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise TableError(f"{path}: {len(names)} names but rows of another width")
    if not numpy.all(numpy.isfinite(rows)):
        raise TableError(f"{path}: a value is not finite")

    table, column = {}, 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name.lower()] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name.lower()] = rows[:, column]
            column += 1
    return table


def column(table, name, source="table"):
    try:
        return table[name.lower()]
    except KeyError:
        raise TableError(f"{source} has no vector {name}") from None
