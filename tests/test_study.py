# Device study tests
import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from swingport import eye, sim, study

CASES = Path(__file__).parent / "cases" / "study"

# Agreement of a fresh run with the committed study
AGREEMENT = 0.02


@pytest.fixture(scope="module")
def table():
    return sim.load_sizing()


@pytest.fixture(scope="module")
def committed():
    return {name: study.read_csv(study.STUDY / f"{name}.csv")
            for name in ("twoport", "peaks", "dv_min", "wiring", "chain", "kit")}


def close(fresh, stored, share=AGREEMENT):
    return abs(fresh / stored - 1) <= share


# Helpers on synthetic data

def exponential_curve(offset=0.4, slope=0.06):
    """A device whose gate voltage rises by slope x ln(J), so dV_MIN is 2 slope ln 2."""
    density = np.geomspace(1e-4, 1.0, 400)
    return offset + slope * np.log(density), density


def test_gate_voltage_and_minimum_swing():
    gate, density = exponential_curve()
    print("dV_MIN of an exponential device against 2 x 0.06 x ln 2")
    assert study.gate_voltage(gate, density, 0.05) == pytest.approx(0.4 + 0.06 * math.log(0.05), abs=1e-4)
    assert study.minimum_swing(gate, density, 0.05) == pytest.approx(2 * 0.06 * math.log(2), abs=2e-4)


def test_gate_voltage_beyond_the_sweep_is_none():
    gate, density = exponential_curve()
    print("a density just past the sweep's end has no gate voltage")
    assert study.gate_voltage(gate, density, density[-1] * 0.999) is not None
    assert study.gate_voltage(gate, density, density[-1] * 1.001) is None
    assert study.minimum_swing(gate, density, density[-1] * 1.001) is None


@pytest.mark.parametrize("target", [0.0, -0.01, 1e-5])
def test_gate_voltage_refuses_a_bad_target(target):
    gate, density = exponential_curve()
    print(f"target {target} mA/um must fail")
    with pytest.raises(study.StudyError):
        study.gate_voltage(gate, density, target)


@pytest.mark.parametrize("name, drop", [("good", 0.05), ("inside", 0.49)])
def test_output_levels(name, drop):
    print(f"levels_{name}.toml gives an output 1 at VDD - {drop}")
    assert study.output_levels(CASES / f"levels_{name}.toml") == pytest.approx(drop)


@pytest.mark.parametrize("name", ["past", "garbled", "garbled_number", "missing", "broken", "absent"])
def test_output_levels_refuses(name):
    print(f"levels_{name}.toml must fail")
    with pytest.raises(study.StudyError):
        study.output_levels(CASES / f"levels_{name}.toml")


def test_study_buffer_scales_every_device(table):
    print("STUDY_BUF at 4 fingers: every device at m=4, the level device kept")
    text = study.study_buffer(table, 4, "level")
    body = text.split(".ends STUDY_BUF")[0]
    devices = [line for line in body.splitlines() if line.startswith("XM") or line.startswith("XL")]
    assert len(devices) == 6
    assert all(line.endswith(" m=4") for line in devices)
    stack = text.split(".subckt STUDY_STACK")[1].split(".ends")[0]
    assert len([line for line in stack.splitlines() if line.startswith("X")]) == 3


def test_study_buffer_plain_drops_the_level_device(table):
    print("STUDY_BUF plain: no level device, the pair sits on the tail")
    text = study.study_buffer(table, 2, "plain")
    assert "XMS" not in text
    assert "XMA sense_a A tail VSS" in text
    stack = text.split(".subckt STUDY_STACK")[1].split(".ends")[0]
    assert len([line for line in stack.splitlines() if line.startswith("X")]) == 2


def test_study_buffer_reads_a_netlist_without_level_device(table):
    print("a buffer without level device gives the plain topology and refuses the level one")
    assert "XMS" not in study.study_buffer(table, 1, "plain", CASES / "no_level.spice")
    with pytest.raises(study.StudyError):
        study.study_buffer(table, 1, "level", CASES / "no_level.spice")


@pytest.mark.parametrize("name", ["odd_fingers", "port_order", "stray_gate", "absent"])
def test_study_buffer_refuses(table, name):
    print(f"{name}.spice must fail")
    with pytest.raises(study.StudyError):
        study.study_buffer(table, 2, "level", CASES / f"{name}.spice")


