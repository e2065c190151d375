#------------------------------------------------------------------------------
# test_layout.py     layout device table against the VDTA schematic
#------------------------------------------------------------------------------
import ast
import math
import os
import shutil
import subprocess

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
# sit on the net that ties a drawn NWell island and have that island's size,
# and every island off the supply must have its diode. The net of an island
# is traced from its n+ ties through the metal to the labels, so it is the
# drawn connection and not the script's intent.
TOP       = os.path.join(ROOT, "circuits", "aaf.sp")
GDS       = os.path.join(ROOT, "build", "gds", "vdta.gds")
INSTANCE  = "xvdta"
SUPPLY    = "vdda"
SUBSTRATE = "vssa"

# layers of the trace from a well to its labels
NWELL      = (31, 0)
PSD        = (14, 0)
CONDUCTORS = [("activ", (1, 0)), ("cont", (6, 0)), ("metal1", (8, 0)), ("via1", (19, 0)),
              ("metal2", (10, 0)), ("via2", (29, 0)), ("metal3", (30, 0))]
LABELS     = [("metal2", (10, 25)), ("metal3", (30, 25))]


def well_diodes(path):
    diodes = []
    with open(path) as handle:
        for line in handle:
            words = line.split("$")[0].split()
            if len(words) >= 6 and words[3] == "ddnwpsub":
                params = dict(word.split("=") for word in words[4:])
                diodes.append((words[1], words[2],
                               tuple(sorted((value(params["w"]) * 1e6,
                                             value(params["l"]) * 1e6)))))
    return sorted(diodes)


def layer_index(layout, number, path):
    found = layout.find_layer(*number)
    if found is None:
        raise ValueError("no layer %d/%d in %s" % (number + (path,)))
    return found


def drawn_islands(path):
    import klayout.db as db
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    top.flatten(True)

    def index(number):
        return layer_index(layout, number, path)

    # NWell, its n+ ties and the metal stack up to the labelled nets
    trace = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    nwell = trace.make_polygon_layer(index(NWELL), "nwell")
    layers = {name: trace.make_polygon_layer(index(number), name)
              for name, number in CONDUCTORS}
    psd = trace.make_polygon_layer(index(PSD), "psd")
    tie = (layers["activ"] & nwell) - psd
    trace.register(tie, "tie")
    chain = [nwell, tie] + [layers[name] for name, number in CONDUCTORS[1:]]
    for layer in chain:
        trace.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        trace.connect(lower, upper)
    for name, number in LABELS:
        trace.connect(layers[name], trace.make_text_layer(index(number), name + "_text"))
    trace.extract_netlist()

    islands = []
    region = db.Region(top.begin_shapes_rec(index(NWELL))).merged()
    for polygon in region.each():
        box = polygon.bbox()
        inside = polygon.decompose_trapezoids()[0].bbox().center()
        net = trace.probe_net(nwell, db.DPoint(inside.x * layout.dbu, inside.y * layout.dbu))
        where = "(%.2f, %.2f)" % (box.left * layout.dbu, box.bottom * layout.dbu)
        if net is None or not net.name:
            raise ValueError("the NWell island at %s has no labelled tie" % where)
        if "," in net.name:
            raise ValueError("the NWell island at %s joins %s" % (where, net.name))
        if net.name == SUPPLY:
            continue
        if not polygon.is_box():
            raise ValueError("the NWell island at %s is not a rectangle" % where)
        size = tuple(sorted((box.width() * layout.dbu, box.height() * layout.dbu)))
        islands.append(("%s.%s" % (INSTANCE, net.name), SUBSTRATE, size))
    return sorted(islands)


def matched(diodes, islands, tolerance=0.1):
    return len(diodes) == len(islands) and all(
        a[:2] == b[:2] and abs(a[2][0] - b[2][0]) <= tolerance
        and abs(a[2][1] - b[2][1]) <= tolerance
        for a, b in zip(sorted(diodes), sorted(islands)))


def test_well_diodes_match_drawn_islands():
    diodes = well_diodes(TOP)
    assert len(diodes) == 9
    assert matched(diodes, drawn_islands(GDS))


