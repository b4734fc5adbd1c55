# Drawn cell command
from pathlib import Path

from swingport import bias_layout, layoutscan

CASES = Path(__file__).parent / "cases" / "draw"


def test_drawn_cell_follows_the_pin_rules(tmp_path, capsys):
    print("drawing the amplifier case and scanning its layout")
    out = tmp_path / "AMP.gds"
    assert bias_layout.main(["--netlist", str(CASES / "amplifier.spice"), "--cell", "AMP", "--out", str(out),
                             "--work", str(tmp_path / "work")]) == 0
    printed = capsys.readouterr().out
    assert "pin INP on Metal2 at x 0.48 um" in printed and "pin BIAS on Metal2 at x 1.92 um" in printed
    assert layoutscan.scan([out]) == []


def test_missing_netlist_fails(tmp_path, capsys):
    print("a missing netlist must fail with exit 1")
    assert bias_layout.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "none.gds"),
                             "--work", str(tmp_path)]) == 1
    assert "cannot read netlist" in capsys.readouterr().err
    assert not (tmp_path / "none.gds").exists()


def test_missing_klayout_fails(tmp_path, capsys, monkeypatch):
    print("a cell with an rppd and no KLayout to run the kit's PCell must fail with exit 1")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert bias_layout.main(["--netlist", str(CASES / "CML_BIAS_draft.spice"), "--out", str(tmp_path / "bias.gds"),
                             "--work", str(tmp_path), "--klayout", str(tmp_path / "no-klayout")]) == 1
    assert "cannot run" in capsys.readouterr().err
