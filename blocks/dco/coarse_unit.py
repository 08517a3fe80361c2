#!/usr/bin/env python3
# ------------------------------------------------------------------------
# coarse_unit.py  hand calculation of one coarse bank unit
# ------------------------------------------------------------------------
"""On capacitance and bottom-plate capacitance of one coarse_bank unit.

The unit is drawn from the generator's design values (caparray.Unit and
the device constants) with sizes.toml, never from a built GDS. Wiring is
counted with the rules of Magic's extraction, taken from the nominal
variant of the kit's Magic technology file, and the MIM and the switch
come from the kit's model files at the typical corner. The same wiring at
the file's high and low variants gives its corner factors. See the document
"Coarse bank unit" for the method.

    python3 blocks/dco/coarse_unit.py            # print every term
    python3 blocks/dco/coarse_unit.py --factors  # wiring at the high and low variants
"""

import argparse
import ast
import collections
import math
import os
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bank_schematics import SIZES, SizeError, load_sizes  # noqa: E402

from nilgiri import caparray, device, tech  # noqa: E402
from nilgiri.cell import LayoutError, new_layout  # noqa: E402
from nilgiri.route import PAD_LENGTH, PAD_WIDTH  # noqa: E402

BITS        = 5
RATIO_LEAST = 0.70
RATIO_MOST  = 1.45

# Magic spreads an edge's fringe over the distance d from the edge as
# (2/pi) atan(m d), with m = FRINGE_MULT times the pair's area value. The
# constant is compiled into Magic (extract/ExtTech.c), not read from the
# technology file.
FRINGE_MULT = 0.02

PLANES = {"diff": 2, "poly": 2, "li": 3, "m1": 4, "m2": 5, "m3": 6, "m4": 7}
METALS = {"metal1": "m1", "metal2": "m2", "metal3": "m3", "metal4": "m4", "locali": "li"}

NODE, N_NET, VSS, GATE, BIT, NEIGHBOUR, SUBSTRATE = (
    "plate", "N", "VSS", "gate", "bit lines", "neighbour plates", "substrate")

Rect = collections.namedtuple("Rect", "layer net x0 y0 x1 y1")


class HandError(ValueError):
    """A kit file or a size that the hand calculation cannot use."""


