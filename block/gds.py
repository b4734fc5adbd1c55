# Central block GDS from its DEF
import argparse
import sys
import time
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KIT = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell")
LAYER_MAP = Path("/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map")


class GdsError(Exception):
    pass


def read_def(def_path, lef_paths):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(LAYER_MAP)
    config.lef_files = [str(path) for path in lef_paths]
    config.read_lef_with_def = False
    config.dbu = 0.001
    layout = db.Layout()
    layout.read(str(def_path), options)
    return layout


def merge(def_path, top, lef_paths, gds_paths, out):
    for path in [def_path, *lef_paths, *gds_paths]:
        if not Path(path).is_file():
            raise GdsError(f"missing input {path}")
    layout = read_def(def_path, lef_paths)
    if not layout.has_cell(top):
        raise GdsError(f"{def_path} holds no design {top}")
    top_index = layout.cell(top).cell_index()
    masters = {layout.cell(index).name for index in layout.cell(top).each_child_cell()}

    # Empty each master, keeping the router's via cells, then read the masters' own layouts over them
    for cell in layout.each_cell():
        if cell.cell_index() != top_index and not cell.name.startswith("VIA"):
            cell.clear()
    for path in gds_paths:
        print(f"reading {path}")
        layout.read(str(path))

    # Copy the block alone, so that unused kit cells stay out
    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(top).copy_tree(layout.cell(top))
    empty = sorted(cell.name for cell in result.each_cell() if cell.is_empty() and cell.name in masters)
    if empty:
        raise GdsError(f"no layout for {', '.join(empty)}")
    result.write(str(out))
    return sorted(name for name in masters if not name.startswith("VIA"))


def main():
    parser = argparse.ArgumentParser(description="write the central block's GDS from its DEF and the cells' GDS")
    parser.add_argument("--def", dest="def_path", default=str(ROOT / "build" / "block" / "central.def"))
    parser.add_argument("--top", default="central")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    start = time.monotonic()
    def_path = Path(args.def_path)
    out = Path(args.out) if args.out else def_path.with_suffix(".gds")
    lefs = [KIT / "lef" / "sg13g2_tech.lef", KIT / "lef" / "sg13g2_stdcell.lef", *sorted((ROOT / "lef").glob("CML_*.lef"))]
    gds = [KIT / "gds" / "sg13g2_stdcell.gds", *sorted((ROOT / "build" / "gds").glob("CML_*.gds"))]
    if not any(path.name.startswith("CML_") for path in gds):
        print(f"error: no CML_*.gds under {ROOT / 'build' / 'gds'}; run make library", file=sys.stderr)
        return 1
    print(f"reading {def_path}")
    try:
        masters = merge(def_path, args.top, lefs, gds, out)
    except GdsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}: {len(masters)} masters ({', '.join(masters)}) in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
