"""A drawn cell with its ports, SPICE subcircuit and xschem symbol."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import gds


@dataclass(frozen=True)
class Port:
    name: str
    layer: str
    box: db.Box
    direction: str = "inout"


@dataclass
class Cell:
    name: str
    layout: db.Layout
    top: db.Cell
    ports: list
    spice: str = ""
    symbol: str = ""
    devices: list = field(default_factory=list)

    def port_names(self):
        return [port.name for port in self.ports]

    def write(self, gds_dir=None, views_dir=None):
        written = []
        if gds_dir is not None:
            written.append(gds.write(self.layout, Path(gds_dir) / f"{self.name}.gds"))
        if views_dir is not None:
            views = Path(views_dir)
            views.mkdir(parents=True, exist_ok=True)
            for suffix, text in ((".spice", self.spice), (".sym", self.symbol)):
                path = views / f"{self.name}{suffix}"
                path.write_text(text)
                written.append(path)
        return written
