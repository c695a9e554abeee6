# Kit descriptions

import importlib

KITS = {"sky130": "bigcopier.kits.sky130", "ihp-sg13g2": "bigcopier.kits.ihp_sg13g2"}


class KitError(ValueError):
    pass


def load_kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r} (known: {', '.join(sorted(KITS))})")
    return importlib.import_module(KITS[name])