def test_well_match_sees_a_size_or_a_missing_diode():
    islands = [("xvdta.sp2n", "vssa", (7.7, 11.22)), ("xvdta.sp2p", "vssa", (7.7, 14.74))]
    assert matched([("xvdta.sp2n", "vssa", (7.7, 11.2)), ("xvdta.sp2p", "vssa", (7.7, 14.7))],
                   islands)
    assert not matched([("xvdta.sp2n", "vssa", (7.7, 11.2)), ("xvdta.sp2p", "vssa", (7.7, 29.4))],
                       islands)
    assert not matched([("xvdta.sp2p", "vssa", (7.7, 14.7))], islands)


def test_well_match_sees_a_wrong_net():
    islands = [("xvdta.sp2n", "vssa", (7.7, 11.22)), ("xvdta.sp2p", "vssa", (7.7, 14.74))]
    assert not matched([("xvdta.sp2p", "vssa", (7.7, 11.2)), ("xvdta.sp2n", "vssa", (7.7, 14.7))],
                       islands)
    assert not matched([("sp2n", "vssa", (7.7, 11.2)), ("xvdta.sp2p", "vssa", (7.7, 14.7))],
                       islands)
    assert not matched([("xvdta.sp2n", "vdda", (7.7, 11.2)), ("xvdta.sp2p", "vssa", (7.7, 14.7))],
                       islands)


def test_diode_moved_to_the_other_source_fails(tmp_path):
    # one sp1i diode moved to sp1o keeps every size but leaves the nets unlike
    netlist = tmp_path / "aaf.sp"
    text = open(TOP).read()
    line = next(line for line in text.splitlines() if " ddnwpsub " in line and ".sp1i " in line)
    netlist.write_text(text.replace(line, line.replace(".sp1i ", ".sp1o "), 1))
    diodes = well_diodes(str(netlist))
    assert sorted(size for net, bulk, size in diodes) \
        == sorted(size for net, bulk, size in well_diodes(TOP))
    assert not matched(diodes, drawn_islands(GDS))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        drawn_islands(str(tmp_path / "vdta.gds"))


# substrate ties
#------------------------------------------------------------------------------
# Rule LU.b of the kit holds every part of an N+Activ outside NWell within
# 20 um of a substrate tie (P+Activ outside NWell). The kit's deck, as the
# sign-off runs it, flags a whole Activ polygon only when none of it is in
# reach, so the far end of a long finger passes there; this test holds each
# part. The reach is an octagon inscribed in the 20 um circle (KLayout's
# sizing mode 1 puts its corners 1/cos(22.5 deg) out), so no part farther
# than 20 um from every tie is taken for near.
ACTIV      = dict(CONDUCTORS)["activ"]
TIE_REACH  = 20.0


def far_from_ties(path, reach=TIE_REACH):
    import klayout.db as db
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    region = {name: db.Region(top.begin_shapes_rec(layer_index(layout, number, path))).merged()
              for name, number in (("activ", ACTIV), ("psd", PSD), ("nwell", NWELL))}
    outside = db.Region(top.bbox().enlarged(1)) - region["nwell"]
    ties = region["activ"] & region["psd"] & outside
    nplus = (region["activ"] - region["psd"]) & outside
    if nplus.is_empty():
        raise ValueError("no N+Activ outside NWell in %s" % path)
    size = round(reach * math.cos(math.pi / 8) / layout.dbu)
    near = ties.sized(size, size, 1)
    return sorted((box.left * layout.dbu, box.bottom * layout.dbu)
                  for box in (polygon.bbox() for polygon in (nplus - near).each()))


