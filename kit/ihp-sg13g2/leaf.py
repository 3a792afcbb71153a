import math
import os
import sys

import pya

GRID = 5  # nm
TEXT = (63, 0)
METAL1 = (8, 0)
CONT = (6, 0)
GATPOLY = (5, 0)
ACTIV = (1, 0)


def fail(script, message, code=2):
    sys.stderr.write(f"{script}: {message}\n")
    sys.exit(code)


# ARGUMENTS


class Arguments:
    def __init__(self, script, values, usage):
        self.script = script
        self.values = values
        self.usage = usage

    def text(self, name):
        value = self.values.get(name)
        if not isinstance(value, str) or not value:
            fail(self.script, f"needs -rd {name}=... ({self.usage})")
        return value

    def size(self, name, minimum, note=""):
        """A length in um on the 5 nm grid, returned in nm."""
        raw = self.values.get(name)
        if raw is None:
            fail(self.script, f"needs -rd {name}=... ({self.usage})")
        try:
            value = float(raw)
        except ValueError:
            fail(self.script, f"{name} = {raw!r} is no length in um")
        if not math.isfinite(value):
            fail(self.script, f"{name} = {raw!r} is no length in um")
        nm = value * 1000.0
        if abs(nm / GRID - round(nm / GRID)) > 1e-6:
            fail(self.script, f"{name} = {raw} um is off the {GRID} nm grid")
        nm = int(round(nm))
        if nm < minimum:
            fail(self.script, f"{name} = {raw} um is below the PCell's minimum of {minimum / 1000:g} um{note}")
        return nm

    def count(self, name, minimum, default):
        raw = self.values.get(name)
        if raw is None:
            return default
        try:
            value = int(raw)
        except ValueError:
            fail(self.script, f"{name} = {raw!r} is no whole number")
        if value < minimum:
            fail(self.script, f"{name} = {value} is below {minimum}")
        return value


# KIT


def library(script):
    lib = pya.Library.library_by_name("SG13_dev")
    if lib is None:
        fail(script, "PCell library SG13_dev not found; set KLAYOUT_PATH to the kit's libs.tech/klayout")
    return lib


def rules():
    # The kit's own rule values, registered when SG13_dev loads
    from cni.tech import Tech

    return Tech.get("SG13_dev").getTechParams()


def kit_nm(value):
    """A kit value in um, either a number or a SKILL string such as '0.78u', in nm."""
    if isinstance(value, str):
        value = float(value.rstrip("u")) if value.endswith("u") else float(value) * 1e6
    return int(round(value * 1000.0))


def um(nm):
    # PCell parameters are SKILL-style strings
    return f"{nm / 1000:.3f}u"


# LEAF


def draw(script, name, pcell_name, parameters):
    """The PCell flattened into one cell NAME, with every text removed."""
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    pcell = ly.create_cell(pcell_name, "SG13_dev", parameters)
    if pcell is None:
        fail(script, f"PCell {pcell_name} not found in SG13_dev")

    top = ly.create_cell(name)
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)
    for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
        ly.delete_cell(ci)
    # The PCell's own cell may have taken NAME first, so the top cell is renamed once it is gone.
    top.name = name

    for li in ly.layer_indexes():
        shapes = top.shapes(li)
        texts = list(shapes.each(pya.Shapes.STexts))
        for text in texts:
            shapes.erase(text)
    return ly, top


def layer(ly, number):
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if (info.layer, info.datatype) == number:
            return li
    return ly.layer(*number)


def merge(ly, cell, number):
    """Joins overlapping and abutting shapes, so that every terminal is one shape."""
    li = layer(ly, number)
    region = pya.Region(cell.shapes(li))
    region.merge()
    cell.shapes(li).clear()
    for polygon in region.each():
        if polygon.is_box():
            cell.shapes(li).insert(polygon.bbox())
        else:
            cell.shapes(li).insert(polygon)


def boxes(ly, cell, number):
    li = layer(ly, number)
    return [shape.bbox() for shape in cell.shapes(li).each()]


def label(script, ly, cell, text, number, point):
    """A terminal label on TEXT, at a point strictly inside exactly one shape of its metal."""
    li = layer(ly, number)
    near = [pya.Point(point.x + dx, point.y + dy) for dx in (-1, 1) for dy in (-1, 1)]
    touching = [s.polygon for s in cell.shapes(li).each() if s.polygon.inside(point)]
    if len(touching) != 1 or not all(touching[0].inside(p) for p in near):
        fail(script, f"label {text} at {point} is not strictly inside one shape of {number[0]}/{number[1]}", code=1)
    cell.shapes(layer(ly, TEXT)).insert(pya.Text(text, pya.Trans(point)))


def write(ly, out):
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    tmp = out + ".part"
    opts = pya.SaveLayoutOptions()
    opts.format = "GDS2"
    ly.write(tmp, opts)
    os.replace(tmp, out)


# MOS GATE CONTACT


