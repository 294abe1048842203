"""Command benches that signoff runs once per corner."""


def setting(environ, name, error):
    """signoff's SIGNOFF_NAME for this run, refused with error when it is missing or blank."""
    text = environ.get(f"SIGNOFF_{name}", "").strip()
    if not text:
        raise error(f"SIGNOFF_{name} is not set")
    return text
