# CML_BIAS DC test
import argparse
import sys
from pathlib import Path

from swingport import sim

DECK = sim.BENCHES / "bias_dc.sp"
RUN_ROOT = sim.BUILD / "bias_dc"
CELL = "CML_BUF_1"
CORNERS = ("tt", "ss")
STATES = (("1", "A high"), ("0", "A low"))

# Agreement of the deck's own J and swing with the ones worked out here from
# its currents and levels, which catches a deck whose nf x Wf has drifted
AGREEMENT_PCT = 0.1

EXPECTED = [
    "j_1", "j_0", "itail_1", "itail_0", "swing_1", "swing_0",
    "vy_1", "vyn_1", "vy_0", "vyn_0", "vbn", "vbp", "vref", "vsupply",
]


def deck_params(deck=DECK):
    """The .param values that the deck sets for itself."""
    params = {}
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise sim.SimError(f"cannot read deck {deck}: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            for item in words[1:]:
                name, _, value = item.partition("=")
                if not value:
                    raise sim.SimError(f"{deck}: unreadable .param item {item!r}")
                params[name.lower()] = sim.spice_number(value)
    return params


def check_deck(sizing, deck=DECK):
    """The deck's IREF and dV must be the sizing table's."""
    params = deck_params(deck)
    wanted = {"dv": sizing["dv_v"], "iref": sim.reference_current(sizing)}
    faults = []
    for name, value in wanted.items():
        if name not in params:
            faults.append(f"{deck} sets no {name}")
        elif abs(params[name] / value - 1) > 1e-6:
            faults.append(f"{deck} sets {name} = {params[name]:g}, the sizing table gives {value:g}")
    return faults


def measure(corner, sizing, run_root=RUN_ROOT):
    return sim.simulate(DECK, corner, Path(run_root) / corner, EXPECTED, cells=("CML_BIAS", CELL))


def evaluate(values, sizing):
    missing = [name for name in EXPECTED if name not in values]
    if missing:
        raise sim.SimError(f"missing measurements: {', '.join(missing)}")
    try:
        nf = sizing["nf"][CELL]
    except KeyError:
        raise sim.SimError(f"the sizing table gives no nf for {CELL}") from None
    j_target = sizing["j_ma_per_um"]
    tolerance = sizing["j_tolerance_pct"]

    rows, failures = [], []
    for state, label in STATES:
        itail = values[f"itail_{state}"]
        j = itail * 1e3 / (nf * sizing["wf_um"])
        deviation = (j / j_target - 1) * 100
        y, y_n = values[f"vy_{state}"], values[f"vyn_{state}"]
        high, low = (y, y_n) if state == "1" else (y_n, y)
        swing = high - low
        row = {"state": label, "itail": itail, "j": j, "deviation_pct": deviation,
               "high": high, "low": low, "swing": swing, "failures": []}

        # Judge J and the swing
        if abs(deviation) > tolerance:
            row["failures"].append(f"J {j:.4f} mA/um is {deviation:+.1f}% from {j_target:g}, "
                                   f"outside +-{tolerance:g}%")
        if swing < sizing["swing_min_v"]:
            row["failures"].append(f"swing {swing:.3f} V is below {sizing['swing_min_v']:g} V")
        if swing > sizing["swing_max_v"]:
            row["failures"].append(f"swing {swing:.3f} V is above {sizing['swing_max_v']:g} V")

        # Compare the deck's own figures, which signoff judges, with these
        for name, mine in ((f"j_{state}", j), (f"swing_{state}", swing)):
            if abs(values[name] - mine) > abs(mine) * AGREEMENT_PCT / 100:
                row["failures"].append(f"the deck prints {name} = {values[name]:.5g}, "
                                       f"but its currents and levels give {mine:.5g}")
        rows.append(row)
        failures += [f"{label}: {text}" for text in row["failures"]]
    return rows, failures


def report(corner, values, rows, failures, sizing):
    iref = sim.reference_current(sizing)
    print(f"bias-dc: {corner}: VDD {values['vsupply']:.2f} V, IREF {iref * 1e6:.1f} uA, "
          f"VBN {values['vbn']:.3f} V, VBP {values['vbp']:.3f} V, "
          f"VDD - VREF {values['vsupply'] - values['vref']:.3f} V")
    print(f"  {'state':<7} {'I_tail uA':>9} {'J mA/um':>8} {'vs J':>7} {'high V':>7} {'low V':>7} "
          f"{'swing V':>8}  verdict")
    for row in rows:
        verdict = "fail" if row["failures"] else "pass"
        print(f"  {row['state']:<7} {row['itail'] * 1e6:9.2f} {row['j']:8.4f} {row['deviation_pct']:+6.1f}% "
              f"{row['high']:7.3f} {row['low']:7.3f} {row['swing']:8.3f}  {verdict}")
    for failure in failures:
        print(f"  FAIL {failure}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC test of CML_BIAS driving CML_BUF_1")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--run-root", default=str(RUN_ROOT))
    args = parser.parse_args(argv)

    sizing = sim.load_sizing()
    print(f"bias-dc: J {sizing['j_ma_per_um']:g} mA/um +-{sizing['j_tolerance_pct']:g}%, "
          f"swing {sizing['swing_min_v']:g} to {sizing['swing_max_v']:g} V")
    failed = []
    for fault in check_deck(sizing):
        print(f"bias-dc: error: {fault}")
        failed.append("deck")
    for corner in args.corners:
        try:
            values = measure(corner, sizing, args.run_root)
            rows, failures = evaluate(values, sizing)
        except sim.SimError as error:
            print(f"bias-dc: {corner}: error: {error}")
            failed.append(corner)
            continue
        report(corner, values, rows, failures, sizing)
        if failures:
            failed.append(corner)
    if failed:
        print(f"bias-dc: FAIL at {' '.join(failed)}")
        return 1
    print(f"bias-dc: pass at {' '.join(args.corners)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
