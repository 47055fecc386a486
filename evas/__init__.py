"""EVAS — sizer for ECCII current-mode filters and bootstrapped S/H on IHP SG13G2."""
from pathlib import Path

__version__ = "0.1.0"
ROOT = Path(__file__).resolve().parent.parent
