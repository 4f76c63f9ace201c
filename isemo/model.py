"""ISEMO's model of errors and noise, with its parameters taken from block simulations.

The cell, as the model sees it:

    side currents   I_A(v) = I0 + i(v),   I_B(v) = I0 - i(v)       (the V-I's DC sweep)
    outputs         I(OUTP) = P(N2(I_A)) - N1(I_B)                   (the mirrors' DC sweeps)
                    I(OUTN) = P(N2(I_B)) - N1(I_A)
    differential    I_d(v)  = I(OUTP) - I(OUTN) = 2 Gm v + 2 a3 v^3 + ...

where N1 and N2 are the NMOS mirror's two outputs and P the PMOS mirror's, each a measured
transfer curve I_out(I_in) = I_in (1 + e(I_in)/100) with e the transfer error in percent. Gm and
the third-order coefficient a3 come from an odd polynomial fitted to I(OUTP)(v). THD is that of
I_d for a sine of amplitude A = 150 mV (300 mVpp differential), quasi-static: the 1 MHz signal
is far below every pole of the cell, so the curve's shape sets the harmonics.

Output resistance Rout is that of the NMOS and PMOS mirrors in parallel at 20 uA, from .ac.

Noise: the V-I's input-referred density S_vi(f), plus each side's mirror chain, whose output
noise current S_side(f) (NMOS out1 and the out2 -> PMOS chain of one side, as the differential
output sees them, correlated parts included) is referred to the input by the cell's 2 Gm:

    S_in(f) = S_vi(f) + 2 S_side(f) / (2 Gm)^2,    vn = sqrt(integral of S_in, 1 kHz..30 MHz)

and the dynamic range is DR = 20 log10((A / sqrt 2) / vn).

    python3 -m isemo.model      (the model bench: run by signoff as a command bench, with
                                 SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set)
"""

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid
from scipy.interpolate import CubicSpline

from isemo import measure

AMPLITUDE = 0.150          # V peak differential: 300 mVpp
F_SIGNAL = 1e6
BAND = (1e3, 30e6)
ROOT = Path(__file__).resolve().parents[1]


class ModelError(Exception):
    pass


# --- The model ---------------------------------------------------------------------------------

@dataclasses.dataclass
class Mirror:
    """A measured transfer curve I_out(I_in), from a DC sweep."""

    i_in: np.ndarray
    i_out: np.ndarray

    def __post_init__(self):
        if len(self.i_in) < 4 or np.any(np.diff(self.i_in) <= 0):
            raise ModelError("a mirror curve needs four or more rising input points")
        self._curve = CubicSpline(self.i_in, self.i_out)

    def __call__(self, current):
        current = np.asarray(current, float)
        if np.min(current) < self.i_in[0] or np.max(current) > self.i_in[-1]:
            raise ModelError(f"input current {np.min(current):.3g}..{np.max(current):.3g} A outside the sweep "
                             f"{self.i_in[0]:.3g}..{self.i_in[-1]:.3g} A")
        return self._curve(current)

    def error_pct(self, current):
        return 100 * (self(current) - current) / current


@dataclasses.dataclass
class Model:
    v: np.ndarray               # differential input of the V-I sweep, V
    i_a: np.ndarray             # side current A (rises with v), A
    i_b: np.ndarray             # side current B, A
    n1: Mirror
    n2: Mirror
    p: Mirror
    rout: float = math.nan      # Ohm, NMOS || PMOS at 20 uA
    noise_f: np.ndarray = None  # Hz
    s_vi: np.ndarray = None     # V^2/Hz, the V-I's input-referred density
    s_side: np.ndarray = None   # A^2/Hz, one side's mirror chain at the differential output

    def __post_init__(self):
        if len(self.v) < 5 or np.any(np.diff(self.v) <= 0):
            raise ModelError("the V-I sweep needs five or more rising input points")
        self._a = CubicSpline(self.v, self.i_a)
        self._b = CubicSpline(self.v, self.i_b)

    def outp(self, v):
        return self.p(self.n2(self._a(v))) - self.n1(self._b(v))

    def outn(self, v):
        return self.p(self.n2(self._b(v))) - self.n1(self._a(v))

    def differential(self, v):
        return self.outp(v) - self.outn(v)

    def polynomial(self, span=AMPLITUDE):
        """Gm and a3 (and a5) of I(OUTP) = c0 + Gm v + a2 v^2 + a3 v^3 + a4 v^4 + a5 v^5 over +-span."""
        v = np.linspace(-span, span, 201)
        coefficients = np.polynomial.polynomial.polyfit(v, self.outp(v), 5)
        return {"gm": coefficients[1], "a3": coefficients[3], "a5": coefficients[5]}

    def thd_db(self, amplitude=AMPLITUDE, periods=4, points=4096):
        """THD of I(OUTP) - I(OUTN) for v = A sin(wt), from the quasi-static curve."""
        t = np.arange(periods * points + 1) / (points * F_SIGNAL)
        v = amplitude * np.sin(2 * np.pi * F_SIGNAL * t)
        return measure.thd_db(t, self.differential(v), F_SIGNAL, periods)

    def noise_uv(self):
        """Input-referred rms noise over the band, in uV."""
        if self.noise_f is None:
            raise ModelError("the model has no noise densities")
        gm = self.polynomial()["gm"]
        s_in = self.s_vi + 2 * self.s_side / (2 * gm) ** 2
        if self.noise_f[0] > BAND[0] * 1.001 or self.noise_f[-1] < BAND[1]:
            raise ModelError("the noise densities do not span 1 kHz to 30 MHz")
        # log-log interpolation onto a fine grid that ends on the band's edges exactly
        f = np.geomspace(BAND[0], BAND[1], 4001)
        density = np.exp(np.interp(np.log(f), np.log(self.noise_f), np.log(s_in)))
        return math.sqrt(trapezoid(density, f)) * 1e6

    def dr_db(self):
        return 20 * math.log10(AMPLITUDE / math.sqrt(2) / (self.noise_uv() * 1e-6))


