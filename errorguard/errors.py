"""The one error type for faults in the generator's input: a rule table, a schematic or a recipe."""

from pathlib import Path


def shown(path):
    """A path as a user would type it: relative to the working folder where it lies under it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


class InputError(ValueError):
    """A fault in one input file, at a line or an entry: 'FILE:LINE: what' or 'FILE: ENTRY: what'.

    The message is one line, so that the build can print it as it stands.
    """

    def __init__(self, path, what, line=None, entry=None):
        self.path, self.what, self.line, self.entry = Path(path), what, line, entry
        place = shown(path) + (f":{line}" if line is not None else "")
        text = f"{place}: {entry}: {what}" if entry else f"{place}: {what}"
        super().__init__(" ".join(text.split()))
