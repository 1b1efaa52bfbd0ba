"""LVS of a cell without devices (the filler), which the kit's deck cannot compare on its own.

run_lvs.py drops a circuit that has no device from both netlists and then reports a mismatch (seen with
ng_hv_fill_1, with and without --no_simplify), so a filler is checked twice instead:
  1. in the abutment array, by the kit's deck (test_lvs.py): a short or open made by the filler changes the
     array's supply nets;
  2. alone, here: KLayout's netlist extractor with the conductors Metal2-Via1-Metal1-Cont-Activ and the pin
     labels must give exactly the CDL's ports as separate named nets, no other net, and no transistor
     (GatPoly over Activ).
"""
import klayout.db as db

from common import layers


def cdl_subckts(text: str) -> dict:
    """{name: {'ports': [...], 'devices': [lines]}} of a CDL/SPICE text."""
    out, cur = {}, None
    for line in text.splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].upper() == ".SUBCKT":
            cur = out[w[1]] = {"ports": w[2:], "devices": []}
        elif w[0].upper() == ".ENDS":
            cur = None
        elif cur is not None and not w[0].startswith((".", "+")):
            cur["devices"].append(line)
    return out


def check(ly: db.Layout, cell: db.Cell, ports) -> list:
    """Problems of a device-less cell against its CDL ports (empty list: match)."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))

    def layer(name):
        return l2n.make_layer(ly.layer(*layers.gds(name)), name)

    def text(name):
        return l2n.make_text_layer(ly.layer(*layers.gds(name)), name)

    act, cont, m1, v1, m2 = (layer(n) for n in ("Activ", "Cont", "Metal1", "Via1", "Metal2"))
    t1, t2 = text("Metal1.text"), text("Metal2.text")
    for a, b in ((act, cont), (cont, m1), (m1, v1), (v1, m2), (m1, t1), (m2, t2)):
        l2n.connect(a, b)
    for a in (act, m1, m2):
        l2n.connect(a)
    l2n.extract_netlist()
    circ = next(l2n.netlist().each_circuit_top_down())
    problems = []
    gates = db.Region(cell.begin_shapes_rec(ly.layer(*layers.gds("GatPoly")))) & \
        db.Region(cell.begin_shapes_rec(ly.layer(*layers.gds("Activ"))))
    if not gates.is_empty():
        problems.append(f"{cell.name}: {gates.count()} transistor gate(s) (GatPoly over Activ) in a cell "
                        "whose CDL has no device")
    names = {}
    for net in circ.each_net():
        for n in (net.name or "").split(","):
            if n:
                names.setdefault(n, set()).add(net.cluster_id)
    for p in ports:
        if p not in names:
            problems.append(f"{cell.name}: port {p} has no labelled net")
        elif len(names[p]) > 1:
            problems.append(f"{cell.name}: port {p} labels {len(names[p])} separate nets (an open)")
    nets = [net for net in circ.each_net()]
    for net in nets:
        labelled = [n for n in (net.name or "").split(",") if n]
        if len(labelled) > 1:
            problems.append(f"{cell.name}: nets {labelled} are one net (a short)")
        elif not labelled:
            problems.append(f"{cell.name}: an unlabelled conductor net {net.expanded_name()}")
        elif labelled[0] not in ports:
            problems.append(f"{cell.name}: net {labelled[0]} is not a CDL port")
    return problems
