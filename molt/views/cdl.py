"""CDL netlists written from a cell's topology, never from its layout."""


def microns(nm):
    text = f"{nm / 1000:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


def cdl(cell):
    pininfo = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B"}
    lines = [
        f"* {cell.name}: written by molt/views/cdl.py from the {cell.topology} topology",
        f".SUBCKT {cell.name} {' '.join(cell.port_names)}",
        "*.PININFO " + " ".join(f"{port.name}:{pininfo[port.direction]}" for port in cell.ports),
    ]
    for device in cell.devices:
        lines.append(f"M{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                     f"w={microns(device.width)} l={microns(device.length)} ng={device.fingers} m=1")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"
