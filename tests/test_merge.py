# -----------------------------------------------------------------------------
# test_merge.py
# Merge of extracted netlists for the models configuration
# -----------------------------------------------------------------------------

import importlib.util
import os

import pytest

from cases import extracted

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def merge():
    spec = importlib.util.spec_from_file_location("merge", os.path.join(ROOT, "layout", "merge.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def devices(lines):
    return [line for line in lines if line[:1] == "X"]


def capacitors(lines):
    found = {}
    for line in lines:
        if line[:1] == "C":
            _, first, second, farads = line.split()
            scale = {"f": 1e-15, "p": 1e-12}.get(farads[-1], 1.0)
            found[frozenset((first, second))] = float(farads.rstrip("fp")) * scale
    return found


# ---------------------------------------------------------------- resistor legs
def test_legs_become_the_schematic_device(merge):
    merged = merge.merge(extracted.LEGS, extracted.LEGS_SCHEMATIC)
    (device,) = devices(merged)
    assert device.split()[1:5] == ["TOP", "VSS", "VSS", "rsil"]
    assert "b=2" in device.split()


def test_joint_capacitors_move_to_the_nearer_end(merge):
    found = capacitors(merge.merge(extracted.LEGS, extracted.LEGS_SCHEMATIC))
    assert found == {frozenset(("TOP", "VSS")): pytest.approx(3e-15)}


def test_series_units_of_the_schematic_stay_apart(merge):
    merged = merge.merge(extracted.SERIES, extracted.SERIES_SCHEMATIC)
    assert len(devices(merged)) == 2
    assert capacitors(merged) == {frozenset(("net_1", "VSS")): pytest.approx(3e-15)}


def test_shorted_dummy_resistor_is_dropped(merge):
    merged = merge.merge(extracted.SERIES, extracted.SERIES_SCHEMATIC)
    assert not any(line.split()[1:4] == ["VSS", "VSS", "VSS"] for line in devices(merged))


# ---------------------------------------------------------------- floating metal
def test_island_is_eliminated_exactly(merge):
    merged = merge.merge(extracted.ISLAND)
    assert not any(line.startswith("Rfloat") for line in merged)
    found = capacitors(merged)
    assert found[frozenset(("A", "B"))] == pytest.approx(2e-15 * 2e-15 / 8e-15)
    assert found[frozenset(("A", "VSS"))] == pytest.approx(2e-15 * 4e-15 / 8e-15)
    assert found[frozenset(("B", "VSS"))] == pytest.approx(2e-15 * 4e-15 / 8e-15)


def test_island_is_kept_when_asked(merge):
    merged = merge.merge(extracted.ISLAND, keep_floating=True)
    assert any(line.startswith("Rfloat0") for line in merged)
    assert capacitors(merged)[frozenset(("net_9", "VSS"))] == pytest.approx(4e-15)
