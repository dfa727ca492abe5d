#!/usr/bin/env python3
"""Draws build/gds/cdac.gds from the placement table: units, dummy ring, switch slices and predrivers."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_cdac as schematic

KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# ARRAY GEOMETRY
PITCH = 4.2             # TopMetal1 lines of 2.52 um need 1.64 um between them
UNIT_BOX = 3.94         # MIM and its Metal5 enclosure
MIM_OFFSET = 0.6
PLATE_EDGE = 0.71       # TopMetal1 pad of the unit, from the unit box edge
PLATE_WIDTH = 2.52
RING_EXTENSION = 2.0    # Metal5 beyond the outer dummies, for the TopVia1 of their top plates

# SWITCH ROW GEOMETRY
TRACK = 0.8
PAD = 0.4
VIA = 0.19
SLOT = 2.2
LANE = 0.3
LANE_PITCH = 0.6


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cdac")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.devices = {}

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, side):
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        self.top.shapes(self.layout.layer(number, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.devices:
            self.devices[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.devices[key]

    def place(self, name, params, x, y):
        cell = self.pcell(name, params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        return cell

    def stack(self, x, y, low, high):
        """Vias from metal index low to high at one point, with a pad on every metal."""
        for level in range(low, high + 1):
            self.square(METALS[level], x, y, PAD)
        for level in range(low, high):
            self.square(VIAS[level], x, y, VIA)


class Mos:
    """A kit transistor placed with its activ top (PMOS) or bottom (NMOS) on a given line."""

    def __init__(self, drawing, kind, width, x_drain=None, x_left=None, activ_edge=0.0):
        self.kind = kind
        params = {"w": f"{width:.2f}u", "l": "0.13u", "ng": "1"}
        cell = drawing.pcell(kind, params)
        dbu = drawing.layout.dbu
        strips = sorted({(box.left, box.right, box.bottom, box.top) for box in
                         (shape.dbox for shape in cell.shapes(drawing.index["Metal1"]).each())})
        poly = next(cell.shapes(drawing.index["GatPoly"]).each()).dbox
        activ = cell.bbox_per_layer(drawing.index["Activ"]).to_dtype(dbu)
        offset_x = x_drain - (strips[-1][0] + strips[-1][1]) / 2 if x_drain is not None else x_left
        offset_y = activ_edge - (activ.top if kind == "pmos" else activ.bottom)
        drawing.place(kind, params, offset_x, offset_y)
        self.source_x = offset_x + (strips[0][0] + strips[0][1]) / 2
        self.drain_x = offset_x + (strips[-1][0] + strips[-1][1]) / 2
        self.strip_width = strips[0][1] - strips[0][0]
        self.strip_low = offset_y + strips[0][2]
        self.strip_high = offset_y + strips[0][3]
        self.gate_left = offset_x + poly.left
        self.gate_pad_x = self.gate_left - 0.8
        self.gate_right = offset_x + poly.right
        self.gate_low = offset_y + poly.bottom
        self.gate_high = offset_y + poly.top
        self.drawing = drawing

    def strip_to(self, x, y):
        """Extends a source or drain strip to a point above or below the device, 0.1 um past it."""
        half = self.strip_width / 2
        if y > self.strip_high:
            self.drawing.rect("Metal1", x - half, self.strip_high - 0.1, x + half, y + 0.1)
        else:
            self.drawing.rect("Metal1", x - half, y - 0.1, x + half, self.strip_low + 0.1)

    def gate_to(self, y, layer_index):
        """Poly from the gate end to a contact left of the device, then vias up to the track at y."""
        drawing = self.drawing
        if y < self.gate_low:
            drawing.rect("GatPoly", self.gate_left, y - 0.08, self.gate_right, self.gate_low + 0.05)
        else:
            drawing.rect("GatPoly", self.gate_left, self.gate_high - 0.05, self.gate_right, y + 0.08)
        pad_x = self.gate_pad_x
        drawing.rect("GatPoly", pad_x, y - 0.08, self.gate_right, y + 0.08)
        drawing.square("GatPoly", pad_x, y, 0.3)
        drawing.square("Cont", pad_x, y, 0.16)
        drawing.stack(pad_x, y, 0, layer_index)


def unit_origin(column, row):
    return column * PITCH, row * PITCH


def draw_array(drawing, grid):
    rows, columns = len(grid), len(grid[0])
    width = columns * PITCH - (PITCH - UNIT_BOX)
    height = rows * PITCH - (PITCH - UNIT_BOX)

    # UNITS
    for row in range(rows):
        for column in range(columns):
            if grid[row][column] != schematic.EMPTY:
                x, y = unit_origin(column, row)
                drawing.place("cmim", {"w": "2.74u", "l": "2.74u"}, x + MIM_OFFSET, y + MIM_OFFSET)

    # DUMMY RING, BOTTOM PLATES ON VSS
    drawing.rect("Metal5", 0, -RING_EXTENSION, width, UNIT_BOX)
    drawing.rect("Metal5", 0, height - UNIT_BOX, width, height + RING_EXTENSION)
    drawing.rect("Metal5", 0, -RING_EXTENSION, UNIT_BOX, height + RING_EXTENSION)
    drawing.rect("Metal5", width - UNIT_BOX, -RING_EXTENSION, width, height + RING_EXTENSION)

    # top plates of the outer rows go to the ring through TopVia1 outside the MIM
    for row, outward in ((0, -1), (rows - 1, 1)):
        for column in range(columns):
            if grid[row][column] != "dv":
                raise ValueError(f"outer row {row} column {column} must be a dummy on vss")
            x, y = unit_origin(column, row)
            edge = y if outward < 0 else y + UNIT_BOX
            via_y = edge + outward * (RING_EXTENSION - 0.52)
            plate_end = via_y + outward * 0.63
            inner = y + PLATE_EDGE + PLATE_WIDTH / 2
            drawing.rect("TopMetal1", x + PLATE_EDGE, inner, x + PLATE_EDGE + PLATE_WIDTH, plate_end)
            for via_x in (x + UNIT_BOX / 2 - 0.5, x + UNIT_BOX / 2 + 0.5):
                drawing.square("TopVia1", via_x, via_y, 0.42)

    # BOTTOM PLATES OF THE INNER COLUMNS, ONE METAL5 PIECE FOR EACH RUN OF A PLATE
    runs = []
    for column in range(1, columns - 1):
        row = 1
        while row < rows - 1:
            token = grid[row][column]
            end = row
            while end + 1 < rows - 1 and grid[end + 1][column] == token:
                end += 1
            if token in schematic.PLATES:
                runs.append((column, token, row, end))
            elif token != schematic.EMPTY:
                raise ValueError(f"dummy {token} inside the ring at row {row} column {column}")
            row = end + 1
    for column, token, first, last in runs:
        x, _ = unit_origin(column, 0)
        drawing.rect("Metal5", x, first * PITCH, x + UNIT_BOX, last * PITCH + UNIT_BOX)
    for row in range(1, rows - 1):
        for column in (0, columns - 1):
            if grid[row][column] not in ("dt", schematic.EMPTY):
                raise ValueError(f"side column {column} row {row} must be a top-plate dummy")

    # TOP PLATE: TOPMETAL1 OVER EVERY COLUMN, TOPMETAL2 BAR OVER THE TOP DUMMY ROW
    bar_low = (rows - 2) * PITCH + UNIT_BOX / 2 - 0.95
    for column in range(columns):
        x, _ = unit_origin(column, 0)
        first = PITCH + PLATE_EDGE
        drawing.rect("TopMetal1", x + PLATE_EDGE, first, x + PLATE_EDGE + PLATE_WIDTH,
                     (rows - 2) * PITCH + PLATE_EDGE + PLATE_WIDTH)
        drawing.square("TopVia2", x + UNIT_BOX / 2, bar_low + 0.95, 0.9)
    drawing.rect("TopMetal2", 0, bar_low, width, height + RING_EXTENSION)
    drawing.label("TopMetal2", "top", width / 2, height)
    return runs, width


def lane_positions(grid, runs):
    """x of the Metal4 lane of every (column, plate), spread across the column."""
    lanes = {}
    for column in range(len(grid[0])):
        plates = []
        for column_run, token, _, _ in runs:
            if column_run == column and token not in plates:
                plates.append(token)
        centre = column * PITCH + UNIT_BOX / 2
        for number, plate in enumerate(plates):
            lanes[(column, plate)] = centre + (number - (len(plates) - 1) / 2) * LANE_PITCH
    return lanes


def band_rows(top, pmos_height, nmos_height, tracks):
    rows = {"rail_a": (top - 1.0, top), "p_top": top - 1.8}
    p_bottom = rows["p_top"] - pmos_height
    rows["p_bottom"] = p_bottom
    rows["tracks"] = {net: p_bottom - 0.6 - number * TRACK for number, (net, _) in enumerate(tracks)}
    n_bottom = p_bottom - 0.6 - (len(tracks) - 1) * TRACK - 0.6 - nmos_height
    rows["n_bottom"] = n_bottom
    rows["rail_b"] = (n_bottom - 1.6, n_bottom - 0.6)
    rows["next"] = n_bottom - 2.8
    return rows


def draw_gate_devices(drawing, devices, rows, tracks, x_start, rail_a_net):
    """One slot per device; sources and drains reach their rail or track, gates their track."""
    layer_of = {net: METALS.index(layer) for net, layer in tracks}
    reach = {net: [] for net, _ in tracks}
    x = x_start
    for name, drain, gate, source, bulk, kind, width in devices:
        mos = Mos(drawing, kind, width, x_left=x + 0.9,
                  activ_edge=rows["p_top"] if kind == "pmos" else rows["n_bottom"])
        rail_net, rail_y = (rail_a_net, rows["rail_a"][0]) if kind == "pmos" else ("vss", rows["rail_b"][1])
        for net, strip_x in ((source, mos.source_x), (drain, mos.drain_x)):
            if net == rail_net:
                mos.strip_to(strip_x, rail_y)
            else:
                y = rows["tracks"][net]
                mos.strip_to(strip_x, y)
                drawing.stack(strip_x, y, 0, layer_of[net])
                reach[net].append(strip_x)
        mos.gate_to(rows["tracks"][gate], layer_of[gate])
        reach[gate].append(mos.gate_pad_x)
        x += SLOT
    return reach


def draw_band(drawing, band, spines, x_start, x_right, vref_x):
    """Rails, taps, wells and the devices of one band; returns the track reach for the caller."""
    rows, tracks, devices = band["rows"], band["tracks"], band["devices"]
    pmos = [device for device in devices if device[5] == "pmos"]
    x_end = x_start + SLOT * len(devices)

    # RAILS AND TAPS
    rail_a, rail_b = rows["rail_a"], rows["rail_b"]
    drawing.rect("Metal1", spines["vdd"] - 0.5, rail_a[0], x_end, rail_a[1])
    drawing.stack(spines["vdd"], sum(rail_a) / 2, 0, 3)
    drawing.rect("Metal1", spines["vss"] - 0.5, rail_b[0], x_right, rail_b[1])
    drawing.stack(spines["vss"], sum(rail_b) / 2, 0, 3)
    well_low = rows["p_bottom"] - 0.4
    drawing.rect("NWell", x_start, well_low, x_start + SLOT * len(pmos) + 0.4, rail_a[1] + 0.4)
    for slot in range(0, len(pmos), 2):
        drawing.place("ntap1", {"w": "1u", "l": "1u"}, x_start + 0.8 + slot * SLOT, rail_a[0])
    for slot in range(0, len(devices), 3):
        drawing.place("ptap1", {"w": "1u", "l": "1u"}, x_start + 0.8 + slot * SLOT, rail_b[0])

    reach = draw_gate_devices(drawing, pmos + [d for d in devices if d[5] == "nmos"], rows, tracks, x_start, "vdd")

    # SWITCH SLICES
    slices = band.get("slices", [])
    if slices:
        drawing.rect("Metal1", PITCH, rail_a[0], vref_x + 0.5, rail_a[1])
        drawing.stack(vref_x, sum(rail_a) / 2, 0, 3)
        drawing.rect("NWell", PITCH - 0.4, well_low, vref_x - 1.6, rail_a[1] + 0.4)
        for column in range(1, band["columns"] - 1):
            drawing.place("ntap1", {"w": "1u", "l": "1u"}, column * PITCH + 0.2, rail_a[0])
    for column in range(band["columns"]):
        drawing.place("ptap1", {"w": "1u", "l": "1u"}, column * PITCH + 0.2, rail_b[0])
    plate_y = rows["tracks"]["plate"] if slices else None
    for lane_x, nmos_width, pmos_width in slices:
        p = Mos(drawing, "pmos", pmos_width, x_drain=lane_x, activ_edge=rows["p_top"])
        n = Mos(drawing, "nmos", nmos_width, x_drain=lane_x, activ_edge=rows["n_bottom"])
        p.strip_to(p.source_x, rail_a[0])
        n.strip_to(n.source_x, rail_b[1])
        half = p.strip_width / 2
        drawing.rect("Metal1", lane_x - half, n.strip_high - 0.1, lane_x + half, p.strip_low + 0.1)
        drawing.stack(lane_x, plate_y, 0, 3)
        p.gate_to(rows["tracks"]["gp"], 1)
        n.gate_to(rows["tracks"]["gn"], 1)
        reach["plate"].append(lane_x)
        reach["gp"].append(p.gate_pad_x)
        reach["gn"].append(n.gate_pad_x)
    return reach


def draw_tracks(drawing, tracks, rows, reach, spines):
    for net, layer in tracks:
        points = reach[net]
        if net in spines:
            points = points + [spines[net]]
            drawing.stack(spines[net], rows["tracks"][net], METALS.index(layer), 3)
        if len(points) < 1:
            continue
        y = rows["tracks"][net]
        drawing.rect(layer, min(points) - PAD / 2, y - PAD / 2, max(points) + PAD / 2, y + PAD / 2)


def predriver_devices(plate):
    """The plate's predriver with its nets named after the band's tracks."""
    code = "vss" if plate == "bt" else f"d{schematic.plate_bit(plate)}"
    tracks = {f"gp_{plate}": "gp", f"gn_{plate}": "gn", f"gpm_{plate}": "gpm", f"gnm_{plate}": "gnm"}
    return [(name, tracks.get(drain, drain), "code" if gate == code else gate, tracks.get(source, source),
             bulk, kind, width) for name, drain, gate, source, bulk, kind, width in schematic.predriver(plate)]


def main(path, placement=schematic.PLACEMENT):
    grid = schematic.read_placement(placement)
    drawing = Drawing()
    runs, width = draw_array(drawing, grid)
    lanes = lane_positions(grid, runs)
    columns = len(grid[0])

    plate_tracks = [("plate", "Metal3"), ("gp", "Metal2"), ("gpm", "Metal2"), ("gnm", "Metal2"),
                    ("code", "Metal3"), ("en", "Metal3"), ("en_b", "Metal3"), ("gn", "Metal2")]
    enable_tracks = [("en_b", "Metal2"), ("en_mid", "Metal2"), ("dac_on", "Metal2"), ("dac_off", "Metal3"),
                     ("dac_ok", "Metal3"), ("en", "Metal2")]

    x_start = -1.0 - 8 * SLOT
    spines = {"vss": x_start - 1.5, "vdd": x_start - 3.0, "en": x_start - 4.5, "en_b": x_start - 5.7}
    vref_x = width + 2.5
    x_right = width

    # BANDS, ONE A PLATE, MSB NEAREST THE ARRAY
    top = -RING_EXTENSION - 2.0
    spine_top = top
    slices_of = schematic.column_slices(grid)
    lane_bottom = {}
    for plate in schematic.PLATES[-2::-1] + ["bt"]:
        devices = predriver_devices(plate)
        slices = []
        for column, counts in enumerate(slices_of):
            if plate in counts:
                nmos_width, pmos_width = schematic.switch_widths(counts[plate])
                slices.append((lanes[(column, plate)], nmos_width, pmos_width))
        pmos_height = max([d[6] for d in devices if d[5] == "pmos"] + [s[2] for s in slices])
        nmos_height = max([d[6] for d in devices if d[5] == "nmos"] + [s[1] for s in slices] + [0.3])
        rows = band_rows(top, pmos_height, nmos_height, plate_tracks)
        band = {"rows": rows, "tracks": plate_tracks, "devices": devices, "slices": slices, "columns": columns}
        reach = draw_band(drawing, band, spines, x_start, x_right, vref_x)
        track_spines = {"en": spines["en"], "en_b": spines["en_b"]}
        if plate == "bt":
            track_spines["code"] = spines["vss"]
        draw_tracks(drawing, plate_tracks, rows, reach, track_spines)
        if plate != "bt":
            drawing.label("Metal3", f"d{schematic.plate_bit(plate)}", min(reach["code"]), rows["tracks"]["code"])
        lane_bottom[plate] = rows["tracks"]["plate"]
        drawing.label("Metal3", plate, min(x for x, _, _ in slices), rows["tracks"]["plate"])
        top = rows["next"]

    # ENABLE
    devices = schematic.ENABLE
    pmos_height = max(d[6] for d in devices if d[5] == "pmos")
    nmos_height = max(d[6] for d in devices if d[5] == "nmos")
    rows = band_rows(top, pmos_height, nmos_height, enable_tracks)
    band = {"rows": rows, "tracks": enable_tracks, "devices": devices, "columns": columns}
    reach = draw_band(drawing, band, spines, x_start, x_right, vref_x)
    draw_tracks(drawing, enable_tracks, rows, reach, {"en": spines["en"], "en_b": spines["en_b"]})
    for net in ("dac_off", "dac_ok"):
        drawing.label("Metal3", net, min(reach[net]), rows["tracks"][net])
    spine_bottom = rows["rail_b"][0]

    # LANES FROM EACH RUN DOWN TO ITS SWITCH SLICE
    for column, plate, first, last in runs:
        lane_x = lanes[(column, plate)]
        via_y = first * PITCH + 0.3
        drawing.square("Via4", lane_x, via_y, VIA)
        drawing.rect("Metal4", lane_x - LANE / 2, lane_bottom[plate] - PAD / 2,
                     lane_x + LANE / 2, via_y + 0.2)

    # SPINES
    for net, x in spines.items():
        high = spine_top + 0.4 if net != "vss" else UNIT_BOX - 0.6
        drawing.rect("Metal4", x - 0.4, spine_bottom, x + 0.4, high)
        if net in ("vss", "vdd"):
            drawing.label("Metal4", net, x, spine_bottom + 0.5)
    drawing.rect("Metal5", spines["vss"] - 0.6, -RING_EXTENSION, 0.1, UNIT_BOX)
    for y in (0.0, 1.0, 2.0):
        drawing.square("Via4", spines["vss"], y, VIA)
    drawing.rect("Metal4", vref_x - 0.4, spine_bottom, vref_x + 0.4, spine_top + 0.4)
    drawing.label("Metal4", "vref", vref_x, spine_bottom + 0.5)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    drawing.layout.write(path)


if __name__ == "__main__":
    main(*(sys.argv[1:] or ["build/gds/cdac.gds"]))
