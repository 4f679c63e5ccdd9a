import importlib.util
import os

import pytest

PATH = os.path.join(os.path.dirname(__file__), "..", "layout", "reduce_extracted.py")
spec = importlib.util.spec_from_file_location("reduce_extracted", PATH)
reduce_extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce_extracted)

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a mid vss rhigh l=30u w=0.5u
X1 mid b vss rhigh l=10u w=0.5u
X2 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X3 vss g a vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X4 vss vss vss rhigh l=30u w=0.5u
C0 mid vss 4f
C1 body a 2f
C2 body mid 1f
C3 body g 3f
Rfloat0 body 0 1e15
.ends cell
"""


def reduced(text=NETLIST):
    lines, counts = reduce_extracted.reduce(text.splitlines())
    return lines, counts


def test_series_segments_stay_as_drawn():
    lines, (bodies, parallel) = reduced()
    resistors = [line for line in lines if "rhigh" in line]
    assert resistors == ["X0 a mid vss rhigh l=30u w=0.5u", "X1 mid b vss rhigh l=10u w=0.5u"]
    assert (bodies, parallel) == (1, 1)


def test_parallel_units_become_one_transistor():
    lines, _ = reduced()
    transistors = [line.split() for line in lines if "nmos" in line]
    assert len(transistors) == 1
    params = dict(field.split("=") for field in transistors[0] if "=" in field)
    assert params["w"] == "4u" and params["ng"] == "2"
    assert float(params["ad"]) == pytest.approx(3e-12)


def test_body_capacitance_goes_to_its_resistor_ends():
    lines, _ = reduced()
    capacitors = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("C")}
    # the body's share that lands on one net at both ends is dropped
    assert sum(capacitors.values()) == pytest.approx(8.5e-15, rel=1e-6)
    assert capacitors[("mid", "vss")] == pytest.approx(4e-15)
    assert capacitors[("a", "g")] == pytest.approx(1.5e-15)
    assert capacitors[("g", "mid")] == pytest.approx(1.5e-15)
    assert not any("body" in key for key in capacitors)


def test_unknown_element_fails():
    with pytest.raises(ValueError):
        reduced(NETLIST.replace("C0 mid vss 4f", "L0 mid vss 1n"))


def test_body_without_a_resistor_fails():
    with pytest.raises(ValueError):
        reduced(NETLIST.replace("C1 body a 2f\nC2 body mid 1f\n", ""))
