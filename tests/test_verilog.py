# ==========================================================================
# test_verilog.py  specify delays from the written tables
# ==========================================================================

import pytest

from aldric.verilog import VerilogError, model_text, specify_delays, write_models


def entry(delays: dict, loads=(1e-15, 2e-15, 4e-15)):
    """An inverter entry whose written tables hold the edges given in delays."""
    tables = {}
    for edge, value in delays.items():
        tables[f"cell_{edge}"] = [[value + 1e-12 * (i + j) for j in range(3)] for i in range(3)]
        tables[f"{edge}_transition"] = tables[f"cell_{edge}"]
    return {"name": "aldric__inv_2", "inputs": [{"name": "A"}],
            "outputs": [{"name": "Y", "function": "!A"}],
            "arcs": [{"related_pin": "A", "pin": "Y", "index_1": [10e-12, 50e-12, 200e-12],
                      "index_2": list(loads), "tables": tables}]}


def test_delays_from_the_first_corner_that_holds_each_edge(tmp_path):
    written = {"tt_025C_1v80": [entry({"rise": 30e-12})],
               "ss_125C_1v60": [entry({"rise": 70e-12, "fall": 50e-12}, (1e-15, 3e-15, 9e-15))]}
    (path,) = write_models(written, tmp_path, (1, 2))
    assert specify_delays(path)[("A", "Y")] == pytest.approx((0.033, 0.053))
    text = path.read_text()
    assert "A to Y rise: tt_025C_1v80 cell_rise at input_net_transition 0.050 ns, " \
           "total_output_net_capacitance 0.004000 pF" in text
    assert "A to Y fall: ss_125C_1v60 cell_fall at input_net_transition 0.050 ns, " \
           "total_output_net_capacitance 0.009000 pF" in text


def test_order_of_preference():
    written = {"ss_125C_1v60": entry({"rise": 70e-12, "fall": 50e-12}),
               "tt_025C_1v80": entry({"rise": 30e-12, "fall": 20e-12})}
    text = model_text(written, (0, 0))
    assert "= (0.070, 0.050);" in text


def test_edge_held_by_no_library():
    written = {"tt_025C_1v80": entry({"rise": 30e-12}), "ss_125C_1v60": entry({"rise": 70e-12})}
    with pytest.raises(VerilogError, match="no written library holds the fall edge"):
        model_text(written, (0, 0))


def test_no_specify_path(tmp_path):
    path = tmp_path / "plain.v"
    path.write_text("module plain (input A, output Y);\nendmodule\n")
    with pytest.raises(VerilogError, match="no specify path"):
        specify_delays(path)
