from dataclasses import dataclass
from pathlib import Path

from . import InputError
from .kit import check_kit
from .spec import read_toml

KIT_WIDTH_UM = (0.15, 10.0)
KIT_LENGTH_UM = (0.13, 10.0)


@dataclass
class DeviceChoice:
    name: str
    gmid: float
    l: float


class Design:
    """design/rxmix.toml, checked field by field."""

    def __init__(self, path):
        self.path = Path(path)
        self.data = read_toml(self.path)
        check_kit(self.field("kit", kind=str))
        self.specification = self.field("specification", kind=str)
        self.sizing_corner = self.field("sizing_corner", kind=str)

    def field(self, dotted, kind=float, positive=True):
        node = self.data
        for key in dotted.split("."):
            if not isinstance(node, dict) or key not in node:
                raise InputError(f"{self.path}: missing value {dotted}")
            node = node[key]
        if kind is str:
            if not isinstance(node, str):
                raise InputError(f"{self.path}: {dotted} must be a string, found {node!r}")
            return node
        if kind is list:
            if not isinstance(node, list) or not node:
                raise InputError(f"{self.path}: {dotted} must be a non-empty list")
            return [self.check_number(value, f"{dotted}[{index}]", positive)
                    for index, value in enumerate(node)]
        return self.check_number(node, dotted, positive)

    def check_number(self, value, dotted, positive):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise InputError(f"{self.path}: {dotted} must be a number, found {value!r}")
        if positive and value <= 0:
            raise InputError(f"{self.path}: {dotted} must be positive, found {value}")
        return float(value)

    def device(self, name):
        prefix = f"devices.{name}"
        choice = DeviceChoice(name=name, gmid=self.field(f"{prefix}.gmid"), l=self.field(f"{prefix}.l"))
        low, high = KIT_LENGTH_UM
        if not low <= choice.l <= high:
            raise InputError(f"{self.path}: {prefix}.l = {choice.l} um is outside the kit's {low} to {high} um")
        return choice

    def headroom(self, supply):
        """Tail and switch-source voltages the bias holds at this supply, linear in the supply."""
        supplies = self.field("headroom.supply", kind=list)
        tails = self.field("headroom.tail", kind=list)
        sources = self.field("headroom.switch_source", kind=list)
        if not len(supplies) == len(tails) == len(sources) == 2:
            raise InputError(f"{self.path}: headroom lists need two entries each")
        (s0, s1), (t0, t1), (x0, x1) = supplies, tails, sources
        if s0 == s1:
            raise InputError(f"{self.path}: headroom.supply needs two different supplies")
        share = (supply - s0) / (s1 - s0)
        return t0 + share * (t1 - t0), x0 + share * (x1 - x0)
