# Corners and crossings

import dataclasses


class CornerError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str
    table: str


# Device tables are built at five process and temperature pairs, named after the corner that owns each
TABLE_PAIRS = {
    "tt": ("tt", 27),
    "ss_hot": ("ss", 85),
    "ff_cold": ("ff", -40),
    "ss_cold": ("ss", -40),
    "ff_hot": ("ff", 85),
}

CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt", "tt", 3.3, 27, "typical", "tt"),
        Corner("ss_hot", "ss", 3.0, 85, "high", "ss_hot"),
        Corner("ff_cold", "ff", 3.6, -40, "low", "ff_cold"),
        Corner("ss_cold", "ss", 3.0, -40, "high", "ss_cold"),
        Corner("ff_hot_low", "ff", 3.0, 85, "low", "ff_hot"),
        Corner("ss_hot_fastpassive", "ss", 3.0, 85, "low", "ss_hot"),
        Corner("ff_cold_slowpassive", "ff", 3.6, -40, "high", "ff_cold"),
    )
}

SIGNOFF_CORNERS = ("tt", "ss_hot", "ff_cold")


def table_pair(name):
    """Table name for a corner, a crossing or a table name itself."""
    if name in CORNERS:
        return CORNERS[name].table
    if name in TABLE_PAIRS:
        return name
    known = ", ".join(sorted(set(CORNERS) | set(TABLE_PAIRS)))
    raise CornerError(f"unknown corner {name!r} (known: {known})")
