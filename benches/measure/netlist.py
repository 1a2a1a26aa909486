"""Kit devices of a subcircuit hierarchy, with their nodes as ngspice names them."""

from dataclasses import dataclass

from . import MeasureError

# ports of the kit's cells, as in its ngspice model files
KIT_CELLS = {
    "npn13g2": ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "rppd": ("1", "2", "bn"),
    "cap_cmim": ("plus", "minus"),
    "cparasitic": ("plus", "minus"),
    "diodevdd_2kv": ("vdd", "pad", "vss"),
    "diodevss_2kv": ("vdd", "pad", "vss"),
    "dantenna": ("anode", "cathode"),
}
GROUND = ("0", "gnd")


@dataclass(frozen=True)
class Device:
    """One kit device: `terminals` maps the cell's ports to flattened node names."""

    path: str
    model: str
    terminals: dict


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    where: str


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list
    where: str


def devices(subckt_text, top_lines, models, source="subcircuit text"):
    """Every instance of the given kit models below the top-level instance lines.

    A node inside an instance `xlane.xdmx3` is `xlane.xdmx3.n7`, a port takes the
    node of its parent, and ground (`0`, `gnd`) and .global nodes keep their name,
    which is how ngspice 45 names them in a raw file. Ground is returned as `0`.
    """
    models = [model.lower() for model in models]
    unknown = [model for model in models if model not in KIT_CELLS]
    if unknown or not models:
        raise MeasureError(f"unknown kit model: {', '.join(unknown) or 'none given'}")

    subckts, global_nodes, _ = _parse(subckt_text, source, top_level=False)
    if isinstance(top_lines, str):
        raise MeasureError("top-level instance lines must be a list of lines")
    _, top_globals, top = _parse("\n".join(top_lines), "top-level lines", top_level=True)
    global_nodes |= top_globals

    found = []

    def expand(instances, path, port_map, stack):
        for instance in instances:
            nodes = [_flatten(node, path, port_map, global_nodes) for node in instance.nodes]
            name = f"{path}.{instance.name}" if path else instance.name
            if instance.cell in KIT_CELLS:
                ports = KIT_CELLS[instance.cell]
                _check_ports(instance, len(ports))
                if instance.cell in models:
                    found.append(Device(name, instance.cell, dict(zip(ports, nodes))))
            elif instance.cell in subckts:
                subckt = subckts[instance.cell]
                _check_ports(instance, len(subckt.ports))
                if subckt.name in stack:
                    raise MeasureError(f"{instance.where}: subcircuit '{subckt.name}' contains itself")
                expand(subckt.instances, name, dict(zip(subckt.ports, nodes)), stack + [subckt.name])
            else:
                raise MeasureError(f"{instance.where}: unknown subcircuit '{instance.cell}'")

    expand(top, "", {}, [])
    return found


def subcircuit(text, name, source="subcircuit text"):
    """Ports and statements of one subcircuit: (ports, {instance name: statement}).

    Statements come lower case with their continuations joined, parameters kept.
    """
    name = name.lower()
    ports = None
    statements = {}
    for where, tokens in _statements(text, source):
        if tokens[0] == ".subckt" and tokens[1:2] == [name]:
            ports, _ = _split_parameters(tokens[2:], where)
        elif ports is not None and tokens[0] == ".ends":
            return ports, statements
        elif ports is not None and tokens[0].startswith("x"):
            statements[tokens[0]] = " ".join(tokens)
    raise MeasureError(f"{source}: no complete subcircuit '{name}'")


def _flatten(node, path, port_map, global_nodes):
    if node in GROUND:
        return "0"
    if node in port_map:
        return port_map[node]
    if node in global_nodes or not path:
        return node
    return f"{path}.{node}"


def _check_ports(instance, count):
    if len(instance.nodes) != count:
        raise MeasureError(
            f"{instance.where}: '{instance.name}' gives {len(instance.nodes)} nodes "
            f"to '{instance.cell}', which has {count} ports"
        )


