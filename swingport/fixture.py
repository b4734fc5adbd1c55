# Library fixture of the sign-off configuration
import tomllib
from pathlib import Path

from swingport import sim, spice


def fixture_current(config=sim.CONFIG):
    """The reference current that the [library] fixture feeds into CML_BIAS's IREF pin."""
    path = Path(config)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise sim.SimError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise sim.SimError(f"cannot parse {path}: {error}") from None
    text = table.get("library", {}).get("fixture")
    if not text:
        raise sim.SimError(f"{path}: the [library] table has no fixture")

    # Find the bias instance's IREF node, then the one current source into it
    try:
        lines = [line.split() for _, line in spice.logical_lines(text)]
    except ValueError as error:
        raise sim.SimError(f"{path}: fixture: {error}") from None
    bias = [words for words in lines if words[-1] == "CML_BIAS"]
    if len(bias) != 1 or len(bias[0]) != 7:
        raise sim.SimError(f"{path}: the fixture must hold one CML_BIAS instance with its five ports")
    node = bias[0][1]
    sources = [words for words in lines if words[0][0].lower() == "i" and node in words[1:3]]
    if len(sources) != 1 or len(sources[0]) != 4:
        raise sim.SimError(f"{path}: the fixture must feed {node} from exactly one plain current source")
    try:
        return spice.number(sources[0][3])
    except ValueError as error:
        raise sim.SimError(f"{path}: fixture current: {error}") from None
