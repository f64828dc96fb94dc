"""Build SPICE, GDS and LEF of every cell in a sweep: python -m gossamer_charge.views SWEEP --out build."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .errors import KitError, ParameterError
from .kits import get_kit
from .primitives import build
from .sweep import load


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gossamer_charge.views")
    parser.add_argument("sweeps", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build"))
    arguments = parser.parse_args(argv)
    try:
        planned, names = [], set()
        for sweep in arguments.sweeps:
            kit_name, records = load(sweep)
            kit = get_kit(kit_name)
            for record in records:
                if record.name in names:
                    raise ParameterError(f"{sweep}: the cell name {record.name} is used in another sweep too")
                names.add(record.name)
                planned.append((record, kit))

        # Check every record of every sweep before any file is written
        for record, kit in planned:
            build(record, kit)
        for record, kit in planned:
            build(record, kit, arguments.out)
            print(f"views: {record.name} -> {arguments.out}/{{spice,gds,lef}}")
    except (KitError, ParameterError) as error:
        print(f"views: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
