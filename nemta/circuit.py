import dataclasses
import re

from . import kits


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str
    nets: tuple
    w: float
    l: float
    nf: int = 1
    group: str = ""

    @property
    def area(self):
        return self.w * self.l


@dataclasses.dataclass
class Cell:
    name: str
    ports: list
    kit: str
    devices: list = dataclasses.field(default_factory=list)
    notes: dict = dataclasses.field(default_factory=dict)

    def add(self, name, kind, nets, w, l, nf=1, group=""):
        device = Device(name, kind, tuple(nets), float(w), float(l), int(nf), group)
        self.devices.append(device)
        return device

    def nets(self):
        found = dict.fromkeys(self.ports)
        for device in self.devices:
            found.update(dict.fromkeys(device.nets))
        return list(found)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    def grouped(self, group):
        return [device for device in self.devices if device.group == group]

    def check(self):
        kit = kits.load(self.kit)
        names = [device.name for device in self.devices]
        if len(set(names)) != len(names):
            raise ValueError(f"{self.name}: instance names repeat")
        for device in self.devices:
            if device.kind not in kit["device"]:
                raise ValueError(f"{self.name}: {device.name} is a {device.kind}, which kit {self.kit} does not map")
            if len(device.nets) != len(kit["device"][device.kind]["terminals"]):
                raise ValueError(f"{self.name}: {device.name} has {len(device.nets)} nets for "
                                 f"{len(kit['device'][device.kind]['terminals'])} terminals")
            if not re.fullmatch(r"[A-Za-z]\w*", device.name):
                raise ValueError(f"{self.name}: {device.name} is no plain instance name")
        used = {net for device in self.devices for net in device.nets}
        if missing := [port for port in self.ports if port not in used]:
            raise ValueError(f"{self.name}: ports {missing} reach no device")
        return self
