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

Noise, input-referred at each frequency by the cell's gain at that frequency, as the noise
bench refers it: a V-I side current g(f) v (g(f) = |I(DA)| per volt of differential input, into
a mirror input) reaches the differential output through its side's mirror chain as T(f) g(f) v
(T: NMOS out1 and the out2 -> PMOS chain of one side, as the differential output sees them, 2 at
low frequency), so the cell's 2 Gm(f) = 2 T(f) g(f). A side's mirror noise reaches the output as
T(f) i_n, with i_n its noise current referred to its own input (density S_mir, correlated parts
of out1 and out2 included, the chain biased at the V-I's side current at zero input, as in the
cell at the same corner), and is referred to the differential input by that 2 Gm(f):

    S_in(f) = S_vi(f) + 2 S_mir(f) / (2 g(f))^2,    vn = sqrt(integral of S_in, 1 kHz..30 MHz)

S_vi is the V-I's own input-referred density, the 2 counts the two sides' uncorrelated chains.
The mirrors' T(f) (which peaks with their D1-G1 loops) acts on the signal and on their noise
alike and drops out; the V-I's g(f) (which rises with C_lead's phase advance) lifts the signal only, so
the mirror noise is divided by g(f), not by the low-frequency Gm / 2. Left out: the source's
two 100 Ohm series resistors and the series switches, 0.26% of the cell's output noise power (noise bench,
tt, schematic). The bias's noise reaches both sides alike and cancels in the differential
output (0.00% there); the side run's own bias copy gives 0.28% of that run's noise power (the
side run with a noise summary, by hand, tt, schematic), which the model keeps.
The dynamic range is DR = 20 log10((A / sqrt 2) / vn).

