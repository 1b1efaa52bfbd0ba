"""Fixtures shared by every stage's tests."""
import pytest

from common import kit as _kit, paths


@pytest.fixture(scope="session")
def kit():
    """The kit's root. Without a usable kit the test FAILS with a message that starts with `nokit`."""
    try:
        return _kit.kit_root()
    except _kit.NoKit as e:
        pytest.fail(str(e), pytrace=False)


@pytest.fixture(scope="session")
def built():
    """The library's built views (make lib). A missing one fails with the make target to run."""
    missing = [p for p in (paths.LIB_GDS, paths.LIB_CDL) if not p.exists()]
    if missing:
        pytest.fail(f"{missing[0]} is missing: run `make lib` first", pytrace=False)
    return paths
