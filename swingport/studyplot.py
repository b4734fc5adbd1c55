# Device study plots
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

from swingport import study  # noqa: E402

METADATA = {"Software": "swingport/studyplot.py", "Description": "Written by swingport/studyplot.py (make study) from study/*.csv"}
STYLE = {("tt", 0.6): ("tab:blue", "-"), ("tt", 0.3): ("tab:blue", "--"),
         ("ss", 0.6): ("tab:red", "-"), ("ss", 0.3): ("tab:red", "--")}
FINGER_MARKERS = {1: "o", 2: "s", 4: "^"}
RATE_TICKS = (0.5, 1, 2, 5, 10, 20)


def number(text):
    return float(text) if text not in ("", None) else None


def plot_devices(rows, path):
    """fT and fMAX against drain current density, both devices, drawn fingers and the kit's RF model."""
    figure, axes = plt.subplots(2, 2, figsize=(8, 6), sharex=True)
    for row_index, device in enumerate(study.DEVICES):
        for column, figure_name in enumerate(("ft_ghz", "fmax_ghz")):
            axis = axes[row_index][column]
            for (corner, vds), (colour, line) in STYLE.items():
                for variant, width in (("drawn", 1.6), ("rf", 0.8)):
                    points = [(number(row["j_ma_per_um"]), number(row[figure_name])) for row in rows
                              if row["device"] == device and row["corner"] == corner and row["variant"] == variant
                              and abs(number(row["vds_v"]) - vds) < 1e-9 and row[figure_name] != ""]
                    if not points:
                        continue
                    x, y = zip(*points)
                    label = f"{corner} {vds} V" + (" rfmode=1" if variant == "rf" else "")
                    axis.plot(x, y, color=colour, linestyle=line, linewidth=width,
                              alpha=1.0 if variant == "drawn" else 0.6, label=label)
            axis.set_xscale("log")
            axis.grid(True, which="both", alpha=0.3)
            axis.set_title(f"{device} {'fT' if column == 0 else 'fMAX'}", fontsize=9)
            axis.set_ylabel("GHz", fontsize=8)
            if row_index == 1:
                axis.set_xlabel("drain current density (mA/um)", fontsize=8)
            axis.tick_params(labelsize=7)
    axes[0][0].legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata=METADATA)
    plt.close(figure)


def plot_energy(chain_rows, kit_rows, path):
    """Energy per bit against the highest PRBS7 rate, CML chains beside the kit buffer."""
    figure, axes = plt.subplots(1, 2, figsize=(9, 4.2), sharey=True)
    for axis, corner in zip(axes, study.CORNERS):
        for topology, wiring_kind, colour, line in (("level", "drawn", "tab:blue", "-"),
                                                    ("level", "schematic", "tab:green", "-"),
                                                    ("plain", "drawn", "tab:orange", ":")):
            for fingers, marker in FINGER_MARKERS.items():
                rows = [row for row in chain_rows if row["corner"] == corner and row["topology"] == topology
                        and row["wiring"] == wiring_kind and int(row["fingers"]) == fingers and row["rate_gbps"]]
                if not rows:
                    continue
                rows.sort(key=lambda row: number(row["j_ma_per_um"]))
                rates = [number(row["rate_gbps"]) for row in rows]
                energies = [number(row["energy_fj"]) for row in rows]
                axis.plot(rates, energies, color=colour, linestyle=line, linewidth=0.8, alpha=0.7)
                for row, rate, energy in zip(rows, rates, energies):
                    feasible = not study.infeasible(chain_rows, row)
                    axis.plot(rate, energy, marker=marker, color=colour, linestyle="none",
                              fillstyle="full" if feasible else "none", markersize=5 if line == "-" else 3)
                axis.plot([], [], marker=marker, color=colour, linestyle=line, linewidth=0.8,
                          label=f"{topology} {wiring_kind} Nf {fingers}")
        for row in kit_rows:
            if row["corner"] == corner:
                axis.plot(number(row["rate_gbps"]), number(row["energy_fj"]), marker="*", color="black",
                          markersize=11, linestyle="none", label=row["cell"])
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_xticks(RATE_TICKS, [f"{tick:g}" for tick in RATE_TICKS])
        axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axis.grid(True, which="both", alpha=0.3)
        axis.set_title(f"{corner}: open markers fail steering, J or bias at ss", fontsize=9)
        axis.set_xlabel("highest PRBS7 rate (Gb/s)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("energy per bit (fJ)", fontsize=8)
    axes[1].legend(fontsize=6, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata=METADATA)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the device study from study/*.csv")
    parser.add_argument("--study", default=str(study.STUDY))
    args = parser.parse_args(argv)
    folder = Path(args.study)
    try:
        twoport_rows = study.read_csv(folder / "twoport.csv")
        chain_rows = study.read_csv(folder / "chain.csv")
        kit_rows = study.read_csv(folder / "kit.csv")
    except study.StudyError as error:
        print(f"studyplot: error: {error}")
        return 1
    plot_devices(twoport_rows, folder / "ft_fmax.png")
    print(f"studyplot: wrote {folder / 'ft_fmax.png'}")
    plot_energy(chain_rows, kit_rows, folder / "energy.png")
    print(f"studyplot: wrote {folder / 'energy.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
