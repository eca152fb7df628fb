# ------------------------------------------------------------------------------
# conftest.py     shared fixtures of the post-processing tests
# ------------------------------------------------------------------------------

import pytest


@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


@pytest.fixture
def printed(capsys):
    """The figures printed so far, as name = value lines."""
    def read():
        values = {}
        for line in capsys.readouterr().out.splitlines():
            name, separator, value = line.partition(" = ")
            if separator:
                values[name] = float(value)
        return values
    return read
