import re
from functools import lru_cache

from . import kit

_ENTRY = re.compile(r"<name>\s*([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)\s*-\s*(\d+)/(\d+)\s*</name>")


class LayerError(LookupError):
    pass


def parse_properties(text):
    table = {}
    for name, purpose, number, datatype in _ENTRY.findall(text):
        table[f"{name}.{purpose}"] = (int(number), int(datatype))
    return table


@lru_cache(maxsize=None)
def table():
    path = kit.layer_properties()
    layers = parse_properties(path.read_text())
    if not layers:
        raise LayerError(f"no layers found in {path}")
    return layers


def layer(name):
    """GDS layer and datatype of a kit layer, such as 'poly.drawing'."""
    if "." not in name:
        name += ".drawing"
    try:
        return table()[name]
    except KeyError:
        raise LayerError(f"unknown layer {name!r}") from None
