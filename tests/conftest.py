"""Fixtures every test file shares."""
import pytest

from ziguard.kit import get_kit


@pytest.fixture(scope="session")
def kit():
    """The kit on this machine (ihp-sg13g2 under $PDK_ROOT)."""
    return get_kit()
