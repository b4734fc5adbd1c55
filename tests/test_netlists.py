# Cell netlists against the sizing table
import math
from pathlib import Path

import pytest

from swingport import load, sim

CASES = Path(__file__).parent / "cases" / "sim"
BUFFER_PORTS = ["A", "A_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS"]
BIAS_PORTS = ["IREF", "VBN", "VBP", "VDD", "VSS"]
MOS_MODELS = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}

# Devices of CML_BIAS that copy a cell's stack or load, so they stay at Wf, L and nf
BIAS_REPLICAS = ["XNU", "XNL", "XNT", "XPL", "XPU", "XPM", "XPT"]

# The IREF copy takes its own sizes, but each device must equal its twin
BIAS_TWINS = [("XDU", "XCU"), ("XDL", "XCL"), ("XDT", "XCT")]
BIAS_RESISTORS = ["XRC", "XRN"]


@pytest.fixture(scope="module")
def sizing():
    return sim.load_sizing()


def same(value, target):
    return math.isclose(value, target, rel_tol=1e-9, abs_tol=1e-15)


def mos_problems(device, sizing):
    problems = []
    name, params = device["name"], device["params"]
    if device["model"] not in MOS_MODELS:
        return [f"{name}: model {device['model']} is not one of {', '.join(MOS_MODELS)}"]
    if len(device["nodes"]) != 4:
        problems.append(f"{name}: {len(device['nodes'])} nodes, not 4")
    elif device["nodes"][3] != MOS_MODELS[device["model"]]:
        problems.append(f"{name}: body on {device['nodes'][3]}")
    if not same(params.get("w", 0) * 1e6, sizing["wf_um"]):
        problems.append(f"{name}: w {params.get('w', 0) * 1e6:g} um is not Wf {sizing['wf_um']:g} um")
    if params.get("ng", 1) != 1:
        problems.append(f"{name}: ng {params['ng']:g}; every line is one finger")
    m = params.get("m", 1)
    if m < 1 or m != int(m):
        problems.append(f"{name}: m {m:g} is not a whole finger count")
    return problems


def fingers(device):
    return int(device["params"].get("m", 1) * device["params"].get("ng", 1))


def check_buffer(path, cell, sizing):
    ports, devices = sim.read_subckt(path, cell)
    problems = []
    if ports != BUFFER_PORTS:
        problems.append(f"ports {' '.join(ports)}, not {' '.join(BUFFER_PORTS)}")
    nf = sizing["nf"][cell]

    # Scan every device; the load resistors are checked with the topology
    resistors = [device for device in devices if device["model"] == "rppd"]
    devices = [device for device in devices if device["model"] != "rppd"]
    for device in devices:
        found = mos_problems(device, sizing)
        if device["model"] in MOS_MODELS:
            if not same(device["params"].get("l", 0) * 1e6, sizing["l_um"]):
                found.append(f"{device['name']}: l {device['params'].get('l', 0) * 1e6:g} um is not L "
                             f"{sizing['l_um']:g} um")
            if fingers(device) != nf:
                found.append(f"{device['name']}: {fingers(device)} fingers, not nf {nf}")
        problems += found
    if problems:
        return problems

    # Check the topology: tail, level device, pair and loads
    def find(model, gate, **nodes):
        index = {"drain": 0, "source": 2}
        return [d for d in devices if d["model"] == model and d["nodes"][1] == gate
                and all(d["nodes"][index[key]] == value for key, value in nodes.items())]

    tails = find("sg13_lv_nmos", "VBN", source="VSS")
    if len(tails) != 1:
        return problems + [f"{len(tails)} tail devices with gate VBN, not 1"]
    levels = find("sg13_lv_nmos", "VDD", source=tails[0]["nodes"][0])
    if len(levels) != 1:
        return problems + [f"{len(levels)} level devices on the tail, not 1"]
    common = levels[0]["nodes"][0]
    if len(find("sg13_lv_nmos", "A", drain="Y_N", source=common)) != 1:
        problems.append("A does not drive the pair device whose drain is Y_N")
    if len(find("sg13_lv_nmos", "A_N", drain="Y", source=common)) != 1:
        problems.append("A_N does not drive the pair device whose drain is Y")
    for output in ("Y", "Y_N"):
        if len(find("sg13_lv_pmos", "VBP", drain=output, source="VDD")) != 1:
            problems.append(f"{output} has no single load with its gate at VBP")
    if len(devices) != 6:
        problems.append(f"{len(devices)} MOS devices, not 6")
    problems += load_resistor_problems(resistors, nf, sizing)
    return problems


