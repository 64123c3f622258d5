# ----------------------------------------------------------------------------
# netlist.py    SPICE reader and design-rule lint for the cells
# ----------------------------------------------------------------------------

import re
from pathlib import Path

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "rppd", "cap_cmim"}
KIT_CELL_PREFIX = "sg13g2_"
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
MOS_RANGE_UM = (0.13, 10.0)

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with its scale suffix, in SI units."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number = float(match.group(1))
    return number * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


TOP = ""


def parse(text, top=False):
    """Subcircuits as {name: {"ports": [...], "elements": [(name, nodes, model, params)]}}.

    With top set, elements outside any subcircuit are kept under the name TOP.
    """
    cells = {TOP: {"ports": [], "elements": []}} if top else {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt in {current}")
            if len(words) < 2:
                raise NetlistError("a .subckt without a name")
            current = words[1]
            cells[current] = {"ports": [w for w in words[2:] if "=" not in w],
                              "params": dict(w.lower().split("=", 1) for w in words[2:] if "=" in w),
                              "elements": []}
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif head.startswith("."):
            continue
        else:
            if current is None and not top:
                raise NetlistError(f"element outside a subcircuit: {line}")
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            positional = [w for w in words[1:] if "=" not in w]
            if head.startswith("x"):
                if not positional:
                    raise NetlistError(f"instance without a cell: {line}")
                element = (words[0], positional[:-1], positional[-1], params)
            else:
                element = (words[0], positional, None, params)
            cells[TOP if current is None else current]["elements"].append(element)
    if current is not None:
        raise NetlistError(f"{current} has no .ends")
    return cells


def bound(params, cell_params):
    """Element parameters with {name} taken from the cell's parameters."""
    resolved = {}
    for key, text in params.items():
        match = re.fullmatch(r"\{(\w+)\}", text)
        if match:
            if match.group(1) not in cell_params:
                raise NetlistError(f"no value for {text}")
            text = cell_params[match.group(1)]
        resolved[key] = text
    return resolved


def lint(cells, own_cells, wire_load_cells):
    """Every fault found, as text: an empty list is a clean netlist.

    A parametrised cell is checked with its defaults and with the parameters
    of every instance of it.
    """
    faults = []
    uses = [(cell, body.get("params", {})) for cell, body in cells.items() if cell != TOP]
    for body in cells.values():
        for name, nodes, model, params in body["elements"]:
            if model in cells and cells[model].get("params") and params:
                uses.append((model, {**cells[model]["params"], **params}))
    for cell, cell_params in uses:
        body = cells[cell]
        for name, nodes, model, params in body["elements"]:
            params = bound(params, cell_params)
            where = f"{cell}/{name}"
            if model is None:
                if name[0].lower() == "c" and cell in wire_load_cells:
                    continue
                faults.append(f"{where}: ideal element in the IP")
                continue
            if model in own_cells:
                if "m" in params:
                    faults.append(f"{where}: m= on the project's own {model}")
                continue
            if model.startswith(KIT_CELL_PREFIX):
                continue
            if model not in KIT_DEVICES:
                faults.append(f"{where}: {model} is neither a kit device nor a cell")
                continue
            if model in MOS:
                for key in ("w", "l"):
                    if key not in params:
                        faults.append(f"{where}: no {key}")
                if "w" in params and "l" in params:
                    fingers = int(value(params.get("ng", "1")))
                    finger_um = value(params["w"]) / fingers * 1e6
                    length_um = value(params["l"]) * 1e6
                    low, high = MOS_RANGE_UM
                    if not low <= length_um <= high:
                        faults.append(f"{where}: L {length_um:g} um outside the models")
                    if not low <= finger_um <= high:
                        faults.append(f"{where}: finger {finger_um:g} um outside the models")
    return list(dict.fromkeys(faults))


def read_cells(paths):
    cells = {}
    for path in paths:
        cells.update(parse(Path(path).read_text()))
    return cells
