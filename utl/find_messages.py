"""Every message id of the project's tools, found in the sources, as OpenROAD's etc/find_messages.py does.

Each tool lists its ids once, in <folder>/messages.txt (STK sticks/, RTE route/, RLZ realize/, RNG rings/): one
line per message, `TOOL-NNNN LEVEL FILE TEXT`, sorted by id. TEXT is the message as written at its call site,
with what is filled in at run time shown as {expression}. The files are this script's output, never edited by
hand:

    python -m utl.find_messages          # rewrites every messages.txt from the sources
    python -m utl.find_messages --check  # exit 1 if a file is not what the sources give, or an id is reused

Where ids are found (unit tests, which only quote ids, are not read: folders named `test`, files test_*.py):
  C++     error/warn/info("TOOL", N, ...), Error("TOOL", N, ...), format_id("LEVEL", "TOOL", N), and literal
          "[LEVEL TOOL-NNNN]" strings; TOOL and N may be constants of the same folder (rings: kTool, enums),
          and problem(ID, ...) in a folder with a tool constant is an ERROR of that tool.
  Python  literal "[LEVEL TOOL-NNNN]" strings.
"""
import re
import sys
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
TOOLS = {"STK": "sticks", "RTE": "route", "RLZ": "realize", "RNG": "rings"}
SKIP_DIRS = {".git", ".venv", "build", "__pycache__", "test"}
LEVELS = {"error": "ERROR", "Error": "ERROR", "problem": "ERROR", "warn": "WARNING", "info": "INFO"}
LITERAL_ID = re.compile(r"\[(ERROR|WARNING|INFO) ([A-Z]{3})-(\d{4})\]")


@dataclass(frozen=True)
class Message:
    tool: str
    id: int
    level: str
    file: str  # repo-relative, with '/'
    line: int
    text: str

    @property
    def key(self) -> str:
        return f"{self.tool}-{self.id:04d}"

    def listing(self) -> str:
        return f"{self.key} {self.level} {self.file} {self.text}".rstrip()


@dataclass(frozen=True)
class Unresolved:
    file: str
    line: int
    call: str


def _sources(root: Path, suffixes):
    for p in sorted(root.rglob("*")):
        rel = p.relative_to(root)
        if any(part in SKIP_DIRS for part in rel.parts[:-1]) or not p.is_file() or p.suffix not in suffixes:
            continue
        if p.suffix == ".py" and (p.name.startswith("test_") or p.name == "conftest.py"):
            continue
        yield p, rel.as_posix()


# ---- C++ ---------------------------------------------------------------------------------------------------
def _strip_comments(src: str) -> str:
    """The source with comments blanked (newlines kept, so line numbers stay), string and char literals intact."""
    out, i, n = [], 0, len(src)
    while i < n:
        c = src[i]
        if src.startswith("//", i):
            j = src.find("\n", i)
            j = n if j < 0 else j
            out.append(" " * (j - i))
            i = j
        elif src.startswith("/*", i):
            j = src.find("*/", i + 2)
            j = n if j < 0 else j + 2
            out.append("".join(ch if ch == "\n" else " " for ch in src[i:j]))
            i = j
        elif c in "\"'":
            j = i + 1
            while j < n and src[j] != c:
                j += 2 if src[j] == "\\" else 1
            out.append(src[i:j + 1])
            i = j + 1
        else:
            out.append(c)
            i += 1
    return "".join(out)


def _after_literal(text: str, i: int) -> int:
    """The index just past the string or character literal that opens at text[i]."""
    j = i + 1
    while j < len(text) and text[j] != text[i]:
        j += 2 if text[j] == "\\" else 1
    return j + 1


def _split_top(text: str, sep: str):
    """Splits at `sep` outside brackets and literals."""
    parts, depth, i, start = [], 0, 0, 0
    while i < len(text):
        c = text[i]
        if c in "\"'":
            i = _after_literal(text, i)
            continue
        if c in "([{":
            depth += 1
        elif c in ")]}":
            depth -= 1
        elif depth == 0 and text.startswith(sep, i):
            parts.append(text[start:i])
            i += len(sep)
            start = i
            continue
        i += 1
    parts.append(text[start:])
    return [p.strip() for p in parts]


