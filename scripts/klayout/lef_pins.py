# LEF versus layout: every pin rect of the LEF macro must lie on the layout shapes connected to
# that pin's label.
#   klayout -b -r scripts/klayout/lef_pins.py -rd lef=<cell.lef> -rd gds=<cell.gds> -rd result=<file>
# result: "PASS <n> pins, <m> rects on their shapes ..." or "FAIL pin <P> ...".
#
# Layout side (Magic's GDS): drawing layers li1 67/20 ... met5 72/20, cuts mcon 67/44, via 68/44 ...
# via4 71/44, label texts on <layer>/5.  A pin's region on a layer is everything on that layer
# connected (through the metal stack) to a text of the pin's name; a LEF rect passes when
# (rect - region) is empty, exactly, after rounding the LEF numbers to the GDS database unit.
# Ports on nwell / pwell (VPB / VNB: Magic writes them as well rects) are not routing: they are
# listed as skipped in the result, not checked.
import os
import re
import sys
import pya
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cq_common import arg, write_result, read_cell  # noqa: E402

ROUTING = {  # LEF layer -> (drawing, text, cut to the layer above)
    "li1": ((67, 20), (67, 5), (67, 44)),
    "met1": ((68, 20), (68, 5), (68, 44)),
    "met2": ((69, 20), (69, 5), (69, 44)),
    "met3": ((70, 20), (70, 5), (70, 44)),
    "met4": ((71, 20), (71, 5), (71, 44)),
    "met5": ((72, 20), (72, 5), None),
}
ORDER = ["li1", "met1", "met2", "met3", "met4", "met5"]
WELLS = {"nwell", "pwell"}


def parse_lef(path):
    """-> macro name, origin (x, y), {pin: [(layer, kind, [numbers])]} in um, in LEF order."""
    text = re.sub(r"#[^\n]*", "", open(path).read())
    # statements end in ';'; END <name> and PORT/END have none: tokenise and walk
    toks = re.findall(r";|[^\s;]+", text)
    macro, origin, pins = None, (0.0, 0.0), {}
    i, pin, layer, in_port = 0, None, None, False
    while i < len(toks):
        t = toks[i]
        if t == "MACRO" and macro is None:
            macro = toks[i + 1]; i += 2; continue
        if macro is None:
            i += 1; continue
        if t == "ORIGIN" and pin is None:
            origin = (float(toks[i + 1]), float(toks[i + 2])); i += 3; continue
        if t == "PIN" and pin is None:
            pin = toks[i + 1]; pins.setdefault(pin, []); i += 2; continue
        if t == "PORT" and pin is not None:
            in_port = True; layer = None; i += 1; continue
        if t == "END":
            nxt = toks[i + 1] if i + 1 < len(toks) else ""
            if in_port:
                in_port = False; i += 1; continue
            if pin is not None and nxt == pin:
                pin = None; i += 2; continue
            if pin is None and nxt == macro:
                break
            i += 1; continue
        if in_port and t == "LAYER":
            layer = toks[i + 1]; i += 2; continue
        if in_port and t in ("RECT", "POLYGON"):
            j = i + 1
            nums = []
            while toks[j] != ";":
                if toks[j] == "MASK":
                    j += 2; continue
                nums.append(float(toks[j])); j += 1
            pins[pin].append((layer, t, nums))
            i = j + 1; continue
        i += 1
    if macro is None:
        raise RuntimeError("%s: no MACRO" % path)
    return macro, origin, pins


def main():
    macro, origin, pins = parse_lef(arg("lef"))
    ly = pya.Layout()
    ly.read(arg("gds"))
    top = ly.cell(macro)
    if top is None:
        raise RuntimeError("no cell %s (the LEF's MACRO) in %s" % (macro, arg("gds")))
    dbu = ly.dbu

    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, top, []))
    draw, texts = {}, {}
    for name in ORDER:
        d, t, _ = ROUTING[name]
        draw[name] = l2n.make_layer(ly.layer(*d), name)
        texts[name] = l2n.make_text_layer(ly.layer(*t), name + "_text")
        l2n.connect(draw[name])
        l2n.connect(draw[name], texts[name])
    for k, name in enumerate(ORDER[:-1]):
        cut = l2n.make_layer(ly.layer(*ROUTING[name][2]), name + "_cut")
        l2n.connect(cut)
        l2n.connect(draw[name], cut)
        l2n.connect(cut, draw[ORDER[k + 1]])
    l2n.extract_netlist()

    # labels: pin name -> [(layer, point)]
    labels = {}
    for name in ORDER:
        li = ly.find_layer(*ROUTING[name][1])
        if li is None:
            continue
        it = top.begin_shapes_rec(li)
        it.max_depth = 0  # the parent's own labels only, not its subcells'
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                p = it.trans() * s.text.trans.disp
                labels.setdefault(s.text.string, []).append((name, p))
            it.next()

    def net_at(layer, p):
        net = l2n.probe_net(draw[layer], p)
        if net is None:  # a label on a shape's edge: take the shape touching it
            reg = draw[layer].interacting(pya.Region(pya.Box(p, p).enlarged(1, 1)))
            for poly in reg.each():
                net = l2n.probe_net(draw[layer], poly.bbox().center())
                if net is not None:
                    break
        return net

    n_pins, n_rects, skipped, labelled = 0, 0, [], set()
    for pin, ports in pins.items():
        routed = [p for p in ports if p[0] not in WELLS]
        if not routed:
            skipped.append(pin)
            continue
        n_pins += 1
        nets = []
        for layer, p in labels.get(pin, []):
            net = net_at(layer, p)
            if net is None:
                return "FAIL pin %s label at %s on %s is on no %s shape" % (pin, p.to_dtype(dbu), layer, layer)
            nets.append(net)
        if not nets:
            return "FAIL pin %s has no label on %s in the layout" % (pin, "/".join(ORDER))
        labelled.add(pin)
        region = {}
        for layer, kind, nums in routed:
            if layer not in ROUTING:
                return "FAIL pin %s: LEF layer %s is not a routing layer this check knows" % (pin, layer)
            if layer not in region:
                r = pya.Region()
                for net in nets:
                    r += l2n.shapes_of_net(net, draw[layer], True)
                region[layer] = r.merged()
            pts = [pya.Point(round((nums[k] - origin[0]) / dbu), round((nums[k + 1] - origin[1]) / dbu))
                   for k in range(0, len(nums), 2)]
            shape = pya.Box(pts[0], pts[1]) if kind == "RECT" else pya.Polygon(pts)
            desc = "%s %s" % (kind.lower(), " ".join("%.3f" % v for v in nums))
            if region[layer].is_empty():
                return "FAIL pin %s %s on %s: the layout has no %s connected to label %s" % (
                    pin, desc, layer, layer, pin)
            off = pya.Region(shape) - region[layer]
            if not off.is_empty():
                return "FAIL pin %s %s on %s off its shape (%s um2 outside)" % (
                    pin, desc, layer, "%.4f" % (off.area() * dbu * dbu))
            n_rects += 1
    missing = sorted(set(labels) - set(pins))
    if missing:
        return "FAIL layout label(s) %s on a routing layer but no such PIN in the LEF" % ",".join(missing)
    line = "PASS %d pins, %d rects on their shapes" % (n_pins, n_rects)
    if skipped:
        line += "; not checked (well ports only): %s" % ",".join(skipped)
    return line


try:
    write_result(main())
except Exception as e:
    write_result("FAIL error: %s" % e)
    sys.exit(1)
