# ==============================================================================
# conftest.py   shared fixtures of the measurement tests
# ==============================================================================

import pytest


@pytest.fixture
def replace_line():
    """Replaces the first line of a file that starts with a given text."""
    def replace(path, start, line):
        lines = path.read_text().splitlines()
        index = next(index for index, text in enumerate(lines) if text.startswith(start))
        lines[index] = line
        path.write_text("\n".join(lines) + "\n")
    return replace