@pytest.mark.parametrize("fingers, topology", [(0, "level"), (2, "stacked")])
def test_study_buffer_refuses_a_bad_request(table, fingers, topology):
    with pytest.raises(study.StudyError):
        study.study_buffer(table, fingers, topology)


def test_read_csv_needs_its_generator_line(tmp_path):
    print("a CSV without its generator line, an empty one and a missing one must fail")
    bare = tmp_path / "bare.csv"
    bare.write_text("a,b\n1,2\n")
    empty = tmp_path / "empty.csv"
    empty.write_text(study.GENERATED.format(generator="swingport/study.py", command="make study") + "\na,b\n")
    for path in (bare, empty, tmp_path / "absent.csv"):
        with pytest.raises(study.StudyError):
            study.read_csv(path)


# Choice of J

def chain_row(corner, j, rate, itail, fingers=2, reasons="", topology="level", wiring="drawn"):
    vdd = sim.load_corner(corner).vdd
    energy = vdd * itail * 1e-6 / (rate * 1e9) * 1e15 if rate else None
    return {"corner": corner, "topology": topology, "fingers": str(fingers), "wiring": wiring,
            "j_ma_per_um": str(j), "reasons": reasons, "rate_gbps": str(rate) if rate else "",
            "itail_ua": str(itail), "energy_fj": str(energy) if energy else ""}


def pair(j, ss_rate, itail, reasons=""):
    return [chain_row("ss", j, ss_rate, itail, reasons=reasons), chain_row("tt", j, ss_rate * 1.5, itail)]


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_least_energy_at_the_target(order):
    rows = pair(0.05, 5.5, 50.0) + pair(0.08, 7.0, 80.0)
    rows = rows[::order]
    print(f"two points above 5 Gb/s at ss, listed {'forward' if order == 1 else 'backward'}: the lower current wins")
    assert study.choose(rows)["j_ma_per_um"] == 0.05


def test_choice_skips_a_point_just_below_the_target():
    rows = pair(0.04, 4.99, 40.0) + pair(0.08, 6.0, 80.0)
    print("4.99 Gb/s at ss does not reach 5 Gb/s")
    choice = study.choose(rows)
    assert choice["j_ma_per_um"] == 0.08
    assert choice["rule"].startswith("least energy")


@pytest.mark.parametrize("order", [1, -1])
def test_choice_falls_back_to_the_fastest(order):
    rows = (pair(0.03, 1.9, 30.0) + pair(0.05, 2.6, 50.0))[::order]
    print("no point reaches 5 Gb/s at ss: the fastest feasible point is taken")
    choice = study.choose(rows)
    assert choice["j_ma_per_um"] == 0.05
    assert choice["rule"].startswith("highest rate")


def test_choice_skips_an_infeasible_point():
    rows = pair(0.05, 6.0, 50.0, reasons="steers 96.9%") + pair(0.08, 7.0, 80.0)
    print("a point that steers 96.9% at ss is not chosen")
    assert study.choose(rows)["j_ma_per_um"] == 0.08


def test_choice_with_nothing_feasible_fails():
    rows = pair(0.05, 6.0, 50.0, reasons="J off by 10.1%")
    with pytest.raises(study.StudyError):
        study.choose(rows)


def test_sizing_table_holds_the_chosen_j(table, committed):
    choice = study.choose(committed["chain"])
    print(f"study chooses J = {choice['j_ma_per_um']} mA/um ({choice['rule']})")
    assert table["j_ma_per_um"] == pytest.approx(choice["j_ma_per_um"])


# Fresh runs against the committed study

def committed_row(rows, **keys):
    found = [row for row in rows if all(row[key] == value for key, value in keys.items())]
    assert len(found) == 1, f"expected one committed row for {keys}, found {len(found)}"
    return found[0]


@pytest.fixture(scope="module")
def device_runs(table, tmp_path_factory):
    """Two-port runs of both devices at the chosen J, tt, both drain voltages."""
    j = table["j_ma_per_um"]
    assert j in study.J_SWEEP, f"the chosen J {j} is no point of the two-port sweep"
    root = tmp_path_factory.mktemp("twoport")
    results = {}
    for device in study.DEVICES:
        for vds in study.VDS:
            gate, density = study.iv_curve(device, "tt", vds, table, root / f"iv-{device}-{vds}")
            vgs = study.gate_voltage(gate, density, j)
            results[(device, vds)] = (vgs, study.twoport_point(device, "tt", vds, "drawn", vgs, table,
                                                               root / f"{device}-{vds}"))
    return results


