"""Shared test set-up"""

import pytest

from manhattan import tech


@pytest.fixture(scope="session")
def kit():
    """The SG13G2 technology read from PDK_ROOT."""
    return tech.load("ihp-sg13g2")
