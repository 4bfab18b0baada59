"""Tests of model/buffer.va, compiled by OpenVAF and run in ngspice: its loop
gain is the small-signal circuit of model/fit.py, its trim pins follow the
trim table, its offset and its slew are those its parameters say."""
import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from test_model_fit import KNOWN, POINT

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import loop  # noqa: E402
import spice  # noqa: E402
import table  # noqa: E402

ITAIL = 3.9e-6
VALUES = fit.parameters(KNOWN, ITAIL, POINT, 2)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    """The model compiled afresh; a missing or failing OpenVAF fails the tests."""
    path = tmp_path_factory.mktemp("osdi") / "buffer.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "buffer.va"), "-o", str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return path


def corner(folder):
    return spice.Corner("tt", CASES / "model_header.spice", CASES / "model_header.spice", folder, 1.2)


def run_model(folder, osdi, deck, outputs, values=VALUES, **params):
    card = folder / "model_card.spice"
    card.write_text(fit.model_card(values))
    text = spice.compose(deck, corner(folder), {"vdd": 1.2, **params}, netlist=False, osdi=osdi,
                         includes=[card])
    return spice.run(text, folder, "model", outputs)


def blocks_of(values, code):
    """The elements of model/fit.py that the model's parameters stand for."""
    g2 = 1e-3
    return fit.Blocks(gm1=values["gm1"], fin=values["fin"], g1=1 / values["r1"], c1=values["c1"],
                      cc=values["cc"], rc=values["runit"] * fit.rc_units(code), gm2=values["a2"] * g2, g2=g2,
                      c2=g2 / (2 * math.pi * values["f2"]), fm=values["fm"], gm3=values["gm3"],
                      go=1 / values["ro"], co=values["co"], cb=values["cb"], rb=values["rb"])


@pytest.mark.parametrize("code, cload", [(2, 100e-12), (0, 100e-12), (3, 300e-12)])
def test_loop_gain_is_the_fitted_circuit(tmp_path, osdi, code, cload):
    loop_file, closed_file = run_model(tmp_path, osdi, ROOT / "benches" / "model_loop.sp",
                                       ["model_loop_ac.txt", "model_closed_ac.txt"],
                                       cload=f"{cload * 1e12:g}p", trim=code)
    data = table.read(loop_file, 10)
    expected = fit.loop_gain(data.scale, blocks_of(VALUES, code), cload)
    assert numpy.allclose(data.complex("loopgain"), expected, rtol=1e-4)

    # The closed loop is T / (1 + T) with the source's 1 kOhm into an open gate
    closed = table.read(closed_file, 10)
    assert numpy.allclose(closed.complex("closedloop"), expected / (1 + expected), rtol=1e-4, atol=1e-9)


def test_trim_codes_move_the_margin(tmp_path, osdi):
    # A larger Rc puts the zero lower: code 0 (6 units) has more margin than code 3 (3 units)
    margins = {}
    for code in (0, 3):
        loop_file, _ = run_model(tmp_path, osdi, ROOT / "benches" / "model_loop.sp",
                                 ["model_loop_ac.txt", "model_closed_ac.txt"], trim=code)
        margins[code] = loop.read_loop(loop_file).pm_deg
    assert margins[0] > margins[3] + 1


def test_offset_and_supply(tmp_path, osdi):
    run_model(tmp_path, osdi, ROOT / "benches" / "model_loop.sp", ["model_loop_op.txt"])
    data = table.read(tmp_path / "model_loop_op.txt", 1)
    assert data.real("offset_mv")[0] == pytest.approx((POINT.out_v - POINT.inp_v) * 1e3, abs=1e-5)
    assert data.real("supply_ua")[0] == pytest.approx(POINT.supply_ua, rel=1e-6)

    shifted = dict(VALUES, vos=VALUES["vos"] + 1e-3)
    run_model(tmp_path, osdi, ROOT / "benches" / "model_loop.sp", ["model_loop_op.txt"], values=shifted)
    data = table.read(tmp_path / "model_loop_op.txt", 1)
    assert data.real("offset_mv")[0] == pytest.approx((POINT.out_v - POINT.inp_v) * 1e3 + 1.0, abs=1e-3)


@pytest.mark.parametrize("itail", [2e-6, 4e-6])
def test_slew_is_tail_current_over_cc(tmp_path, osdi, itail):
    # Without the bias-line branch, whose charging current calls for more
    # drive at N2 as the output ramps and so takes some of Cc's current
    values = dict(VALUES, itail=itail, cb=1e-18)
    (step_file,) = run_model(tmp_path, osdi, CASES / "model_step.sp", ["model_step.txt"], values=values)
    data = table.read(step_file, 100)
    time, vout = data.scale, data.real("vout")
    slope = numpy.gradient(vout, time)
    assert slope.max() == pytest.approx(itail / VALUES["cc"], rel=0.01)
    assert vout[0] == pytest.approx(0.3, abs=1e-3)
    assert vout[-1] == pytest.approx(0.8, abs=1e-3)
