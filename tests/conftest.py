"""Test setup for the coil calculator"""

import sys
from pathlib import Path

# Import the package from this checkout
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
