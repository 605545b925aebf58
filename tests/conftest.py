import pytest

from vemta import config as configuration
from vemta.kit import Kit


@pytest.fixture(scope="module")
def kit():
    return Kit(configuration.load("vemta.toml"))
