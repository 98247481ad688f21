"""Shared parts of the xschem writers: the jinja2 environment, attribute quoting and record access."""

from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

SYMBOLS = {
    "sky130_fd_pr__pfet_g5v0d10v5": ("sky130_fd_pr/pfet_g5v0d10v5.sym", "pfet_g5v0d10v5"),
    "sky130_fd_pr__nfet_g5v0d10v5": ("sky130_fd_pr/nfet_g5v0d10v5.sym", "nfet_g5v0d10v5"),
}

# pin offsets of the kit's fet symbols
PFET_PINS = {"g": (-20, 0), "s": (20, -30), "d": (20, 30), "b": (20, 0)}
NFET_PINS = {"g": (-20, 0), "d": (20, -30), "s": (20, 30), "b": (20, 0)}


class SchematicError(ValueError):
    pass


def environment():
    result = Environment(
        loader=FileSystemLoader(Path(__file__).parent.parent / "templates"),
        undefined=StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    result.filters["attr"] = attribute_value
    return result


def attribute_value(text):
    """Quotes text as an xschem attribute value, escaping it for the value and then for the enclosing block."""
    quoted = '"' + str(text).replace("\\", "\\\\").replace('"', '\\"') + '"'
    return quoted.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def number(value):
    return f"{float(value):g}"


def field(mapping, key, where):
    try:
        return mapping[key]
    except (KeyError, TypeError):
        raise SchematicError(f"the sizing record has no {key} in {where}") from None
