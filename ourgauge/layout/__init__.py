"""Layout of the project's cells: Magic draws the devices, klayout.db places and wires them."""

from pathlib import Path

import klayout.db as db

DBU = 0.001
GDS_HEADER = b"\x00\x06\x00\x02"


def read_gds(path, error):
    """A layout read from a GDS stream file in nm units; any other input raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such gds")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise error(f"{path}: not a gds stream file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path}: can't be read: {failure}") from failure
    if abs(layout.dbu - DBU) > 1e-12:
        raise error(f"{path}: database unit {layout.dbu:g} um, expected {DBU:g}")
    return layout
