"""Drawing helpers shared by og_core's blocks: sky130 layers, via stacks, wires and the terminals of the kit's cells.

Every size is in nm, the database unit of the GDS that Magic writes. A block is a klayout cell built from the device
cells that Magic's generators drew; its pins are met2 stubs that end on its lower edge (y = 0), where the assembler
of og_core meets them with its routing channel.
"""

import dataclasses
import subprocess
from pathlib import Path

import klayout.db as db

from ourgauge.layout import DBU, read_gds

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "capm": (89, 44), "boundary": (235, 4),
    "npc": (95, 20), "hvntm": (125, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}
METALS = ("li", "met1", "met2", "met3", "met4", "met5")

# cut, cut space, enclosure by the metal below, by the metal above, in nm; the enclosures are the larger of each
# rule's two values on every side, so a square pad needs no orientation
CUTS = {
    "li": ("mcon", 170, 190, 0, 60),
    "met1": ("via1", 150, 170, 85, 85),
    "met2": ("via2", 200, 200, 85, 65),
    "met3": ("via3", 200, 200, 90, 65),
    "met4": ("via4", 800, 800, 190, 310),
}
# the smallest square pad of each metal that meets its width and area rules
MIN_PAD = {"li": 330, "met1": 320, "met2": 400, "met3": 500, "met4": 500, "met5": 1600}
# a wire's default width and the least space kept between two wires of different nets
WIDTH = {"li": 170, "met1": 300, "met2": 300, "met3": 400, "met4": 400, "met5": 1600}
SPACE = {"li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300, "met5": 1600}
# pins of a block: met2 stubs of this width, at least PIN_PITCH apart, ending on y = 0
PIN_WIDTH = 400
GRID = 5
PIN_PITCH = 1000
PIN_BAND = 1500
# og_core's tracks run on met3 over the blocks' edges: within this much of its pin edge a block draws no met2
# but its pin stubs, and no via2, met3 or anything above
ROUTE_BAND = 11000
ROUTE_LAYERS = ("via2", "met3", "via3", "met4", "via4", "met5")


class DrawError(Exception):
    pass


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def um(value):
    """nm from um, on the 5 nm grid of the kit."""
    return int(round(value * 1000 / 5)) * 5


def shapes(cell, name):
    return cell.shapes(layer(cell.layout(), name))


def _down(value):
    return value // GRID * GRID


def _up(value):
    return -(-value // GRID) * GRID


def box(cell, name, left, bottom, right, top):
    """A box grown out to the kit's grid."""
    shape = db.Box(_down(min(left, right)), _down(min(bottom, top)), _up(max(left, right)), _up(max(bottom, top)))
    shapes(cell, name).insert(shape)
    return shape


def wire(cell, name, x0, y0, x1, y1, width=None):
    """An axis-parallel wire from (x0, y0) to (x1, y1), its ends grown by half its width."""
    half = (width or WIDTH[name]) // 2
    if x0 != x1 and y0 != y1:
        raise DrawError(f"{name} wire from ({x0}, {y0}) to ({x1}, {y1}) is not axis-parallel")
    return box(cell, name, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def cuts(cell, below, area):
    """Fills area (a db.Box on the metal below) with the cuts up to the next metal, centred."""
    name, cut, space, enclose_below, enclose_above = CUTS[below]
    margin = max(enclose_below, enclose_above)
    inner = area.enlarged(-margin, -margin)
    if inner.width() < cut or inner.height() < cut:
        raise DrawError(f"no room for a {name} cut in {area}")
    # a slack of two grid steps lets the array move onto the grid without eating an enclosure
    inner = inner.enlarged(-2 * GRID, -2 * GRID)
    if inner.width() < cut or inner.height() < cut:
        raise DrawError(f"no room for a {name} cut on the grid in {area}")
    columns = (inner.width() + space) // (cut + space)
    rows = (inner.height() + space) // (cut + space)
    x0 = _up(inner.left + (inner.width() - (columns * cut + (columns - 1) * space)) // 2)
    y0 = _up(inner.bottom + (inner.height() - (rows * cut + (rows - 1) * space)) // 2)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * (cut + space), y0 + row * (cut + space)
            box(cell, name, x, y, x + cut, y + cut)


def via(cell, x, y, low, high, width=0, height=0):
    """Cuts and pads from metal low up to metal high, centred on (x, y), each pad at least width x height."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    if len(levels) < 2:
        raise DrawError(f"no via from {low} to {high}")
    for below, above in zip(levels, levels[1:]):
        name, cut, space, enclose_below, enclose_above = CUTS[below]
        side = cut + 2 * max(enclose_below, enclose_above) + 4 * GRID
        w, h = _up(max(width, side)), _up(max(height, side))
        area = db.Box(x - w // 2, y - h // 2, x + w - w // 2, y + h - h // 2)
        cuts(cell, below, area)
        for metal in (below, above):
            pad = max(MIN_PAD[metal], w), max(MIN_PAD[metal], h)
            box(cell, metal, x - pad[0] // 2, y - pad[1] // 2, x + pad[0] - pad[0] // 2, y + pad[1] - pad[1] // 2)


def label(cell, metal, text, area, pin=True):
    """A text on metal at the centre of area, and the area on the pin purpose when pin is true."""
    layout = cell.layout()
    cell.shapes(layout.layer(*TEXT[metal])).insert(db.Text(text, db.Trans(area.center())))
    if pin:
        cell.shapes(layout.layer(*PIN[metal])).insert(area)


# terminals of the generators' cells, in the device cell's own coordinates

def _merged(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    return list(db.Region(cell.begin_shapes_rec(index)).merged().each())


def ring(layout, cell):
    """(outer, inner) boxes of the guard ring's li, whose centre line is the generator's ring."""
    rings = [polygon for polygon in _merged(layout, cell, "li") if polygon.holes()]
    if len(rings) != 1:
        raise DrawError(f"{cell.name}: {len(rings)} li rings, expected the guard ring alone")
    return rings[0].bbox(), db.Polygon(list(rings[0].each_point_hole(0))).bbox()


@dataclasses.dataclass
class Mos:
    """A MOS cell: source and drain strips left to right, one gate bar per finger at the top and the bottom."""

    cell: db.Cell
    strips: list
    top: list
    bottom: list
    ring: tuple


def mos(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise DrawError(f"no device cell {name}")
    diffusion = _merged(layout, cell, "diff")
    if len(diffusion) != 1:
        raise DrawError(f"{name}: {len(diffusion)} diffusions, expected one")
    active = diffusion[0].bbox()
    metal = [polygon.bbox() for polygon in _merged(layout, cell, "met1")]
    strips = sorted((b for b in metal if b.height() > b.width() and active.bottom <= b.center().y <= active.top),
                    key=lambda b: b.left)
    top = sorted((b for b in metal if b.width() >= b.height() and b.bottom >= active.top), key=lambda b: b.left)
    bottom = sorted((b for b in metal if b.width() >= b.height() and b.top <= active.bottom), key=lambda b: b.left)
    if len(strips) != len(top) + 1 or len(top) != len(bottom):
        raise DrawError(f"{name}: {len(strips)} strips, {len(top)} top and {len(bottom)} bottom gate bars")
    return Mos(cell, strips, top, bottom, ring(layout, cell))


@dataclasses.dataclass
class Resistor:
    """A res_high_po cell: for each segment left to right, its bottom and top contact pads on met1."""

    cell: db.Cell
    pads: list
    ring: tuple


def resistor(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise DrawError(f"no device cell {name}")
    metal = sorted((polygon.bbox() for polygon in _merged(layout, cell, "met1")), key=lambda b: (b.left, b.bottom))
    if len(metal) % 2:
        raise DrawError(f"{name}: {len(metal)} met1 pads, expected two for each segment")
    pads = [tuple(metal[i:i + 2]) for i in range(0, len(metal), 2)]
    if any(low.left != high.left or low.top >= high.bottom for low, high in pads):
        raise DrawError(f"{name}: the met1 pads do not pair into segments")
    return Resistor(cell, pads, ring(layout, cell))


# blocks

@dataclasses.dataclass
class Block:
    """A placed group of devices: its cell, and (net, x) of each met2 pin stub that ends on y = 0."""

    cell: db.Cell
    pins: list

    def check(self):
        xs = sorted(x for _, x in self.pins)
        for left, right in zip(xs, xs[1:]):
            if right - left < PIN_PITCH:
                raise DrawError(f"{self.cell.name}: pins at x = {left} and {right} nm are closer than {PIN_PITCH}")
        if self.cell.bbox().bottom < 0:
            raise DrawError(f"{self.cell.name}: drawn below its pin edge")

        # the band above the pin edge holds the stubs alone
        layout = self.cell.layout()
        band = db.Region(db.Box(self.cell.bbox().left - 1, 0, self.cell.bbox().right + 1, PIN_BAND))
        stubs = db.Region([db.Box(_down(x - PIN_WIDTH // 2), 0, _up(x + PIN_WIDTH // 2), PIN_BAND) for _, x in self.pins])
        for index in layout.layer_indexes():
            found = db.Region(self.cell.begin_shapes_rec_overlapping(index, band.bbox())) & band
            if layout.get_info(index).layer == LAYERS["met2"][0] and layout.get_info(index).datatype == LAYERS["met2"][1]:
                found -= stubs
            if not found.is_empty():
                raise DrawError(f"{self.cell.name}: {layout.get_info(index)} drawn in the pin band at {found.bbox()}")

        # the band over which og_core routes holds no met2 but the stubs, and nothing from via2 up
        route = db.Region(db.Box(self.cell.bbox().left - 1, 0, self.cell.bbox().right + 1, ROUTE_BAND))
        long_stubs = db.Region([db.Box(_down(x - PIN_WIDTH // 2), 0, _up(x + PIN_WIDTH // 2), ROUTE_BAND)
                                for _, x in self.pins])
        for name in ("met2",) + ROUTE_LAYERS:
            index = layout.find_layer(*LAYERS[name])
            if index is None:
                continue
            found = db.Region(self.cell.begin_shapes_rec_overlapping(index, route.bbox())) & route
            if name == "met2":
                found -= long_stubs
            if not found.is_empty():
                raise DrawError(f"{self.cell.name}: {name} drawn in the routing band at {found.bbox()}")
        return self


def pin(cell, pins, net, x, y):
    """A pin stub of net from the block's own met2 at (x, y) down to the block's edge; y lies at or above
    ROUTE_BAND, so that the stub is all the block draws on met2 in the routing band."""
    box(cell, "met2", x - PIN_WIDTH // 2, 0, x + PIN_WIDTH // 2, y + PIN_WIDTH // 2)
    pins.append((net, x))


def read_devices(folder, names, error=DrawError):
    """One layout holding each named device cell, read from FOLDER/NAME.gds."""
    layout = db.Layout()
    layout.dbu = DBU
    for name in names:
        path = Path(folder) / f"{name}.gds"
        read_gds(path, error)
        layout.read(str(path))
        if layout.cell(name) is None:
            raise error(f"{path}: holds no cell {name}")
    return layout


def run_magic(script, folder):
    """Runs a Magic script in folder with the kit's startup file; a failing run raises DrawError."""
    import os
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (Path(folder) / (Path(script).stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode:
        raise DrawError(f"magic {script} failed: {(result.stdout + result.stderr)[-2000:]}")
    return result.stdout


# the kit's generators

GENERATORS = {
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "res0p35": "sky130_fd_pr__res_high_po_0p35",
    "res1p41": "sky130_fd_pr__res_high_po_1p41",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}


def _tag(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def device(kind, **parameters):
    """(cell name, generator, parameters) of one generator call; the name spells every parameter."""
    if kind not in GENERATORS:
        raise DrawError(f"no generator for {kind}; the kinds are {', '.join(GENERATORS)}")
    name = "og_dev_" + kind + "".join(f"_{key}{_tag(value)}" for key, value in parameters.items())
    return name, GENERATORS[kind], dict(parameters)


def draw_script(entries):
    lines = [
        "# draws each device cell with the kit's generator; written by ourgauge.layout.draw",
        "proc draw {cell device parameters} {",
        "    set checked [sky130::${device}_check [dict merge [sky130::${device}_defaults] $parameters]]",
        "    dict for {key value} $parameters {",
        "        if {[dict get $checked $key] != $value} {",
        '            puts stderr "$cell: $device takes $key [dict get $checked $key], not $value"',
        "            exit 1",
        "        }",
        "    }",
        "    file delete -force $cell.gds",
        "    load $cell",
        "    box 0 0 0 0",
        "    if {[catch {magic::gencell sky130::$device device {*}$parameters} message]} {",
        '        puts stderr "$cell: gencell $device failed: $message"',
        "        exit 1",
        "    }",
        "    gds write $cell.gds",
        "    if {![file exists $cell.gds]} {",
        '        puts stderr "$cell: no gds written"',
        "        exit 1",
        "    }",
        "}",
    ]
    seen = set()
    for name, generator, parameters in entries:
        if name in seen:
            continue
        seen.add(name)
        words = " ".join(f"{key} {value:g}" for key, value in parameters.items())
        lines.append(f"draw {name} {generator} {{{words}}}")
    lines += ["quit -noprompt", ""]
    return "\n".join(lines)


def draw_devices(entries, folder):
    """Draws each (name, generator, parameters) into folder/NAME.gds and returns one layout holding them all."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "draw_devices.tcl"
    script.write_text(draw_script(entries))
    run_magic(script.name, folder)
    return read_devices(folder, sorted({name for name, _, _ in entries}))


def write_block(block, path):
    """The block's cell and its subcells to a GDS, with each pin stub labelled on met2 by its net."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(block.cell.cell_index())
    block.cell.layout().write(str(path), options)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(block.cell.name)
    for net, x in block.pins:
        label(cell, "met2", net, db.Box(x - PIN_WIDTH // 2, 0, x + PIN_WIDTH // 2, PIN_WIDTH))
    layout.write(str(path))
    return path


def extract(gds, cell, folder):
    """Magic's extraction of cell from gds, flattened, as the SPICE text that ext2spice writes in lvs style."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"extract_{cell}.tcl"
    script.write_text("\n".join([
        f"gds read {Path(gds).resolve()}",
        f"load {cell}",
        f"flatten flat_{cell}",
        f"load flat_{cell}",
        "extract all",
        "ext2spice lvs",
        "ext2spice",
        "quit -noprompt",
        "",
    ]))
    run_magic(script.name, folder)
    path = folder / f"flat_{cell}.spice"
    if not path.is_file():
        raise DrawError(f"magic wrote no {path}")
    return path.read_text()


# device cells drawn with their guard ring off, which the dense blocks ring themselves

def region(cell, name):
    index = cell.layout().find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


@dataclasses.dataclass
class BareMos:
    """A MOS cell drawn without a guard ring: its diffusion, its extent over diffusion and poly, the extent of its
    poly contacts, its source and drain strips left to right and one gate bar per finger above and below the
    diffusion."""

    cell: db.Cell
    diff: db.Box
    frame: db.Box
    contacts: db.Box
    strips: list
    top: list
    bottom: list


def bare_mos(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise DrawError(f"no device cell {name}")
    if not region(cell, "tap").is_empty():
        raise DrawError(f"{name}: holds a guard ring of its own")
    diffusion = list(region(cell, "diff").merged().each())
    if len(diffusion) != 1:
        raise DrawError(f"{name}: {len(diffusion)} diffusions, expected one")
    active = diffusion[0].bbox()
    contacts = (region(cell, "licon") - region(cell, "diff")).bbox()
    metal = [polygon.bbox() for polygon in region(cell, "met1").merged().each()]
    strips = sorted((b for b in metal if b.height() > b.width() and active.bottom <= b.center().y <= active.top),
                    key=lambda b: b.left)
    top = sorted((b for b in metal if b.width() >= b.height() and b.bottom >= active.top), key=lambda b: b.left)
    bottom = sorted((b for b in metal if b.width() >= b.height() and b.top <= active.bottom), key=lambda b: b.left)
    if not top or len(strips) != len(top) + 1 or len(top) != len(bottom) or contacts.empty():
        raise DrawError(f"{name}: {len(strips)} strips, {len(top)} top and {len(bottom)} bottom gate bars")
    return BareMos(cell, active, active + region(cell, "poly").bbox(), contacts, strips, top, bottom)


# guard rings that the dense blocks draw around their ringless cells: tap, li and implant centred on each line,
# with contacts along it
TAP = 290
TAP_LI = 170
TAP_IMPLANT = 540
CONTACT = 170
CONTACT_PITCH = 340


def tap_ring(cell, xs, ys, implant):
    """Tap bars along the lines x in xs and y in ys, each from the first line across to the last, with their li,
    contacts and implant; no contact sits where two bars cross."""
    half, li, cut = TAP // 2, TAP_LI // 2, CONTACT // 2
    for bar in [db.Box(xs[0], y, xs[-1], y) for y in ys] + [db.Box(x, ys[0], x, ys[-1]) for x in xs]:
        for name, width in (("tap", half), ("li", li), (implant, TAP_IMPLANT // 2)):
            box(cell, name, bar.left - width, bar.bottom - width, bar.right + width, bar.top + width)
    for y in ys:
        for x in range(xs[0] + CONTACT_PITCH, xs[-1] - CONTACT_PITCH + 1, CONTACT_PITCH):
            box(cell, "licon", x - cut, y - cut, x + cut, y + cut)
    for x in xs:
        for low, high in zip(ys, ys[1:]):
            for y in range(low + CONTACT_PITCH, high - CONTACT_PITCH + 1, CONTACT_PITCH):
                box(cell, "licon", x - cut, y - cut, x + cut, y + cut)


def fill_gaps(cell, name, space):
    """The gaps narrower than space between the cell's own shapes on a layer, filled."""
    drawn = region(cell, name).merged()
    closed = drawn.sized(space // 2).sized(-(space // 2))
    cell.shapes(cell.layout().layer(*LAYERS[name])).insert(closed - drawn)
