# ----------------------------------------------------------------------------
# core.py    drawn core: OTA, CMFB and switched-capacitor network
# ----------------------------------------------------------------------------

# Run in KLayout's batch mode (make layout):
#   klayout -b -r layout/core.py -rd output=build/gds/core.gds
# and -rd show="net ..." prints the tracks and trunks of those nets.

import os
import sys

import pya

# Batch mode (-b) runs no autorun macros, so the kit's PCell library is
# registered here when the kit's own macro has not done it.
if pya.Library.library_by_name("SG13_dev") is None:
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: E402,F401

# ============================================================================
# Layers and rules (um)
# ============================================================================

ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2 = (8, 0), (19, 0), (10, 0), (29, 0)
METAL3, VIA3, METAL4, VIA4 = (30, 0), (49, 0), (50, 0), (66, 0)
METAL5, TOPVIA1, TOPMETAL1 = (67, 0), (125, 0), (126, 0)
NWELL = (31, 0)
LABEL_METAL3 = (30, 25)

VIA = 0.19            # Via1 to Via4
PAD = 0.29            # metal pad around a via, 0.05 on every side
WIRE = 0.2            # Metal2 stubs, Metal3 tracks and Metal4 trunks
TRACK = 0.6           # track and trunk pitch
CHANNEL_MARGIN = 0.8  # from a row's extent to its first track
GAP = 1.0             # between the extents of two devices of a row
WELL_GAP = 2.5        # between a device in NWell and one outside it
TAP_REACH = 18.0      # under LU.b's 20 um from N+ active to a substrate tie

# ============================================================================
# Netlist as drawn
# ============================================================================

# Each device: name, kind, parameters, terminal nets. MOS terminals are
# drain, gate and source, with the bulk on vss (NMOS) or vdd (PMOS).
DEVICES = {}


def mos(name, kind, d, g, s, w, l, ng=1):
    DEVICES[name] = dict(kind=kind, w=w, l=l, ng=ng, d=d, g=g, s=s)
    return name


def cap(name, top, bottom, side):
    DEVICES[name] = dict(kind="cap", side=side, top=top, bottom=bottom)
    return name


def res(name, a, b, w, l):
    DEVICES[name] = dict(kind="rppd", w=w, l=l, a=a, b=b)
    return name


def tap(name, kind, height):
    DEVICES[name] = dict(kind=kind, height=height, net="vss" if kind == "ptap" else "vdd")
    return name


def gate_pair(name, a, b, g, gb, wn, wp, ngp=1):
    """Transmission gate: the NMOS and the PMOS, both at l = 0.13 um."""
    return (mos(name + ".n", "nmos", a, g, b, wn, 0.13),
            mos(name + ".p", "pmos", a, gb, b, wp, 0.13, ngp))


def tg_loop(name, a, b, g, gb):
    return gate_pair(name, a, b, g, gb, 12, 16, 2)


def tg_cm(name, a, b, g, gb):
    return gate_pair(name, a, b, g, gb, 6, 8)


def tg_ref(name, a, b, g, gb):
    return gate_pair(name, a, b, g, gb, 0.8, 1.6)


# Bias and CMFB reference
mos("MBN", "nmos", "ibias", "ibias", "vss", 2, 1)
mos("MBR", "nmos", "bp", "ibias", "vss", 1.5, 1)
mos("MBP", "pmos", "bp", "bp", "vdd", 2, 2)
mos("MC1", "pmos", "icmp1", "bp", "vdd", 2, 2)
mos("MC2", "pmos", "icmp2", "bp", "vdd", 2, 2)
mos("MC3", "pmos", "cmref", "bp", "vdd", 2, 2)
mos("MBC", "nmos", "cmref", "cmref", "vss", 2, 1)
cap("CBC", "cmref", "vss", 11.5)
mos("MVB", "pmos", "vcn", "bp", "vdd", 1, 2)
mos("MVT", "nmos", "vcn", "vcn", "vx", 1, 0.5)
mos("MVD", "nmos", "vx", "vcn", "vss", 0.3, 6)

# Gate bias resistors
mos("MRT1", "nmos", "g", "vdd", "rt1", 0.15, 20)
mos("MRT2", "nmos", "rt1", "vdd", "ibias", 0.15, 20)
for side, chain in (("A", ["gna", "ra1", "ra2", "ra3", "ibias"]), ("B", ["gnb", "rb1", "rb2", "rb3", "ibias"])):
    for k in range(4):
        mos(f"MR{side}{k + 1}", "nmos", chain[k], "vdd", chain[k + 1], 0.15, 20)

