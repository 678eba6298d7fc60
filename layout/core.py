# halver core layout
import sys

import klayout.db as db

CELLS = "build/cells"
OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "tap": (65, 44), "nsdm": (93, 44),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "m3label": (70, 5), "diff": (65, 20),
}

# Start the top cell
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


# Drawing helpers
def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(
        db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def vline(name, x, y1, y2, width):
    rect(name, x - width / 2, y1, x + width / 2, y2)


def hline(name, y, x1, x2, width):
    rect(name, x1, y - width / 2, x2, y + width / 2)


# Cut sizes and pads: (cut, lower pad, upper pad, lower metal, upper metal)
VIAS = {
    "via1": (0.15, (0.28, 0.32), (0.28, 0.32), "m1", "m2"),
    "via2": (0.20, (0.28, 0.37), (0.33, 0.40), "m2", "m3"),
    "via3": (0.20, (0.40, 0.40), (0.40, 0.40), "m3", "m4"),
}


def via(name, x, y):
    cut, lower, upper, below, above = VIAS[name]
    x, y = snap(x), snap(y)
    rect(name, x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
    rect(below, x - lower[0] / 2, y - lower[1] / 2, x + lower[0] / 2, y + lower[1] / 2)
    rect(above, x - upper[0] / 2, y - upper[1] / 2, x + upper[0] / 2, y + upper[1] / 2)


def cut_row(name, x1, x2, y, size, pitch):
    count = int((x2 - x1 - size) / pitch) + 1
    start = (x1 + x2) / 2 - (count - 1) * pitch / 2
    for i in range(count):
        x = start + i * pitch
        rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# Read the PDK device cells written by Magic
cells = {}
instances = {}

# Every net has one metal3 track in the channel above the device row. Devices reach it on
# metal2 risers, capacitors on metal4 drops and resistors on metal4 climbs left of the devices,
# so wires of two nets never cross on one layer.
risers = []
drops = []
climbs = []


def device_cell(name):
    if name not in cells:
        layout.read(f"{CELLS}/{name}.gds")
        cells[name] = layout.cell(name)
    return cells[name]


def shapes_of(cell, name):
    return [shape.dbbox() for shape in cell.shapes(layer[name]).each()]


def place(name, cell_name, x_left, y_top):
    cell = device_cell(cell_name)
    box = cell.dbbox()
    dx, dy = snap(x_left - box.left), snap(y_top - box.top)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
    instances[name] = box.moved(dx, dy)
    return cell, dx, dy


def mosfet(name, cell_name, x_left, y_top, even, odd, gate, body):
    cell, dx, dy = place(name, cell_name, x_left, y_top)
    box = instances[name]
    diff = shapes_of(cell, "diff")[0]
    metal = [b.moved(dx, dy) for b in shapes_of(cell, "m1")]
    diff = diff.moved(dx, dy)
    strips = sorted((b for b in metal if b.bottom < diff.top and b.top > diff.bottom),
                    key=lambda b: b.center().x)
    ring = [b for b in metal if b.width() > diff.width()][0]
    gates_top = [b for b in metal if b.bottom > diff.top and b is not ring]
    gates_bottom = [b for b in metal if b.top < diff.bottom]

    # Raise the source and drain strips
    for i, strip in enumerate(strips):
        x, y = strip.center().x, diff.center().y
        via("via1", x, y)
        risers.append((even if i % 2 == 0 else odd, x, y))

    # Join the gate contacts on the left
    x_gate = box.left - 0.5
    for pads in (gates_top, gates_bottom):
        y = pads[0].center().y
        hline("m1", y, x_gate - 0.14, max(p.right for p in pads), 0.23)
    vline("m1", x_gate, gates_bottom[0].center().y - 0.115, gates_top[0].center().y, 0.28)
    via("via1", x_gate, gates_top[0].center().y)
    risers.append((gate, x_gate, gates_top[0].center().y))

    # Tie the guard ring on the right
    x_body = box.right + 0.5
    hline("m1", ring.center().y, ring.right - 0.1, x_body + 0.14, ring.height())
    via("via1", x_body, ring.center().y)
    risers.append((body, x_body, ring.center().y))
    return box


def resistor(name, cell_name, x_left, y_top, first, last, spread):
    # Lay the segment along x
    cell = device_cell(cell_name)
    turn = db.DTrans(db.DTrans.R90, 0, 0)
    box = cell.dbbox().transformed(turn)
    shift = db.DTrans(snap(x_left - box.left), snap(y_top - box.top))
    top.insert(db.DCellInstArray(cell.cell_index(), shift * turn))
    instances[name] = box.transformed(shift)
    pads = sorted((b.transformed(shift * turn) for b in shapes_of(cell, "m1")), key=lambda b: b.center().x)

    # Take each end out on metal2 and up on metal4, the first left and the last right
    lifts = (x_left - 2.0 - spread, instances[name].right + 2.0 + spread)
    for pad, net, x in zip((pads[0], pads[-1]), (first, last), lifts):
        y = pad.center().y
        via("via1", pad.center().x, y)
        hline("m2", y, min(x, pad.center().x) - 0.14, max(x, pad.center().x) + 0.14, 0.28)
        via("via2", x, y)
        via("via3", x, y)
        rect("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        climbs.append((net, x, y))
    return instances[name]


def capacitor(name, cell_name, x_left, y_bottom, top_net=None, bottom_net=None):
    cell = device_cell(cell_name)
    cell, dx, dy = place(name, cell_name, x_left, y_bottom + cell.dbbox().height())
    plates = sorted((b.moved(dx, dy) for b in shapes_of(cell, "m4")), key=lambda b: b.width())
    strip, plate = plates[0], plates[-1]
    if top_net:
        drops.append((top_net, plate.center().x, plate.bottom + 0.5, min(2.0, plate.width() / 2)))
        drops.append((bottom_net, strip.center().x, strip.bottom + 0.5, strip.width()))
    return instances[name], plate, strip


def deep_nwell(names):
    # Draw the deep n-well and its n-well ring around the devices
    hole = db.DBox()
    for name in names:
        hole += instances[name]
    hole = hole.enlarged(1.6, 1.6)
    well = hole.enlarged(1.2, 1.2)
    outer = well.enlarged(0.5, 0.5)
    rect("dnwell", well.left, well.bottom, well.right, well.top)
    rect("nwell", outer.left, outer.bottom, hole.left, outer.top)
    rect("nwell", hole.right, outer.bottom, outer.right, outer.top)
    rect("nwell", hole.left, outer.bottom, hole.right, hole.bottom)
    rect("nwell", hole.left, hole.top, hole.right, outer.top)

    # Tap the ring along its top side and tie it to VIN
    y = (hole.top + outer.top) / 2
    x1, x2 = outer.left + 0.5, outer.right - 0.5
    rect("tap", x1, y - 0.3, x2, y + 0.3)
    rect("nsdm", x1 - 0.125, y - 0.425, x2 + 0.125, y + 0.425)
    rect("li", x1, y - 0.17, x2, y + 0.17)
    cut_row("licon", x1 + 0.12, x2 - 0.12, y, 0.17, 0.34)
    rect("m1", x1, y - 0.145, x2, y + 0.145)
    cut_row("mcon", x1 + 0.06, x2 - 0.06, y, 0.17, 0.36)
    x = (outer.left + hole.left) / 2
    via("via1", x, y)
    risers.append(("VIN", x, y))
    return outer


# Device row: (instance, cell, even strips, odd strips, gate, body), with the space before it
ROW_TOP = 0.0
row = [
    # S1 holds and restore pair, VIN wells
    (4, "XPH1", "pfet_hv_0p42", "VIN", "G1", "RDYH", "VIN"),
    (4, "XPH1X", "pfet_hv_0p42", "VIN", "G1X", "RDYH", "VIN"),
    (4, "XPCT", "pfet_hv_0p42", "VIN", "PCTH", "RDYH", "VIN"),
    (4, "XPR1", "pfet_2", "VIN", "G1", "G1X", "VIN"),
    (3, "XPR1X", "pfet_2", "VIN", "G1X", "G1", "VIN"),
    # S1 stack, M1 in its own n-well
    (3, "XP1A", "pfet_5x4", "VIN", "M1", "G1", "VIN"),
    (3, "XP1B", "pfet_4x4", "M1", "CT", "G1C", "M1"),
    # S1 drivers
    (3, "XPD1", "pfet_4", "VOUT", "D1", "ON1", "VOUT"),
    (3, "XPD1X", "pfet_4", "VOUT", "D1X", "ON1B", "VOUT"),
    (3, "XND1", "nfet_2", "GND", "D1", "ON1", "GND"),
    (3, "XND1X", "nfet_2", "GND", "D1X", "ON1B", "GND"),
    # S2 stack and driver, M2 in its own n-well
    (3, "XP2A", "pfet_5x8", "VOUT", "M2", "G2", "VOUT"),
    (3, "XP2B", "pfet_5x8", "M2", "CB", "G2C", "M2"),
    (3, "XPD2", "pfet_4", "VOUT", "G2", "ON2", "VOUT"),
    (3, "XND2", "nfet_2", "GND", "G2", "ON2", "GND"),
    # S3 drivers
    (3, "XPD3", "pfet_2", "VOUT", "D3", "ON3B", "VOUT"),
    (3, "XPD3X", "pfet_2", "VOUT", "D3X", "ON3", "VOUT"),
    (3, "XND3", "nfet_1", "GND", "D3", "ON3B", "GND"),
    (3, "XND3X", "nfet_1", "GND", "D3X", "ON3", "GND"),
    (4, "XNH3", "nfet_hv_0p42", "VOUT", "G3", "NRDYH", "GND"),
    (4, "XNH3X", "nfet_hv_0p42", "VOUT", "G3X", "NRDYH", "GND"),
    # S3 stack and restore pair in deep n-wells, p-wells at VOUT and M3
    (11, "XN3A", "nfet_5x1", "VOUT", "M3", "G3", "VOUT"),
    (3, "XNR3", "nfet_1", "VOUT", "G3", "G3X", "VOUT"),
    (3, "XNR3X", "nfet_1", "VOUT", "G3X", "G3", "VOUT"),
    (14, "XN3B", "nfet_5x1", "M3", "CT", "G3C", "M3"),
    # S4 stack and driver, the cascode in a deep n-well at M4
    (14, "XN4B", "nfet_5x2", "M4", "CB", "G4C", "M4"),
    (11, "XN4A", "nfet_5x2", "GND", "M4", "G4", "GND"),
    (3, "XPD4", "pfet_2", "VOUT", "G4", "ON4B", "VOUT"),
    (3, "XND4", "nfet_1", "GND", "G4", "ON4B", "GND"),
    # Park of CT and CB before READY
    (4, "XNCT", "nfet_hv_0p42", "GND", "PCTL", "NRDYH", "GND"),
    (4, "XNCB", "nfet_hv_2", "GND", "CB", "NRDYH", "GND"),
]
WELLS = [["XN3A", "XNR3", "XNR3X"], ["XN3B"], ["XN4B"]]

# Place the transistors and their deep n-wells
x = 0.0
for space, name, cell_name, even, odd, gate, body in row:
    x = mosfet(name, cell_name, x + space, ROW_TOP, even, odd, gate, body).right
for names in WELLS:
    deep_nwell(names)
print(f"core: placed {len(row)} transistors and {len(WELLS)} deep n-wells")

# Place the gate bias and park resistors below the transistors
# Each is one straight segment, because every extracted res_xhigh_po segment is a separate
# instance of the PDK's slow voltage-dependent model in simulation.
y = min(box.bottom for box in instances.values()) - 6.0
for k, (name, cell_name, first, last) in enumerate([
    ("XR1C", "res_294", "G1C", "B1"),
    ("XR2C", "res_294", "G2C", "B2"),
    ("XR3C", "res_294", "G3C", "B3"),
    ("XR4C", "res_294", "G4C", "B4"),
    ("XRCTH", "res_147", "PCTH", "CT"),
    ("XRCTL", "res_147", "CT", "PCTL"),
]):
    y = resistor(name, cell_name, -6.0, y, first, last, 2.0 * k).bottom - 2.0
print("core: placed 6 resistors")

# Channel: one metal3 track a net, in this order from the bottom
TRACKS = ["GND", "VOUT", "VIN", "ON1", "ON1B", "ON2", "ON3", "ON3B", "ON4B", "RDYH", "NRDYH",
          "M1", "M2", "M3", "M4", "PCTH", "PCTL", "G1", "G1X", "G1C", "G2", "G2C", "G3", "G3X",
          "G3C", "G4", "G4C", "D1", "D1X", "D3", "D3X", "B1", "B2", "B3", "B4", "CT", "CB", "ON4"]
CHANNEL = ROW_TOP + 7.0
PITCH = 1.0
track_y = {net: CHANNEL + i * PITCH for i, net in enumerate(TRACKS)}
CAP_ROW = CHANNEL + len(TRACKS) * PITCH + 3.0

# Capacitor row: (instance, cell, top plate, bottom plate), each coupling pair with a capacitor
# on either side
x = 0.0
for name, cell_name, top_net, bottom_net in [
    ("XCS1C", "mim_13p99", "G1C", "B1"),
    ("XCC1", "mim_27p24", "D1", "G1"),
    ("XCC1X", "mim_27p24", "D1X", "G1X"),
    ("XCC1C", "mim_8p36", "D1", "G1C"),
    ("XCC2C", "mim_15p18", "G2", "G2C"),
    ("XCS2C", "mim_19p85", "G2C", "B2"),
    ("XCS3C", "mim_8p51", "G3C", "B3"),
    ("XCC3", "mim_15p66", "D3", "G3"),
    ("XCC3X", "mim_15p66", "D3X", "G3X"),
    ("XCC3C", "mim_5p33", "D3", "G3C"),
    ("XCC4C", "mim_7p6", "G4", "G4C"),
    ("XCS4C", "mim_9p85", "G4C", "B4"),
]:
    x = capacitor(name, cell_name, x + 3, CAP_ROW, top_net, bottom_net)[0].right

# Flying capacitor: 4 x 4 units, each column strapped on metal4 down to CT and CB
ends = {net: [-4.0] for net in TRACKS}
x += 4

for column in range(4):
    for unit in range(4):
        box, plate, strip = capacitor(f"XCF{column}{unit}", "mim_24p85", x, CAP_ROW + unit * 26.5)
    vline("m4", plate.center().x, track_y["CT"] - 0.3, plate.top, 4.0)
    vline("m4", strip.center().x, track_y["CB"] - 0.3, strip.top, strip.width())
    for offset in (-1.2, -0.6, 0.0, 0.6, 1.2):
        via("via3", plate.center().x + offset, track_y["CT"])
    via("via3", strip.center().x, track_y["CB"])
    ends["CT"].append(plate.center().x + 1.2)
    ends["CB"].append(strip.center().x)
    x = box.right + 1.5
print(f"core: placed {len(drops) // 2} capacitors and 16 flying capacitor units")

# Draw the risers, the drops and the tracks, and label the ports
PORTS = "VIN VOUT GND CT CB ON1 ON2 ON3 ON4 ON1B ON3B ON4B B1 B2 B3 B4 RDYH NRDYH".split()
for net, x, y in risers:
    vline("m2", x, y - 0.16, track_y[net] + 0.185, 0.28)
    via("via2", x, track_y[net])
    ends[net].append(x)
for net, x, y, width in drops:
    vline("m4", x, track_y[net] - 0.2, y, width)
    via("via3", x, track_y[net])
    ends[net].append(x)
for net, x, y in climbs:
    vline("m4", x, y, track_y[net] + 0.2, 0.4)
    via("via3", x, track_y[net])
    ends[net].append(x)
for net, xs in ends.items():
    hline("m3", track_y[net], min(xs) - 0.5, max(xs) + 0.5, 0.4)
    if net in PORTS:
        top.shapes(layer["m3label"]).insert(db.DText(net, db.DTrans(-4.0, track_y[net])))

layout.write(OUTPUT)
area = top.dbbox()
print(f"core: wrote {OUTPUT}, {area.width():.1f} x {area.height():.1f} um")
