# ----------------------------------------------------------------------------
# conftest.py   shared layout fixtures
# ----------------------------------------------------------------------------
import pytest

from licop import draw


@pytest.fixture
def layout():
    return draw.new_layout()


@pytest.fixture
def canvas(layout):
    return draw.Canvas(layout, "top")
