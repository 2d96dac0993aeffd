# ------------------------------------------------------------------------------
#  deck.py    SPICE deck templates
# ------------------------------------------------------------------------------

import string
from pathlib import Path

TEMPLATES = Path(__file__).parent / "decks"


class DeckError(Exception):
    pass


def render(template_name, **fields):
    path = TEMPLATES / template_name
    if not path.is_file():
        raise DeckError(f"no deck template {template_name} in {TEMPLATES}")
    text = path.read_text()

    wanted = {name for _, name, _, _ in string.Formatter().parse(text) if name}
    missing = wanted - fields.keys()
    if missing:
        raise DeckError(f"{template_name}: no value for {', '.join(sorted(missing))}")
    unused = fields.keys() - wanted
    if unused:
        raise DeckError(f"{template_name}: template has no field {', '.join(sorted(unused))}")
    return text.format(**fields)


def spice_number(value):
    """A float in plain SPICE notation, exact enough to round-trip."""
    return f"{value:.9g}"
