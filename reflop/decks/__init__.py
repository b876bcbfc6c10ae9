"""SPICE deck templates, one for each measurement family."""

import re
from importlib import resources

from reflop.errors import ReflopError

FIELD = re.compile(r"\{\{(\w+)\}\}")


class DeckError(ReflopError):
    pass


def template(name):
    return resources.files(__package__).joinpath(name).read_text()


def render(name, **fields):
    text = template(name)
    missing = sorted(set(FIELD.findall(text)) - set(fields))
    if missing:
        raise DeckError(f"{name} needs {', '.join(missing)}")
    return FIELD.sub(lambda match: str(fields[match.group(1)]), text)
