"""Each tool's message ids are listed once, in its messages.txt (as OpenROAD's src/<tool>/messages.txt), and the
listing is what the sources give (utl/find_messages.py). A new or moved message fails here until
`python -m utl.find_messages` is run and its output committed."""
import textwrap

import pytest

from utl import find_messages as fm

MESSAGES, UNRESOLVED = fm.scan(fm.REPO)


def _listed(tool):
    return fm.read_listing(fm.REPO / fm.TOOLS[tool] / "messages.txt")


def test_the_scan_finds_every_kind_of_call_site():
    """A scan that finds nothing would pass every test below: it must see each way the sources write an id."""
    seen = {m.key: m for m in MESSAGES}
    for key, file in [("STK-0004", "sticks/src/statement.cpp"),       # error("STK", 4, ...)
                      ("RTE-0003", "route/src/router.cpp"),           # throw Error("RTE", 3, ...)
                      ("RTE-0010", "route/src/router.cpp"),           # info("RTE", 10, ...)
                      ("RLZ-0062", "realize/src/catch_all.cpp"),      # "[ERROR RLZ-0062] " streamed
                      ("RLZ-0101", "realize/realize.py"),             # Python f"[ERROR RLZ-0101] ..."
                      ("RNG-0004", "rings/src/io.cpp"),               # error(kTool, 4, ...)
                      ("RNG-0014", "rings/src/main.cpp"),             # format_id("ERROR", kTool, 14)
                      ("RNG-0101", "rings/src/checks.cpp")]:          # problem(kLoopOpen, ...), an enum
        assert key in seen and seen[key].file == file, key


def test_the_scan_tells_reused_and_unknown_ids(tmp_path):
    """The checks can fail: a made-up tree with an id at two call sites and an id that is no constant."""
    (tmp_path / "x" / "src").mkdir(parents=True)
    (tmp_path / "x" / "src" / "a.cpp").write_text(textwrap.dedent('''\
        // error("STK", 9, "in a comment: not a call site");
        void f() {
          error("STK", 1, path + ": one");
          warn("STK", 1, "two");
          error("STK", kNoSuchId, "three");
          std::cerr << "[ERROR RLZ-0007] " << path << ": four\\n";
        }
        '''))
    (tmp_path / "x" / "test").mkdir()
    (tmp_path / "x" / "test" / "t.cpp").write_text('error("STK", 2, "a unit test quotes ids; not a use");\n')
    msgs, unresolved = fm.scan(tmp_path)
    assert [(m.key, m.level, m.line, m.text) for m in msgs] == [
        ("RLZ-0007", "ERROR", 6, "{path}: four"), ("STK-0001", "ERROR", 3, "{path}: one"),
        ("STK-0001", "WARNING", 4, "two")]
    assert fm.reused(msgs) == {"STK-0001": ["x/src/a.cpp:3", "x/src/a.cpp:4"]}
    assert [(u.file, u.line) for u in unresolved] == [("x/src/a.cpp", 5)]


def test_every_id_is_a_constant_the_scan_can_read():
    assert not UNRESOLVED, "\n".join(f"{u.file}:{u.line}: {u.call}" for u in UNRESOLVED)


def test_every_tool_has_a_messages_file():
    tools = {m.tool for m in MESSAGES}
    assert tools - fm.TOOLS.keys() == set(), "a tool id with no messages file (add it to utl/find_messages.TOOLS)"
    for tool, folder in fm.TOOLS.items():
        assert (fm.REPO / folder / "messages.txt").exists(), f"{folder}/messages.txt: run python -m utl.find_messages"


def test_no_id_is_used_at_two_call_sites():
    again = fm.reused(MESSAGES)
    assert not again, "\n".join(f"{k} at {', '.join(v)}" for k, v in sorted(again.items()))


@pytest.mark.parametrize("tool", sorted(fm.TOOLS))
def test_every_used_id_is_listed_once(tool):
    listed = _listed(tool)
    counts = {}
    for key, *_ in listed:
        counts[key] = counts.get(key, 0) + 1
    assert {k: n for k, n in counts.items() if n > 1} == {}, "listed more than once"
    rows = {row[0]: row for row in listed}
    for m in MESSAGES:
        if m.tool != tool:
            continue
        assert m.key in rows, f"{m.key} ({m.file}:{m.line}) is not in {fm.TOOLS[tool]}/messages.txt: " \
                              "run python -m utl.find_messages"
        assert rows[m.key][1:3] == (m.level, m.file), f"{m.key}: level or file differs from {m.file}:{m.line}"


@pytest.mark.parametrize("tool", sorted(fm.TOOLS))
def test_every_listed_id_is_used(tool):
    used = {m.key for m in MESSAGES if m.tool == tool}
    stale = [row[0] for row in _listed(tool) if row[0] not in used]
    assert not stale, f"listed in {fm.TOOLS[tool]}/messages.txt but used nowhere: {stale}"


@pytest.mark.parametrize("tool", sorted(fm.TOOLS))
def test_messages_file_is_sorted_by_id(tool):
    keys = [row[0] for row in _listed(tool)]
    assert keys == sorted(keys)
    assert all(k.startswith(tool + "-") for k in keys)


@pytest.mark.parametrize("tool", sorted(fm.TOOLS))
def test_messages_file_is_what_the_sources_give(tool):
    """The texts too: a message reworded in the source is reworded in the listing (python -m utl.find_messages)."""
    path = fm.REPO / fm.TOOLS[tool] / "messages.txt"
    assert path.read_text() == fm.listing(MESSAGES, tool), f"{path.name} of {tool} is stale: run python -m utl.find_messages"