# ------------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------------
def kit(pdk_root=None):
    """Paths of the Magic technology file and the combined model library."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise HandError("PDK_ROOT is not set")
    libs = pathlib.Path(pdk_root) / "sky130A" / "libs.tech"
    paths = {"tech": libs / "magic" / "sky130A.tech", "combined": libs / "combined"}
    for name, path in paths.items():
        if not path.exists():
            raise HandError(f"no {name} file at {path}")
    return paths


def _read(path):
    try:
        return pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise HandError(f"cannot read {path}: {error}") from None


# ------------------------------------------------------------------------
# Magic's extract section, by variant
# ------------------------------------------------------------------------
Rules = collections.namedtuple("Rules", "area perimeter sidewall overlap sideoverlap halo")

# A variant is read as Magic reads the style ngspice(name). The kit lists
# (lrhc) and (lrlc) beside (hrhc) and (hrlc) in its capacitance sections, so
# one name of each pair stands for both.
VARIANTS = {"nominal": "()", "high": "(hrhc)", "low": "(hrlc)"}

# layer words for each count of words after the keyword
FORMS = {
    "defaultareacap":     {3: 2, 5: 4},
    "defaultperimeter":   {3: 2, 5: 4},
    "defaultoverlap":     {5: 4},
    "defaultsideoverlap": {5: 4},
    "defaultsidewall":    {3: 2, 4: 2},
    "sidehalo":           {1: 0},
}

NEEDED = {
    "area":        ["li", "m1", "m2", "m3"],
    "perimeter":   ["li", "m1", "m2", "m3"],
    "sidewall":    ["li", "m1", "m2", "m3"],
    "overlap":     [("m4", "m3"), ("m3", "m2"), ("m3", "m1"), ("m3", "li"), ("m3", "poly"),
                    ("m3", "diff"), ("m2", "m1"), ("m1", "li"), ("li", "diff")],
    "sideoverlap": [("m3", "m4"), ("m4", "m3"), ("m3", "m2"), ("m2", "m3"), ("m3", "m1"),
                    ("m1", "m3"), ("m2", "m1"), ("m1", "m2")],
}


def _layer(types, plane):
    if plane in METALS:
        return METALS[plane]
    if plane == "active":
        return "poly" if "poly" in types else "diff"
    return None


def _number(word):
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) and value >= 0 else None


def extract_statements(path):
    """[(variant names or None, key, numbers)] of the first extract style."""
    text = _read(path)
    section = re.search(r"(?ms)^extract\s*$(.*?)^end\s*$", text)
    if not section:
        raise HandError(f"{path}: no extract section")
    found = []
    names = None
    styles = 0
    for number, line in enumerate(section[1].splitlines(), start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        key = words[0]
        if key == "style":
            styles += 1
            if styles > 1:
                break
            continue
        if key == "variants":
            names = set("".join(words[1:]).split(","))
            continue
        if key not in FORMS:
            continue
        layers = FORMS[key].get(len(words) - 1)
        numbers = [None] if layers is None else [_number(word) for word in words[1 + layers:]]
        if None in numbers:
            raise HandError(f"{path}: cannot read line {number} of the extract section: "
                            f"{line.strip()!r}")
        found.append((names, tuple(words[:1 + layers]), tuple(numbers)))
    return found


def statements(path, variant="nominal"):
    """{(keyword, layer words...): numbers} as Magic reads them for one variant."""
    if variant not in VARIANTS:
        raise HandError(f"unknown variant {variant!r}, not one of {', '.join(VARIANTS)}")
    name = VARIANTS[variant]
    chosen = {}
    own = 0
    for names, key, numbers in extract_statements(path):
        if names is None or "*" in names or name in names:
            chosen[key] = numbers
            if names and name in names and key[0] != "sidehalo":
                own += 1
    if not own:
        raise HandError(f"{path}: the extract section has no capacitances under variants "
                        f"naming {name} ({variant})")
    return chosen


def magic_rules(path, variant="nominal"):
    """Area, perimeter, sidewall, overlap and sideoverlap values (aF, um)."""
    area, perimeter, sidewall, overlap, sideoverlap = {}, {}, {}, {}, {}
    halo = None
    for (keyword, *layers), numbers in statements(path, variant).items():
        if keyword == "sidehalo":
            halo = numbers[0]
        elif keyword in ("defaultareacap", "defaultperimeter") and len(layers) == 2:
            layer = _layer(*layers)
            if layer:
                table = area if keyword == "defaultareacap" else perimeter
                table[layer] = numbers[0]
        elif keyword == "defaultsidewall":
            layer = _layer(*layers)
            if layer:
                sidewall[layer] = (numbers[0], numbers[1] if len(numbers) > 1 else 0.0)
        elif keyword in ("defaultoverlap", "defaultsideoverlap"):
            pair = (_layer(*layers[:2]), _layer(*layers[2:]))
            if all(pair):
                table = overlap if keyword == "defaultoverlap" else sideoverlap
                table[pair] = numbers[0]
    found = {"area": area, "perimeter": perimeter, "sidewall": sidewall,
             "overlap": overlap, "sideoverlap": sideoverlap}
    for kind, keys in NEEDED.items():
        for key in keys:
            if key not in found[kind]:
                raise HandError(f"{path}: the {variant} variant has no {kind} value for {key}")
    if not halo:
        raise HandError(f"{path}: the extract section has no sidehalo")
    return Rules(area, perimeter, sidewall, overlap, sideoverlap, halo)


# ------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)")


def spice_params(paths):
    """name -> expression of every .param in the files (MC terms dropped)."""
    found = {}
    for path in paths:
        lines = _read(path).splitlines()
        inside = False
        for line in lines:
            stripped = line.strip()
            if stripped.lower().startswith(".param"):
                inside, stripped = True, stripped[6:]
            elif stripped.startswith("+") and inside:
                stripped = stripped[1:]
            elif not stripped or stripped.startswith("*"):
                continue
            else:
                inside = False
                continue
            for name, value in ASSIGNMENT.findall(stripped.split(";")[0]):
                found.setdefault(name, value.strip("{}"))
    return found


def evaluate(expression, params, seen=()):
    """Value of a parameter expression of + - * / and names."""
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise HandError(f"cannot read the expression {expression!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult,
                                                                ast.Div)):
            left, right = value(node.left), value(node.right)
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right,
                    ast.Div: left / right if right else math.nan}[type(node.op)]
        if isinstance(node, ast.Name):
            if node.id in seen or node.id not in params:
                raise HandError(f"the model parameter {node.id} is not defined")
            return evaluate(params[node.id], params, seen + (node.id,))
        raise HandError(f"cannot evaluate {expression!r}")

    result = value(tree)
    if not math.isfinite(result):
        raise HandError(f"{expression!r} is not a finite number")
    return result


FIXED = {"corner_factor": "1", "MC_PR_SWITCH": "0", "MC_MM_SWITCH": "0",
         "process_mc_factor": "1", "mismatch_factor": "1"}


def mim_model(combined):
    """sky130_fd_pr__cap_mim_m3_1 at the nominal capacitor corner."""
    models = combined / "continuous" / "models_capacitors.spice"
    body = re.search(r"(?s)\.subckt\s+sky130_fd_pr__cap_mim_m3_1\b(.*?)\.ends", _read(models))
    shape = (r"wc\s*=\s*\{w\+sw_cap_mim_dw\*1e6\}.*lc\s*=\s*\{l\+sw_cap_mim_dw\*1e6\}"
             r".*carea\s*=\s*\{sw_cap_mim_ca\*wc\*lc")
    if not body or not re.search(shape, body[1], re.S):
        raise HandError(f"{models}: cap_mim_m3_1 is not C = ca (w + dw)(l + dw)")
    params = {**spice_params([combined / "continuous" / "parameters_cap_nom.spice"]), **FIXED}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        if name not in params:
            raise HandError(f"parameters_cap_nom.spice has no {name}")
    return {"ca": evaluate(params["sw_cap_mim_ca"], params) * 1e15,
            "dw": evaluate(params["sw_cap_mim_dw"], params) * 1e6}


def switch_model(combined, w, l):
    """Junction and overlap values of the switch's nfet_01v8_lvt bin at tt."""
    models = combined / "continuous" / "models_fet.spice"
    text = _read(models)
    body = re.search(r"(?s)\.subckt\s+sky130_fd_pr__nfet_01v8_lvt\s(.*?)\.ends", text)
    name = re.search(r"(?m)^M\S*\s+d\s+g\s+s\s+b\s+(\w+)", body[1]) if body else None
    if not name:
        raise HandError(f"{models}: no nfet_01v8_lvt device line")
    chosen = None
    for block in re.finditer(rf"(?m)^\.model\s+{name[1]}\.\d+\s+nmos\s*\n((?:\+.*\n?)+)",
                             body[1]):
        lines = (line.lstrip("+") for line in block[1].splitlines())
        params = dict(ASSIGNMENT.findall(" ".join(lines)))
        try:
            bounds = [float(params[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax")]
        except (KeyError, ValueError):
            raise HandError(f"{models}: a bin of {name[1]} has no size bounds") from None
        if bounds[0] <= l < bounds[1] and bounds[2] <= w < bounds[3]:
            chosen = {key: value.strip("{}") for key, value in params.items()}
            break
    if chosen is None:
        raise HandError(f"{models}: no bin of {name[1]} holds W = {w} um, L = {l} um")
    continuous = combined / "continuous"
    params = {**spice_params([continuous / "parameters_fet_tt.spice",
                              continuous / "models_global.spice"]), **chosen, **FIXED}
    found = {}
    for key in ("cjs", "cjsws", "cjswgs", "cgdo", "dwc"):
        if key not in chosen:
            raise HandError(f"{models}: the bin of {name[1]} has no {key}")
        found[key] = evaluate(chosen[key], params)
    found["dwj"] = evaluate(chosen["dwj"], params) if "dwj" in chosen else found["dwc"]
    return {"cj": found["cjs"] * 1e3, "cjsw": found["cjsws"] * 1e9,
            "cjswg": found["cjswgs"] * 1e9, "cgdo": found["cgdo"] * 1e9,
            "dwc": found["dwc"] * 1e6, "dwj": found["dwj"] * 1e6}


# ------------------------------------------------------------------------
# The unit as drawn by the generator
# ------------------------------------------------------------------------
def _cut_span(low, high, size, pitch):
    count = int((high - low - size + 1e-9) // pitch + 1)
    span = count * pitch - (pitch - size)
    start = tech.snap(low + (high - low - span) / 2)
    return start, tech.snap(start + span)


def _switch(unit):
    """Diffusion, poly, li and met1 straps of the switch, in the unit's frame."""
    dx, dy = unit.fet_offset
    params = unit.fet.params
    finger, l, gates = params["finger"], params["l"], params["gates"]
    fingers = len(gates)
    right = tech.snap(2 * device.SD_END + fingers * l + (fingers - 1) * device.SD_MID)
    half = tech.snap(tech.LICON_SIZE / 2 + tech.MET1_ENCLOSE_MCON)
    shapes = []

    def add(layer, net, x0, y0, x1, y1):
        shapes.append(Rect(layer, net, x0 + dx, y0 + dy, x1 + dx, y1 + dy))

    # diffusion between the gates, source first
    edges = [0.0] + [x for gate in gates for x in (gate, gate + l)] + [right]
    for index in range(fingers + 1):
        add("diff", VSS if index % 2 == 0 else NODE, edges[2 * index], 0.0,
            edges[2 * index + 1], finger)

    # contact columns, li and straps
    c0, c1 = _cut_span(tech.DIFF_ENCLOSE_LICON_END, finger - tech.DIFF_ENCLOSE_LICON_END,
                       tech.LICON_SIZE, device.LICON_PITCH)
    l0, l1 = tech.snap(c0 - device.LI_END), tech.snap(c1 + device.LI_END)
    m0, m1 = _cut_span(l0, l1, tech.MCON_SIZE, device.MCON_PITCH)
    source_bottom = unit.source.bottom - dy
    drain_top = unit.drain.top - dy
    for index in range(fingers + 1):
        x = (gates[index] - tech.LICON_SPACE_GATE - tech.LICON_SIZE if index < fingers
             else gates[-1] + l + tech.LICON_SPACE_GATE)
        x = tech.snap(x)
        xc = x + tech.LICON_SIZE / 2
        if index % 2 == 0:
            add("li", VSS, x, l0, x + tech.LICON_SIZE, l1)
            add("m1", VSS, xc - half, source_bottom, xc + half, m1 + tech.MET1_ENCLOSE_MCON_END)
        else:
            add("li", NODE, x, l0, x + tech.LICON_SIZE, l1)
            add("m1", NODE, xc - half, m0 - tech.MET1_ENCLOSE_MCON_END, xc + half, drain_top)

    # gate poly, its contact and the body tap
    gate_y = unit.gate.center().y - dy
    licon_y0 = tech.snap(gate_y - tech.LICON_SIZE / 2)
    bar_top = licon_y0 + tech.LICON_SIZE + tech.POLY_ENCLOSE_LICON
    bar_bottom = licon_y0 - tech.POLY_ENCLOSE_LICON
    for x in gates:
        add("poly", GATE, x, -tech.POLY_EXTEND_DIFF, x + l, bar_top)
    add("poly", GATE, gates[0], bar_bottom, gates[-1] + l, bar_top)
    first = tech.snap(gates[0] + l / 2 - tech.LICON_SIZE / 2)
    last = tech.snap(gates[-1] + l / 2 + tech.LICON_SIZE / 2)
    grow = tech.LI_ENCLOSE_LICON_END
    add("li", GATE, first - grow, licon_y0 - grow, last + grow, licon_y0 + tech.LICON_SIZE + grow)
    tap_y = unit.body.center().y - dy
    add("diff", VSS, 0.0, tap_y - device.TAP_HEIGHT / 2, right, tap_y + device.TAP_HEIGHT / 2)
    inset = tech.DIFF_ENCLOSE_LICON_END
    row = tech.snap(tap_y - tech.LICON_SIZE / 2)
    add("li", VSS, inset - grow, row - grow, right - inset + grow, row + tech.LICON_SIZE + grow)
    return shapes


def unit_shapes(sizes):
    """The unit's conductors, in um from its capm's lower-left corner."""
    mim, switch = sizes["coarse.mim"], sizes["coarse.switch"]
    try:
        unit = caparray.Unit(new_layout(), "coarse_unit", mim["w"], mim["l"],
                             (switch["w"], switch["l"], switch["nf"]), BITS)
    except LayoutError as error:
        raise HandError(f"the generator refuses the sizes: {error}") from None
    w, l = mim["w"], mim["l"]
    frame = unit.frame
    grow = tech.MET3_ENCLOSE_CAPM
    plate_bottom = tech.snap(-tech.CAPM_SPACE_VIA2 - tech.VIA2_SIZE - tech.MET3_ENCLOSE_VIA2)
    pad = unit.mim.find_pin("BOT").box
    stub = (unit.stub_x - PAD_WIDTH / 2,
            min(pad.center().y, unit.drain_y - PAD_LENGTH / 2),
            unit.stub_x + PAD_WIDTH / 2,
            max(pad.center().y, unit.drain_y + PAD_LENGTH / 2))
    gate, source, vss = unit.gate, unit.source, unit.vss_line
    spine = caparray.SPINE_WIDTH / 2
    strap = caparray.STRAP_WIDTH / 2
    shapes = [
        Rect("m3", NODE, -grow, plate_bottom, w + grow, l + grow),
        Rect("m2", NODE, pad.left, pad.bottom, pad.right, pad.top),
        Rect("m2", NODE, *stub),
        Rect("m1", NODE, unit.drain.left, unit.drain.bottom, unit.drain.right, unit.drain.top),
        Rect("m1", GATE, gate.left, gate.bottom, unit.tracks[-1] + PAD_LENGTH / 2, gate.top),
        Rect("m1", VSS, source.left, source.bottom, source.right, source.top),
        Rect("m1", VSS, source.left, vss.bottom, source.left + device.BUS_WIDTH, source.top),
        Rect("m1", VSS, unit.body.left, unit.body.bottom, unit.body.right, unit.body.top),
        Rect("m1", VSS, frame.left, vss.bottom, frame.right, vss.top),
        Rect("m4", N_NET, 0.0, 0.0, w, l),
        Rect("m4", N_NET, frame.left, l / 2 - strap, frame.right, l / 2 + strap),
        Rect("m4", N_NET, frame.left, frame.bottom, frame.left + spine, frame.top),
        Rect("m4", N_NET, frame.right - spine, frame.bottom, frame.right, frame.top),
    ]
    shapes += [Rect("m2", BIT, x - PAD_WIDTH / 2, frame.bottom, x + PAD_WIDTH / 2, frame.top)
               for x in unit.tracks]
    shapes += _switch(unit)
    figures = {"w": w, "l": l, "pitch_x": unit.pitch_x, "pitch_y": unit.pitch_y,
               "plate": shapes[0], "tracks": list(unit.tracks),
               "switch_w": switch["w"], "switch_l": switch["l"],
               "fingers": switch["nf"],
               "gates": [(round(x + unit.fet_offset[0], 4),
                          round(x + unit.fet_offset[0] + unit.fet.params["l"], 4))
                         for x in unit.fet.params["gates"]]}
    return [Rect(*(round(v, 4) if isinstance(v, float) else v for v in s)) for s in shapes], figures


def neighbourhood(shapes, pitch_x, pitch_y):
    """The unit with its eight neighbours, whose plates and gates are other nets."""
    placed = []
    for row in (-1, 0, 1):
        for col in (-1, 0, 1):
            own = row == 0 and col == 0
            for shape in shapes:
                net = shape.net
                if not own and net == NODE:
                    net = NEIGHBOUR
                elif not own and net == GATE:
                    net = BIT
                dx, dy = col * pitch_x, row * pitch_y
                placed.append(Rect(shape.layer, net, round(shape.x0 + dx, 4),
                                   round(shape.y0 + dy, 4), round(shape.x1 + dx, 4),
                                   round(shape.y1 + dy, 4)))
    return placed


# ------------------------------------------------------------------------
# Rectangles
# ------------------------------------------------------------------------
def _cells(rects):
    """Coordinate-compressed cells of a union: (xs, ys, set of filled cells)."""
    xs = sorted({v for r in rects for v in (r.x0, r.x1)})
    ys = sorted({v for r in rects for v in (r.y0, r.y1)})
    filled = set()
    for i in range(len(xs) - 1):
        xm = (xs[i] + xs[i + 1]) / 2
        for j in range(len(ys) - 1):
            ym = (ys[j] + ys[j + 1]) / 2
            if any(r.x0 < xm < r.x1 and r.y0 < ym < r.y1 for r in rects):
                filled.add((i, j))
    return xs, ys, filled


def merged(shapes):
    """Each layer and net's union as disjoint rectangles, and its outline edges."""
    groups = collections.defaultdict(list)
    for shape in shapes:
        groups[(shape.layer, shape.net)].append(shape)
    rects, edges = [], []
    for (layer, net), group in groups.items():
        xs, ys, filled = _cells(group)
        for i, j in sorted(filled):
            rects.append(Rect(layer, net, xs[i], ys[j], xs[i + 1], ys[j + 1]))
        # edges: (layer, net, axis, position, low, high, outward)
        for i, j in filled:
            for di, dj, axis, position, low, high, outward in (
                    (-1, 0, "x", xs[i], ys[j], ys[j + 1], -1),
                    (1, 0, "x", xs[i + 1], ys[j], ys[j + 1], 1),
                    (0, -1, "y", ys[j], xs[i], xs[i + 1], -1),
                    (0, 1, "y", ys[j + 1], xs[i], xs[i + 1], 1)):
                if (i + di, j + dj) not in filled:
                    edges.append((layer, net, axis, position, low, high, outward))
    return rects, edges


def _area(box, rects):
    """Area of box, and of the part of box covered by the union of rects."""
    x0, y0, x1, y1 = box
    clipped = [Rect("", "", max(r.x0, x0), max(r.y0, y0), min(r.x1, x1), min(r.y1, y1))
               for r in rects]
    clipped = [r for r in clipped if r.x0 < r.x1 and r.y0 < r.y1]
    total = (x1 - x0) * (y1 - y0)
    if not clipped:
        return total, 0.0
    xs, ys, filled = _cells(clipped)
    covered = sum((xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j]) for i, j in filled)
    return total, covered


def _between(low, high):
    return lambda layer: min(PLANES[low], PLANES[high]) < PLANES[layer] < max(PLANES[low],
                                                                                PLANES[high])


def _spread(m, d0, d1):
    return 2 / math.pi * (math.atan(m * d1) - math.atan(m * d0))


def _minus(span, holes):
    """Parts of the interval span outside the union of the intervals holes."""
    parts = [span]
    for h0, h1 in holes:
        parts = [piece for p0, p1 in parts
                 for piece in ((p0, min(p1, h0)), (max(p0, h1), p1)) if piece[0] < piece[1]]
    return parts


# ------------------------------------------------------------------------
# Magic's rules on the unit
# ------------------------------------------------------------------------
def _mult(rules, a, b):
    value = rules.overlap.get((a, b)) or rules.overlap.get((b, a)) or 0.0
    return FRINGE_MULT * value


def _outside(edge, rect, halo):
    """Along-edge span and distance span of rect beyond the edge, or None."""
    _, _, axis, position, low, high, outward = edge
    if axis == "x":
        along, across = (rect.y0, rect.y1), (rect.x0, rect.x1)
    else:
        along, across = (rect.x0, rect.x1), (rect.y0, rect.y1)
    d = sorted(((across[0] - position) * outward, (across[1] - position) * outward))
    if d[1] <= 1e-9 or d[0] >= halo or along[1] <= low or along[0] >= high:
        return None
    return max(along[0], low), min(along[1], high), max(d[0], 0.0), d[1]


def _edge_terms(edge, rects, rules, node_side):
    """Sidewall, fringe and substrate fringe of one outline edge, in aF by net.

    On the node's side every other net is credited; on another net's side
    only its fringe onto the node's shapes counts, credited to that net.
    """
    layer, net, _, _, low, high, _ = edge
    halo = rules.halo
    near = [(rect, span) for rect in rects
            if (span := _outside(edge, rect, halo)) is not None]
    cuts = sorted({low, high} | {v for _, span in near for v in span[:2]})
    terms = collections.Counter()
    for s0, s1 in zip(cuts, cuts[1:]):
        middle, length = (s0 + s1) / 2, s1 - s0
        over = [(rect, span[2], span[3]) for rect, span in near if span[0] < middle < span[1]]
        blockers = [(d0, rect) for rect, d0, _ in over if rect.layer == layer and d0 > 1e-9]
        blocker = min(blockers, key=lambda item: item[0]) if blockers else None
        reach = blocker[0] if blocker else halo

        # sidewall to the nearest shape on the same layer
        if node_side and blocker and blocker[1].net != net and layer in rules.sidewall:
            value, offset = rules.sidewall[layer]
            terms[(blocker[1].net, "sidewall")] += value * length / (blocker[0] + offset)

        # fringe onto other planes, less the shadow of the planes between
        for rect, d0, d1 in over:
            if PLANES[rect.layer] == PLANES[layer] or d0 >= reach:
                continue
            if (rect.net == NODE) == node_side:
                continue
            value = rules.sideoverlap.get((layer, rect.layer), 0.0)
            if not value:
                continue
            between = _between(layer, rect.layer)
            shadow = [(a, b) for other, a, b in over if between(other.layer)]
            m = _mult(rules, layer, rect.layer)
            part = sum(_spread(m, a, b) for a, b in _minus((d0, min(d1, reach)), shadow))
            terms[(rect.net if node_side else net, "fringe")] += value * length * part

        # perimeter to substrate, less what a blocker and lower shapes take
        if node_side and layer in rules.perimeter:
            m = FRINGE_MULT * rules.area[layer]
            whole = _spread(m, 0.0, reach) if blocker else 1.0
            below = [(d0, d1) for rect, d0, d1 in over if PLANES[rect.layer] < PLANES[layer]]
            free = sum(_spread(m, a, b) for a, b in _minus((0.0, reach), below))
            taken = _spread(m, 0.0, reach) - free
            terms[(SUBSTRATE, "perimeter")] += rules.perimeter[layer] * length * (whole - taken)
    return terms


def wiring(shapes, rules):
    """Capacitance from the node to every other net, aF by (net, kind)."""
    rects, edges = merged(shapes)
    node = [rect for rect in rects if rect.net == NODE]
    terms = collections.Counter()

    # area terms
    for own in node:
        box = (own.x0, own.y0, own.x1, own.y1)
        lower = [r for r in rects if PLANES[r.layer] < PLANES[own.layer]]
        if own.layer in rules.area:
            total, covered = _area(box, lower)
            terms[(SUBSTRATE, "area")] += rules.area[own.layer] * (total - covered)
        for other in rects:
            if other.net == NODE or PLANES[other.layer] == PLANES[own.layer]:
                continue
            window = (max(own.x0, other.x0), max(own.y0, other.y0),
                      min(own.x1, other.x1), min(own.y1, other.y1))
            if window[0] >= window[2] or window[1] >= window[3]:
                continue
            upper, lower_layer = sorted((own.layer, other.layer), key=PLANES.get, reverse=True)
            value = rules.overlap.get((upper, lower_layer), 0.0)
            between = _between(own.layer, other.layer)
            total, covered = _area(window, [r for r in rects if between(r.layer)])
            terms[(other.net, "area")] += value * (total - covered)

    # edge terms, from the node's outline and from every other outline near it
    reach = rules.halo
    for edge in edges:
        if edge[1] == NODE:
            terms.update(_edge_terms(edge, rects, rules, node_side=True))
        elif any(_outside(edge, rect, reach) for rect in node):
            terms.update(_edge_terms(edge, rects, rules, node_side=False))
    return terms


# ------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------
def _drain(shapes, model, finger, gates):
    """Junction and gate overlap of the switch's drain regions, in fF."""
    regions = [s for s in shapes if s.layer == "diff" and s.net == NODE]
    area = sum((s.x1 - s.x0) * (s.y1 - s.y0) for s in regions)
    perimeter = sum(2 * ((s.x1 - s.x0) + (s.y1 - s.y0)) for s in regions)
    edges = sum(1 for s in regions for x0, x1 in gates
                if abs(x1 - s.x0) < 1e-6 or abs(s.x1 - x0) < 1e-6)
    junction_width = edges * (finger - 2 * model["dwj"])
    return {"ad": area, "pd": perimeter, "gate_edges": edges,
            "junction_area": model["cj"] * area,
            "junction_perimeter": model["cjsw"] * (perimeter - junction_width),
            "junction_gate_edge": model["cjswg"] * junction_width,
            "gate_overlap": model["cgdo"] * edges * (finger - 2 * model["dwc"])}


def _sizes(path):
    try:
        return load_sizes(path)
    except SizeError as error:
        raise HandError(str(error)) from None


def hand(sizes_path=SIZES, pdk_root=None):
    """Every term of the unit's on capacitance and bottom-plate capacitance (fF)."""
    sizes = _sizes(sizes_path)
    paths = kit(pdk_root)
    rules = magic_rules(paths["tech"])
    mim = mim_model(paths["combined"])
    shapes, figures = unit_shapes(sizes)
    finger = figures["switch_w"] / figures["fingers"]
    switch = switch_model(paths["combined"], finger, figures["switch_l"])
    terms = wiring(neighbourhood(shapes, figures["pitch_x"], figures["pitch_y"]), rules)
    w, l, ca, dw = figures["w"], figures["l"], mim["ca"], mim["dw"]

    result = {"figures": figures, "mim_model": mim, "switch_model": switch,
              "wiring_af": dict(terms)}
    result["mim_area"] = ca * w * l
    result["mim_perimeter"] = ca * dw * (w + l)
    result["mim_corner"] = ca * dw * dw
    result["mim"] = result["mim_area"] + result["mim_perimeter"] + result["mim_corner"]
    result["n_wiring"] = sum(v for (net, _), v in terms.items() if net == N_NET) / 1000
    result["on"] = result["mim"] + result["n_wiring"]

    drain = _drain(shapes, switch, finger, figures["gates"])
    result["drain"] = drain
    result["plate_wiring"] = sum(v for (net, _), v in terms.items() if net != N_NET) / 1000
    result["junction"] = (drain["junction_area"] + drain["junction_perimeter"]
                          + drain["junction_gate_edge"])
    result["cp"] = result["plate_wiring"] + result["junction"] + drain["gate_overlap"]
    result["off"] = result["on"] * result["cp"] / (result["on"] + result["cp"])
    return result


def compare(name, hand_ff, extracted_ff, least=RATIO_LEAST, most=RATIO_MOST):
    """Extracted over hand; raises HandError outside least to most."""
    for label, value in (("hand", hand_ff), ("extracted", extracted_ff)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise HandError(f"{name}: the {label} figure {value!r} is not a positive number")
    ratio = extracted_ff / hand_ff
    if not least <= ratio <= most:
        raise HandError(f"{name}: extracted {extracted_ff:.4g} fF over hand {hand_ff:.4g} fF "
                        f"is {ratio:.3f}, outside {least} to {most}")
    return ratio


def bench_figures(figures):
    """On and bottom-plate capacitance (fF) from the coarseunit bench's figures."""
    found = []
    for name in ("on_ff", "cp_ff"):
        if name not in figures:
            raise HandError(f"the coarseunit bench printed no {name}")
        found.append(figures[name])
    return tuple(found)


# ------------------------------------------------------------------------
# Corner factors of the wiring
# ------------------------------------------------------------------------
KINDS  = ("area", "fringe", "sidewall", "perimeter")
NETS   = (N_NET, VSS, GATE, BIT, NEIGHBOUR, SUBSTRATE)
GROUPS = ("total", "AC ground") + NETS + KINDS


def _member(group, net, kind):
    if group == "total":
        return True
    if group == "AC ground":
        return net != N_NET
    return group in (net, kind)


def wiring_ratios(tech_path=None, sizes_path=SIZES):
    """{group: {"nominal_ff", "high", "low"}} of the unit's wiring, ratios to nominal.

    Groups with no nominal wiring are left out. The MIM, the junction and the
    gate overlap are not wiring and are not counted.
    """
    tech_path = tech_path or kit()["tech"]
    shapes, figures = unit_shapes(_sizes(sizes_path))
    placed = neighbourhood(shapes, figures["pitch_x"], figures["pitch_y"])
    terms = {variant: wiring(placed, magic_rules(tech_path, variant)) for variant in VARIANTS}
    result = {}
    for group in GROUPS:
        sums = {variant: sum(value for (net, kind), value in found.items()
                             if _member(group, net, kind))
                for variant, found in terms.items()}
        if sums["nominal"] <= 0:
            if group == "total":
                raise HandError(f"{tech_path}: the unit has no nominal wiring")
            continue
        result[group] = {"nominal_ff": sums["nominal"] / 1000,
                         "high": sums["high"] / sums["nominal"],
                         "low": sums["low"] / sums["nominal"]}
    return result


def wiring_factors(tech_path=None, sizes_path=SIZES):
    """{"tt": 1.0, "ss_hot": high, "ff_cold": low} for the unit's nominal wiring."""
    total = wiring_ratios(tech_path, sizes_path)["total"]
    return {"tt": 1.0, "ss_hot": total["high"], "ff_cold": total["low"]}


# ------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------
def report(result):
    lines = []
    figures = result["figures"]
    lines.append(f"unit: MIM {figures['w']} x {figures['l']} um, pitch {figures['pitch_x']} x "
                 f"{figures['pitch_y']} um, tracks {figures['tracks']}")
    mim = result["mim_model"]
    lines.append(f"MIM model: ca = {mim['ca']:.4g} fF/um2, dw = {mim['dw']:.4g} um")
    for key in ("mim_area", "mim_perimeter", "mim_corner", "mim", "n_wiring", "on"):
        lines.append(f"  {key:22s} {result[key]:8.4f} fF")
    by_net = collections.defaultdict(float)
    for (net, kind), value in sorted(result["wiring_af"].items()):
        lines.append(f"  {net:18s} {kind:10s} {value / 1000:8.4f} fF")
        by_net[net] += value / 1000
    for net, value in sorted(by_net.items()):
        lines.append(f"  total {net:18s} {value:8.4f} fF")
    switch = result["switch_model"]
    lines.append("switch model: " + ", ".join(f"{k} = {v:.4g}" for k, v in switch.items()))
    for key, value in result["drain"].items():
        lines.append(f"  {key:22s} {value:8.4f}")
    for key in ("plate_wiring", "junction", "cp", "off"):
        lines.append(f"  {key:22s} {result[key]:8.4f} fF")
    return "\n".join(lines)


def factor_report(ratios):
    lines = [f"{'group':20s} {'nominal':>9s} {'high':>7s} {'low':>7s}"]
    for group, row in ratios.items():
        lines.append(f"{group:20s} {row['nominal_ff']:6.4f} fF {row['high']:7.4f} "
                     f"{row['low']:7.4f}")
    total = ratios["total"]
    lines.append(f"factors: tt 1.0, ss_hot {total['high']:.4f}, ff_cold {total['low']:.4f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand calculation of one coarse bank unit.")
    parser.add_argument("sizes", nargs="?", type=pathlib.Path, default=SIZES)
    parser.add_argument("--factors", action="store_true",
                        help="print the wiring's ratios at the high and low variants")
    parser.add_argument("--tech", type=pathlib.Path,
                        help="Magic technology file in place of the kit's")
    args = parser.parse_args(argv)
    try:
        if args.factors:
            print(factor_report(wiring_ratios(args.tech, args.sizes)))
        else:
            print(report(hand(args.sizes)))
    except HandError as error:
        print(f"coarse_unit.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