# --- Block simulations -----------------------------------------------------------------------

def subcircuit(path, name):
    """The text of `.subckt name ... .ends` in a file (so the deck gets no .include of cells)."""
    text = Path(path).read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
    if not found:
        raise ModelError(f"{path} has no subcircuit {name}")
    return found[0]


def run_deck(folder, name, body):
    """Run one ngspice deck in folder with the sign-off's header and netlist; fail on any error."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run the model through signoff")
    deck = folder / f"{name}.sp"
    deck.write_text(f"* ISEMO model: {name}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              timeout=900)
    text = log.read_text(errors="replace")
    if done.returncode or re.search(r"(?m)^(Error|ERROR)|fatal|aborted|singular matrix|Timestep too small", text):
        raise ModelError(f"the {name} simulation failed; see {log}")
    return text


BIAS = "vdd vdd 0 {vdd}\nxb vdd 0 vbp vbn isemo_bias\n"


def simulate_vi(folder):
    """The V-I's side currents against the differential input, into the NMOS mirrors' inputs."""
    body = BIAS + """
vcm cm 0 0.85
vd vd 0 0
einp inp cm vd 0 0.5
einn cm inn vd 0 0.5
xvi vdd 0 inp inn vbp vbn da db isemo_vi
vma da ina 0
vmb db inb 0
xna vdd 0 vbp vbn ina o1a o2a isemo_mirn
xnb vdd 0 vbp vbn inb o1b o2b isemo_mirn
vo1a o1a 0 0.85
vo1b o1b 0 0.85
vo2a o2a 0 {vdd - 0.35}
vo2b o2b 0 {vdd - 0.35}
.option reltol=1e-5 abstol=1e-13
.control
set num_threads=1
dc vd -0.25 0.25 0.01
wrdata vi.dat i(vma) i(vmb)
.endc
"""
    run_deck(folder, "vi", body)
    data = measure.read_wrdata(folder / "vi.dat")
    return data[:, 0], data[:, 1], data[:, 2]


def simulate_mirrors(folder):
    """Transfer curves of the NMOS mirror's two outputs and of the PMOS mirror, 1 to 60 uA."""
    body = BIAS + """
iin vdd in 20u
xn vdd 0 vbp vbn in o1 o2 isemo_mirn
vo1 o1 0 0.85
vo2 pin o2 0
xp2 vdd 0 vbp vbn pin po2 isemo_mirp
vpo2 po2 0 0.85
iinp pinp 0 20u
xp vdd 0 vbp vbn pinp po isemo_mirp
vpo po 0 0.85
.option reltol=1e-5 abstol=1e-14
.control
set num_threads=1
dc iin 1u 60u 1u
wrdata mirn.dat i(vo1) i(vo2)
dc iinp 1u 60u 1u
wrdata mirp.dat i(vpo)
.endc
"""
    run_deck(folder, "mirrors", body)
    n = measure.read_wrdata(folder / "mirn.dat")
    p = measure.read_wrdata(folder / "mirp.dat")
    # vo1's + node is OUT1, which sinks: ngspice gives its current as negative
    return Mirror(n[:, 0], -n[:, 1]), Mirror(n[:, 0], n[:, 2]), Mirror(p[:, 0], p[:, 1])