@pytest.mark.parametrize("device", study.DEVICES)
@pytest.mark.parametrize("vds", study.VDS)
def test_two_port_matches_the_study(table, committed, device_runs, device, vds):
    vgs, fresh = device_runs[(device, vds)]
    stored = committed_row(committed["twoport"], device=device, corner="tt", vds_v=f"{vds:g}", variant="drawn",
                           j_ma_per_um=f"{table['j_ma_per_um']:g}")
    print(f"{device} at {vds} V: fT {fresh['ft_ghz']:.2f} GHz against {stored['ft_ghz']}, "
          f"fMAX {fresh['fmax_ghz']:.2f} GHz against {stored['fmax_ghz']}")
    assert vgs == pytest.approx(float(stored["vgs_v"]), abs=2e-3)
    assert close(fresh["ft_ghz"], float(stored["ft_ghz"]))
    assert close(fresh["fmax_ghz"], float(stored["fmax_ghz"]))


@pytest.mark.parametrize("device", study.DEVICES)
@pytest.mark.parametrize("vds", study.VDS)
def test_ft_matches_gm_over_cgg(device_runs, device, vds):
    _, fresh = device_runs[(device, vds)]
    print(f"{device} at {vds} V: fT from h21 {fresh['ft_ghz']:.2f} GHz, gm / 2 pi Cgg {fresh['ft_hand_ghz']:.2f} GHz")
    assert close(fresh["ft_ghz"], fresh["ft_hand_ghz"], 0.05)


@pytest.mark.parametrize("vds", study.VDS)
def test_fmax_matches_the_gain_crossing(device_runs, vds):
    _, fresh = device_runs[("nmos", vds)]
    print(f"nmos at {vds} V: fMAX from U {fresh['fmax_ghz']:.1f} GHz, MAG crosses unity at {fresh['fmax_mag_ghz']:.1f} GHz")
    assert close(fresh["fmax_ghz"], fresh["fmax_mag_ghz"], 0.15)


