"""Block figures of the IP from the runs of benches/model_blocks.sp and
benches/model_op.sp, and the parameters of the Verilog-A model
(model/buffer.va) fitted to them.

The blocks deck holds INN, N1, N2 and OUT at the operating point of the
unity-gain connection and drives one of them at a time, which gives the port
admittance matrix y(row, column): the current into the IP at port row for one
volt at port column, every other port short-circuited. The model's elements
are read from it at a few frequencies, each chosen where that element is the
one that shows:

  stage 1    gm1 = -Re y(n1, inn) at 10 Hz; first-stage pole fin from the
             phase of y(n1, inn) at 3.16 MHz, near the unity-gain frequency;
             g1 = Re y(n1, n1) at 10 Hz; c1 = Im(y(n1, n1) + y(n1, out)) / w
             at 1 MHz
  Cc, Rc     the branch from N1 to OUT, -y(n1, out) = s Cc / (1 + s Rc Cc),
             at 10 MHz, near the inner pole pair
  stage 2    gm2 = -Re y(n2, n1) and g2 = Re y(n2, n2) at 10 Hz;
             c2 = Im y(n2, n2) / w at 10 MHz; mirror pole fm from the phase of
             y(n2, n1) at 31.6 MHz
  stage 3    gm3 = Re y(out, n2) and go = Re y(out, out) at 10 Hz; what is
             left of the OUT admittance, y(out, out) + y(out, n1) - go, is
             s co + s cb / (1 + s rb cb): co + cb at 1 kHz, rb at 10 MHz and
             co at 31.6 MHz
"""
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

import table  # noqa: E402
from table import DataError  # noqa: E402

PORTS = ("inn", "n1", "n2", "out")
MINIMUM_POINTS = 20
MATCH = 0.02                       # largest relative distance to a reading frequency

F_DC = 10.0                        # under every pole but the bias line's
F_LOW = 1e3                        # under the bias line's pole, about 500 kHz
F_N1 = 1e6                         # N1's own capacitance
F_UGB = 10 ** 6.5                  # near the unity-gain frequency
F_MID = 1e7                        # near the inner pole pair
F_HIGH = 10 ** 7.5                 # above the inner pole pair, under the mirror pole

HELD_LIMIT_A = 1e-9                # current a holding source may carry at the operating point
SATURATED = 0.05                   # end slope of the stage-1 transfer, share of its peak slope
ITERATIONS = 50


