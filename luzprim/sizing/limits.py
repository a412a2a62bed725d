"""Rows and corners of a locked limits file, as the sizing code reads them."""

import tomllib
from pathlib import Path


class SizingError(ValueError):
    pass


class Limits:
    def __init__(self, path):
        self.path = Path(path)
        try:
            self.document = tomllib.loads(self.path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SizingError(f"{self.path}: cannot read the limits ({error})") from error
        self.rows = {row.get("name"): row for row in self.document.get("spec", [])}

    def bound(self, name, key):
        try:
            return float(self.rows[name][key])
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"{self.path}: row {name} has no {key}") from error

    def corners(self):
        """(name, process, vdd, temp, res) of every corner."""
        corners = []
        for corner in self.document.get("corner", []):
            try:
                corners.append((corner["name"], corner["process"], float(corner["vdd"]), int(corner["temp"]),
                                corner.get("res", "typ")))
            except (KeyError, TypeError, ValueError) as error:
                raise SizingError(f"{self.path}: corner {corner!r} is incomplete") from error
        return corners
