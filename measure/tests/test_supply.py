# ----------------------------------------------------------------------------
# test_supply.py   Supply drop tests
# ----------------------------------------------------------------------------

import pytest

from measure import supply

NODES = {"vdd": 1.62, "ifp": 0.5, "xdut.vdd__label9xn1": 1.6185, "xdut.vdd__label9xt4": 1.6172,
         "xdut.vddo": 1.0, "xdut.vss__label10xn3": 0.0011, "xdut.vss__label10xn7": 0.0024,
         "xdut.xcore_xsig_srcp": 0.3}


def write_raw(path, nodes, values=None):
    names = list(nodes)
    values = values if values is not None else [f"{nodes[name]:.9e}" for name in names]
    lines = ["Title: supply", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]}"] + [f"\t{value}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_worst_drop_on_each_rail(tmp_path, run_main):
    write_raw(tmp_path / supply.FILE_NAME, NODES)
    code, figures, _ = run_main(supply, tmp_path, [])
    assert code == 0
    assert figures["vdd_drop_mv"] == pytest.approx(2.8, abs=1e-3)
    assert figures["vss_drop_mv"] == pytest.approx(2.4, abs=1e-3)
    assert figures["supply_drop_mv"] == pytest.approx(2.8, abs=1e-3)
    assert figures["vdd_nodes"] == 2 and figures["vss_nodes"] == 2


@pytest.mark.parametrize("order", [1, -1])
def test_worst_taken_in_either_order(tmp_path, run_main, order):
    nodes = dict(list(NODES.items())[::order])
    nodes["xdut.vss__label10xn7"] = 0.0051
    write_raw(tmp_path / supply.FILE_NAME, nodes)
    code, figures, _ = run_main(supply, tmp_path, [])
    assert code == 0
    assert figures["supply_drop_mv"] == pytest.approx(5.1, abs=1e-3)


def test_no_split_rail_fails(tmp_path, run_main):
    # a capacitance-only extraction keeps vss whole
    nodes = {name: value for name, value in NODES.items() if "vss" not in name}
    write_raw(tmp_path / supply.FILE_NAME, nodes)
    code, _, error = run_main(supply, tmp_path, [])
    assert code == 1
    assert "no resistance on vss" in error


def test_missing_and_garbled_files_fail(tmp_path, run_main):
    code, _, error = run_main(supply, tmp_path, [])
    assert code == 1 and "cannot read" in error
    write_raw(tmp_path / supply.FILE_NAME, NODES, values=["1.62"] * 7 + ["x"])
    code, _, error = run_main(supply, tmp_path, [])
    assert code == 1 and "not a number" in error
    (tmp_path / supply.FILE_NAME).write_text("vdd = 1.8\n")
    code, _, error = run_main(supply, tmp_path, [])
    assert code == 1 and "raw file" in error
