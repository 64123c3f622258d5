#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# icarus_cells.py    kit cell models without specify blocks, for Icarus
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

from gates_to_spice import label

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CELL_FILE = KIT / "libs.ref" / "sg13g2_stdcell" / "verilog" / "sg13g2_stdcell.v"
OUTPUT = ROOT / "build" / "icarus" / "sg13g2_stdcell.v"

IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"
MODULE = re.compile(rf"\bmodule\s+({IDENTIFIER})")
END_MODULE = re.compile(r"\bendmodule\b")
SPECIFY = re.compile(r"\b(specify|endspecify)\b")
CHECK = re.compile(r"\$(setuphold|recrem)\s*\(([^;]*)\)\s*;")
EVENT = re.compile(rf"^(?:(?:posedge|negedge|edge\s*\[[^\]]*\])\s+)?({IDENTIFIER})$")
WIRE = re.compile(r"\bwire\s+([^;]*);")
INPUT = re.compile(r"\binput\s+([^;]*);")
DELAYED = re.compile(r"\bdelayed_[A-Za-z0-9_$]*")


class CellError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def masked(text):
    """The text with comments and strings blanked, offsets kept."""
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))
    return re.sub(r'//[^\n]*|/\*.*?\*/|"(?:\\.|[^"\\])*"', blank, text, flags=re.DOTALL)


def names(declaration):
    declaration = re.sub(r"\[[^\]]*\]|\b(?:wire|reg|logic|signed)\b", " ", declaration)
    return [word.strip() for word in declaration.split(",") if word.strip()]


def arguments(text):
    """Top-level comma-separated arguments of a system task call."""
    parts, depth, current = [], 0, ""
    for char in text:
        if char in "([{":
            depth += 1
        elif char in ")]}":
            depth -= 1
        if char == "," and depth == 0:
            parts.append(current.strip())
            current = ""
        else:
            current += char
    parts.append(current.strip())
    return parts


def signal(event, module):
    event = event.split("&&&")[0].strip()
    match = EVENT.match(event)
    if not match:
        raise CellError(f"module {module}: cannot read timing check event {event!r}")
    return match.group(1)


def modules(code):
    """Start and end offsets of every module, end after endmodule."""
    spans = []
    position = 0
    while True:
        start = MODULE.search(code, position)
        if not start:
            break
        end = END_MODULE.search(code, start.end())
        if not end:
            raise CellError(f"module {start.group(1)} has no endmodule")
        following = MODULE.search(code, start.end())
        if following and following.start() < end.start():
            raise CellError(f"module {start.group(1)} has no endmodule")
        spans.append((start.group(1), start.start(), end.end()))
        position = end.end()
    if not spans:
        raise CellError("no module in the cell file")
    return spans


def specify_blocks(name, code):
    """Start and end offsets of the module's specify blocks."""
    blocks = []
    opened = None
    for match in SPECIFY.finditer(code):
        if match.group(1) == "specify":
            if opened is not None:
                raise CellError(f"module {name}: specify inside specify")
            opened = match.start()
        else:
            if opened is None:
                raise CellError(f"module {name}: endspecify without specify")
            blocks.append((opened, match.end()))
            opened = None
    if opened is not None:
        raise CellError(f"module {name}: specify without endspecify")
    return blocks


# ----------------------------------------------------------------------------
# Delayed wires
# ----------------------------------------------------------------------------

def delayed_sources(name, specify_code):
    """Delayed wire to source pin, from the timing checks' delayed arguments."""
    sources = {}
    for check in CHECK.finditer(specify_code):
        parts = arguments(check.group(2))
        for event, position in ((0, 7), (1, 8)):
            if len(parts) <= position or not parts[position]:
                continue
            wire = parts[position]
            if not re.fullmatch(IDENTIFIER, wire):
                raise CellError(f"module {name}: cannot read delayed argument {wire!r}")
            source = signal(parts[event], name)
            if sources.setdefault(wire, source) != source:
                raise CellError(f"module {name}: {wire} follows both {sources[wire]} and {source}")
    return sources