def tie_case(path, gap, nplus=(0.0, 50.0), well=None, width=2.0):
    # a 1 um tie at x 0 to 1 and an N+ strip from gap to gap + width,
    # nplus giving its span in y; the tie spans y 0 to 1 um, so a strip from
    # y 1 + d / sqrt(2) at gap 1 + d / sqrt(2) lies d from the tie's corner
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    um = lambda value: round(value * 1000)
    activ = layout.layer(*ACTIV)
    top.shapes(activ).insert(db.Box(0, 0, um(1), um(1)))
    top.shapes(layout.layer(*PSD)).insert(db.Box(um(-0.1), um(-0.1), um(1.1), um(1.1)))
    top.shapes(activ).insert(db.Box(um(gap), um(nplus[0]), um(gap + width), um(nplus[1])))
    if well is not None:
        top.shapes(layout.layer(*NWELL)).insert(db.Box(*(um(value) for value in well)))
    else:
        top.shapes(layout.layer(*NWELL)).insert(db.Box(um(-50), um(-50), um(-40), um(-40)))
    layout.write(str(path))
    return str(path)


def test_drawn_nmos_lie_within_reach_of_a_tie():
    assert far_from_ties(GDS) == []


def test_tie_reach_sees_the_far_part_of_one_strip(tmp_path):
    # one N+ strip from y 0 to 50 um beside the tie: its part above about
    # 20 um is out of reach, though the strip touches the tie's reach
    far = far_from_ties(tie_case(tmp_path / "long.gds", 3.0))
    assert len(far) == 1 and 17.0 < far[0][1] < 20.5


def test_tie_reach_against_a_known_distance(tmp_path):
    # a short strip 15 um to the side is in reach, at 25 um it is not; a
    # reach of half or twice the rule's would turn one of the two
    assert far_from_ties(tie_case(tmp_path / "near.gds", 16.0, (0.0, 1.0))) == []
    assert len(far_from_ties(tie_case(tmp_path / "far.gds", 26.0, (0.0, 1.0)))) == 1
    assert far_from_ties(tie_case(tmp_path / "half.gds", 16.0, (0.0, 1.0)), reach=10.0) != []
    assert far_from_ties(tie_case(tmp_path / "twice.gds", 26.0, (0.0, 1.0)), reach=40.0) == []


def test_tie_reach_on_the_diagonal(tmp_path):
    # a 0.1 um square 17 um from the tie's corner at 45 degrees is in reach,
    # at 22 um it is not; a square reach of 20 um would take the second for near
    for distance, far in ((17.0, False), (22.0, True)):
        step = 1.0 + distance / math.sqrt(2)
        case = tie_case(tmp_path / ("diagonal%g.gds" % distance), step, (step, step + 0.1),
                        width=0.1)
        assert bool(far_from_ties(case)) == far


def test_tie_inside_nwell_does_not_count(tmp_path):
    # the same tie under NWell is a P+ diffusion in the well, not a substrate tie
    case = tie_case(tmp_path / "well.gds", 3.0, (0.0, 1.0), well=(-1.0, -1.0, 2.0, 2.0))
    assert len(far_from_ties(case)) == 1


def test_tie_reach_fails_on_a_missing_gds_or_layer(tmp_path):
    with pytest.raises(FileNotFoundError):
        far_from_ties(str(tmp_path / "vdta.gds"))
    import klayout.db as db
    layout = db.Layout()
    top = layout.create_cell("case")
    top.shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(ValueError):
        far_from_ties(str(tmp_path / "bare.gds"))


PLANTED = os.path.join(ROOT, "tests", "cases", "layout_no_ptap_columns.patch")


def test_layout_without_ptap_columns_is_seen(tmp_path):
    # the layout script, patched to draw no ptap column, is run on a copy
    os.makedirs(tmp_path / "layout")
    shutil.copy(SCRIPT, tmp_path / "layout" / "vdta.py")
    # a repository of its own, so that git applies the patch there and nowhere else
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    subprocess.run(["git", "apply", PLANTED], cwd=tmp_path, check=True)
    assert open(tmp_path / "layout" / "vdta.py").read() != open(SCRIPT).read()
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                       "klayout")
    subprocess.run(["klayout", "-zz", "-r", "layout/vdta.py"], cwd=tmp_path, check=True,
                   env=dict(os.environ, KLAYOUT_PATH=kit), capture_output=True)
    # the parts out of reach are those of the top row's NMOS cascodes
    far = far_from_ties(str(tmp_path / "build" / "gds" / "vdta.gds"))
    assert far and all(y > 100.0 for x, y in far)
