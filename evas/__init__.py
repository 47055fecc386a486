"""EVAS — sizer for ECCII current-mode filters and bootstrapped S/H on IHP SG13G2."""
from pathlib import Path

__version__ = "0.1.0"
ROOT = Path(__file__).resolve().parent.parent


def pdk_root() -> Path:
    """The folder that holds the kit (ihp-sg13g2), from PDK_ROOT: the machine says where
    its kit lives (the Makefile passes it); EVAS names no folder of its own."""
    import os
    v = os.environ.get("PDK_ROOT")
    if not v:
        raise RuntimeError("PDK_ROOT is not set: set it to the folder that holds ihp-sg13g2 "
                           "(make sets it from the environment)")
    return Path(v)

