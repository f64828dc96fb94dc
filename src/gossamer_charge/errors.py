"""Errors of the primitive library."""


class ParameterError(ValueError):
    """A parameter record that the kit's rules refuse."""


class KitError(LookupError):
    """A kit that is unknown, or registered but not usable yet."""