The bench also runs the whole cell's thd and noise decks (benches/thd.sp, benches/noise.sp) at
the same corner and prints each beside the model's figure: thd_transistor_db, thd_diff_db,
vn_transistor_uv (the noise deck's vn_uv) and vn_diff_pct = 100 (vn_model - vn_transistor) /
vn_transistor; vn_model_vi_uv and vn_model_mirrors_uv are the rms of S_in's two terms.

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
    s_mir: np.ndarray = None    # A^2/Hz, one side's mirror chain, referred to its input
    g_vi: np.ndarray = None     # S, g(f): the V-I's |I(DA)| per volt of differential input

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

    def noise_terms(self):
        """The two terms of S_in(f), V^2/Hz: the V-I's S_vi and the mirrors' 2 S_mir / (2 g)^2."""
        if self.noise_f is None or self.s_vi is None or self.s_mir is None or self.g_vi is None:
            raise ModelError("the model has no noise densities (f, S_vi, S_mir and g all needed)")
        f, s_vi, s_mir, g = (np.asarray(x, float) for x in (self.noise_f, self.s_vi, self.s_mir, self.g_vi))
        if not f.shape == s_vi.shape == s_mir.shape == g.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
            raise ModelError("the noise densities and g are not on one rising frequency grid")
        if not (np.all(np.isfinite(s_vi)) and np.all(np.isfinite(s_mir)) and np.all(np.isfinite(g))) \
                or np.any(s_vi < 0) or np.any(s_mir < 0) or np.any(g <= 0):
            raise ModelError("a noise density is negative or not finite, or g is not positive")
        if f[0] > BAND[0] * 1.001 or f[-1] < BAND[1]:
            raise ModelError("the noise densities do not span 1 kHz to 30 MHz")
        return {"vi": s_vi, "mirrors": 2 * s_mir / (2 * g) ** 2}

    def noise_uv(self, term=None):
        """Input-referred rms noise over the band, in uV: of S_in, or of one of its terms."""
        terms = self.noise_terms()
        s_in = terms[term] if term else terms["vi"] + terms["mirrors"]
        # log-log interpolation onto a fine grid that ends on the band's edges exactly
        f = np.geomspace(BAND[0], BAND[1], 4001)
        floor = np.finfo(float).tiny                 # a zero term stays zero through the log
        density = np.exp(np.interp(np.log(f), np.log(self.noise_f), np.log(np.maximum(s_in, floor))))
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


def simulate_noise(folder, i0):
    """The V-I's input-referred density and its g(f), and one side's mirror chain referred to its input,
    the chain biased at i0, the V-I's side current at zero input (as in the cell at this corner).

    Each .noise run writes its input-referred density and its output density: the V-I's output
    is 1 kOhm x (I(DA) - I(DB)) = 1 kOhm x 2 g(f) per volt of vid, so g = onoise / inoise / 2 kOhm.
    The side's input is the current source iin, so its inoise is the noise current at the NMOS
    mirror's input, in A/rtHz, referred by the side's own T(f).
    """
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
wrdata noise_vi.dat inoise_spectrum onoise_spectrum
.endc
"""
    if not 1e-6 <= i0 <= 60e-6:
        raise ModelError(f"the V-I's side current at zero input, {i0 * 1e6:.3g} uA, lies outside 1..60 uA")
    side = BIAS + f"iin vdd in dc {i0:.6e} ac 1\n" + """xn vdd 0 vbp vbn in o1 o2 isemo_mirn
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
wrdata noise_side.dat inoise_spectrum
.endc
"""
    run_deck(folder, "noise_vi", vi)
    run_deck(folder, "noise_side", side)
    a = measure.read_wrdata(folder / "noise_vi.dat")
    b = measure.read_wrdata(folder / "noise_side.dat")
    if a.shape != (len(b), 3) or b.shape[1] != 2 or not np.allclose(a[:, 0], b[:, 0]):
        raise ModelError("the two noise runs have different frequency grids or columns")
    return a[:, 0], a[:, 1] ** 2, b[:, 1] ** 2, vi_gain(a[:, 1], a[:, 2])


def quiescent(v, i_side):
    """A side's current at zero differential input, from the V-I sweep (which must hold v = 0)."""
    v, i_side = np.asarray(v, float), np.asarray(i_side, float)
    at = np.flatnonzero(np.abs(v) < 1e-9)
    if len(at) != 1:
        raise ModelError("the V-I sweep has no point at zero input")
    return float(i_side[at[0]])


def vi_gain(inoise, onoise, ohm=1e3):
    """g(f) of the V-I deck: its output density over its input-referred one is 2 g x ohm."""
    inoise, onoise = np.asarray(inoise, float), np.asarray(onoise, float)
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise ModelError("the V-I's noise densities hold a zero or a negative value: no gain to read")
    return onoise / inoise / (2 * ohm)


KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def kit_cells(text, netlist):
    """Subcircuits of the kit's standard cells that text uses and the netlist does not define,
    from the kit's SPICE library under PDK_ROOT (the fixtures' inverters, which the model's own
    cells need not use)."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(sky130_fd_sc_hd__\w+)", netlist))
    missing = sorted(set(re.findall(r"(?i)\b(sky130_fd_sc_hd__\w+)", text)) - defined)
    if not missing:
        return ""
    if not os.environ.get("PDK_ROOT"):
        raise ModelError(f"PDK_ROOT is not set: the kit's {', '.join(missing)} can't be read")
    library = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    if not library.is_file():
        raise ModelError(f"{library}: no such file")
    return "\n".join(subcircuit(library, name) for name in missing)


def whole_cell(folder, bench, text=None, name=None):
    """Run benches/BENCH.sp, the whole cell's deck, at this corner: its lines but the title,
    .lib, .include, .end and .param vdd (the header sets the corner's models and supply), after
    the top level, the bench's fixtures and the kit cells they use. text, where given, stands for
    the deck's own (a copy with one line changed), and name for the run's file names. Returns the log."""
    deck = text if text is not None else (ROOT / "benches" / f"{bench}.sp").read_text()
    body = "\n".join(line for line in deck.split("\n")[1:]
                     if not re.match(r"(?i)^\s*\.(lib|include|end\b|param\s+vdd\s*=)", line))
    top = subcircuit(ROOT / "cells" / "isemo.spice", "isemo")
    fixtures = "\n".join(subcircuit(ROOT / "benches" / "isemo_load.spice", name) for name in ("isemo_load", "isemo_src", "isemo_ctl"))
    netlist = Path(os.environ.get("SIGNOFF_NETLIST") or "")
    if not netlist.is_file():
        raise ModelError("SIGNOFF_NETLIST names no file: run the model through signoff")
    cells = kit_cells(fixtures, netlist.read_text())
    return run_deck(folder, name or bench, f"{top}\n{fixtures}\n{cells}\n{body}")


def transistor_thd(folder):
    """The whole cell's THD, from the same deck as the thd bench, at this corner."""
    whole_cell(folder, "thd")
    data = measure.read_wrdata(folder / "thd.dat")
    return measure.thd_db(data[:, 0], data[:, 1] - data[:, 2], F_SIGNAL, 4)


def transistor_noise(folder):
    """The whole cell's input-referred noise, vn_uv of the same deck as the noise bench, at this corner."""
    return printed(whole_cell(folder, "noise"), "vn_uv")


def printed(log, name):
    """The value a deck printed as `name = value`: exactly one, a finite number."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log)
    if len(found) != 1:
        raise ModelError(f"the deck printed {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise ModelError(f"the deck printed {name} = {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"the deck printed {name} = {found[0]}")
    return value


def diff_pct(model, transistor):
    """100 (model - transistor) / transistor."""
    if not transistor > 0 or not math.isfinite(model):
        raise ModelError(f"no difference of {model} against {transistor}: the transistors' figure must be positive")
    return 100 * (model - transistor) / transistor


def build(folder):
    folder = Path(folder)
    v, i_a, i_b = simulate_vi(folder)
    n1, n2, p = simulate_mirrors(folder)
    f, s_vi, s_mir, g_vi = simulate_noise(folder, quiescent(v, i_a))
    return Model(v, i_a, i_b, n1, n2, p, rout=simulate_rout(folder), noise_f=f, s_vi=s_vi, s_mir=s_mir, g_vi=g_vi)


THD_CURVE_MVPP = range(50, 625, 25)


def write_thd_curve(folder, model, thd_transistor):
    """thd_vs_amp.dat, the points of the THD plot (isemo/plots.py): the model's quasi-static THD
    at each amplitude of THD_CURVE_MVPP up to the last that the V-I sweep and the mirrors' current
    range cover (a comment line says where the curve ends and why), then the transistors' point
    at 300 mVpp. Rows: amplitude in mVpp differential, THD in dBc, source (model or transistor)."""
    lines = ["# THD of I(OUTP) - I(OUTN) against input amplitude, written by python3 -m isemo.model",
             "# amplitude_mvpp thd_db source"]
    for mvpp in THD_CURVE_MVPP:
        try:
            if mvpp / 2000 > min(-model.v[0], model.v[-1]):
                raise ModelError(f"{mvpp / 2000:.3f} V peak lies outside the V-I sweep")
            lines.append(f"{mvpp} {model.thd_db(mvpp / 2000):.4f} model")
        except ModelError as error:
            lines.append(f"# the model's curve ends below {mvpp} mVpp: {error}")
            break
    lines.append(f"{2000 * AMPLITUDE:.0f} {thd_transistor:.4f} transistor")
    (Path(folder) / "thd_vs_amp.dat").write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        model = build(folder)
        fit = model.polynomial()
        thd_model = model.thd_db()
        thd_tran = transistor_thd(folder)
        vn_model, vn_tran = model.noise_uv(), transistor_noise(folder)
        print(f"gm_us = {fit['gm'] * 1e6:.4f}")
        print(f"a3_ua_per_v3 = {fit['a3'] * 1e6:.4f}")
        for current in (2e-6, 20e-6, 50e-6):
            print(f"terr_n_pct_{current * 1e6:.0f}u = {model.n1.error_pct(current):.4f}")
            print(f"terr_p_pct_{current * 1e6:.0f}u = {model.p.error_pct(current):.4f}")
        print(f"rout_mohm = {model.rout / 1e6:.3f}")
        print(f"vn_model_uv = {vn_model:.3f}")
        print(f"vn_model_vi_uv = {model.noise_uv('vi'):.3f}")
        print(f"vn_model_mirrors_uv = {model.noise_uv('mirrors'):.3f}")
        print(f"vn_transistor_uv = {vn_tran:.3f}")
        print(f"vn_diff_pct = {diff_pct(vn_model, vn_tran):.3f}")
        print(f"thd_model_db = {thd_model:.3f}")
        print(f"thd_transistor_db = {thd_tran:.3f}")
        print(f"thd_diff_db = {thd_model - thd_tran:.3f}")
        print(f"dr_db = {model.dr_db():.3f}")
        write_thd_curve(folder, model, thd_tran)
    except (ModelError, measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"isemo.model: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