def reference_length(sizing):
    _, devices = sim.read_subckt(sim.CELLS / "CML_BIAS.spice", "CML_BIAS")
    return next(d for d in devices if d["name"] == "XRC")["params"]["l"] * 1e6


def load_resistor_problems(resistors, nf, sizing, outputs=("Y", "Y_N")):
    """One rppd from VDD to each output, scaled from the swing reference by the load's share."""
    problems = []
    length = load.load_length(sizing, nf, reference_length(sizing))
    for output in outputs:
        found = [r for r in resistors if r["nodes"][:2] == ["VDD", output]]
        if len(found) != 1:
            problems.append(f"{output} has {len(found)} load resistors from VDD, not 1")
            continue
        params = found[0]["params"]
        if not same(params.get("w", 0) * 1e6, sizing["load"]["resistor_w_um"]):
            problems.append(f"{found[0]['name']}: w {params.get('w', 0) * 1e6:g} um is not the load's "
                            f"{sizing['load']['resistor_w_um']:g} um")
        if abs(params.get("l", 0) * 1e6 - length) > 0.005:
            problems.append(f"{found[0]['name']}: l {params.get('l', 0) * 1e6:g} um is not {length:g} um, "
                            f"the swing reference scaled by the load's share")
        if params.get("m", 1) != 1 or params.get("b", 0) != 0:
            problems.append(f"{found[0]['name']}: one straight rppd (m=1, b=0)")
    if len(resistors) != len(outputs):
        problems.append(f"{len(resistors)} load resistors, not {len(outputs)}")
    return problems


def tail_fingers(path, cell):
    _, devices = sim.read_subckt(path, cell)
    return sum(fingers(d) for d in devices if d["nodes"][1] == "VBN" and d["nodes"][2] == "VSS")


def check_bias(path, sizing):
    ports, devices = sim.read_subckt(path, "CML_BIAS")
    problems = []
    if ports != BIAS_PORTS:
        problems.append(f"ports {' '.join(ports)}, not {' '.join(BIAS_PORTS)}")
    nf = sizing["nf"]["CML_BIAS"]
    names = {device["name"]: device for device in devices}
    for device in devices:
        if device["model"] == "rppd":
            continue
        problems += [problem for problem in mos_problems(device, sizing)
                     if device["name"] in BIAS_REPLICAS or "is not Wf" not in problem]
        if device["params"].get("l", 0) * 1e6 < sizing["l_um"] - 1e-9:
            problems.append(f"{device['name']}: l under L")
    for name in BIAS_REPLICAS:
        if name not in names:
            problems.append(f"replica device {name} is missing")
            continue
        device = names[name]
        if not same(device["params"].get("l", 0) * 1e6, sizing["l_um"]) or fingers(device) != nf:
            problems.append(f"{name}: a replica device must be at L with nf {nf} fingers")
    for one, other in BIAS_TWINS:
        if one not in names or other not in names:
            problems.append(f"{one} or {other} of the IREF copy is missing")
        elif names[one]["params"] != names[other]["params"] or names[one]["nodes"][3] != names[other]["nodes"][3]:
            problems.append(f"{one} and {other} differ, so the IREF copy is not exact")
    problems += load_resistor_problems([d for d in devices if d["name"] == "XPR"], nf, sizing, outputs=("ptop",))
    resistors = [names.get(name) for name in BIAS_RESISTORS]
    if None in resistors or any(r["model"] != "rppd" for r in resistors):
        problems.append(f"{' and '.join(BIAS_RESISTORS)} must both be rppd")
    elif resistors[0]["params"] != resistors[1]["params"]:
        problems.append(f"{' and '.join(BIAS_RESISTORS)} differ, so the replica and the reference do not match")
    return problems


