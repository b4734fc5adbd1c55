# Routed netlist comparison
import argparse
import dataclasses
import re
import sys
from pathlib import Path

# Masters that a flow may add, and the nets that reach every cell by global connection
ADDED_MASTERS = ("sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_decap_4", "sg13g2_decap_8", "CML_TAP")
SUPPLY_NETS = ("VDD", "VSS")


class NetlistError(Exception):
    pass


@dataclasses.dataclass
class Netlist:
    path: Path
    module: str
    ports: dict  # port: direction
    masters: dict  # instance: master
    pins: dict  # (instance, pin): net
    everywhere: dict = dataclasses.field(default_factory=dict)  # pin: net, for DEF's ( * PIN )


def read_text(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None
    if not text.strip():
        raise NetlistError(f"{path} is empty")
    return path, text


def plain(name):
    """A name without Verilog's escape or DEF's backslashes before brackets."""
    return name[1:] if name.startswith("\\") else name.replace("\\[", "[").replace("\\]", "]")


# Verilog

TOKEN = re.compile(r"\s+|//[^\n]*|/\*.*?\*/|(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+)|([().,;\[\]:=#{}'])|(.)", re.S)
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


def tokens(text, path):
    found = []
    for match in TOKEN.finditer(text):
        escaped, word, number, mark, other = match.groups()
        line = text.count("\n", 0, match.start()) + 1
        if other is not None:
            raise NetlistError(f"{path}:{line}: unexpected character {other!r}")
        value = escaped or word or number or mark
        if value is not None:
            found.append((value, line))
    return found


def statements(found, path):
    """Token lists, each ended by ';' or by endmodule."""
    current = []
    for value, line in found:
        if value == "endmodule" and not current:
            yield [(value, line)]
        elif value == ";":
            if not current:
                raise NetlistError(f"{path}:{line}: empty statement")
            yield current
            current = []
        else:
            current.append((value, line))
    if current:
        raise NetlistError(f"{path}:{current[0][1]}: statement '{' '.join(v for v, _ in current[:6])}' has no end")


def name_list(words, path, line):
    """Names separated by commas; a bit-select follows a name."""
    names, index = [], 0
    while index < len(words):
        name, index = net_name(words, index, path, line)
        names.append(name)
        if index < len(words):
            if words[index] != ",":
                raise NetlistError(f"{path}:{line}: unparsed '{' '.join(words)}'")
            index += 1
            if index == len(words):
                raise NetlistError(f"{path}:{line}: list ends in a comma")
    return names


def net_name(words, index, path, line):
    if index >= len(words) or not is_name(words[index]):
        raise NetlistError(f"{path}:{line}: a name is missing in '{' '.join(words)}'")
    name = plain(words[index])
    index += 1
    if index < len(words) and words[index] == "[":
        if index + 2 >= len(words) or not words[index + 1].isdigit() or words[index + 2] != "]":
            raise NetlistError(f"{path}:{line}: unparsed bit-select in '{' '.join(words)}'")
        name += f"[{words[index + 1]}]"
        index += 3
    return name, index


def is_name(word):
    return bool(re.fullmatch(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*", word))


def read_verilog(path):
    path, text = read_text(path)
    module, ports, masters, pins = None, {}, {}, {}
    listed, ended = [], False
    for statement in statements(tokens(text, path), path):
        words = [value for value, _ in statement]
        line = statement[0][1]
        keyword = words[0]
        if ended:
            raise NetlistError(f"{path}:{line}: '{keyword}' after endmodule; one module is expected")
        if keyword == "module":
            if module is not None:
                raise NetlistError(f"{path}:{line}: a second module")
            if len(words) < 2 or not is_name(words[1]):
                raise NetlistError(f"{path}:{line}: module without a name")
            module = plain(words[1])
            rest = words[2:]
            if rest:
                if rest[0] != "(" or rest[-1] != ")":
                    raise NetlistError(f"{path}:{line}: unparsed port list of {module}")
                listed = name_list(rest[1:-1], path, line) if len(rest) > 2 else []
        elif module is None:
            raise NetlistError(f"{path}:{line}: '{keyword}' outside a module")
        elif keyword == "endmodule":
            ended = True
        elif keyword in DIRECTIONS or keyword == "wire":
            if len(words) > 1 and words[1] == "[":
                raise NetlistError(f"{path}:{line}: bus declarations are not read: '{' '.join(words)}'")
            names = name_list(words[1:], path, line)
            if keyword in DIRECTIONS:
                for name in names:
                    if name in ports:
                        raise NetlistError(f"{path}:{line}: port {name} declared twice")
                    ports[name] = DIRECTIONS[keyword]
        elif is_name(keyword) and len(words) > 2 and is_name(words[1]) and words[2] == "(":
            master, instance = plain(keyword), plain(words[1])
            if instance in masters:
                raise NetlistError(f"{path}:{line}: instance {instance} appears twice")
            masters[instance] = master
            for pin, net in connections(words[2:], path, line, instance):
                if (instance, pin) in pins:
                    raise NetlistError(f"{path}:{line}: pin {instance}/{pin} is connected twice")
                if net is not None:
                    pins[instance, pin] = net
        else:
            raise NetlistError(f"{path}:{line}: unparsed statement '{' '.join(words[:8])}'")
    if module is None:
        raise NetlistError(f"{path} holds no module")
    if not ended:
        raise NetlistError(f"{path}: module {module} has no endmodule")
    if sorted(listed) != sorted(ports):
        raise NetlistError(f"{path}: the port list of {module} and its declarations differ: {', '.join(sorted(set(listed) ^ set(ports)))}")
    return Netlist(path, module, ports, masters, pins)


def connections(words, path, line, instance):
    """Named connections '( .PIN(NET), ... )' of one instance."""
    if words[0] != "(" or words[-1] != ")":
        raise NetlistError(f"{path}:{line}: unparsed connections of {instance}")
    inner, index, found = words[1:-1], 0, []
    while index < len(inner):
        if inner[index] != "." or index + 2 >= len(inner) or not is_name(inner[index + 1]) or inner[index + 2] != "(":
            raise NetlistError(f"{path}:{line}: {instance} has a connection that is not by name")
        pin = plain(inner[index + 1])
        index += 3
        if inner[index] == ")":
            found.append((pin, None))
            index += 1
        else:
            net, index = net_name(inner, index, path, line)
            if index >= len(inner) or inner[index] != ")":
                raise NetlistError(f"{path}:{line}: {instance}/{pin} is joined to an expression")
            found.append((pin, net))
            index += 1
        if index < len(inner):
            if inner[index] != ",":
                raise NetlistError(f"{path}:{line}: unparsed connections of {instance}")
            index += 1
    return found


# DEF

def def_sections(text, path):
    sections = {}
    for match in re.finditer(r"^\s*(COMPONENTS|PINS|NETS|SPECIALNETS)\s+(\d+)\s*;(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        name, count, body = match[1], int(match[2]), match[3]
        entries = [entry.strip() for entry in body.split(";") if entry.strip()]
        if len(entries) != count:
            raise NetlistError(f"{path}: {name} declares {count} entries and holds {len(entries)}")
        for entry in entries:
            if not entry.startswith("-"):
                raise NetlistError(f"{path}: unparsed {name} entry '{entry[:60]}'")
        sections[name] = [entry[1:].split() for entry in entries]
    return sections


def read_def(path):
    path, text = read_text(path)
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    if not design or not re.search(r"^\s*END\s+DESIGN\b", text, re.M):
        raise NetlistError(f"{path} is not a whole DEF file (DESIGN or END DESIGN is missing)")
    sections = def_sections(text, path)
    for needed in ("COMPONENTS", "PINS", "NETS"):
        if needed not in sections:
            raise NetlistError(f"{path} has no {needed} section")
    masters, ports, pins, everywhere = {}, {}, {}, {}
    for words in sections["COMPONENTS"]:
        if len(words) < 2:
            raise NetlistError(f"{path}: unparsed component '{' '.join(words)}'")
        instance = plain(words[0])
        if instance in masters:
            raise NetlistError(f"{path}: component {instance} appears twice")
        masters[instance] = words[1]
    for words in sections["PINS"]:
        fields = dict(zip(words, words[1:]))
        name = plain(words[0])
        if fields.get("NET") is None or plain(fields["NET"]) != name:
            raise NetlistError(f"{path}: pin {name} is on net {fields.get('NET')}; a port and its net must share a name")
        ports[name] = fields.get("DIRECTION", "INOUT")
    for section in ("SPECIALNETS", "NETS"):
        for words in sections.get(section, []):
            net = plain(words[0])
            head = " ".join(words[1:]).partition(" + ")[0]
            pairs = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", head)
            leftover = re.sub(r"\(\s*\S+\s+\S+\s*\)", "", head).strip()
            if leftover:
                raise NetlistError(f"{path}: unparsed connections of net {net}: '{leftover[:60]}'")
            for instance, pin in pairs:
                instance, pin = plain(instance), plain(pin)
                if instance == "PIN":
                    if pin != net:
                        raise NetlistError(f"{path}: port {pin} is on net {net}")
                elif instance == "*":
                    everywhere[pin] = net
                elif pins.get((instance, pin), net) != net:
                    raise NetlistError(f"{path}: pin {instance}/{pin} is on nets {pins[instance, pin]} and {net}")
                else:
                    pins[instance, pin] = net
    return Netlist(path, plain(design[1]), ports, masters, pins, everywhere)


def read(path):
    suffix = Path(path).suffix.lower()
    if suffix == ".def":
        netlist = read_def(path)
    elif suffix in (".v", ".vg"):
        netlist = read_verilog(path)
    else:
        raise NetlistError(f"{path}: unknown netlist kind '{suffix}'; give .v or .def")
    if not netlist.masters:
        raise NetlistError(f"{path}: module {netlist.module} has no instance")
    return netlist


# Comparison

def is_global(pin, net):
    return pin == net and net in SUPPLY_NETS


def differences(source, routed):
    """What the routed netlist changed, each as a line naming the item."""
    found = []
    if source.module != routed.module:
        found.append(f"module {source.module} is called {routed.module}")
    for port in sorted(set(source.ports) | set(routed.ports)):
        if port not in routed.ports:
            found.append(f"port {port} is missing")
        elif port not in source.ports:
            found.append(f"port {port} was added")
        elif source.ports[port] != routed.ports[port]:
            found.append(f"port {port} is {routed.ports[port]}, not {source.ports[port]}")
    for instance in sorted(set(source.masters) | set(routed.masters)):
        master = routed.masters.get(instance)
        if instance not in routed.masters:
            found.append(f"instance {instance} ({source.masters[instance]}) is missing")
        elif instance not in source.masters:
            if master not in ADDED_MASTERS:
                found.append(f"instance {instance} ({master}) was added")
        elif master != source.masters[instance]:
            found.append(f"instance {instance} is {master}, not {source.masters[instance]}")
    for pin, net in sorted(routed.everywhere.items()):
        if not is_global(pin, net):
            found.append(f"every {pin} pin is joined to {net}")
    for key in sorted(set(source.pins) | set(routed.pins)):
        instance, pin = key
        before, after = source.pins.get(key), routed.pins.get(key)
        if before == after or instance not in routed.masters:
            continue

        # A supply pin on its own supply is the global connection, which either side may leave out
        if before is None and is_global(pin, after) or after is None and is_global(pin, before):
            continue
        if before is None:
            found.append(f"pin {instance}/{pin} was joined to {after}")
        elif after is None:
            found.append(f"pin {instance}/{pin} lost its net {before}")
        else:
            found.append(f"pin {instance}/{pin} is on {after}, not {before}")
    return found


def compare(source_path, routed_path):
    source, routed = read(source_path), read(routed_path)
    added = sorted(instance for instance in routed.masters if instance not in source.masters)
    return differences(source, routed), len(source.masters), len(added)


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare a routed netlist (Verilog or DEF) with its source Verilog")
    parser.add_argument("source")
    parser.add_argument("routed")
    args = parser.parse_args(argv)
    print(f"comparing {args.routed} with {args.source}")
    try:
        found, kept, added = compare(args.source, args.routed)
    except NetlistError as error:
        print(f"FAIL: {error}")
        return 1
    for line in found:
        print(f"  {line}")
    if found:
        print(f"FAIL: {len(found)} difference{'s' if len(found) > 1 else ''}")
        return 1
    print(f"PASS: {kept} instances and their connections unchanged, {added} fill instances added")
    return 0


if __name__ == "__main__":
    sys.exit(main())
