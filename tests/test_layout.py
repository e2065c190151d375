#------------------------------------------------------------------------------
# test_layout.py     layout device table against the VDTA schematic
#------------------------------------------------------------------------------
import ast
import math
import os

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "layout", "vdta.py")
NETLIST = os.path.join(ROOT, "circuits", "vdta.sp")

KINDS = {"sg13_hv_pmos": "pmos", "sg13_hv_nmos": "nmos", "rppd": "rppd"}
SCALE = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def value(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def literal(path, name):
    with open(path) as handle:
        tree = ast.parse(handle.read())
    for node in tree.body:
        if isinstance(node, ast.Assign) and [target.id for target in node.targets
                                             if isinstance(target, ast.Name)] == [name]:
            return ast.literal_eval(node.value)
    raise ValueError("no %s table in %s" % (name, path))


def layout_table(path):
    return {name: (kind, value(width), value(length), count, tuple(nets))
            for name, kind, width, length, count, nets, group in literal(path, "DEVICES")}


def uneven_groups(rows, groups):
    # A matched group holds two or more transistors, and each of them must
    # fill an even number of slots to be placed about the group's centre.
    members = {}
    for name, kind, width, length, count, nets, group in rows:
        if kind != "rppd":
            members.setdefault(group, []).append((name, count))
    uneven = []
    for group, devices in sorted(members.items()):
        fingers = groups[group][0]
        if len(devices) > 1 and any(count % fingers or count // fingers % 2
                                    for name, count in devices):
            uneven.append(group)
    return uneven


def schematic_devices(path, cell="vdta"):
    with open(path) as handle:
        lines = []
        for line in handle:
            line = line.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    inside, devices = False, {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            models = [index for index, word in enumerate(words) if word in KINDS]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            if not words[0].lower().startswith("x") or len(models) != 1:
                raise ValueError("unread line in %s: %s" % (path, line))
            model = models[0]
            kind = KINDS[words[model]]
            count = int(params["ng"] if kind != "rppd" else params.get("b", "0"))
            devices[words[0]] = (kind, value(params["w"]), value(params["l"]), count,
                                 tuple(words[1:model]))
    if not devices:
        raise ValueError("no devices of %s in %s" % (cell, path))
    return devices


def same(first, second):
    return (first[0], first[3], first[4]) == (second[0], second[3], second[4]) \
        and math.isclose(first[1], second[1], rel_tol=1e-9) \
        and math.isclose(first[2], second[2], rel_tol=1e-9)


def test_table_matches_schematic():
    table = layout_table(SCRIPT)
    schematic = schematic_devices(NETLIST)
    assert sorted(table) == sorted(schematic)
    differing = {name: (table[name], schematic[name]) for name in table
                 if not same(table[name], schematic[name])}
    assert differing == {}


def test_matched_groups_are_even():
    assert uneven_groups(literal(SCRIPT, "DEVICES"), literal(SCRIPT, "GROUPS")) == []


def test_an_uneven_group_is_seen():
    def pair(first, second, group):
        return [("xa", "pmos", "8u", "1u", first, ("d", "g", "s", "s"), group),
                ("xb", "pmos", "8u", "1u", second, ("e", "g", "s", "s"), group)]

    rows = pair(4, 3, "odd") + pair(2, 2, "halves") + pair(4, 4, "even") \
        + pair(6, 6, "ragged") + [("xr", "rppd", "1u", "9u", 0, ("a", "b", "vssa"), "even")] \
        + [("xc", "nmos", "2u", "1u", 1, ("d", "g", "s", "vssa"), "alone")]
    groups = {"odd": (1, None), "halves": (2, None), "even": (2, None),
              "ragged": (4, None), "alone": (1, None)}
    assert uneven_groups(rows, groups) == ["halves", "odd", "ragged"]


def test_a_changed_size_or_net_is_seen(tmp_path):
    netlist = tmp_path / "vdta.sp"
    netlist.write_text(".subckt vdta a b\n"
                       "xone  d g s s sg13_hv_pmos w=7u l=0.5u ng=4\n"
                       "xtwo  d g s s sg13_hv_pmos w=7u l=0.5u ng=4\n"
                       ".ends vdta\n")
    devices = schematic_devices(str(netlist))
    assert same(devices["xone"], devices["xtwo"])
    wider = ("pmos", 14e-6, 0.5e-6, 4, ("d", "g", "s", "s"))
    crossed = ("pmos", 7e-6, 0.5e-6, 4, ("s", "g", "d", "s"))
    assert not same(devices["xone"], wider)
    assert not same(devices["xone"], crossed)


@pytest.mark.parametrize("line", ["xq1 c b e vssa npn13G2 le=1u",
                                  "r1 a b 1k",
                                  "xm1 d g s b sg13_hv_nmos sg13_hv_pmos w=1u l=1u ng=1"])
def test_unread_device_line_fails(tmp_path, line):
    netlist = tmp_path / "vdta.sp"
    netlist.write_text(".subckt vdta a b\n%s\n.ends vdta\n" % line)
    with pytest.raises(ValueError):
        schematic_devices(str(netlist))


def test_missing_table_fails(tmp_path):
    script = tmp_path / "vdta.py"
    script.write_text("ROWS = []\n")
    with pytest.raises(ValueError):
        layout_table(str(script))


#------------------------------------------------------------------------------
# well junctions
#------------------------------------------------------------------------------
# The kit's extraction gives no junction from an FCS PMOS's own well to the
# substrate, so circuits/aaf.sp places the kit's well diode on each island's
# source net. This test stands in for that extraction: every diode there must
# have the size of a drawn NWell island, and every island but the supply's
# must have its diode.
TOP = os.path.join(ROOT, "circuits", "aaf.sp")
GDS = os.path.join(ROOT, "build", "gds", "vdta.gds")
NWELL = (31, 0)
SUPPLY_WELL_MIN_UM2 = 1000.0   # the mirror and tail well on vdda, not an island


def well_diodes(path):
    sizes = []
    with open(path) as handle:
        for line in handle:
            words = line.split("$")[0].split()
            if len(words) >= 6 and words[3] == "ddnwpsub":
                params = dict(word.split("=") for word in words[4:])
                sizes.append(tuple(sorted((value(params["w"]) * 1e6,
                                           value(params["l"]) * 1e6))))
    return sorted(sizes)


def drawn_islands(path):
    import klayout.db as db
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    layout = db.Layout()
    layout.read(path)
    layer = layout.find_layer(*NWELL)
    if layer is None:
        raise ValueError("no NWell in %s" % path)
    region = db.Region(layout.top_cell().begin_shapes_rec(layer)).merged()
    islands = []
    for polygon in region.each():
        if not polygon.is_box():
            raise ValueError("an NWell island is not a rectangle")
        box = polygon.bbox()
        size = tuple(sorted((box.width() * layout.dbu, box.height() * layout.dbu)))
        if size[0] * size[1] < SUPPLY_WELL_MIN_UM2:
            islands.append(size)
    return sorted(islands)


def matched(diodes, islands, tolerance=0.1):
    return len(diodes) == len(islands) and all(
        abs(a[0] - b[0]) <= tolerance and abs(a[1] - b[1]) <= tolerance
        for a, b in zip(diodes, islands))


def test_well_diodes_match_drawn_islands():
    diodes = well_diodes(TOP)
    assert len(diodes) == 7
    assert matched(diodes, drawn_islands(GDS))


def test_well_match_sees_a_size_or_a_missing_diode():
    islands = [(7.7, 11.22), (7.7, 14.74)]
    assert matched([(7.7, 11.2), (7.7, 14.7)], islands)
    assert not matched([(7.7, 11.2), (7.7, 29.4)], islands)
    assert not matched([(7.7, 14.7)], islands)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        drawn_islands(str(tmp_path / "vdta.gds"))
