import pytest

from zebrabias.sizing import spec


def pytest_configure(config):
    # laygo2 calls importlib.find_loader on import
    config.addinivalue_line("filterwarnings", "ignore:Deprecated since Python 3.4:DeprecationWarning")


@pytest.fixture(autouse=True)
def default_backend(monkeypatch):
    # A backend chosen in the shell would change which canvas the tests get
    monkeypatch.delenv("ZEBRABIAS_BACKEND", raising=False)


# the committed specification files, read afresh for each test
@pytest.fixture
def mdac():
    return spec.load("mdac1")


@pytest.fixture
def biasgen():
    return spec.load("biasgen")
