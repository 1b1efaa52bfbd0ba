"""The kit's layer names ('Activ.drawing', 'Metal1.pin', ...) mapped to GDS (layer, datatype), read from the
kit's own sg13g2.lyp so that no number is retyped here."""
import re
from functools import lru_cache

from . import kit


@lru_cache(maxsize=None)
def table() -> dict:
    text = kit.lyp().read_text()
    out = {}
    for name, src in re.findall(r"<name>([^<]+)</name>\s*<source>([^<]+)</source>", text):
        l, d = src.split("@")[0].split("/")
        out.setdefault(name, (int(l), int(d)))
    return out


def gds(name: str):
    """'Activ' means 'Activ.drawing'; 'Metal1.pin' is taken as given."""
    full = name if "." in name else name + ".drawing"
    try:
        return table()[full]
    except KeyError:
        raise KeyError(f"layer {full!r} is not in the kit's sg13g2.lyp") from None