def simulate_rout(folder):
    """Rout of one output at 20 uA, 0.85 V: real part of .ac at 10 Hz.

    As at OP: one side's PMOS mirror (fed by its NMOS mirror's OUT2, whose OUT1 is held) in
    parallel with the other side's NMOS OUT1.
    """
    body = BIAS + """
iina vdd ina 20u
xna vdd 0 vbp vbn ina o1a o2a isemo_mirn
vo1a o1a 0 0.85
xpa vdd 0 vbp vbn o2a o1 isemo_mirp
iinb vdd inb 20u
xnb vdd 0 vbp vbn inb o1 o2b isemo_mirn
vo2b o2b 0 {vdd - 0.35}
vo1 o1 0 dc 0.85 ac 1
.control
set num_threads=1
ac lin 1 10 10
let r = 1 / abs(real(i(vo1)))
echo "rout_ohm = $&r"
.endc
"""
    text = run_deck(folder, "rout", body)
    found = re.search(r"rout_ohm = (\S+)", text)
    if not found:
        raise ModelError("the rout simulation printed no figure")
    return float(found[1])


def simulate_noise(folder):
    """The V-I's input-referred density, and one side's mirror chain at the differential output."""
    vi = BIAS + """
vcm cm 0 0.85
vid inp cm dc 0 ac 1
xvi vdd 0 inp cm vbp vbn da db isemo_vi
vda da 0 0.45
vdb db 0 0.45
hd nd 0 vda 1k
hb nb 0 vdb 1k
.control
set num_threads=1
noise v(nd, nb) vid dec 20 1k 31.7meg 1
setplot noise1
wrdata noise_vi.dat inoise_spectrum
.endc
"""
    side = BIAS + """
iin vdd in dc 20u ac 1
xn vdd 0 vbp vbn in o1 o2 isemo_mirn
xp vdd 0 vbp vbn o2 po isemo_mirp
vo1 o1 0 0.85
vpo po 0 0.85
* the side's share of I(OUTP) - I(OUTN): its PMOS output (into OP) and its NMOS out1 (from ON)
hs ns 0 vpo 1k
hs1 ns1 0 vo1 1k
.control
set num_threads=1
noise v(ns, ns1) iin dec 20 1k 31.7meg 1
setplot noise1
wrdata noise_side.dat onoise_spectrum
.endc
"""
    run_deck(folder, "noise_vi", vi)
    run_deck(folder, "noise_side", side)
    a = measure.read_wrdata(folder / "noise_vi.dat")
    b = measure.read_wrdata(folder / "noise_side.dat")
    if a.shape != b.shape or not np.allclose(a[:, 0], b[:, 0]):
        raise ModelError("the two noise runs have different frequency grids")
    return a[:, 0], a[:, 1] ** 2, (b[:, 1] / 1e3) ** 2


def transistor_thd(folder):
    """The whole cell's THD, from the same deck as the thd bench, at this corner."""
    deck = (ROOT / "benches" / "thd.sp").read_text()
    body = "\n".join(line for line in deck.split("\n")[1:] if not re.match(r"(?i)^\.(lib|include|end\b)", line))
    top = subcircuit(ROOT / "cells" / "isemo.spice", "isemo")
    fixtures = "\n".join(subcircuit(ROOT / "benches" / "isemo_load.spice", name) for name in ("isemo_load", "isemo_src", "isemo_ctl"))
    run_deck(folder, "thd", f"{top}\n{fixtures}\n{body}")
    data = measure.read_wrdata(folder / "thd.dat")
    return measure.thd_db(data[:, 0], data[:, 1] - data[:, 2], F_SIGNAL, 4)


def build(folder):
    folder = Path(folder)
    v, i_a, i_b = simulate_vi(folder)
    n1, n2, p = simulate_mirrors(folder)
    f, s_vi, s_side = simulate_noise(folder)
    return Model(v, i_a, i_b, n1, n2, p, rout=simulate_rout(folder), noise_f=f, s_vi=s_vi, s_side=s_side)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        model = build(folder)
        fit = model.polynomial()
        thd_model = model.thd_db()
        thd_tran = transistor_thd(folder)
        print(f"gm_us = {fit['gm'] * 1e6:.4f}")
        print(f"a3_ua_per_v3 = {fit['a3'] * 1e6:.4f}")
        for current in (2e-6, 20e-6, 50e-6):
            print(f"terr_n_pct_{current * 1e6:.0f}u = {model.n1.error_pct(current):.4f}")
            print(f"terr_p_pct_{current * 1e6:.0f}u = {model.p.error_pct(current):.4f}")
        print(f"rout_mohm = {model.rout / 1e6:.3f}")
        print(f"vn_model_uv = {model.noise_uv():.3f}")
        print(f"thd_model_db = {thd_model:.3f}")
        print(f"thd_transistor_db = {thd_tran:.3f}")
        print(f"thd_diff_db = {thd_model - thd_tran:.3f}")
        print(f"dr_db = {model.dr_db():.3f}")
    except (ModelError, measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"isemo.model: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
