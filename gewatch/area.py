import re
from pathlib import Path

_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)
_MACRO = re.compile(r"^\s*MACRO\s+(\S+)", re.MULTILINE)


class AreaError(ValueError):
    pass


def lef_size(path):
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"no LEF file {path}")
    text = path.read_text()
    macros = _MACRO.findall(text)
    sizes = _SIZE.findall(text)
    if len(macros) != 1 or len(sizes) != 1:
        raise AreaError(f"{path} must hold one MACRO with one SIZE, found {len(macros)} and {len(sizes)}")
    try:
        width, height = float(sizes[0][0]), float(sizes[0][1])
    except ValueError:
        raise AreaError(f"{path} has an unreadable SIZE {sizes[0]}") from None
    if width <= 0 or height <= 0:
        raise AreaError(f"{path} has a SIZE that is not positive")
    return macros[0], width, height


def outline_area(path, cell):
    """The placement outline of one cell's LEF in um2, the area that its Liberty states."""
    name, width, height = lef_size(path)
    if name != cell:
        raise AreaError(f"{path} describes {name}, not {cell}")
    return round(width * height, 6)
