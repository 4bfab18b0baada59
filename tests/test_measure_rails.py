"""Tests of measure/rails.py: the rail nodes of the bias and output devices
in a resistance-extracted netlist, the drop between them and what must fail."""
import sys
from pathlib import Path

import pytest

from test_measure_table import run, write

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "measure"))

import rails  # noqa: E402
from table import DataError  # noqa: E402

FOUND = rails.devices((CASES / "rails_netlist.spice").read_text())


# DEVICES AND THEIR RAIL NODES

def test_devices_joins_continuation_lines():
    assert len(FOUND) == 10
    assert ("VSS__label2xt40", "n2__a_3t1", "net_mid__a_4t1", "sg13_lv_nmos") in FOUND


@pytest.mark.parametrize("group, nodes", [
    (rails.BIAS_VDD, ["VDD__label4xt7"]),
    (rails.OUTPUT_VDD, ["VDD__label4xt20", "VDD__label4xt21"]),
    (rails.BIAS_VSS, ["VSS__label2xt5"]),
    (rails.OUTPUT_VSS, ["VSS__label2xt40", "VSS__label2xt41"]),
])
def test_rail_nodes(group, nodes):
    assert rails.rail_nodes(FOUND, group) == nodes


def test_tail_and_sink_are_not_taken():
    every = {node for group in (rails.BIAS_VDD, rails.OUTPUT_VDD, rails.BIAS_VSS, rails.OUTPUT_VSS)
             for node in rails.rail_nodes(FOUND, group)}
    assert "VDD__label4xt30" not in every
    assert "VSS__label2xt50" not in every


def test_output_slice_on_vbpa_is_not_taken():
    # MP8A, the load's slice on VBPA, is not MP8
    assert "VDD__label4xt60" not in rails.rail_nodes(FOUND, rails.OUTPUT_VDD)


def test_group_with_no_device_fails():
    with pytest.raises(DataError, match="no sg13_lv_pmos"):
        rails.rail_nodes(FOUND, rails.Group("sg13_lv_pmos", "vbp", "n1", "vdd"))
    with pytest.raises(DataError):
        rails.rail_nodes([], rails.BIAS_VDD)


# THE DROP

@pytest.mark.parametrize("far", [[1.2, 1.1931], [1.1931, 1.2]])
def test_worst_difference_in_either_order(far):
    assert rails.worst_difference_mv([1.2], far) == pytest.approx(6.9)


def test_worst_difference_against_the_mean_and_by_magnitude():
    assert rails.worst_difference_mv([1.0, 1.002], [1.0005, 1.004]) == pytest.approx(3.0)
    assert rails.worst_difference_mv([0.001], [0.0, 0.0035]) == pytest.approx(2.5)


def test_worst_difference_without_values_fails():
    with pytest.raises(DataError):
        rails.worst_difference_mv([], [1.0])
    with pytest.raises(DataError):
        rails.worst_difference_mv([1.0], [])


# PROBES AND THEIR FILES

def test_probes_split_into_files():
    nodes = [f"VDD__n{index}" for index in range(45)]
    lines, files = rails.probes(nodes)
    assert files == ["rails_0.txt", "rails_1.txt", "rails_2.txt"]
    assert [len(line.split()) - 2 for line in lines] == [20, 20, 5]
    assert lines[2].endswith("v(xdut.VDD__n44)")


def test_read_voltages(tmp_path):
    write(tmp_path / "rails_0.txt", "v(vdd)", [1.2],
          **{"v(xdut.vdd__label4xt7)": [1.2], "v(xdut.vdd__label4xt20)": [1.1931]})
    found = rails.read_voltages([tmp_path / "rails_0.txt"], ["VDD__label4xt7", "VDD__label4xt20"])
    assert found == {"VDD__label4xt7": 1.2, "VDD__label4xt20": 1.1931}


def test_missing_node_fails(tmp_path):
    write(tmp_path / "rails_0.txt", "v(vdd)", [1.2], **{"v(xdut.vdd__label4xt7)": [1.2]})
    with pytest.raises(DataError, match="VDD__label4xt20"):
        rails.read_voltages([tmp_path / "rails_0.txt"], ["VDD__label4xt7", "VDD__label4xt20"])


@pytest.mark.parametrize("text", ["", "v(vdd) v(xdut.vdd__n1)\n1.2 abc\n", "v(vdd) v(xdut.vdd__n1)\n1.2 1.1\n1.2 1.1\n"])
def test_garbled_or_missing_file_fails(tmp_path, text):
    path = tmp_path / "rails_0.txt"
    path.write_text(text)
    with pytest.raises(DataError):
        rails.read_voltages([path], ["VDD__n1"])
    with pytest.raises(DataError):
        rails.read_voltages([tmp_path / "absent.txt"], ["VDD__n1"])


# THE SCRIPT OUTSIDE SIGNOFF

def test_script_without_signoff_fails(tmp_path):
    result = run("rails.py", tmp_path, "--core-ua", "1.7", environment=False, separate=True)
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr
