"""gm/ID sizing for IHP SG13G2."""

__version__ = "0.1.0"


class InputError(Exception):
    """A bad or missing input: the command stops with this message."""
