"""SKY130 technology for laygo2: layers, rules, grids and templates, all in nm."""

from .layers import LAYERS, PURPOSES, gds_layer
from . import rules
from .grids import placement_grid, routing_grid
from .templates import TEMPLATES, mos_geometry

__all__ = [
    "LAYERS",
    "PURPOSES",
    "gds_layer",
    "rules",
    "placement_grid",
    "routing_grid",
    "TEMPLATES",
    "mos_geometry",
]
