"""Reader for ngspice wrdata files."""

import math
import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def _parse_field(text, where):
    if NUMBER.fullmatch(text) is None:
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{where}: field {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{where}: field {text!r} is not finite")
        raise ValueError(f"{where}: field {text!r} is not a plain number")
    return float(text)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read(path, names=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    The result maps every header name, exactly as written, to a float64
    array. When names is given, only the scale (first column) and those
    names are returned. Any defect in the file raises ValueError.
    """
    path = Path(path)

    # Load the text
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    # Check the header
    header_line, header = lines[0]
    if any(_is_number(field) for field in header):
        raise ValueError(
            f"{path}:{header_line}: no header line of vector names "
            "(the deck needs 'set wr_vecnames')"
        )
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise ValueError(
            f"{path}:{header_line}: repeated column names {repeated} "
            "(the deck needs 'set wr_singlescale')"
        )

    # Parse the rows
    rows = []
    for number, fields in lines[1:]:
        where = f"{path}:{number}"
        if len(fields) != len(header):
            raise ValueError(
                f"{where}: {len(fields)} fields where the header has {len(header)}"
            )
        rows.append([_parse_field(field, where) for field in fields])
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    table = np.array(rows, dtype=np.float64)

    # Select the columns
    if names is None:
        wanted = header
    else:
        if isinstance(names, str):
            names = [names]
        absent = [name for name in names if name not in header]
        if absent:
            raise ValueError(
                f"{path}: no column {', '.join(map(repr, absent))} "
                f"(columns are {' '.join(header)})"
            )
        wanted = [header[0]] + [name for name in header[1:] if name in names]
    return {name: table[:, header.index(name)].copy() for name in wanted}