@pytest.mark.parametrize("cell", ["CML_BUF_1", "CML_BUF_2"])
def test_buffer_netlist(cell, sizing):
    print(f"scanning {cell}")
    assert check_buffer(sim.CELLS / f"{cell}.spice", cell, sizing) == []


def test_buffer_2_has_twice_the_tail(sizing):
    one = tail_fingers(sim.CELLS / "CML_BUF_1.spice", "CML_BUF_1")
    two = tail_fingers(sim.CELLS / "CML_BUF_2.spice", "CML_BUF_2")
    print(f"tail fingers: CML_BUF_1 {one}, CML_BUF_2 {two}")
    assert one == sizing["nf"]["CML_BUF_1"]
    assert two == 2 * one


def test_bias_netlist(sizing):
    print("scanning CML_BIAS")
    assert check_bias(sim.CELLS / "CML_BIAS.spice", sizing) == []


@pytest.mark.parametrize("case, message", [
    ("buf_wide_finger", "is not Wf"),
    ("buf_short_finger", "1 fingers, not nf 2"),
    ("buf_plain_model", "model nmos is not one of"),
    ("buf_long_gate", "is not L"),
    ("buf_two_gates", "every line is one finger"),
    ("buf_inverted", "A does not drive the pair device whose drain is Y_N"),
])
def test_bad_buffer_fails(case, message, sizing):
    print(f"{case} must fail with '{message}'")
    problems = check_buffer(CASES / f"{case}.spice", "CML_BUF_1", sizing)
    assert any(message in problem for problem in problems), problems


@pytest.mark.parametrize("case, message", [
    ("buf_garbled", "m=two is not a number"),
    ("buf_no_ends", "has no .ends"),
])
def test_unreadable_buffer_fails(case, message, sizing):
    print(f"{case} must not read")
    with pytest.raises(sim.SimError, match=message):
        check_buffer(CASES / f"{case}.spice", "CML_BUF_1", sizing)


def test_missing_cell_fails():
    with pytest.raises(sim.SimError, match="no .subckt CML_BUF_9"):
        sim.read_subckt(sim.CELLS / "CML_BUF_1.spice", "CML_BUF_9")


def test_tail_ratio_catches_a_lost_finger(tmp_path):
    print("a CML_BUF_2 with three tail fingers is not twice CML_BUF_1")
    text = (sim.CELLS / "CML_BUF_2.spice").read_text()
    line = "XMT tail VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4"
    assert line in text
    path = tmp_path / "CML_BUF_2.spice"
    path.write_text(text.replace(line, line[:-1] + "3"))
    assert tail_fingers(path, "CML_BUF_2") == 3


@pytest.mark.parametrize("old, new, message", [
    ("XNT nn1 VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u", "XNT nn1 VBN VSS VSS sg13_lv_nmos w=0.5u l=0.14u",
     "XNT: a replica device must be at L"),
    ("XPT pn1 VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2", "XPT pn1 VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
     "XPT: a replica device must be at L"),
    ("XRN VDD ntop VSS rppd w=0.5u l=16.08u", "XRN VDD ntop VSS rppd w=0.5u l=16.1u", "differ"),
    ("XNT nn1 VBN VSS VSS sg13_lv_nmos w=0.5u", "XNT nn1 VBN VSS VSS sg13_lv_nmos w=0.55u", "XNT: w 0.55 um is not Wf"),
    ("XCT cn1 IREF VSS VSS sg13_lv_nmos w=0.8u l=1.5u ng=1 m=8", "XCT cn1 IREF VSS VSS sg13_lv_nmos w=0.8u l=1.5u ng=1 m=7",
     "XDT and XCT differ"),
    ("XNA5 ns IREF VSS VSS sg13_lv_nmos w=0.8u l=1.5u", "XNA5 ns IREF VSS VSS sg13_lv_nmos w=0.8u l=0.12u",
     "XNA5: l under L"),
    ("XNA3 na na VDD VDD sg13_lv_pmos", "XNA3 na na VDD VSS sg13_lv_pmos", "XNA3: body on VSS"),
])
def test_bad_bias_fails(tmp_path, sizing, old, new, message):
    print(f"CML_BIAS with '{new}' must fail")
    text = (sim.CELLS / "CML_BIAS.spice").read_text()
    assert text.count(old) == 1
    path = tmp_path / "CML_BIAS.spice"
    path.write_text(text.replace(old, new))
    problems = check_bias(path, sizing)
    assert any(message in problem for problem in problems), problems


