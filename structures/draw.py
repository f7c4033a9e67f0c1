"""draw.py -- draws the wire structures of stray-ledger into tests/cases/CELL.gds.

Synopsis:  $PYTHON_EXE structures/draw.py [-o DIR] [-length UM] [CELL ...]

Options:
  -o DIR       folder for the GDS files (default tests/cases beside this script's parent)
  -length UM   the structure's run length instead of its drawn one (for a shorter copy;
               never for the committed files)
  CELL         structures to draw (default: all in STRUCTURES)

Each structure is one cell in one file. Each net carries a label with its name on its
metal, each terminal a label NET.drv or NET.lK (load K, from 1), and long runs labels
NET.sK every PITCH_UM or less, so that Magic's resistance extraction puts nodes along
them. A text on layer 235/0 (the cell's annotation) names the cells placed at the
terminals for extraction and playback.

The output is byte for byte the same on every run: GDS timestamps are not written and
shapes are written in a fixed order.

Example:  $PYTHON_EXE structures/draw.py line_m1
"""

import math
import os
import sys

import klayout.db as db

DBU = 0.001            # um per database unit: sky130's 1 nm grid
PITCH_UM = 10.0        # the greatest distance between two labels along a run, um

# sky130 GDS layer/datatype pairs (drawing, label)
LAYERS = {
    "met1": ((68, 20), (68, 5)),
    "met2": ((69, 20), (69, 5)),
    "via1": ((68, 44), None),
}
VIA1 = 0.15            # via1 cut, um (square)
VIA1_PAD = 0.06        # metal enclosure drawn around a via1 cut on both metals, um
ANNOTATION = (235, 0)


def run_labels(net, layer, a0, a1, c, first=1, vertical=False):
    """Labels NET.sK along a straight run from a0 to a1 (along x at y = c, or along y at
    x = c when VERTICAL), at most PITCH_UM apart, both ends included, numbered from FIRST;
    returns the labels and the next number."""
    labels = []
    n = max(1, int(math.ceil(abs(a1 - a0) / PITCH_UM)))
    k = first
    for i in range(n + 1):
        a = a0 + (a1 - a0) * i / n
        labels.append((f"{net}.s{k}", layer, c, a) if vertical else (f"{net}.s{k}", layer, a, c))
        k += 1
    return labels, k


