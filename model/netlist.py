import re
from dataclasses import dataclass, field, replace

from model.errors import BlockError

FET = re.compile(r"sky130_fd_pr__([np]fet_\w+)$")
RESISTOR = re.compile(r"sky130_fd_pr__(res_\w+?_po)(?:_(\d)p(\d+))?$")


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Source:
    """a sensitivity source in series with a gate group or a resistor"""

    path: str
    block: str
    kind: str
    model: str
    label: str
    width: float
    length: float
    resistor: str = ""
    node: str = ""


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    return values


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise BlockError(f"cannot read the number {text!r} in the netlist")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read(text):
    cells = {}
    current = None
    for line in joined(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = Subcircuit(words[1].lower(), [w for w in words[2:] if "=" not in w])
            cells[current.name] = current
        elif head == ".ends":
            current = None
        elif current is not None:
            current.lines.append(line)
    if not cells:
        raise BlockError("the netlist holds no subcircuit")
    return cells


def instance(words):
    nodes = [w for w in words[1:] if "=" not in w]
    return nodes[:-1], nodes[-1].lower(), parameters(words[1:])


def with_sources(text, blocks):
    """the netlist with a zero-volt source in series with each gate group and each resistor of the named cells

    blocks maps a cell name to the instance path it has in the bench; cells instanced inside them are followed
    """
    cells = read(text)
    sources = []
    rewritten = {}

    def rewrite(cell_name):
        if cell_name in rewritten:
            return rewritten[cell_name]
        groups = {}
        lines = []
        local = []
        for line in cells[cell_name].lines:
            words = line.split()
            if not words or words[0][0] not in "xX":
                lines.append(line)
                continue
            nodes, model, values = instance(words)
            nodes = [node.lower() for node in nodes]
            fet = FET.search(model)
            resistor = RESISTOR.search(model)
            mult = number(values.get("mult", "1"))
            if fet and len(nodes) == 4 and nodes[0] != nodes[2]:
                drain, gate, source, body = nodes
                length = number(values["l"])
                key = (fet.group(1), gate, tuple(sorted((drain, source))), body, length)
                if key not in groups:
                    groups[key] = len(local)
                    local.append(Source("", "", "fet", fet.group(1), f"{fet.group(1)} gate {gate} channel {'/'.join(key[2])}",
                                        0.0, length, node=gate))
                index = groups[key]
                local[index].width += number(values["w"]) * mult
                words[2] = f"sens_g{index}"
                lines.append(" ".join(words))
            elif resistor and len(nodes) == 3 and nodes[0] != nodes[1]:
                index = len(local)
                # the kit's fixed-width cells name their width and hold the resistor one level down
                fixed = resistor.group(2) is not None
                width = float(f"{resistor.group(2)}.{resistor.group(3)}") if fixed else number(values["w"])
                local.append(Source("", "", "res", resistor.group(1), f"{resistor.group(1)} {nodes[0]} to {nodes[1]}",
                                    width * mult, number(values["l"]), words[0].lower() + (".x0" if fixed else ""), node=nodes[0]))
                words[1] = f"sens_r{index}"
                lines.append(" ".join(words))
            else:
                lines.append(line)
        for index, item in enumerate(local):
            lines.append(f"Vsens{index} sens_{'g' if item.kind == 'fet' else 'r'}{index} {item.node} 0")
        rewritten[cell_name] = (lines, local)
        return rewritten[cell_name]

    def walk(cell_name, path, block):
        lines, local = rewrite(cell_name)
        for index, item in enumerate(local):
            resistor = f"{path}.{item.resistor}" if item.kind == "res" else ""
            sources.append(replace(item, path=f"v.{path}.vsens{index}", block=block, resistor=resistor))
        for line in lines:
            words = line.split()
            if words and words[0][0] in "xX":
                _, model, _ = instance(words)
                if model in cells:
                    walk(model, f"{path}.{words[0].lower()}", block)

    for cell_name, path in blocks.items():
        if cell_name not in cells:
            raise BlockError(f"the netlist has no cell {cell_name}")
        walk(cell_name, path, cell_name)

    out = []
    for name, cell in cells.items():
        lines = rewritten[name][0] if name in rewritten else cell.lines
        out.append(f".subckt {name} {' '.join(cell.ports)}")
        out.extend(lines)
        out.append(f".ends {name}")
    return "\n".join(out) + "\n", sources


def top_cell(text, name="speedbalun"):
    """the top subcircuit alone, without the includes of its blocks"""
    out = []
    inside = False
    for line in joined(text):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
        if inside:
            out.append(line)
        if inside and words and words[0].lower() == ".ends":
            break
    if not out or not out[-1].lower().startswith(".ends"):
        raise BlockError(f"no subcircuit {name} in the top-level netlist")
    return "\n".join(out) + "\n"