# Input stage
mos("MT", "nmos", "s", "ibias", "vss", 8, 1, 4)
mos("MB", "nmos", "s", "g", "vss", 2, 4)
cap("CB", "g", "s", 11.5)
mos("M1A", "nmos", "d1a", "inn", "s", 20, 1)
mos("M1B", "nmos", "d1b", "inp", "s", 20, 1)
mos("MCA", "nmos", "v1a", "vcs", "d1a", 20, 1)
mos("MCB", "nmos", "v1b", "vcs", "d1b", 20, 1)
mos("MSP", "pmos", "vcs", "bp", "vdd", 0.5, 2)
mos("MSR", "nmos", "vcs", "vcs", "vcr", 2, 1)
mos("MSD", "nmos", "vcr", "vcs", "s", 0.3, 4.5)
mos("MCM", "nmos", "cd", "cmc", "vss", 2, 1)
mos("MCD", "pmos", "cd", "cd", "vdd", 2, 2)
mos("MLA", "pmos", "v1a", "cd", "vdd", 4.4, 2)
mos("MLB", "pmos", "v1b", "cd", "vdd", 4.4, 2)
mos("MKA", "nmos", "d1a", "ibias", "vss", 0.5, 2)
mos("MKB", "nmos", "d1b", "ibias", "vss", 0.5, 2)

# Output stage and compensation
mos("MPA", "pmos", "oap", "v1a", "vdd", 24, 1)
mos("MPB", "pmos", "oan", "v1b", "vdd", 24, 1)
mos("MNA", "nmos", "dna", "gna", "vss", 6, 0.5)
mos("MQA", "nmos", "oap", "vcn", "dna", 12, 0.5)
mos("MNB", "nmos", "dnb", "gnb", "vss", 6, 0.5)
mos("MQB", "nmos", "oan", "vcn", "dnb", 12, 0.5)
cap("CAA", "v1a", "gna", 11.5)
cap("CAB", "v1b", "gnb", 11.5)
res("RZA", "v1a", "za", 0.5, 32)
res("RZB", "v1b", "zb", 0.5, 32)
cap("CCA", "za", "oap", 23)
cap("CCB", "zb", "oan", 23)
mos("MXAN", "nmos", "za", "g_cx", "xa", 1, 0.13)
mos("MXAP", "pmos", "za", "gb_cx", "xa", 2, 0.13)
mos("MXBN", "nmos", "zb", "g_cx", "xb", 1, 0.13)
mos("MXBP", "pmos", "zb", "gb_cx", "xb", 2, 0.13)
cap("CXA", "xa", "oap", 32.7)
cap("CXB", "xb", "oan", 32.7)

# CMFB, with the core's phases: its refresh takes ph2, its transfer ph1
cap("CSP", "cmc", "onp", 5.8)
cap("CSN", "cmc", "onn", 5.8)
cap("CRP", "rpt", "rpb", 4.1)
cap("CRN", "rnt", "rnb", 4.1)
mos("MP1N", "nmos", "rpt", "ph2", "vcm", 0.3, 0.13)
mos("MP1P", "pmos", "rpt", "ph2b", "vcm", 0.6, 0.13)
mos("MN1N", "nmos", "rnt", "ph2", "vcm", 0.3, 0.13)
mos("MN1P", "pmos", "rnt", "ph2b", "vcm", 0.6, 0.13)
mos("MP1R", "nmos", "rpb", "ph2", "cmref", 0.3, 0.13)
mos("MN1R", "nmos", "rnb", "ph2", "cmref", 0.3, 0.13)
mos("MP2N", "nmos", "rpt", "ph1", "onp", 0.3, 0.13)
mos("MP2P", "pmos", "rpt", "ph1b", "onp", 0.6, 0.13)
mos("MN2N", "nmos", "rnt", "ph1", "onn", 0.3, 0.13)
mos("MN2P", "pmos", "rnt", "ph1b", "onn", 0.6, 0.13)
mos("MP2C", "nmos", "rpb", "ph1", "cmc", 0.3, 0.13)
mos("MN2C", "nmos", "rnb", "ph1", "cmc", 0.3, 0.13)
cap("CA", "cmc", "vss", 11)

# Capacitor units, top plate on the summing side
UNITS = {}
for side in "pn":
    for group, top, bottom in (("c1", "c1r", "c1l"), ("c2", "c2a", "c2b"), ("cd", "cdb", "cdt")):
        for k in range(1, 5):
            UNITS[f"{group}{side}{k}"] = cap(f"{group}{side}{k}", top + side, bottom + side, 12.91)

# Reference decoupling
for net, short in (("vrefp", "rp"), ("vrefn", "rn"), ("vcm", "cm")):
    for k in (1, 2):
        cap(f"d{short}{k}", net, "vss", 25.8)

