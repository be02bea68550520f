"""Shared fixtures of the tests."""

import importlib.util
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load_bench(name):
    """A command bench as a module, without running it."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def loop():
    return load_bench("loop")


@pytest.fixture(scope="module")
def noise():
    return load_bench("noise")


@pytest.fixture(scope="module")
def model_p1db():
    return load_bench("model_p1db")
