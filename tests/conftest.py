"""Shared test setup"""

import pytest

from sprig import build, draw, template


@pytest.fixture(scope="session")
def numbers():
    return template.load()


@pytest.fixture(scope="session")
def rules():
    return draw.load_rules()


@pytest.fixture(scope="session")
def tgmux():
    return build.layout("sp_tgmux2_1")
