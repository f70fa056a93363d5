"""Topologies: the devices, nets and sizes of each cell, and the registry of cells the library builds."""

import importlib
from dataclasses import dataclass, field

MODELS = {
    ("nmos", "lv"): "sg13_lv_nmos",
    ("pmos", "lv"): "sg13_lv_pmos",
    ("nmos", "hv"): "sg13_hv_nmos",
    ("pmos", "hv"): "sg13_hv_pmos",
}


class TopologyError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    oxide: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: int
    length: int
    fingers: int = 1

    @property
    def model(self):
        return MODELS[(self.kind, self.oxide)]

    @property
    def finger_width(self):
        if self.width % self.fingers:
            raise TopologyError(f"{self.name}: W = {self.width} nm does not split into {self.fingers} equal fingers")
        return self.width // self.fingers


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    use: str = "SIGNAL"


@dataclass
class Cell:
    name: str
    topology: str
    drive: int
    function: str
    ports: list
    devices: list
    supplies: tuple = ()
    macro_class: str = "CORE"
    # each signal port's low and high level, as supply port names
    levels: dict = field(default_factory=dict)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise TopologyError(f"{self.name} has no device {name}")

    @property
    def port_names(self):
        return [port.name for port in self.ports]


def devices_of(netlist, sizes, oxide="lv"):
    """The devices of a netlist table of (name, kind, drain, gate, source, bulk), sized from a drive table."""
    devices = []
    for name, kind, drain, gate, source, bulk in netlist:
        width, length, fingers = sizes[name]
        devices.append(Device(name, kind, oxide, drain, gate, source, bulk, width, length, fingers))
    return devices


TOPOLOGIES = {"lshv": "molt.topology.lshv", "lsci": "molt.topology.lsci", "lsc": "molt.topology.lsc",
              "taph": "molt.topology.taph"}

LIBRARY = {
    "MOLT_LSHV_X1": ("lshv", 1),
    "MOLT_TAPH": ("taph", 0),
    "MOLT_LSCI_X1": ("lsci", 1),
    "MOLT_LSC_X1": ("lsc", 1),
}


def topology(name):
    if name not in TOPOLOGIES:
        raise TopologyError(f"unknown topology '{name}'; the library has {', '.join(sorted(TOPOLOGIES))}")
    return importlib.import_module(TOPOLOGIES[name])


def build(name, drive=None):
    """The Cell of topology name at drive strength drive, by default its smallest, or TopologyError if it cannot be built."""
    module = topology(name)
    if not module.DRIVES:
        raise TopologyError(f"topology '{name}' has no drives")
    if drive is None:
        drive = min(module.DRIVES)
    if drive not in module.DRIVES:
        raise TopologyError(f"topology '{name}' has no drive {drive}; it builds {', '.join(map(str, sorted(module.DRIVES)))}")
    return module.cell(drive)


def library_cell(cell_name):
    if cell_name not in LIBRARY:
        raise TopologyError(f"no cell {cell_name} in the library; it has {', '.join(sorted(LIBRARY))}")
    return build(*LIBRARY[cell_name])