def _parse(text, source, top_level):
    subckts = {}
    global_nodes = set()
    top = []
    current = None
    for where, tokens in _statements(text, source):
        keyword = tokens[0]

        if keyword in (".subckt", ".ends") and top_level:
            raise MeasureError(f"{where}: subcircuit definition among the top-level lines")
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"{where}: nested .subckt in '{current.name}'")
            name, _ = _split_parameters(tokens[1:], where)
            if not name:
                raise MeasureError(f"{where}: .subckt without a name")
            current = Subckt(name[0], name[1:], [], where)
            if current.name in subckts:
                raise MeasureError(f"{where}: subcircuit '{current.name}' is defined twice")
            if current.name in KIT_CELLS:
                raise MeasureError(f"{where}: subcircuit '{current.name}' shadows the kit's cell")
            if len(set(current.ports)) != len(current.ports):
                raise MeasureError(f"{where}: subcircuit '{current.name}' repeats a port")
        elif keyword == ".ends":
            if current is None or tokens[1:] not in ([], [current.name]):
                raise MeasureError(f"{where}: .ends does not close an open .subckt")
            subckts[current.name] = current
            current = None
        elif keyword == ".global":
            global_nodes.update(tokens[1:])
        elif keyword == ".param":
            pass
        elif keyword.startswith("."):
            raise MeasureError(f"{where}: unsupported control line '{keyword}'")
        elif not keyword[0].isalpha() or len(tokens) < 3:
            raise MeasureError(f"{where}: line does not parse")
        elif current is None and not top_level:
            raise MeasureError(f"{where}: instance outside a subcircuit")
        elif keyword.startswith("x"):
            nodes, _ = _split_parameters(tokens[1:], where)
            if len(nodes) < 2:
                raise MeasureError(f"{where}: instance '{keyword}' lacks nodes or a subcircuit")
            instance = Instance(keyword, nodes[:-1], nodes[-1], where)
            (top if current is None else current.instances).append(instance)

    if current is not None:
        raise MeasureError(f"{current.where}: .subckt '{current.name}' has no .ends")
    return subckts, global_nodes, top


def _split_parameters(tokens, where):
    """Split `a b c w=1u l={2*l}` into names and parameters."""
    names = []
    parameters = []
    for token in tokens:
        if token == "params:" or "=" in token:
            parameters.append(token)
        elif parameters:
            raise MeasureError(f"{where}: '{token}' follows the parameters")
        else:
            names.append(token)
    return names, parameters


def _statements(text, source):
    """Yield (where, lower-case tokens) of each statement, continuations joined."""
    statement = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].split("$", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if statement is None:
                raise MeasureError(f"{source} line {number}: continuation without a line")
            statement[1].append(line[1:])
            continue
        if statement is not None:
            yield statement[0], _tokens(" ".join(statement[1]), statement[0])
        statement = (f"{source} line {number}", [line])
    if statement is not None:
        yield statement[0], _tokens(" ".join(statement[1]), statement[0])


def _tokens(line, where):
    """Whitespace-separated tokens, keeping {...}, (...) and '...' whole and `a = b` as `a=b`."""
    tokens = []
    current = ""
    closing = []
    pairs = {"{": "}", "(": ")", "'": "'"}
    for character in line:
        if closing[-1:] == ["'"]:
            if character == "'":
                closing.pop()
        elif character in pairs:
            closing.append(pairs[character])
        elif closing and character == closing[-1]:
            closing.pop()
        elif character in "})":
            raise MeasureError(f"{where}: unbalanced '{character}'")
        if character.isspace() and not closing:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if closing:
        raise MeasureError(f"{where}: unbalanced brackets or quotes")
    if current:
        tokens.append(current)

    joined = []
    for token in tokens:
        if joined and (token.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += token
        else:
            joined.append(token)
    return joined
