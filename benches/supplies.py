from pathlib import Path

import measure
from simulate import SimulationError

# The sources are in series with the one supply, so their currents add up to its own by Kirchhoff's law and
# the sum can differ from it only by the solver's rounding.
SUM_TOLERANCE = 1e-3


def logical_lines(text):
    """SPICE lines with their continuation lines joined and comment lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SimulationError(f"continuation line with nothing to continue: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_nodes(fields):
    """Nodes of an instance line (x NAME NODES... CELL [PARAMS]) and the index of its cell name."""
    end = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
    if end < 3:
        raise SimulationError(f"instance line without nodes or cell: {' '.join(fields)}")
    return fields[1:end - 1], end - 1


def split_supply(text, cell="slake_pll", supply="vdd"):
    """The subcircuit cell with each instance on the supply net fed through a 0 V source of its own from it.

    Returns the subcircuit's text and {instance: source}, in the order of the instances.
    """
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1] == cell), None)
    if start is None:
        raise SimulationError(f"no .subckt {cell} line")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise SimulationError(f"{cell} has no .ends")
    ports = lines[start].split()[2:]
    if supply not in ports:
        raise SimulationError(f"{cell} has no {supply} pin (its pins: {' '.join(ports)})")

    body, sources = [], {}
    for line in lines[start + 1:end]:
        fields = line.split()
        name = fields[0]
        if name.lower().startswith("x"):
            nodes, cell_at = instance_nodes(fields)
            if supply in nodes:
                net = f"{supply}_{name}"
                sources[name] = f"vsupply_{name}"
                fields = [fields[0]] + [net if node == supply else node for node in nodes] + fields[cell_at:]
                body += [" ".join(fields), f"{sources[name]} {supply} {net} 0"]
                continue
        elif name[0] != "." and supply in fields[1:]:
            raise SimulationError(f"{cell}: {name} sits on {supply} outside any block")
        body.append(" ".join(fields))
    if not sources:
        raise SimulationError(f"{cell}: no instance on {supply}")
    return "\n".join([lines[start], *body, lines[end]]) + "\n", sources


def top_level(path, cell="slake_pll", supply="vdd"):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from None
    return split_supply(text, cell, supply)


def source_vector(instance, sources, prefix):
    """Name of the saved current of an instance's supply source, inside the instance prefix of the top level."""
    return f"i(v.{prefix}.{sources[instance]})"


def block_name(instance):
    return instance[1:] if instance.lower().startswith("x") else instance


def block_powers(vectors, sources, prefix, vdd, start, stop):
    """Power that each block draws from the supply over the window ({block: W}). The sources' current is
    positive into the block."""
    powers = {}
    for instance in sources:
        name = source_vector(instance, sources, prefix)
        if name not in vectors:
            raise SimulationError(f"no {name} in the run")
        powers[block_name(instance)] = vdd * measure.average(vectors["time"], vectors[name], start, stop)
    return powers


def checked_sum(powers, total, tolerance=SUM_TOLERANCE):
    """Sum of the blocks' powers, which must match the supply's total within tolerance of it."""
    found = sum(powers.values())
    if not abs(found - total) <= tolerance * abs(total):
        raise SimulationError(f"the blocks draw {found * 1e3:.4f} mW in all, the supply {total * 1e3:.4f} mW "
                              f"(more than {tolerance * 100:g} % apart)")
    return found