# Switches, p side then n side
SWITCHES = {}
for s, o in (("p", "n"), ("n", "p")):
    sw = SWITCHES[s] = {}
    ref_hi, ref_lo = ("vrefp", "vrefn") if s == "p" else ("vrefn", "vrefp")
    vin = "vinp" if s == "p" else "vinn"
    sw["a"] = tg_cm(f"a{s}", vin, f"c1l{s}", "g_a", "gb_a")
    sw["u"] = tg_loop(f"u{s}", f"x{s}", f"y{s}", "g_u", "gb_u")
    sw["b"] = tg_loop(f"b{s}", f"y{s}", f"c1l{s}", "g_b", "gb_b")
    sw["rp"] = tg_ref(f"rp{s}", ref_hi, f"c1l{s}", "g_rp", "gb_rp")
    sw["rn"] = tg_ref(f"rn{s}", ref_lo, f"c1l{s}", "g_rn", "gb_rn")
    sw["rz"] = tg_cm(f"rz{s}", "vcm", f"c1l{s}", "g_rz", "gb_rz")
    sw["x1"] = tg_loop(f"x1{s}", f"x{s}", f"c1r{s}", "g_x", "gb_x")
    sw["x2"] = tg_loop(f"x2{s}", f"x{s}", f"c2a{s}", "g_x", "gb_x")
    sw["c1c"] = tg_cm(f"c1c{s}", "vcm", f"c1r{s}", "g_c1cm", "gb_c1cm")
    sw["c2c"] = tg_cm(f"c2c{s}", "vcm", f"c2b{s}", "g_c2cm", "gb_c2cm")
    sw["c2y"] = tg_loop(f"c2y{s}", f"y{s}", f"c2b{s}", "g_c2y", "gb_c2y")
    sw["dy"] = tg_loop(f"dy{s}", f"y{s}", f"cdt{s}", "g_cdy", "gb_cdy")
    sw["dc"] = tg_cm(f"dc{s}", "vcm", f"cdb{s}", "g_cdcm", "gb_cdcm")
    sw["dx"] = tg_loop(f"dx{s}", f"x{s}", f"cdb{s}", "g_cdx", "gb_cdx")
    sw["ni"] = tg_loop(f"ni{s}", f"x{s}", f"in{s}", "g_nrm", "gb_nrm")
    sw["no"] = tg_loop(f"no{s}", f"y{s}", f"on{s}", "g_nrm", "gb_nrm")
    sw["ci"] = tg_loop(f"ci{s}", f"x{s}", f"in{o}", "g_crs", "gb_crs")
    sw["co"] = tg_loop(f"co{s}", f"y{s}", f"on{o}", "g_crs", "gb_crs")

# Nets kept apart: the output lines from the plates and summing nets, and
# the plates of one capacitor (or one summing net) from every other
OUTPUT_LINES = {"oap", "oan", "onp", "onn", "yp", "yn"}
PLATE_GROUPS = {}
for side in "pn":
    for group, nets_of_group in (("c1", ("c1l", "c1r")), ("c2", ("c2a", "c2b")), ("cd", ("cdb", "cdt")), ("x", ("x",)), ("in", ("in",))):
        for net in nets_of_group:
            PLATE_GROUPS[net + side] = group + side


def clash(one, other):
    if one in OUTPUT_LINES and other in PLATE_GROUPS or other in OUTPUT_LINES and one in PLATE_GROUPS:
        return True
    return one in PLATE_GROUPS and other in PLATE_GROUPS and PLATE_GROUPS[one] != PLATE_GROUPS[other]


PORTS = ("vdd vss ibias vinp vinn vrefp vrefn vcm oap oan onp onn yp yn icmp1 icmp2 "
         "g_a gb_a g_b gb_b g_rp gb_rp g_rn gb_rn g_rz gb_rz g_x gb_x g_c1cm gb_c1cm g_u gb_u "
         "g_c2cm gb_c2cm g_c2y gb_c2y g_cdy gb_cdy g_cdcm gb_cdcm g_cdx gb_cdx g_nrm gb_nrm "
         "g_crs gb_crs g_cx gb_cx ph1 ph1b ph2 ph2b").split()

# ============================================================================
# Floorplan
# ============================================================================

# Rows from the bottom. Each row lists its p-side devices from the outside
# in, each with its n-side mirror, and then the devices on the centre line.
# A name ending in "^" is flipped, so that its drain and source (or a
# capacitor's top plate) face down and its gate (or bottom plate) faces up.


def both(*names):
    """Both devices of each switch, NMOS then PMOS, as mirrored pairs."""
    return [(SWITCHES["p"][name][k], SWITCHES["n"][name][k]) for name in names for k in (0, 1)]


def units(names):
    return [(f"{name[:2]}p{name[2]}", f"{name[:2]}n{name[2]}") for name in names]


T = [tap(f"tap{k}", "ptap", 10) for k in range(40)]
N = [tap(f"ntap{k}", "ntap", 10) for k in range(20)]

