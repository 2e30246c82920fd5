import pytest

import decks


@pytest.fixture
def ngspice():
    decks.require_ngspice()


@pytest.fixture
def kit():
    decks.require_kit()
