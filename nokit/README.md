# nokit: gate 12, nothing passes without the kit

With `PDK_ROOT` pointing at an empty folder (a run folder), `nokit/test_nokit.py`:
- collects the tests marked `kit` (`pytest -m kit --collect-only`), runs them, and requires that the run fails
  and that EVERY one of them failed at setup (the `kit` fixture) with `nokit` in its message. Failing at the
  fixture is what keeps this gate fast (about 3 s for 200+ tests) and proves each test asks for the fixture
  before it touches the kit;
- runs the tests NOT marked `kit`: none may fail with `nokit` (that would be a kit test without its mark);
- runs every kit-dependent make target and requires exit != 0 with `nokit` in the output: `cells`, `lib`, and
  every phony target whose own recipe starts with `$(NEED_KIT)`, found in make's database (`make -pq`), so a
  new stage's target is checked without being listed here;
- for each cell of `common.paths.CELLS` (one test per cell), makes the files `make lib` builds for it alone (its
  plan, ring declarations and pex netlist): each must stop with `nokit` and write nothing, even when it is up to
  date, because the kit's files (rule values, layer table, magicrc, HV models) are their prerequisites (env.mk);
- checks itself (damage): probe tests written to a run folder, one good, one marked `kit` without the fixture,
  one reaching the kit in its body, one using the fixture without the mark; each dodge must be named.

The child runs get `NEGUARD_NOKIT_CHILD=1` and exclude `nokit/` so the gate cannot recurse. Gate: `make nokit`
(needs no kit itself), about 8 s.
