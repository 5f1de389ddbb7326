"""Sign-off: test arrays, Magic/KLayout DRC, Magic extraction, netgen LVS, kit XOR.

Modules (each usable alone): arrays, magic_drc, klayout_drc, extract, lvs, xor.
Convenience names below do not shadow the module names.
All output goes under build/signoff/<cell>/.  CLI:
    python -m iris_weave.signoff <check> <cell> [--gds PATH] [--cdl PATH]
"""
from ._common import SignoffError, kit_cell_gds
from .arrays import TestLayout, abut_layout, cell_size, rows_layout, taps_layout
from .extract import Extraction, extract_kit
from .extract import extract as run_extract
from .klayout_drc import drc as run_klayout_drc
from .lvs import LvsResult
from .lvs import lvs as run_lvs
from .magic_drc import DrcError
from .magic_drc import drc as run_magic_drc
from .xor import xor_kit

__all__ = ["SignoffError", "kit_cell_gds", "TestLayout", "abut_layout", "cell_size",
           "rows_layout", "taps_layout", "Extraction", "run_extract", "extract_kit", "run_klayout_drc",
           "LvsResult", "run_lvs", "DrcError", "run_magic_drc", "xor_kit"]