ROWS = [
    dict(pairs=[("drp1", "drn1"), ("CCA", "CCB"), ("CAA", "CAB")], centre=["CB", "CBC", "CA"]),
    dict(pairs=[(T[32], T[33]), ("MRT1", "MRT2"), (T[34], T[35]), ("CXA", "CXB"), ("RZA", "RZB"), (T[0], T[1]), ("MNA", "MNB"), ("MQA", "MQB"), ("MXAN", "MXBN"), (T[2], T[3]),
                ("MXAP", "MXBP"), ("MPA", "MPB"), ("MLA", "MLB"), (N[0], N[1])],
         centre=["MCD", "MBP", "MC1", N[2], "MC2", "MC3", "MVB", "MSP"]),
    dict(pairs=[(T[22], T[23]), ("MRA4", "MRB4"), (T[24], T[25]), ("MRA3", "MRB3"), (T[4], T[5]), ("MKA", "MKB"), ("MCA", "MCB")],
         centre=[T[6], "MT", "MB", "MSD", T[21], "MSR", "MCM", "MBN", "MBR", "MBC", "MVT", "MVD", T[7]]),
    dict(pairs=[(T[26], T[27]), ("MRA2", "MRB2"), (T[28], T[29]), ("MRA1", "MRB1"), (T[8], T[9]), ("CSP^", "CSN^"), ("CRP^", "CRN^"),
                ("MP1N^", "MN1N^"), ("MP2N^", "MN2N^"), ("MP2C^", "MN2C^"), ("MP1R^", "MN1R^"), (T[10], T[11]),
                ("MP1P^", "MN1P^"), ("MP2P^", "MN2P^")], centre=[N[3]]),
    dict(pairs=[("drp2", "drn2"), ("dcm1", "dcm2"), (T[13], T[14])] + both("a", "rz", "rp", "rn")[0::2]
         + both("b", "c2c", "c2y", "dy", "dc")[0::2]
         + [(T[15], T[16]), (N[9], N[10])] + both("a", "rz", "rp", "rn")[1::2]
         + both("b", "c2c", "c2y", "dy", "dc")[1::2], centre=[N[5]]),
    dict(pairs=units(["c11", "c21", "cd1", "c12", "c22", "cd2"]), centre=[]),
    dict(pairs=[(N[11], N[12])] + both("x1", "x2", "dx", "c1c", "u")[1::2]
         + [(N[13], N[14]), (T[17], T[18])] + both("x1", "x2", "dx", "c1c", "u", "no", "co", "ni", "ci")[0::2]
         + [(T[19], T[20]), (N[15], N[16])] + both("no", "co", "ni", "ci")[1::2]
         + [(N[17], N[18]), (T[37], T[38]), ("M1A^", "M1B^")], centre=[T[36]]),
    dict(pairs=[(a + "^", b + "^") for a, b in units(["cd3", "c23", "c13", "cd4", "c24", "c14"])], centre=[]),
]

# ============================================================================
# Drawing primitives
# ============================================================================

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")


def layer(spec):
    return layout.layer(*spec)


