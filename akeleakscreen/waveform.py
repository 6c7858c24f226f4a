from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


class Waveform:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def scale(self):
        return self.data[:, 0]

    def __contains__(self, name):
        return self._index(name) is not None

    def __getitem__(self, name):
        index = self._index(name)
        if index is None:
            raise WaveformError(f"{self.path}: no column {name!r} (has {' '.join(self.names)})")
        return self.data[:, index]

    def _index(self, name):
        # decks write either a let vector (sout) or the node itself (v(sout))
        for key in (name, f"v({name})"):
            if key in self.names:
                return self.names.index(key)
        return None


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


def read(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from error

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise WaveformError(f"{path}: empty file")

    names = rows[0][1]
    if any(_number(name) is not None for name in names):
        raise WaveformError(f"{path}: first line holds numbers, not column names (wr_vecnames unset?)")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column name in {' '.join(names)}")

    values = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        row = [_number(field) for field in fields]
        if None in row:
            raise WaveformError(f"{path}:{number}: unparsable number in {' '.join(fields)}")
        values.append(row)
    if not values:
        raise WaveformError(f"{path}: no data rows")

    data = np.array(values, dtype=float)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: NaN or infinite value")
    return Waveform(path, names, data)
