"""The frame shared by the bench posts: read from the run folder, print figures, fail loudly."""

import os
import pathlib
import sys


def run(name, action, errors):
    """Calls action with the run folder; a listed error becomes a message and exit status 1."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        action(folder)
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
