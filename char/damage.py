"""Planting faults in copies of our Liberty files and reports (for the damage tests of gates 6 and 7).

Works on the text layout char/write_liberty.py writes (one table row per line); every helper raises when the
thing to damage is not found, so a damage test can never pass by damaging nothing.
"""
import re


class NotFound(ValueError):
    pass


def _block(lines, cell, kind, start=0):
    """(first, last) line numbers of the group `kind (...) {` inside `cell (<cell>) {`."""
    c0 = next((k for k, ln in enumerate(lines) if re.match(rf"\s*cell \({re.escape(cell)}\) \{{", ln)), None)
    if c0 is None:
        raise NotFound(f"cell {cell}")
    for k in range(max(c0, start), len(lines)):
        if re.match(rf"\s*{re.escape(kind)} \(", lines[k]) and lines[k].rstrip().endswith("{"):
            ind = len(lines[k]) - len(lines[k].lstrip())
            for e in range(k + 1, len(lines)):
                if lines[e].strip() == "}" and len(lines[e]) - len(lines[e].lstrip()) == ind:
                    return k, e
        if k > c0 and re.match(r"  cell \(", lines[k]):
            break
    raise NotFound(f"{kind} in cell {cell}")


def _value_rows(lines, a, b):
    v = next(k for k in range(a, b) if "values (" in lines[k])
    return [k for k in range(v + 1, b) if lines[k].strip().startswith('"')]


def _fmt(x):
    return f"{x:.6g}"


def scale_value(text, cell, kind, i, j, factor):
    """Multiply one table figure [i][j] of `kind` (cell_rise, rise_power, ...) by factor."""
    lines = text.splitlines()
    a, b = _block(lines, cell, kind)
    rows = _value_rows(lines, a, b)
    ln = lines[rows[i]]
    m = re.match(r'(\s*)"([^"]*)"(.*)$', ln)
    vals = [float(x) for x in m.group(2).split(",")]
    vals[j] *= factor
    lines[rows[i]] = f'{m.group(1)}"{", ".join(_fmt(x) for x in vals)}"{m.group(3)}'
    return "\n".join(lines) + "\n"


def scale_table(text, cell, kind, factor):
    lines = text.splitlines()
    a, b = _block(lines, cell, kind)
    for r in _value_rows(lines, a, b):
        m = re.match(r'(\s*)"([^"]*)"(.*)$', lines[r])
        vals = [float(x) * factor for x in m.group(2).split(",")]
        lines[r] = f'{m.group(1)}"{", ".join(_fmt(x) for x in vals)}"{m.group(3)}'
    return "\n".join(lines) + "\n"


def table_values(text, cell, kind):
    lines = text.splitlines()
    a, b = _block(lines, cell, kind)
    return [lines[r] for r in _value_rows(lines, a, b)]


def set_table_values(text, cell, kind, rows):
    lines = text.splitlines()
    a, b = _block(lines, cell, kind)
    idx = _value_rows(lines, a, b)
    if len(idx) != len(rows):
        raise NotFound(f"{kind}: {len(idx)} rows, {len(rows)} given")
    for k, r in zip(idx, rows):
        lines[k] = r
    return "\n".join(lines) + "\n"


def swap_tables(text, cell, kind_a, kind_b):
    ra, rb = table_values(text, cell, kind_a), table_values(text, cell, kind_b)
    return set_table_values(set_table_values(text, cell, kind_a, rb), cell, kind_b, ra)


def get_attr(text, name, after=None):
    pat = rf"(\n\s*{re.escape(name)} : )([^;]*);"
    start = text.index(after) if after else 0
    m = re.compile(pat).search(text, start)
    if not m:
        raise NotFound(name)
    return m.group(2)


def set_attr(text, name, value, after=None):
    """Set the first `name : ...;` (after the string `after`, if given)."""
    pat = re.compile(rf"(\n\s*{re.escape(name)} : )([^;]*);")
    start = text.index(after) if after else 0
    m = pat.search(text, start)
    if not m:
        raise NotFound(name)
    return text[:m.start(2)] + str(value) + text[m.end(2):]


def scale_attr(text, name, factor, after=None):
    return set_attr(text, name, _fmt(float(get_attr(text, name, after)) * factor), after)
