# lclayout technology file generator
import argparse
import math
import os
import sys
import tempfile
import tomllib
from pathlib import Path

from swingport import rules, template

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "tech" / "sizing.toml"
OUTPUT = ROOT / "tech" / "lclayout_sg13g2.py"

NEEDED = [
    "Act.a", "Act.b", "Gat.a", "Gat.b", "Gat.c", "Gat.d",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
    "pSD.i", "pSD.j", "NW.a", "NW.b", "NW.c", "NW.d",
    "M1.a", "M1.b", "M1.c1", "M1.d", "M1.e",
    "V1.a", "V1.b", "V1.c1", "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d",
]

# Kit layers of lclayout's output; the finishing step draws the taps and pSD
KIT_LAYERS = {
    "l_nwell": "NWell", "l_ndiffusion": "Activ", "l_pdiffusion": "Activ", "l_poly": "GatPoly",
    "l_ndiff_contact": "Cont", "l_pdiff_contact": "Cont", "l_poly_contact": "Cont",
    "l_metal1": "Metal1", "l_metal1_pin": "Metal1.pin", "l_metal1_label": "Metal1.text",
    "l_via1": "Via1",
    "l_metal2": "Metal2", "l_metal2_pin": "Metal2.pin", "l_metal2_label": "Metal2.text",
}

# Slice outline marker, outside the kit's layer table, read back by the finishing step
SLICE_OUTLINE = (235, 200)

# Manufacturing grid
GRID_NM = 5


class TechError(Exception):
    pass