def driven(wire, code):
    """True if the wire is assigned or is the first terminal of a gate."""
    return bool(re.search(rf"\bassign\s+{re.escape(wire)}\s*=", code)
                or re.search(rf"(?:^|;)\s*{IDENTIFIER}(?:\s+{IDENTIFIER})?\s*\(\s*"
                             rf"{re.escape(wire)}\s*,", code, flags=re.MULTILINE))


def shim(name, text, code):
    """The module's text with specify removed and delayed wires assigned."""
    blocks = specify_blocks(name, code)
    if not blocks:
        return text, 0

    specify_code = "".join(code[start:end] for start, end in blocks)
    function_code = code
    for start, end in reversed(blocks):
        function_code = function_code[:start] + function_code[end:]

    sources = delayed_sources(name, specify_code)
    inputs = {pin for match in INPUT.finditer(function_code) for pin in names(match.group(1))}
    wires = {wire for match in WIRE.finditer(function_code) for wire in names(match.group(1))}
    used = set(DELAYED.findall(function_code)) | {w for w in wires if w.startswith("delayed_")}
    used |= {w for w in sources if re.search(rf"\b{re.escape(w)}\b", function_code)}

    assigns = []
    for wire in sorted(used):
        if driven(wire, function_code):
            continue
        if wire not in sources:
            raise CellError(f"module {name}: cannot find the source of {wire}")
        if sources[wire] not in inputs:
            raise CellError(f"module {name}: {wire} follows {sources[wire]}, which is no input")
        assigns.append(f"assign {wire} = {sources[wire]};")

    pieces = []
    last = 0
    for index, (start, end) in enumerate(blocks):
        line_start = text.rfind("\n", 0, start) + 1
        indent = text[line_start:start]
        if indent.strip():
            indent = ""
        else:
            start = line_start
        line_end = text.find("\n", end)
        if line_end >= 0 and not text[end:line_end].strip():
            end = line_end + 1
        pieces.append(text[last:start])
        if index == 0 and assigns:
            pieces += [f"{indent}{line}\n" for line in ["// Delayed inputs", *assigns]]
        last = end
    pieces.append(text[last:])
    return "".join(pieces), len(assigns)


# ----------------------------------------------------------------------------
# File
# ----------------------------------------------------------------------------

def convert(path):
    if not Path(path).is_file():
        raise CellError(f"cell file missing: {path}")
    text = Path(path).read_text()
    code = masked(text)

    pieces = []
    last = 0
    count = 0
    assigned = 0
    for name, start, end in modules(code):
        body, added = shim(name, text[start:end], code[start:end])
        pieces.append(text[last:start])
        pieces.append(body)
        last = end
        count += 1
        assigned += added
    pieces.append(text[last:])
    result = "".join(pieces)

    leftover = SPECIFY.search(masked(result))
    if leftover:
        raise CellError(f"{leftover.group(1)} outside a module")
    return result, count, assigned


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", type=Path, default=CELL_FILE)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    args = parser.parse_args()

    header = [
        "// " + "-" * 76,
        f"// {args.out.name}    kit cell models for Icarus Verilog",
        "// " + "-" * 76,
        f"// Generated by {label(__file__)}, do not edit. Source:",
        f"// {label(args.cells)}",
        "// Specify blocks are removed, and each delayed input that only they drove",
        "// follows its pin with no delay.",
        "",
        "",
    ]
    try:
        text, count, assigned = convert(args.cells)
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text("\n".join(header) + text)
    except (CellError, OSError, UnicodeDecodeError) as error:
        print(f"icarus_cells: {error}", file=sys.stderr)
        return 1
    print(f"icarus_cells: wrote {label(args.out)} with {count} modules "
          f"and {assigned} delayed inputs assigned")
    return 0


if __name__ == "__main__":
    sys.exit(main())
