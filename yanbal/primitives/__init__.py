# ----------------------------------------------------------------------
# __init__.py               layout primitives and their netlists
# ----------------------------------------------------------------------


def render(template: str, **values) -> str:
    from yanbal import spice

    return spice.render(template, **values)
