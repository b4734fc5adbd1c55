# Library fixture against the sizing table
import pytest

from swingport import fixture, sim


def sizing_current():
    return sim.reference_current(sim.load_sizing())


def test_fixture_feeds_the_sizing_table_current():
    current = fixture.fixture_current()
    print(f"fixture IREF {current * 1e6:g} uA, sizing table nf x Wf x J {sizing_current() * 1e6:g} uA")
    assert current == pytest.approx(sizing_current(), rel=1e-9)


def changed(tmp_path, old, new):
    text = sim.CONFIG.read_text()
    assert text.count(old) == 1
    path = tmp_path / "cml.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("value", ["25u", "59u", "61u"])
def test_another_current_fails(tmp_path, value):
    print(f"a fixture of {value} must not equal the sizing table's current")
    path = changed(tmp_path, "iref VDD sp_iref 60u", f"iref VDD sp_iref {value}")
    assert fixture.fixture_current(path) != pytest.approx(sizing_current(), rel=1e-3)


@pytest.mark.parametrize("old, new, message", [
    ("iref VDD sp_iref 60u", "iref VDD sp_iref six0u", "is not a number"),
    ("iref VDD sp_iref 60u", "", "exactly one plain current source"),
    ("xbias sp_iref VBN VBP VDD VSS CML_BIAS", "xbias sp_iref VBN VBP VDD CML_BIAS", "five ports"),
    ('fixture = """', 'fixtures = """', "no fixture"),
])
def test_broken_fixture_fails(tmp_path, old, new, message):
    path = changed(tmp_path, old, new)
    with pytest.raises(sim.SimError, match=message):
        fixture.fixture_current(path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(sim.SimError, match="cannot read"):
        fixture.fixture_current(tmp_path / "none.toml")