def load_sizing(path=SIZING):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise TechError(f"cannot read sizing table {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TechError(f"{path}: not a valid sizing table: {error}") from None
    device = data.get("device", {})
    try:
        width = float(device["wf_um"])
        lengths = [float(value) for key, value in device.items()
                   if key.startswith("l") and key.endswith("_um")]
    except (KeyError, TypeError, ValueError):
        raise TechError(f"{path}: [device] needs wf_um and gate lengths (l_um) in um") from None
    if not lengths:
        raise TechError(f"{path}: [device] gives no gate length (l_um)")
    return {"wf_nm": round(width * 1000), "lmax_nm": round(max(lengths) * 1000)}


def grid(table, sizing):
    """Grid of the slice in nm, checked against the rules it rests on."""
    site = round(template.SITE_UM * 1000)
    height = round(template.HEIGHT_UM * 1000)
    rail_half = round(template.RAIL_HALF_UM * 1000)
    contact = table.nm("Cnt.a")
    diff_enclosure = table.nm("Cnt.c")
    width = sizing["wf_nm"]
    metal1_area = round(table.um("M1.d") * 1e6)
    pad_half = contact // 2 + pad_enclosure(contact, metal1_area, table.nm("M1.c1"))

    # Choose the gate pitch so that a Metal1 wire on a source/drain column
    # passes the gate contact pad of the next column. lclayout treats a node
    # exactly at the spacing margin as a conflict, so the half pitch must
    # exceed the margin by one grid step. The contacted pitch of the longest
    # gate sets the pitch where it is larger.
    contacted = sizing["lmax_nm"] + 2 * table.nm("Cnt.f") + contact
    margin = table.nm("M1.a") // 2 + table.nm("M1.b") + pad_half
    half_pitch = max(_round_up(contacted, 2 * GRID_NM) // 2, _round_up(margin + GRID_NM, GRID_NM))
    gate_pitch = 2 * half_pitch

    # Place nMOS above the tap pSD and pMOS below the top of the pMOS pSD, each
    # with the gate clearance of pSD.j and pSD.i. The edges are read from the
    # row template, so that the slice follows it when it changes.
    tap_psd_top = round(template.PSD_TAP[3] * 1000)
    pmos_psd_top = round(template.PSD_PMOS[3] * 1000)
    offset_n = tap_psd_top + table.nm("pSD.j")
    offset_p = height - pmos_psd_top + table.nm("pSD.i")
    offset = max(offset_n, offset_p)

    # Put the gate contact rows where a contact clears the active by Cnt.e
    n_top = offset + width
    p_bottom = height - offset - width
    gate_row_n = n_top + table.nm("Cnt.e") + contact // 2
    gate_row_p = p_bottom - table.nm("Cnt.e") - contact // 2

    # Keep source/drain contacts on the row of each active farther from the
    # gate contacts, because a pad on the nearer row would come within M1.b
    # of the gate pad on the next column
    contact_row_n = offset + diff_enclosure + contact // 2
    contact_row_p = height - offset - diff_enclosure - contact // 2

    # Space the Metal1 rows a pad pitch apart, because lclayout misses two
    # pads of one column that are closer than that
    track = 420
    pad_pitch = 2 * pad_half + table.nm("M1.b")
    intervals = (gate_row_p - gate_row_n) // pad_pitch
    if intervals < 1:
        raise TechError("finger width leaves no room between the gate contact rows")
    step = (gate_row_p - gate_row_n) / intervals
    ys = [gate_row_n + 5 * round(i * step / 5) for i in range(intervals)] + [gate_row_p]

    # Add the rail centres, where lclayout finds the supply terminals
    ys = [0] + ys + [height]

    # Check the rows clear the rails and the NWell edge clears the nMOS
    if contact_row_n - table.nm("M1.a") // 2 - (rail_half + table.nm("M1.e")) < 0:
        raise TechError("nMOS contact row is too close to the VSS rail")
    nwell_bottom = round(template.NWELL[1] * 1000)
    if nwell_bottom - n_top < table.nm("NW.d"):
        raise TechError(f"nMOS active top {n_top} nm is closer than NW.d to the NWell at {nwell_bottom} nm")

    return {
        "site": site, "height": height, "rail_width": 2 * rail_half,
        "gate_pitch": gate_pitch, "pitch_x": half_pitch, "offset_x": half_pitch,
        "pitch_y": track, "offset_y": track // 2, "offset": offset, "ys": ys,
        "contacted": contacted, "wire_margin": margin,
        "gate_rows": [gate_row_n, gate_row_p], "contact_rows": [contact_row_n, contact_row_p],
    }


def _round_up(value, step):
    return -(-value // step) * step


def pad_enclosure(cut, area, least):
    """Enclosure of a square pad around a cut that meets a minimum area, on the 5 nm grid."""
    side = math.ceil(math.sqrt(area))
    enclosure = math.ceil((side - cut) / 2 / 5) * 5
    return max(least, enclosure)


def generate(table, sizing):
    table.require(NEEDED)
    g = grid(table, sizing)
    nm = table.nm

    contact = nm("Cnt.a")
    via1 = nm("V1.a")
    metal1_area = round(table.um("M1.d") * 1e6)
    via1_m1 = pad_enclosure(via1, metal1_area, nm("V1.c1"))
    via1_m2 = nm("M2.c")
    via1_spacing_m2 = nm("M2.b") + via1 // 2 + nm("M2.c1")
    layer_numbers = {name: template.LAYERS[kit] for name, kit in KIT_LAYERS.items()}
    output_map = "\n".join(f"    {name}: {number}," for name, number in layer_numbers.items())

    return f'''# generated by swingport/techgen.py from tech/rules.toml and tech/sizing.toml; do not edit
# lclayout technology for SG13G2 unit slices
import lclayout.router as _router
from lclayout.data_types import Cell
from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter


# Hand lclayout its transistors in position order. Version 0.0.18 returns them
# as a set ordered by object identity, so the routing of a stored placement
# would change from run to run.
def _locations_by_position(cell):
    rows = (cell.lower, cell.upper)
    return [(rows[y][x], (x, y)) for x in range(cell.width) for y in range(2) if rows[y][x] is not None]


Cell.get_transistor_locations = _locations_by_position


# Keep every Metal1 pad on the pad positions of the slice: source/drain
# contacts on the row of each active farther from the gate, and Via1 only on
# those contacts and on the gate contacts. lclayout checks a via against the
# wires of other nets but not against their pads, and two pads on neighbouring
# columns of this grid would be closer than M1.b.
_GATE_ROWS = {{{", ".join(str(y) for y in g["gate_rows"])}}}
_CONTACT_ROWS = {{{", ".join(str(y) for y in g["contact_rows"])}}}
_create_routing_graph = _router.create_routing_graph_base_v2


def _on_pad_position(x, y):
    if y in _GATE_ROWS:
        return x % unit_cell_width == 0
    return y in _CONTACT_ROWS and x % unit_cell_width == unit_cell_width // 2


def _routing_graph_with_pads_on_grid(xs, ys, tech):
    graph = _create_routing_graph(xs, ys, tech)
    dropped = []
    for node, other in graph.edges:
        layers = {{node[0], other[0]}}
        x, y = node[1]
        if layers == {{l_metal1, l_metal2}} and not _on_pad_position(x, y):
            dropped.append((node, other))
        elif l_metal1 in layers and layers & {{l_ndiffusion, l_pdiffusion}} and y not in _CONTACT_ROWS:
            dropped.append((node, other))
    graph.remove_edges_from(dropped)
    return graph


_router.create_routing_graph_base_v2 = _routing_graph_with_pads_on_grid

db_unit = 1e-9
transistor_channel_width_sizing = 1

# Output layers
output_map = {{
{output_map}
    l_abutment_box: {SLICE_OUTLINE},
}}
output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

# Routing layers
routing_layers = {{
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly: "",
    l_metal1: "hv",
    l_metal2: "hv",
}}
pin_layer = l_metal2
power_layer = [l_metal1]
connectable_layers = {{l_nwell, l_pwell}}

# Cell grid: gate pitch {g["gate_pitch"]} nm for a contacted pitch of {g["contacted"]} nm, with
# source/drain columns halfway between the gates
unit_cell_width = {g["gate_pitch"]}
unit_cell_height = {g["height"]}
routing_grid_pitch_x = {g["pitch_x"]}
routing_grid_pitch_y = {g["pitch_y"]}
grid_offset_x = {g["offset_x"]}
grid_offset_y = {g["offset_y"]}
grid_ys = {g["ys"]}
transistor_offset_y = {g["offset"]}
power_rail_width = {g["rail_width"]}

# Gate length comes from the slice netlist
gate_extension = {nm("Gat.c")}
minimum_gate_width_nfet = {nm("Act.a")}
minimum_gate_width_pfet = {nm("Act.a")}
minimum_pin_width = {nm("M2.a")}

# Spacing; Via1 keeps room on Metal2 for the end cap the finishing step adds
min_spacing = {{
    (l_ndiffusion, l_ndiffusion): {nm("Act.b")},
    (l_pdiffusion, l_pdiffusion): {nm("Act.b")},
    (l_ndiffusion, l_pdiffusion): {nm("Act.b")},
    (l_poly, l_poly): {nm("Gat.b")},
    (l_poly, l_ndiffusion): {nm("Gat.d")},
    (l_poly, l_pdiffusion): {nm("Gat.d")},
    (l_poly, l_ndiff_contact): {nm("Cnt.f")},
    (l_poly, l_pdiff_contact): {nm("Cnt.f")},
    (l_poly_contact, l_ndiffusion): {nm("Cnt.e")},
    (l_poly_contact, l_pdiffusion): {nm("Cnt.e")},
    (l_poly_contact, l_poly_contact): {nm("Cnt.b")},
    (l_poly_contact, l_ndiff_contact): {nm("Cnt.b")},
    (l_poly_contact, l_pdiff_contact): {nm("Cnt.b")},
    (l_ndiff_contact, l_ndiff_contact): {nm("Cnt.b")},
    (l_pdiff_contact, l_pdiff_contact): {nm("Cnt.b")},
    (l_ndiff_contact, l_pdiff_contact): {nm("Cnt.b")},
    (l_nwell, l_nwell): {nm("NW.b")},
    (l_nwell, l_pwell): 0,
    (l_pwell, l_pwell): {nm("NW.b")},
    (l_metal1, l_metal1): {nm("M1.b")},
    (l_via1, l_via1): {nm("V1.b")},
    (l_via1, l_metal2): {via1_spacing_m2},
    (l_metal2, l_metal2): {nm("M2.b")},
}}

# Widths
wire_width = {{
    l_ndiffusion: {contact + 2 * nm("Cnt.c")},
    l_pdiffusion: {contact + 2 * nm("Cnt.c")},
    l_poly: {nm("Gat.a")},
    l_metal1: {nm("M1.a")},
    l_metal2: {nm("M2.a")},
}}
wire_width_horizontal = dict(wire_width)
via_size = {{
    l_poly_contact: {contact},
    l_ndiff_contact: {contact},
    l_pdiff_contact: {contact},
    l_via1: {via1},
}}
minimum_width = {{
    l_ndiffusion: {nm("Act.a")},
    l_pdiffusion: {nm("Act.a")},
    l_poly: {nm("Gat.a")},
    l_metal1: {nm("M1.a")},
    l_metal2: {nm("M2.a")},
    l_nwell: {nm("NW.a")},
}}

# Enclosures; Metal1 pads are square and large enough for M1.d. Metal2 pads
# are one wire wide, and the finishing step adds the M2.c1 end cap along the
# track, because square end cap pads on neighbouring tracks would be closer
# than M2.b and lclayout does not see that.
# The well-to-tap values keep lclayout from placing taps, because the
# finishing step draws the tap strips under the rails.
minimum_enclosure = {{
    (l_ndiffusion, l_ndiff_contact): {nm("Cnt.c")},
    (l_pdiffusion, l_pdiff_contact): {nm("Cnt.c")},
    (l_poly, l_poly_contact): {nm("Cnt.d")},
    (l_metal1, l_ndiff_contact): {pad_enclosure(contact, metal1_area, nm("M1.c1"))},
    (l_metal1, l_pdiff_contact): {pad_enclosure(contact, metal1_area, nm("M1.c1"))},
    (l_metal1, l_poly_contact): {pad_enclosure(contact, metal1_area, nm("M1.c1"))},
    (l_metal1, l_via1): {via1_m1},
    (l_metal2, l_via1): {via1_m2},
    (l_nwell, l_pdiffusion): {nm("NW.c")},
    (l_nplus, l_ndiff_contact): {nm("Cnt.c")},
    (l_pplus, l_pdiff_contact): {nm("Cnt.c")},
    (l_nwell, l_nplus): {g["height"]},
    (l_pwell, l_pplus): {g["height"]},
}}
minimum_notch = {{
    l_ndiffusion: {nm("Act.b")},
    l_pdiffusion: {nm("Act.b")},
    l_poly: {nm("Gat.b")},
    l_metal1: {nm("M1.b")},
    l_metal2: {nm("M2.b")},
    l_nwell: {nm("NW.b")},
}}
min_area = {{
    l_metal1: {metal1_area},
    l_metal2: {round(table.um("M2.d") * 1e6)},
}}

# Routing costs; Metal2 is dear, so that it carries little more than the pins
orientation_change_penalty = 100000
weights_horizontal = {{
    l_ndiffusion: 100000,
    l_pdiffusion: 100000,
    l_poly: 100000,
    l_metal1: 100,
    l_metal2: 1000,
}}
weights_vertical = dict(weights_horizontal)
via_weights = {{
    (l_metal1, l_ndiffusion): 10000,
    (l_metal1, l_pdiffusion): 10000,
    (l_metal1, l_poly): 10000,
    (l_metal1, l_metal2): 100000,
}}
multi_via = {{}}
'''


def write(text, path):
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.name, suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the lclayout technology file from the rule table.")
    parser.add_argument("--rules", default=rules.TABLE)
    parser.add_argument("--sizing", default=SIZING)
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        text = generate(rules.load(args.rules), load_sizing(args.sizing))
    except (rules.RuleError, TechError) as error:
        print(f"techgen: {error}; nothing written", file=sys.stderr)
        return 1
    write(text, args.output)
    print(f"techgen: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
