# SPICE netlist text
import re

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*")


def number(word):
    """A SPICE number with its scale; letters after the scale are a unit and are ignored."""
    match = NUMBER.fullmatch(word.strip().lower())
    if not match:
        raise ValueError(f"'{word}' is not a number")
    return float(match.group(1)) * SCALES.get(match.group(2) or "", 1.0)


def logical_lines(text):
    """Statements as (first line number, text), with continuations joined and comments dropped."""
    lines = []
    for line_number, raw in enumerate(text.splitlines(), start=1):
        stripped = re.split(r"\s[$;]", raw)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"line {line_number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        lines.append((line_number, stripped))
    return lines


def split_words(words):
    """Nodes and parameters (name lower-cased, value as written) of a device line's words after its name."""
    nodes, params = [], {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise ValueError(f"unreadable parameter {word!r}")
            params[key.lower()] = value
        elif params:
            raise ValueError(f"{word!r} follows the parameters")
        else:
            nodes.append(word)
    return nodes, params


def subckt_body(text, name):
    """Ports and (line number, words) of each statement inside .subckt name. A .subckt
    inside it, another dot line inside it, no .subckt name or no .ends raise ValueError."""
    ports, body, inside = None, [], False
    for number, line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise ValueError(f"line {number}: .subckt inside .subckt {name}")
            if len(words) > 1 and words[1] == name:
                inside, ports = True, [word for word in words[2:] if "=" not in word]
            continue
        if not inside:
            continue
        if head == ".ends":
            return ports, body
        if head.startswith("."):
            raise ValueError(f"line {number}: unexpected {words[0]} in {name}")
        body.append((number, words))
    if ports is None:
        raise ValueError(f"no .subckt {name}")
    raise ValueError(f".subckt {name} has no .ends")
