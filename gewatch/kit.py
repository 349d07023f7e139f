import os
from pathlib import Path


class KitError(RuntimeError):
    pass


KIT = "sky130A"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT {root} is not a folder")
    return path


def kit_file(relative, kit=KIT, root=None):
    base = Path(root) if root is not None else pdk_root()
    path = base / kit / relative
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    return path


def magic_tech(kit=KIT, root=None):
    return kit_file(f"libs.tech/magic/{kit}.tech", kit, root)


def klayout_drc(kit=KIT, root=None):
    return kit_file(f"libs.tech/klayout/drc/{kit}_mr.drc", kit, root)


def layer_properties(kit=KIT, root=None):
    return kit_file(f"libs.tech/klayout/tech/{kit}.lyp", kit, root)


def spice_models(kit=KIT, root=None):
    return kit_file("libs.tech/combined/sky130.lib.spice", kit, root)


def standard_cells(kit=KIT, root=None):
    return kit_file("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", kit, root)


def kit_lef(kit=KIT, root=None):
    return kit_file("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef", kit, root)
