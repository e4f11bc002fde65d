import os

import pytest


@pytest.fixture(autouse=True)
def _kit_present():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the tests read rules from the sky130A kit")
