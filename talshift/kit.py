import os
from pathlib import Path


def kit_file(relative, error):
    """A file of the ihp-sg13g2 kit under PDK_ROOT; error is the caller's exception class."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / relative