def gate_contact(ly, cell, kit):
    """Extends every gate above the Activ to a contacted poly pad and joins the pads on one
    Metal1 bar. Returns the bar. The HV PCells leave the gate uncontacted."""
    cont_size = kit_nm(kit["Cnt_a"])
    cont_space = kit_nm(kit["Cnt_b"])
    poly_over_cont = kit_nm(kit["Cnt_d"])
    cont_to_activ = kit_nm(kit["Cnt_e"])
    metal_space = kit_nm(kit["M1_b"])
    metal_endcap = kit_nm(kit["M1_c1"])
    metal_area = kit["M1_d"] * 1e6  # nm^2

    activ = pya.Region(cell.shapes(layer(ly, ACTIV))).bbox()
    strips = boxes(ly, cell, METAL1)
    gates = [g for g in boxes(ly, cell, GATPOLY) if g.left > activ.left and g.right < activ.right]
    if not gates or not strips:
        return None

    # Each extension keeps the width of its gate, so Gat.b and Gat.d hold as the PCell drew them.
    strip_top = max(s.top for s in strips)
    pad_bottom = max(strip_top + metal_space, activ.top + cont_to_activ - metal_endcap)  # M1.b, Cnt.e
    cont_bottom = pad_bottom + metal_endcap  # M1.c1
    cont_top = cont_bottom + cont_size  # Cnt.a
    pad_top = cont_top + metal_endcap  # M1.c1
    poly_top = cont_top + poly_over_cont  # Cnt.d

    left = min(g.left for g in gates)
    right = max(g.right for g in gates)
    if (right - left) * (pad_top - pad_bottom) < metal_area:  # M1.d
        pad_top = pad_bottom + math.ceil(metal_area / (right - left) / GRID) * GRID

    poly = cell.shapes(layer(ly, GATPOLY))
    cont = cell.shapes(layer(ly, CONT))
    for gate in gates:
        poly.insert(pya.Box(gate.left, gate.top, gate.right, poly_top))
        # Cuts in a row at Cnt.b, centred on the gate with at least Cnt.d of poly at each side
        span = gate.width() - 2 * poly_over_cont
        count = max(1, (span + cont_space) // (cont_size + cont_space))
        row = count * cont_size + (count - 1) * cont_space
        x = gate.left + (gate.width() - row) // 2 // GRID * GRID
        for _ in range(count):
            cont.insert(pya.Box(x, cont_bottom, x + cont_size, cont_top))
            x += cont_size + cont_space

    bar = pya.Box(left, pad_bottom, right, pad_top)
    cell.shapes(layer(ly, METAL1)).insert(bar)
    merge(ly, cell, GATPOLY)
    return bar


# DEVICES DRAWN ALIKE


def start(script, values, usage):
    """The arguments, the cell name, the output path and the kit's rule values."""
    args = Arguments(script, values, usage)
    name = args.text("cell")
    out = args.text("out")
    library(script)
    return args, name, out, rules()


def mos(script, values, pcell):
    """An nmosHV or pmosHV leaf with its gate contact and D, G and S labels."""
    args, name, out, kit = start(script, values, "cell, out, w and l in um, ng optional")
    ng = args.count("ng", 1, 1)
    finger = kit_nm(kit[f"{pcell}_minW"])
    w = args.size("w", ng * finger, note=f" ({finger / 1000:g} um per gate)" if ng > 1 else "")
    l = args.size("l", kit_nm(kit[f"{pcell}_minL"]))

    # PCell
    ly, cell = draw(script, name, pcell, {"w": um(w), "l": um(l), "ng": ng})

    # Gate contact
    strips = sorted(boxes(ly, cell, METAL1), key=lambda s: s.left)
    gate = gate_contact(ly, cell, kit)
    if gate is None or len(strips) != ng + 1:
        fail(script, f"expected {ng} gates and {ng + 1} Metal1 strips from {pcell}", code=1)

    # Terminal labels
    # The strips alternate S, D, S from the left, so D is the strip at the larger x for ng = 1. With
    # more fingers only the first S and D strips are labelled and the rest are left to the tiler.
    merge(ly, cell, METAL1)
    label(script, ly, cell, "S", METAL1, strips[0].center())
    label(script, ly, cell, "D", METAL1, strips[1].center())
    label(script, ly, cell, "G", METAL1, gate.center())
    write(ly, out)


def tap(script, values, pcell):
    """A ptap1 or ntap1 leaf with its TAP label."""
    args, name, out, kit = start(script, values, "cell, out, w and l in um")
    w = args.size("w", kit_nm(kit[f"{pcell}_minLW"]))
    l = args.size("l", kit_nm(kit[f"{pcell}_minLW"]))

    # PCell
    ly, cell = draw(script, name, pcell, {"w": um(w), "l": um(l)})

    # Terminal label
    merge(ly, cell, METAL1)
    metal = boxes(ly, cell, METAL1)
    if len(metal) != 1:
        fail(script, f"expected one Metal1 plate, found {len(metal)}", code=1)
    label(script, ly, cell, "TAP", METAL1, metal[0].center())
    write(ly, out)
