#=====================================================================
# tsb/readpath.py   read path of one cell cut from tsb_top
#=====================================================================
import re

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUPPLIES = ("VDD", "VSS")
CELL_LINES = ("WT0", "WB0", "WBN0", "RT0", "RB0", "RBN0", "ZR")
SWITCH_LINE = re.compile(r"(WT|WBN?|RT|RBN?)\d+")
NAME = "tsb_readpath"


class PathError(ValueError):
    pass


# ---------------------------------------------------------------------
# netlist text
# ---------------------------------------------------------------------
def subcircuits(text):
    """{name: (ports, [(instance, nets, cell, parameters)])}, names in upper case."""
    text = re.sub(r"[;$].*", "", text)
    text = re.sub(r"\n\s*\+", " ", text)
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise PathError(f"subcircuit {current} has no .ends")
            ports = [word.upper() for word in words[2:] if "=" not in word]
            current = words[1].lower()
            found[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current and words[0][0].upper() == "X":
            nets = [word for word in words[1:] if "=" not in word]
            parameters = [word for word in words[1:] if "=" in word]
            if len(nets) < 2:
                raise PathError(f"instance {words[0]} in {current} names no subcircuit")
            found[current][1].append((words[0], [net.upper() for net in nets[:-1]], nets[-1].lower(), parameters))
    if current:
        raise PathError(f"subcircuit {current} has no .ends")
    return found


def driven_ports(cells, name, seen=None):
    """Ports that a subcircuit drives: drains and sources of its MOS, its own gates' outputs."""
    seen = {} if seen is None else seen
    if name in seen:
        return seen[name]
    ports, instances = cells[name]
    driven = set()
    for instance, nets, cell, parameters in instances:
        if cell in MOS:
            if len(nets) != 4:
                raise PathError(f"{instance} in {name} has {len(nets)} terminals")
            driven |= {nets[0], nets[2]}
        elif cell in cells:
            inner = cells[cell][0]
            if len(inner) != len(nets):
                raise PathError(f"{instance} in {name} has {len(nets)} nets, {cell} {len(inner)} ports")
            driven |= {net for net, port in zip(nets, inner) if port in driven_ports(cells, cell, seen)}
    seen[name] = {port for port in ports if port in driven and port not in SUPPLIES}
    return seen[name]


# ---------------------------------------------------------------------
# cut
# ---------------------------------------------------------------------
def select_cone(cells, lines=CELL_LINES):
    """Instances of tsb_select that drive the given lines, back to the pins."""
    if "tsb_select" not in cells:
        raise PathError("no subcircuit tsb_select")
    ports, instances = cells["tsb_select"]
    missing = [line for line in lines if line not in ports]
    if missing:
        raise PathError(f"tsb_select has no port {', '.join(missing)}")

    wanted, kept = set(lines), []
    changed = True
    while changed:
        changed = False
        for instance in instances:
            if instance in kept:
                continue
            name, nets, cell, parameters = instance
            if cell not in cells:
                raise PathError(f"{name} in tsb_select uses {cell}, which is not given")
            outputs = {net for net, port in zip(nets, cells[cell][0]) if port in driven_ports(cells, cell)}
            if outputs & wanted:
                kept.append(instance)
                wanted |= set(nets) - set(SUPPLIES)
                changed = True
    for line in lines:
        if not any(line in {net for net, port in zip(nets, cells[cell][0]) if port in driven_ports(cells, cell)}
                   for name, nets, cell, parameters in kept):
            raise PathError(f"nothing in tsb_select drives {line}")
    return [instance for instance in instances if instance in kept]


def off_level(line):
    """Level that holds a switch line open: pMOS gates high, the rest low."""
    return "VDD" if line.startswith(("WBN", "RBN")) else "VSS"


def path_netlist(top_text, select_text, lines=CELL_LINES):
    """tsb_top with its select cut to the drivers of one cell, the other lines held open."""
    cells = subcircuits(select_text)
    top = subcircuits(top_text)
    if "tsb_top" not in top:
        raise PathError("no subcircuit tsb_top")
    cells.update({name: body for name, body in top.items() if name not in cells})
    ports, instances = top["tsb_top"]

    selects = [instance for instance in instances if instance[2] == "tsb_select"]
    if len(selects) != 1:
        raise PathError(f"tsb_top holds {len(selects)} tsb_select instances")
    select_name, select_nets, _, _ = selects[0]
    select_ports = cells["tsb_select"][0]
    if len(select_nets) != len(select_ports):
        raise PathError(f"{select_name} has {len(select_nets)} nets, tsb_select {len(select_ports)} ports")
    outside = dict(zip(select_ports, select_nets))

    cone = select_cone(cells, lines)
    outputs = driven_ports(cells, "tsb_select")
    held = {outside[port]: off_level(port) for port in outputs
            if port not in lines and outside[port] not in ports and SWITCH_LINE.fullmatch(port)}

    body = []
    for name, nets, cell, parameters in instances:
        if cell == "tsb_select":
            continue
        body.append(" ".join([name] + [held.get(net, net) for net in nets] + [cell] + parameters))
    body.append("")
    body.append(f"* {select_name}, drivers of {' '.join(lines)} only")
    for name, nets, cell, parameters in cone:
        renamed = [outside.get(net, net if net in SUPPLIES else f"sel_{net}") for net in nets]
        body.append(" ".join([f"{name}_{select_name.lower()[1:]}"] + renamed + [cell] + parameters))

    text = [f".subckt {NAME} " + " ".join(ports)] + body + [f".ends {NAME}"]
    return "\n".join(text) + "\n", len(cone), len(held)
