"""Verilog models written from a cell's function, with path delays from the committed typical Liberty library."""

from pathlib import Path

from molt.char.liberty import LOADS, MIDDLE, SLEWS, LibertyError, read_library, table_values

TYPICAL = Path(__file__).resolve().parents[2] / "lib" / "molt_typ.lib"
SHOWN = "lib/molt_typ.lib"


def library_cell(name, path):
    """The cell's group in the library at path, or None where the file is missing or does not hold the cell."""
    if not Path(path).is_file():
        return None
    cells = read_library(path).children("cell", name)
    if len(cells) > 1:
        raise LibertyError(f"{path} holds {name} {len(cells)} times")
    return cells[0] if cells else None


def middle_delay(timing, table):
    slews, loads, rows = table_values(timing.child(table))
    if (len(slews), len(loads)) != (len(SLEWS), len(LOADS)):
        raise LibertyError(f"{table} of {timing.attributes.get('related_pin')} is not on the 7 x 7 grid")
    return rows[MIDDLE][MIDDLE]


def specify(cell, path=TYPICAL):
    """Lines of the specify block, or comment lines that say why the model has none."""
    found = library_cell(cell.name, path)
    if found is None:
        return [f"  // no specify block: {SHOWN} does not hold {cell.name} yet, so the model has no delays"]
    paths = []
    for pin in found.groups:
        if pin.kind != "pin":
            continue
        for timing in pin.children("timing"):
            related = timing.attributes.get("related_pin")
            if not related:
                raise LibertyError(f"{path}: a timing group of {cell.name} {pin.arguments[0]} has no related_pin")
            rise, fall = (middle_delay(timing, table) for table in ("cell_rise", "cell_fall"))
            paths.append(f"    ({related} => {pin.arguments[0]}) = ({rise:.4f}, {fall:.4f});")
    if not paths:
        return []
    return [f"  // cell_rise and cell_fall of {SHOWN} at {SLEWS[MIDDLE]} ns input transition and "
            f"{LOADS[MIDDLE]} pF load,", f"  // the middle of the 7 x 7 grid (index {MIDDLE + 1} on both axes)",
            "  specify", *paths, "  endspecify"]


def verilog(cell, path=TYPICAL):
    inputs = [port.name for port in cell.ports if port.direction == "INPUT"]
    outputs = [port.name for port in cell.ports if port.direction == "OUTPUT"]
    lines = [f"// {cell.name}: written by molt/views/verilog.py from the {cell.topology} topology", "`timescale 1ns/1ps", "",
             f"module {cell.name} ({', '.join(inputs + outputs)});"]
    lines += [f"  input {name};" for name in inputs]
    lines += [f"  output {name};" for name in outputs]
    if outputs:
        lines.append(f"  assign {outputs[0]} = {cell.function};")
        lines += specify(cell, path)
    lines += ["endmodule", ""]
    return "\n".join(lines)
