# lclayout runs on unit slices
import json
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from swingport import slice as slicerun
from swingport import slicenet

CASES = Path(__file__).parent / "cases" / "slicenet"


@pytest.fixture(scope="module")
def netlist_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lclayout")
    slicenet.build("CML_BUF_1", CASES, CASES / "sizing.toml", folder)
    return folder


def shapes(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    return {str(layout.get_info(i)): sorted(str(p) for p in db.Region(top.shapes(i)).merged().each())
            for i in layout.layer_indexes()}


def test_slice_is_laid_out_and_placement_reused(netlist_dir, tmp_path):
    placements = tmp_path / "placements"
    gds, seconds = slicerun.run("CML_BUF_1", netlist_dir=netlist_dir, placements=placements)
    print(f"lclayout placed and routed the slice in {seconds:.1f} s")
    stored = json.loads(slicerun.placement_path("CML_BUF_1", placements).read_text())
    assert set(stored["transistor_locations"]) == {"MT", "MA", "MAN", "ML1", "ML2"}
    first = shapes(gds)

    again, seconds = slicerun.run("CML_BUF_1", netlist_dir=netlist_dir, placements=placements)
    print(f"lclayout routed the stored placement in {seconds:.1f} s")
    assert shapes(again) == first
    assert json.loads(slicerun.placement_path("CML_BUF_1", placements).read_text()) == stored


def test_time_out_fails(netlist_dir, tmp_path):
    with pytest.raises(slicerun.SliceError, match="did not finish CML_BUF_1_slice within 0.2 s"):
        slicerun.run("CML_BUF_1", netlist_dir=netlist_dir, placements=tmp_path, time_limit=0.2)
    assert not (netlist_dir / "CML_BUF_1_slice.gds").exists()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(slicerun.SliceError, match="slice netlist .* is missing"):
        slicerun.run("CML_BUF_1", netlist_dir=tmp_path, placements=tmp_path)


def test_lclayout_error_fails(netlist_dir, tmp_path):
    folder = tmp_path / "wrong"
    folder.mkdir()
    text = (netlist_dir / "CML_BUF_1_slice.sp").read_text().replace("CML_BUF_1_slice", "OTHER_slice")
    (folder / "CML_BUF_1_slice.sp").write_text(text)
    with pytest.raises(slicerun.SliceError, match="lclayout failed on CML_BUF_1_slice"):
        slicerun.run("CML_BUF_1", netlist_dir=folder, placements=tmp_path)


def test_missing_lclayout_fails(netlist_dir, tmp_path):
    with pytest.raises(slicerun.SliceError, match="lclayout .* is missing"):
        slicerun.run("CML_BUF_1", lclayout=tmp_path / "nolclayout", netlist_dir=netlist_dir, placements=tmp_path)


@pytest.mark.parametrize("cell", ["CML_BUF_1", "CML_BUF_2"])
def test_library_slice_with_committed_placement(cell, tmp_path):
    placement = slicerun.placement_path(cell)
    assert placement.exists(), f"{placement} is not committed"
    slicenet.build(cell, output_dir=tmp_path)
    copy = tmp_path / "placements"
    copy.mkdir()
    shutil.copy(placement, copy)
    gds, seconds = slicerun.run(cell, netlist_dir=tmp_path, placements=copy)
    print(f"{cell}: lclayout took {seconds:.1f} s")
    assert seconds < slicerun.TIME_LIMIT_S
    assert json.loads((copy / placement.name).read_text()) == json.loads(placement.read_text())