def _call_args(src: str, open_paren: int):
    """The text between the parenthesis at open_paren and its match, or None."""
    depth, i = 0, open_paren
    while i < len(src):
        c = src[i]
        if c in "\"'":
            i = _after_literal(src, i)
            continue
        if c == "(":
            depth += 1
        elif c == ")":
            depth -= 1
            if depth == 0:
                return src[open_paren + 1:i]
        i += 1
    return None


def _string_literals(src: str):
    """(start, end, content) of each string literal of comment-free C++ (char literals skipped, so '"' is none)."""
    i, n = 0, len(src)
    while i < n:
        c = src[i]
        if c in "\"'":
            j = i + 1
            while j < n and src[j] != c:
                j += 2 if src[j] == "\\" else 1
            if c == '"':
                yield i, j + 1, src[i + 1:j]
            i = j + 1
        else:
            i += 1


_STRING = re.compile(r'^(?:"(?:[^"\\]|\\.)*"\s*)+$')


def _unquote(lit: str) -> str:
    pieces = re.findall(r'"((?:[^"\\]|\\.)*)"', lit)
    s = "".join(pieces)
    return s.replace("\\n", "").replace('\\"', '"').replace("\\\\", "\\")


def _render(operands) -> str:
    """A message expression as text: literals as written, everything else as {expression}."""
    out = []
    for op in operands:
        m = re.match(r"^cat\((.*)\)$", op, re.S)
        if m:
            out.append(_render(_split_top(m.group(1), ",")))
        elif _STRING.match(op):
            out.append(_unquote(op))
        elif op:
            out.append("{" + " ".join(op.split()) + "}")
    return "".join(out)


def _constants(files):
    """Tool-name and integer constants defined in a folder's sources (kTool = "RNG", kLoopOpen = 101, ...)."""
    tools, ints = {}, {}
    for _, src in files:
        for m in re.finditer(r'\b(k\w+)\s*=\s*"([A-Z]{3})"', src):
            tools[m.group(1)] = m.group(2)
        for m in re.finditer(r"\b(k\w+)\s*=\s*(\d+)\b", src):
            ints[m.group(1)] = int(m.group(2))
    return tools, ints


_CALL = re.compile(r"\b(error|warn|info|Error|format_id|problem)\s*\(")


def _scan_cpp(root: Path, messages, unresolved):
    by_folder = {}
    for p, rel in _sources(root, {".cpp", ".hpp", ".h", ".cc"}):
        by_folder.setdefault(rel.split("/")[0], []).append((rel, _strip_comments(p.read_text())))
    for files in by_folder.values():
        tools, ints = _constants(files)
        folder_tool = next(iter(set(tools.values()))) if len(set(tools.values())) == 1 else None
        for rel, src in files:
            line_of = lambda pos: src.count("\n", 0, pos) + 1  # noqa: E731
            for m in _CALL.finditer(src):
                args_text = _call_args(src, m.end() - 1)
                if args_text is None:
                    continue
                args = _split_top(args_text, ",")
                fn = m.group(1)
                if fn == "problem":
                    if folder_tool is None or len(args) < 2:
                        continue
                    tool, id_arg, level, text_ops = folder_tool, args[0], "ERROR", args[1:]
                elif fn == "format_id":
                    if len(args) != 3 or not re.fullmatch(r'"(ERROR|WARNING|INFO)"', args[0]):
                        continue
                    # printf-style: the text is what the enclosing call prints after the id
                    close = m.end() + len(args_text)
                    rest = src[close + 1:src.find(";", close)].strip()
                    rest = re.sub(r"^\.c_str\(\)", "", rest).strip().lstrip(",")
                    rest = rest[:-1] if rest.endswith(")") else rest  # the enclosing call's own parenthesis
                    tool, id_arg, level = args[1], args[2], args[0].strip('"')
                    text_ops = _split_top(rest, ",") if rest.strip() else []
                else:
                    if len(args) < 3:
                        continue
                    tool, id_arg, level, text_ops = args[0], args[1], LEVELS[fn], args[2:]
                if fn == "problem":
                    pass  # the folder's tool, found above
                elif re.fullmatch(r'"[A-Z]{3}"', tool):
                    tool = tool.strip('"')
                elif tool in tools:
                    tool = tools[tool]
                else:
                    continue  # the tool is a variable: the logger itself, not a message
                if re.fullmatch(r"\d+", id_arg):
                    num = int(id_arg)
                elif id_arg in ints:
                    num = ints[id_arg]
                elif re.fullmatch(r"[A-Za-z_]\w*", id_arg):
                    unresolved.append(Unresolved(rel, line_of(m.start()), " ".join(m.group(0).split()) + args_text))
                    continue
                else:
                    continue  # an id computed at run time (e.g. printing a problem found earlier)
                ops = _split_top(text_ops[0], "+") if len(text_ops) == 1 else text_ops
                messages.append(Message(tool, num, level, rel, line_of(m.start()), _render(ops)))
            for start, end, content in _string_literals(src):
                lit = LITERAL_ID.search(content)
                if not lit:
                    continue
                # The text: the rest of the literal and what the same statement streams or adds after it.
                stmt_end = src.find(";", end)
                rest = src[end:stmt_end if stmt_end >= 0 else len(src)].lstrip()
                ops = ['"' + content[lit.end():].lstrip() + '"']
                for sep in ("<<", "+"):
                    if rest.startswith(sep):
                        ops += _split_top(rest[len(sep):], sep)
                        break
                messages.append(Message(lit.group(2), int(lit.group(3)), lit.group(1), rel, line_of(start),
                                        _render(ops)))


