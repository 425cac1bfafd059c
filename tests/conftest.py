"""Test settings: the run cache of the tests is a fresh folder of each session."""

import pytest

from dqslice import spice


@pytest.fixture(autouse=True, scope="session")
def _fresh_run_cache(tmp_path_factory):
    import os

    before = os.environ.get(spice.CACHE_ENV)
    os.environ[spice.CACHE_ENV] = str(tmp_path_factory.mktemp("run-cache"))
    yield
    if before is None:
        os.environ.pop(spice.CACHE_ENV, None)
    else:
        os.environ[spice.CACHE_ENV] = before
