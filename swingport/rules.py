# Design rule table
import json
import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tech" / "rules.toml"

NAME_PATTERN = re.compile(r"^[A-Za-z][A-Za-z0-9]*\.[A-Za-z0-9]+(\.[A-Za-z0-9]+)?$")

# Loop variables of the deck's templated rule names, with the layers they run over
TEMPLATE_RANGES = {"met_no": range(2, 6), "via_no": range(2, 5)}


class RuleError(Exception):
    pass


class Rules:
    def __init__(self, values, path):
        self.values = dict(values)
        self.path = Path(path)

    def __contains__(self, name):
        return name in self.values

    def __iter__(self):
        return iter(self.values)

    def __len__(self):
        return len(self.values)

    def items(self):
        return self.values.items()

    def __getitem__(self, name):
        return self.um(name)

    def um(self, name):
        if name not in self.values:
            raise RuleError(f"{self.path}: rule {name!r} is missing; add it with the kit's value")
        return self.values[name]

    def nm(self, name):
        return int(round(self.um(name) * 1000))

    def require(self, names):
        missing = [name for name in names if name not in self.values]
        if missing:
            raise RuleError(f"{self.path}: rules missing: {', '.join(missing)}; add them with the kit's values")


def load(path=TABLE):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"cannot read rule table {path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: not a valid rule table: {error}") from None

    # Check every entry is a rule name with a length in um
    for name, value in data.items():
        if isinstance(value, dict):
            raise RuleError(f"{path}: {name!r} is a table or a dotted key; quote rule names, for example \"Gat.a\" = 0.13")
        if not NAME_PATTERN.match(name):
            raise RuleError(f"{path}: {name!r} is not a rule name like \"Gat.a\"")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"{path}: rule {name!r} has value {value!r}, not a number in um")
        if value < 0:
            raise RuleError(f"{path}: rule {name!r} has a negative value {value}")
    return Rules({name: float(value) for name, value in data.items()}, path)


# Kit side
def kit_drc_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's DRC deck cannot be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    if not (path / "ihp-sg13g2.drc").is_file():
        raise RuleError(f"kit DRC deck not found at {path}")
    return path


def kit_values(drc_dir):
    """Rule values as the deck reads them: the default file wins over the tech file."""
    drc_dir = Path(drc_dir)
    default_path = drc_dir / "rule_decks" / "sg13g2_tech_default.json"
    tech_path = drc_dir.parent.parent / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"
    values = {}
    for path, required in ((tech_path, False), (default_path, True)):
        if not path.is_file():
            if required:
                raise RuleError(f"kit rule values not found at {path}")
            continue
        try:
            values.update(json.loads(path.read_text())["drc_rules"])
        except (json.JSONDecodeError, KeyError) as error:
            raise RuleError(f"cannot read kit rule values from {path}: {error}") from None
    return values


def kit_key(name, keys):
    """The kit's value key of a rule name (Gat.a is Gat_a, M3.b is Mn_b)."""
    head, _, rest = name.partition(".")
    if re.fullmatch(r"M[2-5]", head):
        head = "Mn"
    elif re.fullmatch(r"V[2-4]", head):
        head = "Vn"
    key = head + "_" + rest.replace(".", "_")
    if key in keys:
        return key
    folded = {k.lower(): k for k in keys}
    return folded.get(key.lower())


def deck_rules(drc_dir):
    """Rule names the deck outputs, with the value its message states where it states one."""
    drc_dir = Path(drc_dir)
    files = [drc_dir / "ihp-sg13g2.drc"] + sorted((drc_dir / "rule_decks").rglob("*.drc"))
    output = re.compile(r"""output\(\s*(['"])([^'"]+)\1\s*,\s*(['"])([^'"]*)""")
    stated = re.compile(r"=\s*(-?[0-9.]+)\s*$")
    names = {}
    for path in files:
        for match in output.finditer(path.read_text(errors="replace")):
            message = match.group(4)
            value = stated.search(message)
            for name in _expand(match.group(2)):
                if value and "#{" not in message:
                    names[name] = float(value.group(1))
                else:
                    names.setdefault(name, None)
    if not names:
        raise RuleError(f"no rule outputs found in the deck at {drc_dir}")
    return names


def _expand(name):
    variables = re.findall(r"#\{(\w+)\}", name)
    if not variables:
        return [name]
    if len(variables) > 1 or variables[0] not in TEMPLATE_RANGES:
        return []
    return [name.replace("#{%s}" % variables[0], str(n)) for n in TEMPLATE_RANGES[variables[0]]]


def compare_with_kit(rules, drc_dir):
    """Differences between the table and the kit, one line each; empty when they agree."""
    values = kit_values(drc_dir)
    outputs = deck_rules(drc_dir)
    problems = []
    for name, value in rules.items():
        if name not in outputs:
            problems.append(f"{name}: the kit's deck outputs no rule of this name")
            continue
        key = kit_key(name, values)
        if key is None and outputs[name] is None:
            problems.append(f"{name}: the kit states no value for this rule")
            continue
        if key is not None and abs(values[key] - value) > 1e-9:
            problems.append(f"{name}: table has {value}, the kit's {key} is {values[key]}")
        if outputs[name] is not None and abs(outputs[name] - value) > 1e-9:
            problems.append(f"{name}: table has {value}, the deck states {outputs[name]}")
    return problems