# ---- Python ------------------------------------------------------------------------------------------------
def _scan_py(root: Path, messages):
    for p, rel in _sources(root, {".py"}):
        for n, line in enumerate(p.read_text().splitlines(), 1):
            for m in LITERAL_ID.finditer(line):
                before = line[:m.start()]
                quote = max(("'", '"'), key=before.rfind)
                end = line.find(quote, m.end())
                text = line[m.end():end if end >= 0 else len(line)].strip()
                messages.append(Message(m.group(2), int(m.group(3)), m.group(1), rel, n, text))


def scan(root: Path = REPO):
    """(messages, unresolved): every message call site in the sources, and the calls whose id is a name that no
    constant of its folder defines (an id the scan cannot see is a defect of the scan, not a pass)."""
    messages, unresolved = [], []
    _scan_cpp(root, messages, unresolved)
    _scan_py(root, messages)
    return sorted(messages, key=lambda m: (m.tool, m.id, m.file, m.line)), unresolved


def listing(messages, tool: str) -> str:
    """The messages.txt of a tool: a header, then one line per id (the first call site if an id is reused)."""
    lines = [f"# {tool} messages: id level file text (text as at the call site, {{...}} filled in at run time).",
             "# Written by `python -m utl.find_messages`; never edited by hand."]
    seen = set()
    for m in messages:
        if m.tool == tool and m.key not in seen:
            seen.add(m.key)
            lines.append(m.listing())
    return "\n".join(lines) + "\n"


def read_listing(path: Path):
    """[(key, level, file, text)] of a messages.txt, in file order (comment lines skipped)."""
    out = []
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        parts = line.split(" ", 3)
        out.append(tuple(parts + [""] * (4 - len(parts))))
    return out


def reused(messages):
    """{key: [file:line, ...]} of every id used at more than one call site."""
    sites = {}
    for m in messages:
        sites.setdefault(m.key, []).append(f"{m.file}:{m.line}")
    return {k: v for k, v in sites.items() if len(v) > 1}


def main(argv) -> int:
    messages, unresolved = scan(REPO)
    bad = 0
    for u in unresolved:
        print(f"{u.file}:{u.line}: id of {u.call!r} is no constant of its folder", file=sys.stderr)
        bad = 1
    for key, sites in sorted(reused(messages).items()):
        print(f"{key} is used at {len(sites)} call sites: {', '.join(sites)}", file=sys.stderr)
        bad = 1
    for tool in sorted({m.tool for m in messages} - TOOLS.keys()):
        print(f"{tool}: no messages file (add the tool's folder to TOOLS)", file=sys.stderr)
        bad = 1
    for tool, folder in TOOLS.items():
        path = REPO / folder / "messages.txt"
        text = listing(messages, tool)
        if "--check" in argv:
            if not path.exists() or path.read_text() != text:
                print(f"{path.relative_to(REPO)} is not what the sources give: run python -m utl.find_messages",
                      file=sys.stderr)
                bad = 1
        else:
            path.write_text(text)
    return bad


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
