"""Spiral coil calculator"""

from mazecoil.spiral import Coil, Geometry, skin_depth

__all__ = ["Coil", "Geometry", "skin_depth"]