def box(cell, spec, x0, y0, x1, y1):
    cell.shapes(layer(spec)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, spec, x, y, size):
    box(cell, spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(cell, x, y, low, high):
    """Vias and pads from metal `low` to metal `high` (1 to 5) at one point."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
    vias = [VIA1, VIA2, VIA3, VIA4]
    for level in range(low, high + 1):
        # Metal1 and a pad between two vias stand alone, so they are larger for the area rules
        size = 0.32 if level == 1 else 0.4 if low < level < high else PAD
        square(cell, metals[level - 1], x, y, size)
    for level in range(low, high):
        square(cell, vias[level - 1], x, y, VIA)


def pcell(name, params):
    made = layout.create_cell(name, "SG13_dev", params)
    if made is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return made


def shapes_of(cell, spec):
    return pya.Region(cell.begin_shapes_rec(layer(spec))).merged()


def um(value):
    return f"{value:g}u"

# ============================================================================
# Devices
# ============================================================================

# Each device is a cell of its own around the kit's PCell. Its pins are
# (net, x, y, direction): a Metal2 pad from which a stub runs up or down.


def draw_mos(name, spec):
    cell = layout.create_cell("d_" + name.replace(".", "_"))
    kit = pcell(spec["kind"], {"w": um(spec["w"]), "l": um(spec["l"]), "ng": spec["ng"]})
    cell.insert(pya.DCellInstArray(kit.cell_index(), pya.DTrans()))
    strips = sorted((poly.bbox().to_dtype(layout.dbu) for poly in shapes_of(kit, METAL1).each()), key=lambda b: b.left)
    gates = sorted((poly.bbox().to_dtype(layout.dbu) for poly in shapes_of(kit, GATPOLY).each()), key=lambda b: b.left)
    if len(strips) != spec["ng"] + 1 or len(gates) != spec["ng"]:
        raise RuntimeError(f"{name}: the PCell drew {len(strips)} strips and {len(gates)} gates")
    pins = []

    # drain and source at the top of each strip
    for k, strip in enumerate(strips):
        x, y = strip.center().x, strip.top - PAD / 2
        via_stack(cell, x, y, 1, 2)
        pins.append((spec["d"] if k % 2 else spec["s"], x, y, 1))

    # gate bar under the active area, one contact in its middle
    left, right = gates[0].left, gates[-1].right
    middle = (left + right) / 2
    if len(gates) == 1:
        left, right = middle - 0.15, middle + 0.15
    bottom = min(gate.bottom for gate in gates)
    box(cell, GATPOLY, left, -0.62, right, bottom + 0.03)
    square(cell, CONT, middle, -0.45, 0.16)
    square(cell, METAL1, middle, -0.45, 0.36)
    via_stack(cell, middle, -0.45, 1, 2)
    pins.append((spec["g"], middle, -0.45, -1))
    return cell, pins


def draw_cap(name, spec):
    cell = layout.create_cell("d_" + name)
    side = spec["side"]
    kit = pcell("cmim", {"w": um(side), "l": um(side)})
    cell.insert(pya.DCellInstArray(kit.cell_index(), pya.DTrans()))
    middle = side / 2

    # top plate: TopMetal1 out past the bottom plate, down to Metal2
    island = side + 1.7
    box(cell, TOPMETAL1, middle - 0.82, middle, middle + 0.82, island + 0.7)
    square(cell, METAL5, middle, island, 1.0)
    square(cell, TOPVIA1, middle, island, 0.42)
    via_stack(cell, middle, island, 2, 5)

    # bottom plate: from its lower margin, beside the top plate's column
    x = middle - min(3.0, side / 2 - 1.0)
    via_stack(cell, x, -0.3, 2, 5)
    return cell, [(spec["top"], middle, island, 1), (spec["bottom"], x, -0.3, -1)], [middle, x]


def draw_res(name, spec):
    cell = layout.create_cell("d_" + name)
    kit = pcell("rppd", {"w": um(spec["w"]), "l": um(spec["l"])})
    cell.insert(pya.DCellInstArray(kit.cell_index(), pya.DTrans()))
    ends = sorted((poly.bbox().to_dtype(layout.dbu) for poly in shapes_of(kit, METAL1).each()), key=lambda b: b.bottom)
    if len(ends) != 2:
        raise RuntimeError(f"{name}: the PCell drew {len(ends)} terminals")
    pins = []
    for net, end, direction in ((spec["a"], ends[0], -1), (spec["b"], ends[1], 1)):
        x, y = end.center().x, end.center().y
        via_stack(cell, x, y, 1, 2)
        pins.append((net, x, y, direction))
    return cell, pins


def draw_tap(name, spec):
    cell = layout.create_cell("d_" + name)
    kit = pcell(spec["kind"] + "1", {"w": "1u", "l": um(spec["height"])})
    cell.insert(pya.DCellInstArray(kit.cell_index(), pya.DTrans()))
    x, y = 0.5, spec["height"] - 0.4
    via_stack(cell, x, y, 1, 2)
    return cell, [(spec["net"], x, y, 1)]


drawn = {}


def draw(name):
    if name in drawn:
        return drawn[name]
    spec = DEVICES[name]
    if spec["kind"] == "cap":
        drawn[name] = draw_cap(name, spec)
    else:
        builder = {"nmos": draw_mos, "pmos": draw_mos, "rppd": draw_res}.get(spec["kind"], draw_tap)
        drawn[name] = (*builder(name, spec), [])
    return drawn[name]

# ============================================================================
# Placement
# ============================================================================


UNIT_GAP = 3.0         # between capacitor units, to keep their Metal5 plates apart


def is_well(name):
    return DEVICES[name]["kind"] in ("pmos", "ntap")


def spacing(one, other):
    if one in UNITS and other in UNITS:
        return UNIT_GAP
    return WELL_GAP if is_well(one) != is_well(other) else GAP


def lifted(name, flip):
    """A transistor or tap whose pins face up stands at the row's top, so
    that its drain and source reach the channel above on short stubs."""
    return not flip and DEVICES[name]["kind"] in ("nmos", "pmos", "ptap", "ntap")


def local(name, flip):
    cell = draw(name)[0]
    trans = pya.DTrans(pya.DTrans.M0) if flip else pya.DTrans()
    extent = cell.dbbox().transformed(trans)
    # every device stands on the row's base
    return pya.DTrans(0, -extent.bottom) * trans, extent.width(), extent.height()


def place_row(row):
    """Devices of one row at x, with the row's base at y = 0, and the row's height."""
    entries, height = [], 0.0
    centre = [(name.rstrip("^"), name.endswith("^")) for name in row["centre"]]
    pairs = [((a.rstrip("^"), a.endswith("^")), (b.rstrip("^"), b.endswith("^"))) for a, b in row["pairs"]]

    # centre run
    total = sum(local(name, flip)[1] for name, flip in centre)
    total += sum(spacing(one[0], other[0]) for one, other in zip(centre, centre[1:]))
    x = -total / 2
    for k, (name, flip) in enumerate(centre):
        trans, width, tall = local(name, flip)
        left = draw(name)[0].dbbox().transformed(trans).left
        entries.append((name, pya.DTrans(x - left, 0) * trans))
        height = max(height, tall)
        x += width + (spacing(name, centre[k + 1][0]) if k + 1 < len(centre) else 0)

    # mirrored halves, inner pair first
    edge, inner = (-total / 2, centre[0][0]) if centre else (0.0, None)
    for (left, flip), (right, _) in reversed(pairs):
        trans, width, tall = local(left, flip)
        gap = spacing(left, inner) if inner else spacing(left, right) / 2
        right_edge = draw(left)[0].dbbox().transformed(trans).right
        placed_left = pya.DTrans(edge - gap - right_edge, 0) * trans
        entries.append((left, placed_left))
        entries.append((right, pya.DTrans(pya.DTrans.M90) * placed_left))
        edge, inner = edge - gap - width, left
        height = max(height, tall)

    # Long parallel drain and source stubs of a short device in a tall row
    # couple its terminals by several fF, so such devices are raised.
    shown = dict(centre + [one for one, _ in pairs] + [(b, f) for (_, f), (b, _) in pairs])
    entries = [(name, pya.DTrans(0, height - local(name, shown[name])[2]) * trans if lifted(name, shown[name]) else trans)
               for name, trans in entries]
    return entries, height


# ============================================================================
# Channels and trunks
# ============================================================================

# Channel k lies below row k; the last one lies above the top row. A pin
# that faces up lands in the channel above its row, one that faces down in
# the channel below. A net in several channels gets a Metal4 trunk.

row_entries = [place_row(row) for row in ROWS]
pins_of = {}        # channel -> [(net, x, row, y in row, facing up)]
blocked_rows = {}   # row -> [x] of Metal4 under capacitor pins
plates_of = {}      # row -> [(left, right, bottom plate, top plate)] of capacitor units
for index, (entries, height) in enumerate(row_entries):
    for name, trans in entries:
        cell, pins, blocked = draw(name)
        if name in UNITS:
            extent = cell.dbbox().transformed(trans)
            plates_of.setdefault(index, []).append((extent.left, extent.right, DEVICES[name]["bottom"], DEVICES[name]["top"]))
        for net, x, y, direction in pins:
            point = trans * pya.DPoint(x, y)
            facing = 1 if (trans * pya.DVector(0, direction)).y > 0 else -1
            channel = index + 1 if facing > 0 else index
            pins_of.setdefault(channel, []).append((net, point.x, index, point.y, facing))
        for x in blocked:
            blocked_rows.setdefault(index, []).append((trans * pya.DPoint(x, 0)).x)

nets = {}
for channel, pins in pins_of.items():
    for net, x, *_ in pins:
        nets.setdefault(net, {}).setdefault(channel, []).append(x)
for channel in range(len(ROWS) + 1):
    nets["vss"].setdefault(channel, [])

# Mirror partners of the nets, from the terminals of the mirrored devices;
# a net that two pairs would map differently has none
partner, clashes = {}, set()
for row in ROWS:
    for left, right in row["pairs"]:
        one, other = DEVICES[left.rstrip("^")], DEVICES[right.rstrip("^")]
        for key in ("d", "g", "s", "top", "bottom", "a", "b", "net"):
            if key in one:
                for a, b in ((one[key], other[key]), (other[key], one[key])):
                    if partner.setdefault(a, b) != b:
                        clashes.add(a)
for net in list(clashes):
    clashes.add(partner.get(net))
partner = {a: b for a, b in partner.items() if a not in clashes and b not in clashes}


def mirrored(net):
    """The partner of a net on the other side, if it is another net."""
    other = partner.get(net)
    return other if other not in (None, net) and partner.get(other) == net else None


TRUNK_APART = 1.8      # between the trunks of two nets that are kept apart
PLATE_CLEARANCE = 0.8  # from a trunk to the edge of a plate that its net is kept apart from
trunks = {}            # net -> (x, first channel, last channel)


def free_column(x, first, last, net):
    if any(abs(x - other) < 0.7 for row in range(first, last) for other in blocked_rows.get(row, [])):
        return False
    # a trunk passes a unit of a capacitor that its net is kept apart from
    # only in the gap beside it, clear of the plate's edge
    for row in range(first, last):
        for left, right, *plates in plates_of.get(row, []):
            if left - PLATE_CLEARANCE < x < right + PLATE_CLEARANCE and any(clash(net, plate) for plate in plates):
                return False
    for name, (other, a, b) in trunks.items():
        apart = TRUNK_APART if clash(net, name) else TRACK
        if abs(x - other) < apart - 0.01 and not (last < a or b < first):
            return False
    return True


for net in sorted(nets, key=lambda n: (-(max(nets[n]) - min(nets[n])), n)):
    channels = nets[net]
    if len(channels) < 2 or net in trunks:
        continue
    first, last = min(channels), max(channels)
    other = mirrored(net)
    xs = sorted(x for pins in channels.values() for x in pins)
    start = xs[len(xs) // 2]
    for step in range(4000):
        x = round(start + TRACK * ((step + 1) // 2) * (1 if step % 2 else -1), 3)
        if other and abs(x) < TRACK / 2:
            continue
        if free_column(x, first, last, net) and (not other or free_column(-x, first, last, other)):
            trunks[net] = (x, first, last)
            if other:
                trunks[other] = (-x, first, last)
            break
    else:
        raise RuntimeError(f"no free trunk column for {net}")


def assign_tracks(channel):
    """Tracks from the channel's bottom, by left edge, with pins from above
    on higher tracks than pins from below at the same column. A net and its
    mirror partner share a track where their spans allow it."""
    spans = {}
    for net, x, *_ in pins_of.get(channel, []):
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (x, first, last) in trunks.items():
        if net in spans and first <= channel <= last:
            low, high = spans[net]
            spans[net] = (min(low, x), max(high, x))
    spans = {net: (low - 0.3, high + 0.3) for net, (low, high) in spans.items()}
    below = {net: set() for net in spans}
    ups = [(net, x) for net, x, row, y, facing in pins_of.get(channel, []) if facing > 0]
    downs = [(net, x) for net, x, row, y, facing in pins_of.get(channel, []) if facing < 0]
    for upper, x_down in downs:
        for lower, x_up in ups:
            if upper != lower and abs(x_down - x_up) < 0.7:
                below[upper].add(lower)

    # items: one net, or a net with its partner on the same track
    items, taken = [], set()
    for net in sorted(spans, key=lambda n: (spans[n][0], n)):
        if net in taken:
            continue
        other = mirrored(net)
        group = [net]
        if other in spans and other not in taken:
            (a, b), (c, d) = spans[net], spans[other]
            apart = b + TRACK < c or d + TRACK < a
            if apart and other not in below[net] and net not in below[other]:
                group.append(other)
        taken.update(group)
        items.append(group)

    track, placed_at = 0, {}
    while len(placed_at) < len(spans):
        ready = [group for group in items if group[0] not in placed_at and
                 all(o in placed_at and placed_at[o] < track for net in group for o in below[net])]
        if not ready and track > len(spans) + 1:
            raise RuntimeError(f"channel {channel}: cyclic column constraints among {[n for n in spans if n not in placed_at]}")
        used = []
        # output lines and plates first, so that the stubs of a switch's two
        # sides run side by side over the shortest length
        for group in sorted(ready, key=lambda g: (not any(n in OUTPUT_LINES or n in PLATE_GROUPS for n in g), min(spans[n][0] for n in g))):
            if all(spans[n][1] + TRACK < low or high + TRACK < spans[n][0] for n in group for low, high in used):
                for net in group:
                    placed_at[net] = track
                    used.append(spans[net])
        track += 1
    return add_shields(channel, placed_at, spans, track)


def add_shields(channel, placed_at, spans, count):
    """A vss track between every two tracks of nets kept apart that would
    face each other within three pitches. Each shield runs out to the vss
    trunk, where it is tied."""
    needed = {}
    for one, low_index in placed_at.items():
        for other, high_index in placed_at.items():
            if not (low_index < high_index <= low_index + 3 and clash(one, other)):
                continue
            low, high = max(spans[one][0], spans[other][0]), min(spans[one][1], spans[other][1])
            if high <= low:
                continue
            exposed = [(low, high)]
            for net, index in placed_at.items():
                if low_index < index < high_index:
                    a, b = spans[net]
                    exposed = [part for s0, s1 in exposed for part in ((s0, min(s1, a)), (max(s0, b), s1)) if part[1] > part[0] + 0.01]
            for s0, s1 in exposed:
                a, b = needed.get(low_index, (s0, s1))
                needed[low_index] = (min(a, s0), max(b, s1))
    tie = trunks["vss"][0]
    gaps = sorted(needed)
    moved = {net: index + sum(1 for gap in gaps if gap < index) for net, index in placed_at.items()}
    shields = []
    for k, gap in enumerate(gaps):
        low, high = needed[gap]
        shields.append((gap + 1 + k, min(low, tie - 0.3), max(high, tie + 0.3)))
    return moved, spans, count + len(gaps), shields


tracks = {channel: assign_tracks(channel) for channel in range(len(ROWS) + 1)}

# ============================================================================
# Heights
# ============================================================================

channel_y, row_y, y = {}, {}, 0.0
for index in range(len(ROWS) + 1):
    count = tracks[index][2]
    channel_y[index] = y + CHANNEL_MARGIN
    y += 2 * CHANNEL_MARGIN + max(count - 1, 0) * TRACK
    if index < len(ROWS):
        row_y[index] = y
        y += row_entries[index][1]


def shield_y(channel, index):
    return channel_y[channel] + index * TRACK


def track_y(channel, net):
    return channel_y[channel] + tracks[channel][0][net] * TRACK

# ============================================================================
# Drawing
# ============================================================================

for index, (entries, height) in enumerate(row_entries):
    for name, trans in entries:
        top.insert(pya.DCellInstArray(draw(name)[0].cell_index(), pya.DTrans(0, row_y[index]) * trans))

# stubs from pins to their tracks
for channel, pins in pins_of.items():
    vias = {}
    for net, x, row, y, facing in sorted(pins, key=lambda pin: pin[1]):
        y += row_y[row]
        end = track_y(channel, net)
        box(top, METAL2, x - WIRE / 2, y, x + WIRE / 2, end)
        # two pins of a net closer than a via pitch share one via
        near = [other for other in vias.get(net, []) if abs(other - x) < TRACK]
        if near:
            box(top, METAL2, min(near[0], x) - PAD / 2, end - PAD / 2, max(near[0], x) + PAD / 2, end + PAD / 2)
            continue
        vias.setdefault(net, []).append(x)
        via_stack(top, x, end, 2, 3)

# tracks, as wide as a via pad so that pads leave no notch
for channel, (assigned, spans, count, shields) in tracks.items():
    for net, index in assigned.items():
        low, high = spans[net]
        y = track_y(channel, net)
        box(top, METAL3, low, y - PAD / 2, high, y + PAD / 2)
    for index, low, high in shields:
        y = shield_y(channel, index)
        box(top, METAL3, low, y - PAD / 2, high, y + PAD / 2)

# trunks
for net, (x, first, last) in trunks.items():
    ys = [track_y(channel, net) for channel in range(first, last + 1) if net in tracks[channel][0]]
    if net == "vss":
        ys += [shield_y(channel, index) for channel in range(first, last + 1) for index, *_ in tracks[channel][3]]
    box(top, METAL4, x - WIRE / 2, min(ys) - PAD / 2, x + WIRE / 2, max(ys) + PAD / 2)
    for y in ys:
        via_stack(top, x, y, 3, 4)

# wells over each run of PMOS and n-taps
for index, (entries, height) in enumerate(row_entries):
    runs = []
    for name, trans in sorted(entries, key=lambda e: draw(e[0])[0].dbbox().transformed(e[1]).left):
        if not is_well(name):
            continue
        extent = draw(name)[0].dbbox().transformed(pya.DTrans(0, row_y[index]) * trans)
        if runs and extent.left - runs[-1][0].right < GAP + 0.01:
            runs[-1][0] += extent
            runs[-1][1].append(name)
        else:
            runs.append([extent, [name]])
    for extent, names in runs:
        if not any(DEVICES[name]["kind"] == "ntap" for name in names):
            raise RuntimeError(f"the well of {names} has no n-tap")
        box(top, NWELL, extent.left - 0.3, extent.bottom - 0.3, extent.right + 0.3, extent.top + 0.3)

# substrate ties within reach of every NMOS
for index, (entries, height) in enumerate(row_entries):
    spots = [draw(name)[0].dbbox().transformed(trans) for name, trans in entries if DEVICES[name]["kind"] == "ptap"]
    for name, trans in entries:
        if DEVICES[name]["kind"] == "nmos":
            extent = draw(name)[0].dbbox().transformed(trans)
            reach = sorted((spot.left - TAP_REACH, spot.right + TAP_REACH) for spot in spots)
            covered = extent.left
            for low, high in reach:
                if low <= covered:
                    covered = max(covered, high)
            if covered < extent.right:
                raise RuntimeError(f"{name} lies beyond {TAP_REACH} um of a substrate tie")

# well ties within reach of every PMOS
for index, (entries, height) in enumerate(row_entries):
    spots = [draw(name)[0].dbbox().transformed(trans) for name, trans in entries if DEVICES[name]["kind"] == "ntap"]
    for name, trans in entries:
        if DEVICES[name]["kind"] == "pmos":
            extent = draw(name)[0].dbbox().transformed(trans)
            covered = extent.left
            for low, high in sorted((spot.left - TAP_REACH, spot.right + TAP_REACH) for spot in spots):
                if low <= covered:
                    covered = max(covered, high)
            if covered < extent.right:
                raise RuntimeError(f"{name} lies beyond {TAP_REACH} um of a well tie")

# port labels on their tracks
for net in PORTS:
    found = [(channel, spans[net]) for channel, (assigned, spans, count, shields) in tracks.items() if net in assigned]
    if not found:
        raise RuntimeError(f"the port {net} has no wire")
    channel, (low, high) = found[0]
    top.shapes(layer(LABEL_METAL3)).insert(pya.DText(net, pya.DTrans((low + high) / 2, track_y(channel, net))))

for index, (entries, height) in enumerate(row_entries):
    extent = pya.DBox()
    for name, trans in entries:
        extent += draw(name)[0].dbbox().transformed(trans)
    print(f"row {index}: {extent.width():.1f} um x {height:.1f} um")

for net in globals().get("show", "").split():
    for channel, (assigned, spans, count, shields) in tracks.items():
        if net in assigned:
            print(f"{net}: channel {channel} track {assigned[net]} of {count}, x {spans[net][0]:.1f} to {spans[net][1]:.1f}")
    if net in trunks:
        print(f"{net}: trunk at x {trunks[net][0]:.1f} from channel {trunks[net][1]} to {trunks[net][2]}")

output = globals().get("output", "build/gds/core.gds")
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
extent = top.dbbox()
layout.write(output)
print(f"{output}: {extent.width():.2f} um x {extent.height():.2f} um, {len(DEVICES) - len(T) - len(N)} devices, "
      f"{len(trunks)} trunks, {sum(t[2] for t in tracks.values())} tracks")