@pytest.mark.parametrize("old, new, message", [
    ("XRY VDD Y VSS rppd w=0.5u l=20.13u", "XRY VDD Y VSS rppd w=0.5u l=20.2u", "XRY: l 20.2 um is not 20.13 um"),
    ("XRYN VDD Y_N VSS rppd w=0.5u l=20.13u m=1 b=0", "", "Y_N has 0 load resistors"),
    ("XRY VDD Y VSS rppd w=0.5u l=20.13u m=1 b=0", "XRY VDD Y VSS rppd w=0.5u l=20.13u m=1 b=1", "one straight rppd"),
    ("XRY VDD Y VSS", "XRY VSS Y VSS", "Y has 0 load resistors from VDD"),
])
def test_bad_load_resistor_fails(tmp_path, sizing, old, new, message):
    print(f"CML_BUF_1 with '{new}' must fail")
    text = (sim.CELLS / "CML_BUF_1.spice").read_text()
    assert text.count(old) == 1
    path = tmp_path / "CML_BUF_1.spice"
    path.write_text(text.replace(old, new))
    problems = check_buffer(path, "CML_BUF_1", sizing)
    assert any(message in problem for problem in problems), problems


def test_bias_load_replica_must_match(tmp_path, sizing):
    print("a VBP replica whose rppd differs from the buffer's load must fail")
    text = (sim.CELLS / "CML_BIAS.spice").read_text()
    old = "XPR VDD ptop VSS rppd w=0.5u l=20.13u"
    assert text.count(old) == 1
    path = tmp_path / "CML_BIAS.spice"
    path.write_text(text.replace(old, "XPR VDD ptop VSS rppd w=0.5u l=19.1u"))
    assert any("XPR: l 19.1 um is not 20.13 um" in problem for problem in check_bias(path, sizing))


def bias_table():
    import tomllib
    return tomllib.loads(sim.SIZING.read_text())["bias"]


def bias_size_problems(path):
    _, devices = sim.read_subckt(path, "CML_BIAS")
    names = {device["name"]: device for device in devices}
    problems = []
    for name, size in bias_table().items():
        if name not in names:
            problems.append(f"{name} of the sizing table is not in CML_BIAS")
            continue
        params = names[name]["params"]
        drawn = (params.get("w", 0) * 1e6, params.get("l", 0) * 1e6, params.get("m", 1))
        if not all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(drawn, (size["w_um"], size["l_um"], size["m"]))):
            problems.append(f"{name}: w {drawn[0]:g} um, l {drawn[1]:g} um, m {drawn[2]:g}, not the sizing table's {size}")
    return problems


def test_bias_devices_follow_the_sizing_table():
    print("CML_BIAS's IREF copy and amplifier devices against [bias] of the sizing table")
    assert bias_size_problems(sim.CELLS / "CML_BIAS.spice") == []


def test_bias_device_off_the_table_fails(tmp_path):
    text = (sim.CELLS / "CML_BIAS.spice").read_text()
    old = "XDT dn1 IREF VSS VSS sg13_lv_nmos w=0.8u l=1.5u ng=1 m=8"
    assert text.count(old) == 1
    path = tmp_path / "CML_BIAS.spice"
    path.write_text(text.replace(old, old.replace("l=1.5u", "l=1u")))
    assert any(problem.startswith("XDT: w 0.8 um, l 1 um") for problem in bias_size_problems(path))
