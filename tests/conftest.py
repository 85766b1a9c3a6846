"""Fixtures that several test files share: the kit on this machine and its tt corner."""

import pytest

from wavestc.kit import Kit, read_corners


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def tt(kit):
    return next(corner for corner in read_corners(kit=kit) if corner.name == "tt_025C_1v80")
