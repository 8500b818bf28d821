# ----------------------------------------------------------------------
# wrdata.py  --  reader for ngspice wrdata text files
# ----------------------------------------------------------------------
import os

import numpy as np

from prance import MeasureError

SCALE_NAMES = ("frequency", "time", "v-sweep")


class WrData:
    """Vectors of one wrdata file, looked up by name in lower case.

    The file must be written with wr_vecnames and wr_singlescale set. A
    real vector has one column and a complex vector has two (real part,
    then imaginary part) under the same name.
    """

    def __init__(self, path, names, table):
        self.path = path
        self.scale_name = names[0]
        self.scale = table[:, 0].copy()
        self._table = table
        self._columns = {}

        # Drop repeats of the scale. ngspice writes one when the scale is
        # also saved as a vector, either as a copy or as a complex vector
        # with a zero imaginary part.
        start = 1
        while start < len(names) and names[start] == self.scale_name:
            column = table[:, start]
            if not (np.array_equal(column, self.scale) or not np.any(column)):
                raise MeasureError(
                    f"{path}: column {start + 1} is named "
                    f"'{self.scale_name}' but is neither a copy of the "
                    f"scale nor its zero imaginary part")
            start += 1

        # vectors by name
        index = start
        while index < len(names):
            name = names[index]
            end = index
            while end + 1 < len(names) and names[end + 1] == name:
                end += 1
            if name in self._columns:
                raise MeasureError(f"{path}: vector '{name}' appears twice")
            self._columns[name] = list(range(index, end + 1))
            index = end + 1

    @property
    def names(self):
        """Vector names after the scale, in file order."""
        return list(self._columns)

    def __contains__(self, name):
        return name.lower() in self._columns

    def _indices(self, name):
        key = name.lower()
        if key not in self._columns:
            raise MeasureError(f"{self.path}: no column '{key}'")
        return self._columns[key]

    def real(self, name):
        """Real vector of the given name."""
        indices = self._indices(name)
        first = self._table[:, indices[0]]
        if len(indices) == 1:
            return first.copy()

        # A real vector saved twice shows up as two equal columns.
        if len(indices) == 2 and np.array_equal(
                first, self._table[:, indices[1]]):
            return first.copy()
        raise MeasureError(
            f"{self.path}: '{name.lower()}' has {len(indices)} columns, "
            f"a real vector has one")

    def complex(self, name):
        """Complex vector of the given name."""
        indices = self._indices(name)
        if len(indices) != 2:
            raise MeasureError(
                f"{self.path}: '{name.lower()}' has {len(indices)} "
                f"column(s), a complex vector has two")
        return (self._table[:, indices[0]]
                + 1j * self._table[:, indices[1]])


def read_wrdata(path, scale=None):
    """Read a wrdata file, which must start with the named scale if
    one is given."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file not found")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [line for line in handle.read().splitlines()
                 if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # header
    names = [name.lower() for name in lines[0].split()]
    if names[0] not in SCALE_NAMES:
        raise MeasureError(
            f"{path}: header starts with '{names[0]}', expected one of "
            f"{', '.join(SCALE_NAMES)}")
    if scale is not None and names[0] != scale:
        raise MeasureError(
            f"{path}: scale is '{names[0]}', expected '{scale}'")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header but no data rows")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(cells)} cells, "
                f"the header has {len(names)} names")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError:
            bad = next(cell for cell in cells if not _is_number(cell))
            raise MeasureError(
                f"{path}: line {number}: '{bad}' is not a number"
            ) from None
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        row, column = np.argwhere(~np.isfinite(table))[0]
        raise MeasureError(
            f"{path}: line {row + 2}, column '{names[column]}' is "
            f"{table[row, column]}")

    # A time point can repeat at a breakpoint, a frequency cannot.
    steps = np.diff(table[:, 0])
    if np.any(steps < 0) or (names[0] == "frequency" and np.any(steps == 0)):
        raise MeasureError(f"{path}: the {names[0]} does not increase")
    return WrData(path, names, table)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def index_at(scale, target, tolerance, what="frequency"):
    """Index of the point nearest the target, which must lie within the
    tolerance of it."""
    scale = np.asarray(scale, dtype=float)
    if scale.size == 0:
        raise MeasureError(f"no {what} points")
    index = int(np.argmin(np.abs(scale - target)))
    if abs(scale[index] - target) > tolerance:
        raise MeasureError(
            f"no {what} point within {tolerance:g} of {target:g} "
            f"(nearest is {scale[index]:g})")
    return index


def band_mask(scale, low, high):
    """Mask of the points from low to high, both included.

    A relative slack of 1e-9 is allowed so that a band edge that was
    written out in e-notation still counts.
    """
    scale = np.asarray(scale, dtype=float)
    slack = 1e-9 * max(abs(low), abs(high))
    return (scale >= low - slack) & (scale <= high + slack)
