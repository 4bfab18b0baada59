"""The model bench: fits model/buffer.va to block runs of the transistor IP at
signoff's corner, then runs the model and the IP in the loop-gain deck and
prints how far apart their unity-gain frequencies are.

Run by signoff as a command bench (bench model of signoff/buffer.toml), once a
corner, in $SIGNOFF_DIR. Every run is made here; nothing is cached or shared."""
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "measure"))

import fit  # noqa: E402
import spice  # noqa: E402
import bench  # noqa: E402
import loop  # noqa: E402
import oppoint  # noqa: E402

BENCHES = HERE.parent / "benches"
NOMINAL_CODE = 2
LOAD = "100p"


def spice_number(text):
    """A SPICE value such as 100p or 1.5k as a float."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15}
    text = text.strip().lower()
    for suffix in sorted(scale, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * scale[suffix]
    return float(text)


@dataclass
class Fitted:
    point: fit.OperatingPoint
    blocks: fit.Blocks
    itail: float
    values: dict
    card: Path


def characterise(corner, core_ua, code=NOMINAL_CODE):
    """Block runs of the transistor IP at the corner and the model fitted to them."""
    folder = corner.folder

    # Operating point of the unity-gain connection
    deck = spice.compose(BENCHES / "model_op.sp", corner, {"vdd": corner.vdd, "trim": code})
    spice.run(deck, folder, "model_op", ["model_op.txt"])
    point = fit.read_operating_point(folder)
    oppoint.check(point.core_ua, point.offset_mv, core_ua)

    # Blocks, held at that operating point
    held = {"n1_v": point.n1_v, "n2_v": point.n2_v, "out_v": point.out_v, "inp_v": point.inp_v}
    deck = spice.compose(BENCHES / "model_blocks.sp", corner,
                         {"vdd": corner.vdd, "trim": code, **{k: f"{v:.12g}" for k, v in held.items()}})
    spice.run(deck, folder, "model_blocks",
              ["model_held.txt", "model_stage1.txt"] + [f"model_y_{port}.txt" for port in fit.PORTS])
    fit.check_held(folder)
    found = fit.blocks(fit.read_ports(folder))
    itail = fit.read_tail_current(folder)

    # Model
    values = fit.parameters(found, itail, point, code)
    card = Path(folder) / "model_card.spice"
    card.write_text(fit.model_card(values))
    return Fitted(point, found, itail, values, card)


def model_loop(corner, fitted, cload, code, name="model_loop"):
    """Runs the fitted model in the loop-gain deck; returns its loop-gain and
    closed-loop files."""
    deck = spice.compose(BENCHES / "model_loop.sp", corner, {"vdd": corner.vdd, "cload": cload, "trim": code},
                         netlist=False, osdi=spice.OSDI, includes=[fitted.card])
    return spice.run(deck, corner.folder, name, ["model_loop_ac.txt", "model_closed_ac.txt"])


def transistor_loop(corner, cload, code):
    deck = spice.compose(BENCHES / "loop.sp", corner, {"vdd": corner.vdd, "cload": cload, "trim": code})
    spice.run(deck, corner.folder, "loop", ["op.txt", "loop_ac.txt"])
    return Path(corner.folder) / "op.txt", Path(corner.folder) / "loop_ac.txt"


def error_pct(model_hz, transistor_hz):
    if not transistor_hz > 0:
        raise bench.Undecided(f"transistor unity-gain frequency is {transistor_hz:g} Hz")
    return abs(model_hz - transistor_hz) / transistor_hz * 100


def compare(transistor_file, model_file):
    """Loop figures of the IP and of the model from their loop-gain files, and
    the model's unity-gain frequency error against the IP's, %."""
    transistor = loop.read_loop(transistor_file)
    model = loop.read_loop(model_file)
    return transistor, model, error_pct(model.ugb_hz, transistor.ugb_hz)


def print_fit(fitted, cload):
    found = fitted.blocks
    figure = bench.figure
    # Stage gains and output resistances
    figure("a1_db", 20 * math.log10(found.a1))
    figure("a2_db", 20 * math.log10(found.a2))
    figure("a3_db", 20 * math.log10(found.a3))
    figure("r1_mohm", 1e-6 / found.g1)
    figure("r2_kohm", 1e-3 / found.g2)
    figure("ro_kohm", 1e-3 / found.go)
    figure("gm1_us", found.gm1 * 1e6)
    figure("gm2_us", found.gm2 * 1e6)
    figure("gm3_us", found.gm3 * 1e6)
    # Poles and the Rc zero
    figure("pole_n1_hz", found.dominant_pole)
    figure("pole_n2_mhz", found.f2 / 1e6)
    figure("pole_out_khz", found.output_pole(cload) / 1e3)
    figure("pole_in_mhz", found.fin / 1e6)
    figure("pole_mirror_mhz", found.fm / 1e6)
    figure("zero_rc_mhz", found.rc_zero / 1e6)
    figure("cc_pf", found.cc * 1e12)
    figure("rc_kohm", found.rc / 1e3)
    figure("co_pf", found.co * 1e12)
    figure("cb_pf", found.cb * 1e12)
    figure("rb_kohm", found.rb / 1e3)
    # Slew and offset
    figure("itail_ua", fitted.itail * 1e6)
    figure("slew_v_per_us", fitted.itail / found.cc / 1e6)
    figure("offset_mv", fitted.point.offset_mv)
    figure("vos_mv", fitted.values["vos"] * 1e3)
    figure("supply_ua", fitted.point.supply_ua)


def main():
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("--core-ua", type=bench.positive, required=True, help="design core current, uA")
    arguments = arguments.parse_args()
    corner = spice.Corner.from_environment()
    cload = spice_number(LOAD)

    fitted = characterise(corner, arguments.core_ua)
    print_fit(fitted, cload)

    # The IP in the loop bench's own deck, then the model in the same circuit
    op_file, transistor_file = transistor_loop(corner, LOAD, NOMINAL_CODE)
    oppoint.check(*oppoint.read(op_file), arguments.core_ua)
    model_file, _ = model_loop(corner, fitted, LOAD, NOMINAL_CODE)
    transistor, model, error = compare(transistor_file, model_file)
    bench.figure("transistor_gain_db", transistor.gain_db)
    bench.figure("transistor_ugb_mhz", transistor.ugb_hz / 1e6)
    bench.figure("transistor_pm_deg", transistor.pm_deg)
    bench.figure("gain_db", model.gain_db)
    bench.figure("ugb_mhz", model.ugb_hz / 1e6)
    bench.figure("pm_deg", model.pm_deg)
    bench.figure("ugb_error_pct", error)


if __name__ == "__main__":
    bench.run(main)
