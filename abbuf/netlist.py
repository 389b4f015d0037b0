"""Writes the lcdbuf schematic from the committed sizes.

The topology lives here as a list of devices whose sizes come from sizing/lcdbuf.sizes.toml by group name,
so a patch of the sizes file moves the schematic and the layout together.
"""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    pins: tuple
    params: dict = field(default_factory=dict)
    group: str = ""

    def net(self, terminal):
        return dict(self.pins)[terminal]
