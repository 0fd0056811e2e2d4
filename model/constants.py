"""The logic's constants, read from the SystemVerilog package rtl/mayro_pkg.sv."""

import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "mayro_pkg.sv"

_LINE = re.compile(r"^\s*localparam\s+int\s+([A-Z][A-Z0-9_]*)\s*=\s*([0-9]+'[hdb][0-9A-Fa-f_]+|[0-9]+)\s*;\s*(//.*)?$")
_BASES = {"h": 16, "d": 10, "b": 2}


class ConstantError(Exception):
    pass


def literal(text):
    """A decimal or sized Verilog literal (8'h8C, 4'd9) as an int."""
    if "'" not in text:
        return int(text)
    width, rest = text.split("'")
    value = int(rest[1:].replace("_", ""), _BASES[rest[0]])
    if value >> int(width):
        raise ConstantError(f"{text} does not fit its width")
    return value


def read(path=PACKAGE):
    """Every localparam of the package, by name. A localparam line of any other form is an error."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ConstantError(f"cannot read {path}: {error}") from None
    values = {}
    for number, line in enumerate(lines, 1):
        if "localparam" not in line:
            continue
        match = _LINE.match(line)
        if not match:
            raise ConstantError(f"{path}:{number}: cannot parse {line.strip()!r}")
        name, text = match.group(1), match.group(2)
        if name in values:
            raise ConstantError(f"{path}:{number}: {name} is defined twice")
        values[name] = literal(text)
    if not values:
        raise ConstantError(f"{path} holds no localparam")
    return values


globals().update(read())
