"""IHP SG13G2 placeholder until its primitives are drawn."""

from ..errors import KitError


def load():
    raise KitError("ihp-sg13g2 is registered, but its layer map and primitives are not built yet")
