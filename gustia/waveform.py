"""Reading ngspice wrdata files"""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or sweep that can't give a figure."""


def read_columns(path, columns):
    """The table that ngspice's wrdata wrote, checked for its width and for finite numbers."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: not a table of numbers ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise MeasureError(f"{path}: expected {columns} columns and at least 2 rows, found {table.shape[1]} x {table.shape[0]}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return table