def rc_units(code):
    """Units of the Rc string at a trim code: (3 + 2 !TRIM1 + !TRIM0)."""
    if code not in (0, 1, 2, 3):
        raise ValueError(f"trim code {code} is not 0 to 3")
    return 3 + 2 * (1 - code // 2) + (1 - code % 2)


# PORT ADMITTANCES

@dataclass
class Ports:
    frequency: numpy.ndarray
    y: dict

    def at(self, row, column, frequency):
        """y(row, column) at the sweep point nearest frequency, and its omega."""
        index = int(numpy.argmin(numpy.abs(numpy.log(self.frequency / frequency))))
        found = self.frequency[index]
        if abs(found / frequency - 1) > MATCH:
            raise DataError(f"port admittances: no point near {frequency:g} Hz (nearest {found:g} Hz)")
        return complex(self.y[(row, column)][index]), 2 * math.pi * found


def read_ports(folder):
    frequency = None
    admittances = {}
    for column in PORTS:
        path = os.path.join(folder, f"model_y_{column}.txt")
        data = table.read(path, MINIMUM_POINTS)
        if frequency is None:
            frequency = data.scale
            if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
                raise DataError(f"{path}: frequency is not positive and strictly increasing")
        elif len(data.scale) != len(frequency) or not numpy.allclose(data.scale, frequency, rtol=1e-9):
            raise DataError(f"{path}: frequencies differ from those of model_y_{PORTS[0]}.txt")
        for row in PORTS:
            admittances[(row, column)] = data.complex(f"y_{row}")
    return Ports(frequency, admittances)


# BLOCK FIGURES

@dataclass
class Blocks:
    gm1: float      # S, input pair
    fin: float      # Hz, first-stage pole
    g1: float       # S, at N1
    c1: float       # F, N1 to ground
    cc: float       # F, Miller capacitor
    rc: float       # ohm, Rc string at the measured code
    gm2: float      # S, N1 to N2
    g2: float       # S, at N2
    c2: float       # F, at N2
    fm: float       # Hz, stage-2 mirror pole
    gm3: float      # S, N2 to OUT
    go: float       # S, at OUT
    co: float       # F, OUT to ground
    cb: float       # F, bias line seen from OUT
    rb: float       # ohm, bias line seen from OUT

    @property
    def a1(self):
        return self.gm1 / self.g1

    @property
    def a2(self):
        return self.gm2 / self.g2

    @property
    def a3(self):
        return self.gm3 / self.go

    @property
    def f2(self):
        return self.g2 / (2 * math.pi * self.c2)

    @property
    def dominant_pole(self):
        """N1's pole with Cc multiplied by the gain of stages 2 and 3, Hz."""
        return self.g1 / (2 * math.pi * (self.c1 + self.cc * (1 + self.a2 * self.a3)))

    def output_pole(self, cload):
        """OUT's pole with the load, Hz."""
        return self.go / (2 * math.pi * (self.co + cload))

    @property
    def rc_zero(self):
        """Zero of the Rc, Cc branch against the inner transconductance a2 gm3, Hz;
        positive in the left half-plane."""
        return 1 / (2 * math.pi * self.cc * (self.rc - 1 / (self.a2 * self.gm3)))


def pole_from_phase(reference, value, omega):
    """Pole frequency of value = reference / (1 + s / (2 pi pole)) at s = j omega."""
    lag = (reference / value).imag
    if not lag > 0:
        raise DataError(f"no lag at {omega / 2 / math.pi:g} Hz: reference {reference:g}, value {value:g}")
    return omega / (2 * math.pi * lag)


def series_rc(omega, capacitance, resistance):
    return 1j * omega * capacitance / (1 + 1j * omega * resistance * capacitance)


def blocks(ports):
    y = ports.at

    # Stage 1
    gm1 = -y("n1", "inn", F_DC)[0].real
    value, omega = y("n1", "inn", F_UGB)
    fin = pole_from_phase(-gm1, value, omega)
    g1 = y("n1", "n1", F_DC)[0].real
    value, omega = y("n1", "n1", F_N1)
    c1 = (value + y("n1", "out", F_N1)[0]).imag / omega

    # Cc and Rc
    value, omega = y("n1", "out", F_MID)
    impedance = -1 / value
    rc = impedance.real
    cc = -1 / (omega * impedance.imag)

    # Stage 2
    gm2 = -y("n2", "n1", F_DC)[0].real
    g2 = y("n2", "n2", F_DC)[0].real
    value, omega = y("n2", "n2", F_MID)
    c2 = value.imag / omega
    value, omega = y("n2", "n1", F_HIGH)
    fm = pole_from_phase(-gm2, value, omega)

    # Stage 3
    gm3 = y("out", "n2", F_DC)[0].real
    go = y("out", "out", F_DC)[0].real

    def rest(frequency):
        value, omega = y("out", "out", frequency)
        return value + y("out", "n1", frequency)[0] - go, omega

    low, omega_low = rest(F_LOW)
    mid, omega_mid = rest(F_MID)
    high, omega_high = rest(F_HIGH)
    total = low.imag / omega_low
    co = high.imag / omega_high
    cb, rb = total - co, 0.0
    for _ in range(ITERATIONS):
        cb = (total - co) * (1 + (omega_low * rb * cb) ** 2)
        branch = mid - 1j * omega_mid * co
        if branch == 0:
            raise DataError("OUT admittance: no bias-line branch left at 10 MHz")
        rb = (1 / branch).real
        previous = co
        co = (high - series_rc(omega_high, cb, rb)).imag / omega_high
        if abs(co - previous) <= 1e-12 * abs(co):
            break
    else:
        raise DataError("OUT admittance: co, cb and rb do not settle")

    found = Blocks(gm1=gm1, fin=fin, g1=g1, c1=c1, cc=cc, rc=rc, gm2=gm2, g2=g2, c2=c2, fm=fm,
                   gm3=gm3, go=go, co=co, cb=cb, rb=rb)
    for name, value in vars(found).items():
        if not (math.isfinite(value) and value > 0):
            raise DataError(f"block figure {name} = {value:g}: not a positive number, "
                            "so the IP is not three gain stages with Cc and Rc at this point")
    return found


# HELD OPERATING POINT

def check_held(folder):
    """The holding sources of the blocks deck must carry no current: then the
    IP sits at the operating point of the closed loop."""
    path = os.path.join(folder, "model_held.txt")
    data = table.read_point(path)
    for port in PORTS:
        current = float(data.real(f"{port}_a")[0])
        if abs(current) > HELD_LIMIT_A:
            raise DataError(f"{path}: the source holding {port} carries {current:g} A, "
                            "so the blocks are not at the closed loop's operating point")


# STAGE-1 TRANSFER

def tail_current(vinn, current):
    """Half the swing of the stage-1 short-circuit current over a sweep that
    steers the whole tail current one way and then the other. The sweep may
    run either way, and the two ends may differ."""
    vinn = numpy.asarray(vinn, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if len(vinn) < MINIMUM_POINTS or numpy.any(numpy.diff(vinn) == 0):
        raise DataError("stage-1 transfer: too few points, or a repeated input voltage")
    order = numpy.argsort(vinn)
    vinn, current = vinn[order], current[order]
    if not (current.max() > 0 > current.min()):
        raise DataError("stage-1 transfer: the current does not change sign over the sweep")
    slope = numpy.abs(numpy.gradient(current, vinn))
    peak = slope.max()
    for end in (0, -1):
        if slope[end] > SATURATED * peak:
            raise DataError(f"stage-1 transfer: still {slope[end] / peak:.0%} of the peak slope at "
                            f"{vinn[end]:g} V, so the tail current is not all steered")
    return (current.max() - current.min()) / 2


def read_tail_current(folder):
    path = os.path.join(folder, "model_stage1.txt")
    data = table.read(path, MINIMUM_POINTS)
    return tail_current(data.scale, data.real("i_n1"))


# OPERATING POINT

@dataclass
class OperatingPoint:
    core_ua: float
    offset_mv: float
    n1_v: float
    n2_v: float
    out_v: float
    inp_v: float
    supply_ua: float


def read_operating_point(folder):
    path = os.path.join(folder, "model_op.txt")
    data = table.read_point(path)
    return OperatingPoint(**{name: float(data.real(name)[0]) for name in OperatingPoint.__dataclass_fields__})


# MODEL PARAMETERS

def parameters(found, itail, point, code):
    """Parameters of model/buffer.va from the block figures at one corner."""
    gain = found.a1 * found.a2 * found.a3
    # In unity gain the model gives v(OUT) - v(INP) = (vos A - v(INP)) / (1 + A).
    offset = point.out_v - point.inp_v
    vos = (offset * (1 + gain) + point.inp_v) / gain
    return {
        "gm1": found.gm1,
        "itail": itail,
        "vos": vos,
        "fin": found.fin,
        "r1": 1 / found.g1,
        "c1": found.c1,
        "a2": found.a2,
        "f2": found.f2,
        "fm": found.fm,
        "gm3": found.gm3,
        "ro": 1 / found.go,
        "co": found.co,
        "cb": found.cb,
        "rb": found.rb,
        "cc": found.cc,
        "runit": found.rc / rc_units(code),
        "iq": point.supply_ua * 1e-6,
    }


def model_card(values, name="buffer_fit"):
    """The .model line of the fitted model, for ngspice with the OSDI file loaded."""
    fields = " ".join(f"{key}={value:.9g}" for key, value in values.items())
    return f".model {name} buffer {fields}\n"


# LOOP GAIN OF THE FITTED ELEMENTS

def loop_gain(frequency, found, cload, rc=None):
    """Loop gain -v(OUT)/v(INN) of the model's small-signal circuit in the loop
    bench, with INN = OUT + 1 V: the model's own equations, solved in numpy."""
    rc = found.rc if rc is None else rc
    s = 2j * numpy.pi * numpy.asarray(frequency, dtype=float)
    stage1 = found.gm1 / (1 + s / (2 * numpy.pi * found.fin))
    section = found.a2 / ((1 + s / (2 * numpy.pi * found.f2)) * (1 + s / (2 * numpy.pi * found.fm)))
    branch = s * found.cc / (1 + s * rc * found.cc)
    bias = s * found.cb / (1 + s * found.rb * found.cb)
    n1 = found.g1 + s * found.c1 + branch
    out = found.go + s * (found.co + cload) + bias + branch
    # N1:  stage1 (vout + 1) = n1 v1 - branch vout
    # OUT: 0 = gm3 section v1 + out vout - branch v1
    determinant = n1 * out - (-branch - stage1) * (found.gm3 * section - branch)
    vout = (0 - (found.gm3 * section - branch) * stage1) / determinant
    return -vout / (vout + 1)
