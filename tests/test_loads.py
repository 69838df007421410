# ==========================================================================
# test_loads.py  load specification parser and RC networks
# ==========================================================================

import numpy as np
import pytest

from aldric.loads import LoadError, parse_load


# ==========================================================================
# Accepted forms
# ==========================================================================

# kind, C_near (fF), R (ohm), C_wire (fF), segments, C_receiver (fF)
@pytest.mark.parametrize("spec, values", [
    ("17f", ("c", 17, 0, 0, 0, 0)),
    ("c:17f", ("c", 17, 0, 0, 0, 0)),
    ("17fF", ("c", 17, 0, 0, 0, 0)),
    ("0.017p", ("c", 17, 0, 0, 0, 0)),
    ("c:100p", ("c", 100000, 0, 0, 0, 0)),
    ("pi:5f,1k,20f", ("pi", 5, 1000, 20, 1, 0)),
    ("pi:0f,350,40f", ("pi", 0, 350, 40, 1, 0)),
    ("pi:1f,1meg,1f", ("pi", 1, 1e6, 1, 1, 0)),
    ("rc:20,1k,200f,5f", ("rc", 0, 1000, 200, 20, 5)),
    ("rc:2,10,1f", ("rc", 0, 10, 1, 2, 0)),
    ("rc:3,4.7k,15f,3f", ("rc", 0, 4700, 15, 3, 3)),
    (" RC:3,1meg,15f ", ("rc", 0, 1e6, 15, 3, 0)),
    ("rc:200,1k,10f", ("rc", 0, 1000, 10, 200, 0)),
])
def test_accepted(spec, values):
    load = parse_load(spec)
    kind, *numbers = values
    assert load.kind == kind
    assert (load.c_near * 1e15, load.resistance, load.c_wire * 1e15, load.segments,
            load.c_receiver * 1e15) == pytest.approx(numbers)


# ==========================================================================
# Refused forms
# ==========================================================================

@pytest.mark.parametrize("spec, message", [
    ("c:-1f", "C '-1f' is not a capacitance"),
    ("pi:-5f,1k,20f", "C_NEAR '-5f' is not a capacitance"),
    ("pi:5f,-1k,20f", "R '-1k' is not a resistance"),
    ("pi:5f,1k,-20f", "C_FAR '-20f' is not a capacitance"),
    ("rc:-2,1k,10f", "segment count '-2' is not a whole number"),
    ("rc:2,-1k,10f", "R '-1k' is not a resistance"),
    ("rc:2,1k,-10f", "C '-10f' is not a capacitance"),
    ("rc:2,1k,10f,-1f", "C_RECEIVER '-1f' is not a capacitance"),
    ("pi:5f,,20f", "has a missing value"),
    ("rc:20,1k", "an RC ladder takes N,R,C"),
    ("pi:", "has a missing value"),
    ("rlc:1,2,3", "unknown kind 'rlc'"),
    ("nokit:5f", "unknown kind 'nokit'"),
    ("rc:0,1k,10f", "segment count 0 must lie between 1 and 200"),
    ("rc:2.5,1k,10f", "segment count '2.5' is not a whole number"),
    ("rc:201,1k,10f", "segment count 201 must lie between 1 and 200"),
    ("rc:2,1k,10", "C '10' is not a capacitance with a unit"),
    ("pi:5f,0,20f", "R must lie above 0"),
    ("rc:2,1.5meg,10f", "at most 1 Mohm"),
    ("c:101p", "whole load must be at most 100 pF"),
    ("rc:2,1k,99p,2p", "whole load must be at most 100 pF"),
    ("pi:5f,1k,0f", "C_FAR must lie above 0"),
    ("rc:2,1k,0f", "C must lie above 0"),
    ("c:0f", "C must lie above 0"),
])
def test_refused(spec, message):
    with pytest.raises(LoadError, match=message):
        parse_load(spec)


# ==========================================================================
# Networks
# ==========================================================================

@pytest.mark.parametrize("spec, caps_ff", [
    ("c:17f", [17]),
    ("pi:5f,1k,20f", [5, 20]),
    ("rc:4,1k,40f,5f", [0, 10, 10, 10, 15]),
])
def test_capacitances(spec, caps_ff):
    load = parse_load(spec)
    caps = load.capacitances()
    assert caps * 1e15 == pytest.approx(caps_ff)
    assert caps.sum() == pytest.approx(load.total_capacitance, rel=1e-12, abs=0)
    assert load.total_capacitance * 1e15 == pytest.approx(sum(caps_ff))


@pytest.mark.parametrize("spec", ["c:17f", "pi:5f,1k,20f", "rc:4,1k,40f,5f", "rc:20,1k,200f,5f"])
def test_conductances_symmetric(spec):
    matrix = parse_load(spec).conductances()
    np.testing.assert_array_equal(matrix, matrix.T)
    np.testing.assert_allclose(matrix.sum(axis=1), 0, atol=1e-15)


def test_conductances_ladder():
    # 1 kohm in 4 segments is 250 ohm, or 4 mS, each
    expected = np.array([[4, -4, 0, 0, 0],
                         [-4, 8, -4, 0, 0],
                         [0, -4, 8, -4, 0],
                         [0, 0, -4, 8, -4],
                         [0, 0, 0, -4, 4]])
    matrix = parse_load("rc:4,1k,40f").conductances()
    np.testing.assert_allclose(matrix * 1e3, expected, atol=1e-12)


@pytest.mark.parametrize("spec", ["17f", "17fF", "0.017p", "pi:5f,1k,20f", "pi:0f,350,40f",
                                  "rc:20,1k,200f,5f", "rc:2,10,1f", "rc:3,4.7k,15f,3f",
                                  " RC:3,1meg,15f "])
def test_spec_round_trip(spec):
    load = parse_load(spec)
    assert parse_load(load.spec()) == load
