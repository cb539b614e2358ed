# ----------------------------------------------------------------------
# __init__.py               layout primitives and their netlists
# ----------------------------------------------------------------------

import importlib


def render(template: str, **values) -> str:
    from yanbal import spice

    return spice.render(template, **values)


def module_of(item) -> object:
    """The module that draws and netlists a primitive."""
    name = type(item).__module__
    if not name.startswith("yanbal.primitives."):
        raise TypeError(f"{type(item).__name__} is not a Yanbal primitive")
    return importlib.import_module(name)