@pytest.fixture(scope="module")
def extracted():
    """The extracted CML_BUF_1, written by signoff extract."""
    result = subprocess.run(["signoff", "extract", "signoff/cml.toml", study.BUFFER_CELL], cwd=sim.ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert study.EXTRACTED.is_file()
    return study.EXTRACTED


@pytest.fixture(scope="module")
def fresh_wiring(table, extracted, tmp_path_factory):
    """The study's wiring measurement on the present layout."""
    rows = study.wiring(table, tmp_path_factory.mktemp("wiring"), extracted)
    return {row["pin"]: row for row in rows}


# The study measured the layout before the load resistors were added, and
# signoff/pending lists the stale figure.
@pytest.mark.xfail(strict=True, reason="the cells' layout changed after the device study")
def test_wiring_matches_the_study(committed, fresh_wiring):
    fresh = fresh_wiring
    for stored in committed["wiring"]:
        value = fresh[stored["pin"]]["wiring_ff_per_finger"]
        print(f"{stored['pin']}: {value:.3f} fF per finger against {stored['wiring_ff_per_finger']}")
        assert close(value, float(stored["wiring_ff_per_finger"]))


def test_wiring_of_a_against_the_extracted_capacitors(fresh_wiring, extracted):
    """A's wiring, measured as the study measures it on the present layout, against the extracted
    capacitors: A to A_N counts twice, because A_N moves the other way."""
    total = 0.0
    for _, line in sim.spice.logical_lines(extracted.read_text()):
        words = line.split()
        if words[0][0].upper() != "C" or "A" not in words[1:3]:
            continue
        value = sim.spice_number(words[3])
        total += 2 * value if "A_N" in words[1:3] else value
    measured = fresh_wiring["A"]["wiring_ff_per_finger"] * 2
    print(f"A: {total * 1e15:.2f} fF of drawn capacitors against {measured:.2f} fF measured")
    assert close(measured, total * 1e15, 0.25)


@pytest.fixture(scope="module")
def chain_runs(table, committed):
    """The chosen chain point at tt, searched again with PRBS7 and with a square-wave clock."""
    choice = study.choose(committed["chain"])
    wiring_rows = [{"pin": row["pin"], "wiring_ff_per_finger": float(row["wiring_ff_per_finger"])}
                   for row in committed["wiring"]]
    swing_rows = [{"corner": row["corner"], "j_ma_per_um": float(row["j_ma_per_um"]),
                   "dv_min_v": float(row["dv_min_v"]) if row["dv_min_v"] else None} for row in committed["dv_min"]]
    key = ("tt", "level", choice["fingers"], "drawn", choice["j_ma_per_um"])
    with ThreadPoolExecutor(2) as pool:
        prbs = pool.submit(study.chain_point, *key, table, wiring_rows, swing_rows, study.output_levels())
        clock = pool.submit(study.chain_point, *key, table, wiring_rows, swing_rows, study.output_levels(),
                            kind="clock")
        return key, prbs.result(), clock.result()


def test_chain_rate_matches_the_study(committed, chain_runs):
    (corner, topology, fingers, wiring_kind, j), fresh, _ = chain_runs
    stored = committed_row(committed["chain"], corner=corner, topology=topology, fingers=str(fingers),
                           wiring=wiring_kind, j_ma_per_um=f"{j:g}")
    print(f"{topology} Nf {fingers} at {j} mA/um, {corner}: {fresh['rate_gbps']:.3f} Gb/s against "
          f"{stored['rate_gbps']}, {fresh['energy_fj']:.2f} fJ against {stored['energy_fj']}")
    assert close(fresh["rate_gbps"], float(stored["rate_gbps"]))
    assert close(fresh["energy_fj"], float(stored["energy_fj"]))


def test_chain_energy_against_the_tail_current(table, chain_runs):
    (corner, _, fingers, _, j), fresh, _ = chain_runs
    current = fingers * table["wf_um"] * j * 1e-3
    energy = sim.load_corner(corner).vdd * current / (fresh["rate_gbps"] * 1e9) * 1e15
    print(f"energy per bit {fresh['energy_fj']:.2f} fJ against VDD x Nf x Wf x J / rate = {energy:.2f} fJ")
    assert close(fresh["energy_fj"], energy, 0.05)


def test_clock_rate_against_a_single_pole(chain_runs):
    """A square wave and PRBS7 through one pole: the eye keeps a share x of the swing when
    tanh(T / 2 tau) = x for the clock and 1 - 2 exp(-T / tau) = x for the PRBS7's lone bit."""
    _, prbs, clock = chain_runs
    share = prbs["dv_min_v"] / prbs["swing_v"]
    expected = math.log(2 / (1 - share)) / (2 * math.atanh(share))
    ratio = clock["rate_gbps"] / prbs["rate_gbps"]
    print(f"clock {clock['rate_gbps']:.2f} Gb/s over PRBS7 {prbs['rate_gbps']:.2f} Gb/s = {ratio:.2f}, "
          f"one pole gives {expected:.2f} at x = {share:.2f}")
    assert close(ratio, expected, 0.3)
    assert clock["rate_gbps"] > prbs["rate_gbps"]


def test_read_csv_takes_only_its_generator(tmp_path):
    print("a table that another module wrote, or one with other columns or a short row, must fail")
    path = tmp_path / "load.csv"
    study.write_csv(path, [{"a": 1.0, "b": 2.0}], ["a", "b"], command="python -m swingport.loadstudy",
                    generator="swingport/loadstudy.py")
    assert study.read_csv(path, generator="swingport/loadstudy.py") == [{"a": "1", "b": "2"}]
    with pytest.raises(study.StudyError, match="does not name its generator swingport/study.py"):
        study.read_csv(path)
    with pytest.raises(study.StudyError, match="columns"):
        study.read_csv(path, generator="swingport/loadstudy.py", columns=["a", "c"])
    path.write_text(path.read_text() + "3\n")
    with pytest.raises(study.StudyError, match="the row has 2 fields"):
        study.read_csv(path, generator="swingport/loadstudy.py")


def test_write_csv_without_blanks_refuses_a_missing_figure(tmp_path):
    path = tmp_path / "table.csv"
    with pytest.raises(study.StudyError, match="a row lacks b"):
        study.write_csv(path, [{"a": 1.0}], ["a", "b"], blanks=False)
    assert not path.exists()
    study.write_csv(path, [{"a": 1.0}], ["a", "b"])
    assert path.read_text().splitlines()[-1] == "1,"
