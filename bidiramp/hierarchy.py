"""What the bench decks need to know of the macro's hierarchy: its npn13G2 units and inner nets."""

import re
from pathlib import Path

TOP = ("xdut", "bidiramp")
CORE = "xcore"
NPN = "npn13g2"


class HierarchyError(ValueError):
    pass


def subcircuits(paths):
    """Instances of every .subckt in the files, as {cell: [(instance, cell or device)]}."""
    return {cell: [(name, kind) for name, _, kind in body["instances"]]
            for cell, body in netlists(paths).items()}


def netlists(paths):
    """Every .subckt in the files, as {cell: {"ports": [...], "instances": [(name, nodes, kind)]}}."""
    cells = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text(errors="replace").splitlines():
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line)

        parent = None
        for line in lines:
            words = line.lower().split()
            if words[0] == ".subckt":
                if len(words) < 2:
                    raise HierarchyError(f"{path}: .subckt without a name")
                parent = words[1]
                if parent in cells:
                    raise HierarchyError(f"{path}: subcircuit {parent} defined twice")
                cells[parent] = {"ports": [word for word in words[2:] if "=" not in word],
                                 "instances": []}
            elif words[0].startswith(".ends"):
                parent = None
            elif parent and words[0].startswith("x"):
                names = [word for word in words[1:] if "=" not in word]
                if not names:
                    raise HierarchyError(f"{path}: instance {words[0]} names no subcircuit")
                cells[parent]["instances"].append((words[0], names[:-1], names[-1]))
    return cells


def units(paths, top=TOP):
    """Every npn13G2 unit below the bench's instance of the macro, as (path, emitter net).

    The emitter net is the macro's own net that the emitter reaches, or None for a net
    inside a lower cell.
    """
    cells = netlists(paths)
    instance, cell = top
    if cell not in cells:
        raise HierarchyError(f"no subcircuit {cell} in {', '.join(str(path) for path in paths)}")

    found = []

    def walk(path, cell, outer):
        for child, nodes, kind in cells[cell]["instances"]:
            if kind == NPN:
                if len(nodes) < 3:
                    raise HierarchyError(f"{path}.{child}: npn13G2 with {len(nodes)} nodes")
                found.append((f"{path}.{child}", outer(nodes[2])))
            elif kind in cells:
                ports = cells[kind]["ports"]
                if len(ports) != len(nodes):
                    raise HierarchyError(
                        f"{path}.{child}: {len(nodes)} nodes for the {len(ports)} ports of {kind}")
                mapping = {port: outer(node) for port, node in zip(ports, nodes)}
                walk(f"{path}.{child}", kind, mapping.get)

    walk(instance, cell, lambda node: node)
    return found


def npn_units(paths, top=TOP):
    """Hierarchical names of the npn13G2 units below the bench's instance of the macro."""
    return [unit for unit, _ in units(paths, top)]


def units_with_emitter(paths, net, top=TOP):
    """The npn13G2 units whose emitter is the macro's net, for example emf, at any depth."""
    found = [unit for unit, emitter in units(paths, top) if emitter == net.lower()]
    if not found:
        raise HierarchyError(f"no npn13G2 unit has its emitter on {net}")
    return found


STAGE_TOKEN = re.compile(r"\{(units|sum) (\w+) (\w+)\}")


def expand_stage_tokens(text, paths, top=TOP):
    """{units emf ic} lists @q...[ic] of every unit on that emitter net, {sum emf ic} adds them."""
    def replace(match):
        form, net, quantity = match.groups()
        vectors = [f"@q.{unit}.qnpn13g2[{quantity}]" for unit in units_with_emitter(paths, net, top)]
        return " ".join(vectors) if form == "units" else "(" + " + ".join(vectors) + ")"
    return STAGE_TOKEN.sub(replace, text)


def thermal_nodesets(paths, top=TOP):
    """Every npn13G2 unit starts cold: one .nodeset a line on its thermal node."""
    units = npn_units(paths, top)
    return [f".nodeset v({unit}.t)=0" for unit in units]


def core_is_flat(paths, core_cell="bda_core"):
    """True for an extracted core, whose inner nets are named x1_n instead of x1.n."""
    cells = subcircuits(paths)
    if core_cell not in cells:
        raise HierarchyError(f"no subcircuit {core_cell} among the cells")
    return not any(kind in cells for _, kind in cells[core_cell])


INNER_NET = re.compile(rf"(?<![@\w.])(xdut\.{CORE})\.((?:\w+\.)+\w+)\b", re.IGNORECASE)


def flatten_probes(text):
    """v(xdut.xcore.xstagef.base) as an extracted core names it, v(xdut.xcore.xstagef_base)."""
    return INNER_NET.sub(lambda match: f"{match.group(1)}.{match.group(2).replace('.', '_')}", text)
