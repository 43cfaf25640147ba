# ===========================================================================
# parsing.py    Figure lines and SPICE numbers read from text
# ===========================================================================

import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE   = re.compile(r"\s*([A-Za-z_]\w*)\s*=(.*)")

# SPICE scale suffixes, read in any case, with meg tried before m
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

REPEATS = ("last", "first", "single")


class ParseError(ValueError):
    """A figure or a number that the text does not give."""


# ---------------------------------------------------------------------------
# Figure lines
# ---------------------------------------------------------------------------

def _lines(text):
    for line in text.splitlines():
        match = LINE.fullmatch(line)
        if match:
            yield match[1], match[2].strip()


def figures(text):
    """Every line 'name = number' as {name: value}.

    Blanks around the name and the sign are free, and lines of any other form
    are passed over. A name that repeats takes the value of its last line, as
    in the sign-off. Names keep their case.
    """
    found = {}
    for name, value in _lines(text):
        if re.fullmatch(NUMBER, value):
            found[name] = float(value)
    return found


def figure(text, name, repeat="last"):
    """The value of name from its lines 'name = number'.

    repeat picks among several lines: "last" or "first" takes that line, and
    "single" refuses a second one. ParseError is raised when no line sets
    name, or when a line that sets it gives anything but one number.
    """
    if repeat not in REPEATS:
        raise ValueError(f"repeat is one of {', '.join(REPEATS)}, not {repeat!r}")
    values = []
    for found, value in _lines(text):
        if found != name:
            continue
        if not re.fullmatch(NUMBER, value):
            raise ParseError(f"'{name} = {value}' is not a number")
        values.append(float(value))

    if not values:
        raise ParseError(f"no line '{name} = number'")
    if repeat == "single" and len(values) > 1:
        raise ParseError(f"{len(values)} lines '{name} = number' where one was expected")
    return values[0] if repeat == "first" else values[-1]


# ---------------------------------------------------------------------------
# SPICE numbers
# ---------------------------------------------------------------------------

def spice_number(text, unit=None):
    """A SPICE number such as 3.125n, 50p or 1meg, in base units.

    Letters after the scale suffix name a unit. With unit None any letters are
    taken and ignored, as SPICE does. A given unit (such as "s", or "" for
    none) is the only one allowed, which catches a typing slip like 0.42x.
    """
    match = re.fullmatch(rf"\s*({NUMBER})([a-z]*)\s*", text.lower())
    if not match:
        raise ParseError(f"'{text}' is not a number")
    letters = match[2]
    suffix = "meg" if letters.startswith("meg") else letters[:1] if letters[:1] in SUFFIXES else ""
    if unit is not None and letters[len(suffix):] not in ("", unit.lower()):
        raise ParseError(f"'{text}' is not a number in {unit or 'plain units'}")
    return float(match[1]) * SUFFIXES.get(suffix, 1.0)
