"""Test setup."""

import sys
from pathlib import Path

# Import the library from the work tree
SOURCE = Path(__file__).resolve().parents[1] / "src"
if str(SOURCE) not in sys.path:
    sys.path.insert(0, str(SOURCE))


import pytest  # noqa: E402


@pytest.fixture
def bench_files(tmp_path, monkeypatch):
    """Options that name an empty netlist, header and run folder, with signoff's variables cleared."""
    for variable in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(variable, raising=False)
    for name in ("cells.spice", "header.spice"):
        (tmp_path / name).write_text("* empty\n")
    return ["--netlist", str(tmp_path / "cells.spice"), "--header", str(tmp_path / "header.spice"), "--folder",
            str(tmp_path / "run")]
