"""Tests of model/spice.py: the corner from signoff's environment, probe names,
deck composition and runs that fail."""
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "measure"))

import spice  # noqa: E402
import table  # noqa: E402

FLAT = ".subckt buffer VDD VSS INP INN OUT TRIM1 TRIM0\nX81 xbias_ns vbp vbn xbias_ns sg13_lv_pmos\n.ends\n"
HIERARCHICAL = ".subckt bias VDD VSS VBP VBN\nxmp2 VBN VBP ns ns sg13_lv_pmos\n.ends bias\n"


def corner(tmp_path, netlist=FLAT, vdd=1.2):
    (tmp_path / "cells.spice").write_text(netlist)
    return spice.Corner("tt", CASES / "model_header.spice", tmp_path / "cells.spice", tmp_path, vdd)


def environment(tmp_path, **changes):
    corner(tmp_path)
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(CASES / "model_header.spice"),
              "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_VDD": "1.0"}
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


# Corner

def test_corner_from_environment(tmp_path):
    found = spice.Corner.from_environment(environment(tmp_path))
    assert (found.name, found.vdd, found.folder) == ("tt", 1.0, tmp_path)


@pytest.mark.parametrize("key", ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_VDD"])
def test_corner_needs_every_variable(tmp_path, key):
    with pytest.raises(spice.SimulationError, match=key):
        spice.Corner.from_environment(environment(tmp_path, **{key: None}))


@pytest.mark.parametrize("key", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_corner_paths_must_exist(tmp_path, key):
    with pytest.raises(spice.SimulationError, match="no such"):
        spice.Corner.from_environment(environment(tmp_path, **{key: str(tmp_path / "absent")}))


# Probe names

def test_probe_names_on_the_extraction():
    deck = "let a = v(xdut.xbias.ns) + v(xdut.n1)\nvn1 xdut.n1 0 dc 0.3\n"
    assert spice.probe_names(deck, FLAT) == "let a = v(xdut.xbias_ns) + v(xdut.n1)\nvn1 xdut.n1 0 dc 0.3\n"


def test_probe_names_on_the_schematic():
    deck = "let a = v(xdut.xbias.ns) + v(xdut.n2)\n"
    assert spice.probe_names(deck, HIERARCHICAL) == deck


# Composition

def test_compose_order(tmp_path):
    osdi = tmp_path / "model.osdi"
    osdi.write_bytes(b"")
    text = spice.compose(CASES / "model_rc.sp", corner(tmp_path), {"rval": "2k", "vdd": 1.0}, osdi=osdi,
                         includes=[tmp_path / "card.spice"])
    lines = text.splitlines()
    assert lines[0].startswith("RC low-pass")
    assert lines[1:4] == [".control", f"pre_osdi {osdi}", ".endc"]
    assert lines[4] == f".include {CASES / 'model_header.spice'}"
    assert lines[5] == f".include {tmp_path / 'cells.spice'}"
    assert lines[6] == f".include {tmp_path / 'card.spice'}"
    assert lines.index(".param rval=1k") < lines.index(".param rval=2k")
    assert lines[-3:] == [".param rval=2k", ".param vdd=1.0", ".end"]
    assert text.lower().count(".end\n") == 1


def test_compose_without_netlist_or_model(tmp_path):
    text = spice.compose(CASES / "model_rc.sp", corner(tmp_path), {}, netlist=False)
    assert "cells.spice" not in text and "pre_osdi" not in text


def test_compose_with_a_missing_model(tmp_path):
    with pytest.raises(spice.SimulationError, match="make model"):
        spice.compose(CASES / "model_rc.sp", corner(tmp_path), {}, osdi=tmp_path / "absent.osdi")


# Runs

@pytest.mark.parametrize("rval", [1e3, 2e3])
def test_run_known_corner(tmp_path, rval):
    deck = spice.compose(CASES / "model_rc.sp", corner(tmp_path), {"rval": f"{rval:g}"}, netlist=False)
    op_file, ac_file = spice.run(deck, tmp_path, "rc", ["rc_op.txt", "rc_ac.txt"])
    assert table.read(op_file, 1).real("out_v")[0] == pytest.approx(1.0)
    data = table.read(ac_file, 10)
    expected = 1 / (1 + 2j * math.pi * data.scale * rval * 1e-9)
    assert numpy.allclose(data.complex("gain"), expected, rtol=1e-6)


def test_run_stale_output_is_removed(tmp_path):
    (tmp_path / "absent.txt").write_text("left from an earlier run\n")
    deck = spice.compose(CASES / "model_rc.sp", corner(tmp_path), {}, netlist=False)
    with pytest.raises(spice.SimulationError, match="wrote no absent.txt"):
        spice.run(deck, tmp_path, "rc", ["rc_op.txt", "absent.txt"])
    assert not (tmp_path / "absent.txt").exists()


def test_run_error(tmp_path):
    deck = spice.compose(CASES / "model_error.sp", corner(tmp_path), {}, netlist=False)
    with pytest.raises(spice.SimulationError, match="error.log"):
        spice.run(deck, tmp_path, "error", [])


def test_run_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = spice.compose(CASES / "model_rc.sp", corner(tmp_path), {}, netlist=False)
    with pytest.raises(spice.SimulationError, match="did not start"):
        spice.run(deck, tmp_path, "rc", ["rc_op.txt"])


@pytest.mark.parametrize("line", ["Error: no such vector out_v", "    Simulation interrupted due to error!",
                                  "doAnalyses: TRAN:  Timestep too small", "Note: Transient op started"])
def test_failures_in_the_log(line):
    assert spice.FAILURES.search(f"Circuit: x\n{line}\nNote: Simulation executed\n")


def test_warnings_that_are_no_failure():
    log = "Warning: singular matrix:  check node xdut.n1\nNote: Starting dynamic gmin stepping\n"
    assert not spice.FAILURES.search(log)
