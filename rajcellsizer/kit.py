import os
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


# facts of each process kit the tool can use; a second kit is a second entry
KITS = {
    "sky130A": {
        "devices": ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"),
        # the models of these devices start at a longer length than the rest
        "shortest": {"pfet_01v8_lvt": 0.35},
        "device_prefix": "sky130_fd_pr__",
        "corners": ("tt", "ss", "ff", "sf", "fs"),
        "mismatch_section": "{corner}_mm",
        # the kit's own characterised corners (its standard-cell Liberty) span -40 C to 100 C
        "temperatures": (-40.0, 100.0),
        "model_library": "libs.tech/combined/sky130.lib.spice",
        "magicrc": "libs.tech/magic/sky130A.magicrc",
        "xschemrc": "libs.tech/xschem/xschemrc",
    },
}


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    devices: tuple
    device_prefix: str
    corners: tuple
    mismatch_section: str
    temperatures: tuple
    model_library: Path
    magicrc: Path
    xschemrc: Path
    shortest: dict = None

    def model(self, device):
        if device not in self.devices:
            raise KitError(f"{self.name} has no device {device!r}; known: {', '.join(self.devices)}")
        return self.device_prefix + device

    def shortest_length(self, device):
        """The shortest length in um that the kit models for a device, or None for the kit's least."""
        self.model(device)
        return (self.shortest or {}).get(device)

    def check_corner(self, corner):
        if corner not in self.corners:
            raise KitError(f"{self.name} has no corner {corner!r}; known: {', '.join(self.corners)}")
        return corner

    def check_temperature(self, temperature):
        low, high = self.temperatures
        if not low <= temperature <= high:
            raise KitError(f"{self.name} is characterised from {low:g} C to {high:g} C, not at {temperature:g} C")
        return temperature

    def mismatch(self, corner):
        return self.mismatch_section.format(corner=self.check_corner(corner))


def load(name="sky130A", pdk_root=None):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known: {', '.join(KITS)}")
    pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds " + name)
    facts = KITS[name]
    root = Path(pdk_root) / name
    paths = {}
    for key in ("model_library", "magicrc", "xschemrc"):
        path = root / facts[key]
        if not path.is_file():
            raise KitError(f"{path} does not exist; PDK_ROOT={pdk_root} does not hold {name}")
        paths[key] = path
    return Kit(name=name, root=root, devices=facts["devices"], device_prefix=facts["device_prefix"],
               corners=facts["corners"], mismatch_section=facts["mismatch_section"],
               temperatures=facts["temperatures"], shortest=dict(facts.get("shortest", {})), **paths)