def line_m1(length=1000.0):
    """Net w: met1, 0.14 um wide, LENGTH um long (1000 um drawn), along x from 0.
    Driver inv_4 (pin Y) at w.drv (x = 0); receiver nand3_1 (pin A) at w.l1 (x = LENGTH)."""
    width = 0.14
    y = width / 2
    wires = [("w", "met1", (0.0, 0.0, length, width))]
    labels = [("w", "met1", length / 2 + PITCH_UM / 2, y),
              ("w.drv", "met1", 0.0 + width / 2, y),
              ("w.l1", "met1", length - width / 2, y)]
    n = int(length // PITCH_UM)
    for k in range(1, n):
        labels.append((f"w.s{k}", "met1", k * PITCH_UM, y))
    annotation = ("driver w.drv sky130_fd_sc_hd__inv_4 Y; "
                  "load w.l1 sky130_fd_sc_hd__nand3_1 A")
    return wires, labels, annotation


def pair_m1(length=200.0):
    """Nets agg1, victim, agg2: met1 at minimum width and spacing (0.14 um, 0.14 um),
    parallel over LENGTH um (200 um drawn) along x from 0, victim in the middle.
    The victim runs on ESCAPE um at each end to its terminals; each aggressor turns away
    from the victim (agg1 down, agg2 up) by JOG um and then runs ESCAPE um out, so that the
    cells placed at the three terminals of one end clear each other. Each net is driven by
    inv_4 (Y) at NET.drv (left) into nand3_1 (A) at NET.l1 (right); the aggressors are
    held quiet in playback."""
    w, s = 0.14, 0.14
    escape, jog = 5.0, 4.0
    ys = {"agg1": 0.0, "victim": w + s, "agg2": 2 * (w + s)}
    wires, labels = [], []
    for net, y0 in ys.items():
        yc = y0 + w / 2
        wires.append((net, "met1", (0.0, y0, length, y0 + w)))
        run, k = run_labels(net, "met1", 0.0, length, yc)
        labels += run
        labels.append((net, "met1", length / 2 + PITCH_UM / 2, yc))
        if net == "victim":
            wires.append((net, "met1", (-escape, y0, 0.0, y0 + w)))
            wires.append((net, "met1", (length, y0, length + escape, y0 + w)))
            yt = yc
        else:
            d = -jog if net == "agg1" else jog
            yt = yc + d
            ylo, yhi = min(y0, y0 + d), max(y0 + w, y0 + w + d)
            for xv in (0.0, length - w):
                wires.append((net, "met1", (xv, ylo, xv + w, yhi)))
            wires.append((net, "met1", (-escape, yt - w / 2, w, yt + w / 2)))
            wires.append((net, "met1", (length - w, yt - w / 2, length + escape, yt + w / 2)))
            for xv in (w / 2, length - w / 2):
                labels.append((f"{net}.s{k}", "met1", xv, yt))
                k += 1
        labels.append((f"{net}.drv", "met1", -escape + w / 2, yt))
        labels.append((f"{net}.l1", "met1", length + escape - w / 2, yt))
    annotation = "; ".join(f"driver {n}.drv sky130_fd_sc_hd__inv_4 Y; load {n}.l1 sky130_fd_sc_hd__nand3_1 A"
                           for n in ("victim", "agg1", "agg2"))
    return wires, labels, annotation


def via1_stack(net, x, y):
    """A via1 cut at (x, y) with metal1 and metal2 pads around it: the wires of NET."""
    h = VIA1 / 2
    p = h + VIA1_PAD
    return [(net, "via1", (x - h, y - h, x + h, y + h)),
            (net, "met1", (x - p, y - p, x + p, y + p)),
            (net, "met2", (x - p, y - p, x + p, y + p))]


def cross_m1m2(length=50.0):
    """Net a on met1 along x, 0 to LENGTH um; net b on met2 along y, -LENGTH/2 to LENGTH/2 at
    x = LENGTH/2, crossing a at 90 degrees in its middle. Both 0.14 um wide. Each end of b
    turns by a 5 um met2 stub, so that its terminals face along x like a's.
    Each net carries a label NET.x1 at the crossing, so that Magic's resistance extraction
    has a node of each net where their coupling sits.
    Drivers inv_4 (Y) at a.drv and b.drv, receivers nand3_1 (A) at a.l1 and b.l1."""
    w, stub = 0.14, 5.0
    xc, half = length / 2, length / 2
    wires = [("a", "met1", (0.0, 0.0, length, w)),
             ("b", "met2", (xc - w / 2, -half, xc + w / 2, half)),
             ("b", "met2", (xc - stub, -half, xc + w / 2, -half + w)),
             ("b", "met2", (xc - w / 2, half - w, xc + stub, half))]
    labels, k = run_labels("a", "met1", 0.0, length, w / 2)
    labels.append(("a", "met1", length / 4, w / 2))
    labels += [("a.drv", "met1", w / 2, w / 2), ("a.l1", "met1", length - w / 2, w / 2)]
    bl, k = run_labels("b", "met2", -half, half, xc, vertical=True)
    labels += bl
    labels.append(("b", "met2", xc, half / 2))
    labels += [("a.x1", "met1", xc, w / 2), ("b.x1", "met2", xc, w / 2)]
    labels += [("b.drv", "met2", xc - stub + w / 2, -half + w / 2),
               ("b.l1", "met2", xc + stub - w / 2, half - w / 2)]
    annotation = ("driver a.drv sky130_fd_sc_hd__inv_4 Y; load a.l1 sky130_fd_sc_hd__nand3_1 A; "
                  "driver b.drv sky130_fd_sc_hd__inv_4 Y; load b.l1 sky130_fd_sc_hd__nand3_1 A")
    return wires, labels, annotation


FANOUT4_BRANCHES = (   # x of the branch (um), its signed length along y (um), receiver, pin
    (20.0, 10.0, "sky130_fd_sc_hd__nand3_1", "A"),
    (45.0, -20.0, "sky130_fd_sc_hd__a221oi_1", "A1"),
    (70.0, 30.0, "sky130_fd_sc_hd__mux2i_2", "A0"),
    (95.0, -40.0, "sky130_fd_sc_hd__sdfxtp_1", "D"),
)


def fanout4(length=None):
    """Net f: a met1 trunk along x from 0 to the last branch, 0.14 um wide; four met2
    branches of unequal length (FANOUT4_BRANCHES) leave it through via1, run along y, and
    turn by a 5 um met2 stub along +x to their terminals f.l1 .. f.l4.
    Driver inv_4 (Y) at f.drv; receivers nand3_1 A, a221oi_1 A1, mux2i_2 A0, sdfxtp_1 D."""
    if length is not None:
        raise SystemExit("draw.py: fanout4 has no -length")
    w, stub = 0.14, 5.0
    yc = w / 2
    xend = FANOUT4_BRANCHES[-1][0] + w / 2
    wires = [("f", "met1", (0.0, 0.0, xend, w))]
    labels, k = run_labels("f", "met1", 0.0, xend - w / 2, yc)
    labels += [("f", "met1", 5.0, yc), ("f.drv", "met1", w / 2, yc)]
    annotation = ["driver f.drv sky130_fd_sc_hd__inv_4 Y"]
    for i, (x, dy, cell, pin) in enumerate(FANOUT4_BRANCHES, start=1):
        wires += via1_stack("f", x, yc)
        y1 = yc + dy
        lo, hi = min(yc, y1) - w / 2, max(yc, y1) + w / 2
        wires.append(("f", "met2", (x - w / 2, lo, x + w / 2, hi)))
        wires.append(("f", "met2", (x - w / 2, y1 - w / 2, x + stub, y1 + w / 2)))
        bl, k = run_labels("f", "met2", yc, y1, x, vertical=True, first=k)
        labels += bl[1:]
        labels.append((f"f.l{i}", "met2", x + stub - w / 2, y1))
        annotation.append(f"load f.l{i} {cell} {pin}")
    return wires, labels, "; ".join(annotation)


def ladder_via(length=None):
    """Net v: ten rungs of 10 um, 0.14 um wide, alternating met1 (the first) and met2 along
    x, joined through one via1 cut at each of the nine junctions. The driver's terminal
    v.drv is on the first rung (met1), the receiver's v.l1 on the last (met2).
    Driver inv_4 (Y) at v.drv; receiver nand3_1 (A) at v.l1."""
    if length is not None:
        raise SystemExit("draw.py: ladder_via has no -length")
    w, rung, n = 0.14, 10.0, 10
    yc = w / 2
    wires, labels = [], []
    k = 1
    for i in range(n):
        layer = "met1" if i % 2 == 0 else "met2"
        x0, x1 = i * rung, (i + 1) * rung
        wires.append(("v", layer, (x0, 0.0, x1, w)))
        labels.append((f"v.s{k}", layer, (x0 + x1) / 2, yc))
        k += 1
        if i > 0:
            wires += via1_stack("v", x0, yc)
    labels += [("v", "met1", rung / 4, yc), ("v.drv", "met1", w / 2, yc),
               ("v.l1", "met2", n * rung - w / 2, yc)]
    annotation = "driver v.drv sky130_fd_sc_hd__inv_4 Y; load v.l1 sky130_fd_sc_hd__nand3_1 A"
    return wires, labels, annotation


STRUCTURES = {"line_m1": line_m1, "pair_m1": pair_m1, "cross_m1m2": cross_m1m2,
              "fanout4": fanout4, "ladder_via": ladder_via}


def um(v):
    return int(round(v / DBU))


def draw(cell_name, out_dir, length=None):
    """Writes OUT_DIR/CELL.gds; LENGTH, when given, replaces the structure's drawn length
    (a shorter copy for check_capacitance's line-end removal)."""
    if length is None:
        wires, labels, annotation = STRUCTURES[cell_name]()
    else:
        wires, labels, annotation = STRUCTURES[cell_name](length)
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell_name)
    for net, layer, (x0, y0, x1, y1) in wires:
        li = layout.layer(*LAYERS[layer][0])
        top.shapes(li).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))
    for text, layer, x, y in labels:
        li = layout.layer(*LAYERS[layer][1])
        top.shapes(li).insert(db.Text(text, db.Trans(um(x), um(y))))
    top.shapes(layout.layer(*ANNOTATION)).insert(db.Text(annotation, db.Trans(0, 0)))
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    opts.gds2_libname = cell_name
    path = os.path.join(out_dir, cell_name + ".gds")
    layout.write(path, opts)
    return path


def main(argv):
    here = os.path.dirname(os.path.abspath(__file__))
    out_dir = os.path.join(os.path.dirname(here), "tests", "cases")
    names = []
    length = None
    i = 0
    while i < len(argv):
        if argv[i] == "-o":
            if i + 1 >= len(argv):
                sys.exit("draw.py: -o needs a folder")
            out_dir = argv[i + 1]
            i += 2
            continue
        if argv[i] == "-length":
            try:
                length = float(argv[i + 1])
            except (IndexError, ValueError):
                sys.exit("draw.py: -length needs a number of um")
            if not length > 0:
                sys.exit(f"draw.py: -length {argv[i + 1]} is not a positive length")
            i += 2
            continue
        if argv[i] not in STRUCTURES:
            sys.exit(f"draw.py: unknown structure '{argv[i]}'; known: {', '.join(STRUCTURES)}")
        names.append(argv[i])
        i += 1
    os.makedirs(out_dir, exist_ok=True)
    for name in names or list(STRUCTURES):
        print(draw(name, out_dir, length))


if __name__ == "__main__":
    main(sys.argv[1:])
