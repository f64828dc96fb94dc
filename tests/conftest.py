"""Test setup."""

import sys
from pathlib import Path

# Import the library from the work tree
SOURCE = Path(__file__).resolve().parents[1] / "src"
if str(SOURCE) not in sys.path:
    sys.path.insert(0, str(SOURCE))
