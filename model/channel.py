"""10 m coax test channel: RLGC model in scikit-rf and its SPICE view.

The cable is 10 m of 50 ohm coax with solid PE dielectric, cut at 2 m and 7 m
by inline connectors (15 mm of 45 ohm each).  Conductor loss uses the causal
skin form Rdc*sqrt(1 + j*f/f_skin), which is Rdc at DC and grows as sqrt(f)
above f_skin.  Dielectric loss uses a wideband Debye (Djordjevic-Sarkar)
permittivity, so the loss tangent is flat over the band and S21 stays causal.

The SPICE view is unilateral: 50 ohm at the near end, a vector fit of S21 less
its bulk delay as a Norton source behind 50 ohm, then a lossless T line.  A
reflection from the pad is absorbed there instead of coming back off the
connectors.  That echo is about -39 dB at worst, because |S22| of the cable
stays below -26 dB up to 8 GHz and the pad returns at most -12 dB.
"""

import argparse
import functools
import os
import subprocess
import warnings
from pathlib import Path

import numpy as np
import skrf
from skrf.vectorFitting import VectorFitting

from model import measure

SPEED_OF_LIGHT = 299792458.0
Z_REF = 50.0

# cable
Z_CABLE = 50.0
EPS_CABLE = 2.25            # solid PE, at the reference frequency below
F_EPS_REF = 1e9
RDC_25 = 0.12               # ohm/m, inner and outer conductor together
RSKIN_25 = 1.919e-4         # ohm/m/sqrt(Hz), 12.1 ohm/m at 4 GHz
TAN_DELTA = 7.26e-4
COPPER_TCR = 3.93e-3        # 1/K at 25 C

# Skin resistance goes as sqrt(rho), so it takes half the copper coefficient.
# RSKIN_25 and TAN_DELTA were solved together so that these coefficients put
# the 4 GHz loss at 13.25 dB at -40 C and 16.25 dB at 105 C.
RDC_TC = COPPER_TCR
RSKIN_TC = COPPER_TCR / 2

# Debye band edges of the dielectric model, in decades of Hz
DEBYE_LOW = 4
DEBYE_HIGH = 12

# layout: (length m, z0 ohm, eps_r, lossy)
CONNECTOR = (0.015, 45.0, 2.1, False)
SECTIONS = (
    (2.0, Z_CABLE, EPS_CABLE, True),
    CONNECTOR,
    (5.0, Z_CABLE, EPS_CABLE, True),
    CONNECTOR,
    (3.0, Z_CABLE, EPS_CABLE, True),
)

TEMP_MIN = -40.0
TEMP_MAX = 105.0

# The bulk delay is the phase delay at this frequency, well above the fitted
# band, so that the remainder is causal and smooth where it is fitted.
F_DELAY = 100e9

# fit
FIT_FREQS = np.concatenate([[0.0], np.geomspace(1e6, 40e9, 400)])
CHECK_FREQS = np.linspace(0.0, 20e9, 2001)
FIT_ORDERS = ((4, 5), (6, 5), (4, 6), (5, 5), (8, 4))
LANE_DELAY = 0.5e-9


def _check_temp(temp_c):
    temp_c = float(temp_c)
    if not TEMP_MIN <= temp_c <= TEMP_MAX:
        raise ValueError(f"channel temperature {temp_c} C is outside {TEMP_MIN:g} to {TEMP_MAX:g} C")
    return temp_c


def conductor(temp_c):
    """Return (Rdc ohm/m, Rskin ohm/m/sqrt(Hz)) at temp_c."""
    temp_c = _check_temp(temp_c)
    return (RDC_25 * (1 + RDC_TC * (temp_c - 25.0)),
            RSKIN_25 * (1 + RSKIN_TC * (temp_c - 25.0)))


def permittivity(freqs_hz, eps_r, tan_delta):
    """Wideband Debye permittivity, eps_r*(1 - j*tan_delta) at F_EPS_REF."""
    omega = 2 * np.pi * np.asarray(freqs_hz, dtype=float)
    omega_low = 2 * np.pi * 10.0**DEBYE_LOW
    omega_high = 2 * np.pi * 10.0**DEBYE_HIGH

    def shape(w):
        return np.log10((omega_high + 1j * w) / (omega_low + 1j * w))

    ref = shape(2 * np.pi * F_EPS_REF)
    slope = -eps_r * tan_delta / ref.imag
    eps_inf = eps_r - slope * ref.real
    return eps_inf + slope * shape(omega)


def line_params(freqs_hz, z0, eps_r, rdc=0.0, rskin=0.0, tan_delta=0.0):
    """Per-unit-length series impedance and shunt admittance of one line."""
    f = np.asarray(freqs_hz, dtype=float)
    omega = 2 * np.pi * f
    inductance = z0 * np.sqrt(eps_r) / SPEED_OF_LIGHT
    capacitance = np.sqrt(eps_r) / (z0 * SPEED_OF_LIGHT)
    z = 1j * omega * inductance
    if rdc > 0:
        f_skin = rdc**2 / (2 * rskin**2) if rskin > 0 else np.inf
        z = z + rdc * np.sqrt(1 + 1j * f / f_skin)
    y = 1j * omega * capacitance * permittivity(f, eps_r, tan_delta) / eps_r
    return z, y


def line_abcd(freqs_hz, length, z0, eps_r, rdc=0.0, rskin=0.0, tan_delta=0.0):
    """ABCD matrices of a uniform line, shape (n, 2, 2).  freqs_hz must be > 0."""
    z, y = line_params(freqs_hz, z0, eps_r, rdc, rskin, tan_delta)
    gamma = np.sqrt(z * y)
    zc = np.sqrt(z / y)
    cosh = np.cosh(gamma * length)
    sinh = np.sinh(gamma * length)
    abcd = np.empty((len(z), 2, 2), dtype=complex)
    abcd[:, 0, 0] = cosh
    abcd[:, 0, 1] = zc * sinh
    abcd[:, 1, 0] = sinh / zc
    abcd[:, 1, 1] = cosh
    return abcd


def _section_args(section, temp_c):
    length, z0, eps_r, lossy = section
    if not lossy:
        return length, z0, eps_r, 0.0, 0.0, 0.0
    rdc, rskin = conductor(temp_c)
    return length, z0, eps_r, rdc, rskin, TAN_DELTA


def _eval_freqs(freqs_hz):
    # DC itself divides by zero in Z/Y, and 1 Hz is DC for every purpose here
    return np.maximum(np.asarray(freqs_hz, dtype=float), 1.0)


def coax_abcd(temp_c, freqs_hz):
    temp_c = _check_temp(temp_c)
    f = _eval_freqs(freqs_hz)
    total = np.broadcast_to(np.eye(2, dtype=complex), (len(f), 2, 2))
    for section in SECTIONS:
        length, z0, eps_r, rdc, rskin, tan_delta = _section_args(section, temp_c)
        total = total @ line_abcd(f, length, z0, eps_r, rdc, rskin, tan_delta)
    return total


def coax_network(temp_c, freqs_hz):
    """The whole channel as a 2-port skrf.Network, 50 ohm reference, port 1 at the driver."""
    freqs_hz = np.atleast_1d(np.asarray(freqs_hz, dtype=float))
    s = skrf.network.a2s(coax_abcd(temp_c, freqs_hz), Z_REF)
    frequency = skrf.Frequency.from_f(freqs_hz, unit="hz")
    return skrf.Network(frequency=frequency, s=s, z0=Z_REF, name=f"coax_{temp_c:g}C")


def s21(temp_c, freqs_hz):
    abcd = coax_abcd(temp_c, np.atleast_1d(freqs_hz))
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return 2.0 / (a + b / Z_REF + c * Z_REF + d)


def loss_db(temp_c, f_hz=4e9):
    """|S21| at f_hz as a positive loss in dB."""
    return float(-20 * np.log10(np.abs(s21(temp_c, [f_hz])[0])))


def bulk_delay_s(temp_c):
    """Phase delay of cable and connectors at F_DELAY, taken out of the fit."""
    temp_c = _check_temp(temp_c)
    omega = 2 * np.pi * F_DELAY
    delay = 0.0
    for section in SECTIONS:
        length, z0, eps_r, rdc, rskin, tan_delta = _section_args(section, temp_c)
        z, y = line_params([F_DELAY], z0, eps_r, rdc, rskin, tan_delta)
        delay += length * np.sqrt(z * y)[0].imag / omega
    return float(delay)


class Fit:
    """Rational fit of S21 with the bulk delay removed: sum of r/(s - p)."""

    def __init__(self, temp_c, poles, residues, delay, worst_error):
        self.temp_c = temp_c
        self.poles = poles
        self.residues = residues
        self.delay = delay
        self.worst_error = worst_error

    @property
    def order(self):
        return int(sum(1 if p.imag == 0 else 2 for p in self.poles))

    def response(self, freqs_hz):
        s = 2j * np.pi * np.asarray(freqs_hz, dtype=float)
        h = np.zeros(s.shape, dtype=complex)
        for pole, residue in zip(self.poles, self.residues):
            h += residue / (s - pole)
            if pole.imag != 0:
                h += np.conj(residue) / (s - np.conj(pole))
        return h


def _vector_fit(network, n_real, n_complex):
    fitter = VectorFitting(network)
    fitter.max_iterations = 200
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fitter.vector_fit(n_poles_real=n_real, n_poles_cmplx=n_complex, init_pole_spacing="log",
                          parameter_type="s", fit_constant=False, enforce_dc=True)
    return fitter.poles.copy(), fitter.residues[0].copy()


@functools.lru_cache(maxsize=32)
def fit_s21(temp_c):
    """Vector fit of S21 without its bulk delay; the best of FIT_ORDERS on CHECK_FREQS."""
    temp_c = _check_temp(temp_c)
    delay = bulk_delay_s(temp_c)

    def residual(freqs):
        return s21(temp_c, freqs) * np.exp(2j * np.pi * _eval_freqs(freqs) * delay)

    target = residual(FIT_FREQS)
    network = skrf.Network(frequency=skrf.Frequency.from_f(FIT_FREQS, unit="hz"),
                           s=target.reshape(-1, 1, 1), z0=Z_REF)
    check = residual(CHECK_FREQS)

    best = None
    for n_real, n_complex in FIT_ORDERS:
        poles, residues = _vector_fit(network, n_real, n_complex)
        if np.any(poles.real >= 0):
            continue
        fit = Fit(temp_c, poles, residues, delay, 0.0)
        fit.worst_error = float(np.max(np.abs(fit.response(CHECK_FREQS) - check)))
        if best is None or fit.worst_error < best.worst_error:
            best = fit
    if best is None:
        raise RuntimeError(f"no stable vector fit of the channel at {temp_c:g} C")
    return best


def _num(value):
    return f"{value:.9e}"


def spice_channel(temp_c, delay="bulk"):
    """Text of `.subckt coax_channel near far`, reference node 0.

    delay is "bulk" for the whole delay of the cable, or the T line's delay in
    seconds (the lane uses 0.5e-9)."""
    fit = fit_s21(temp_c)
    if isinstance(delay, str):
        if delay != "bulk":
            raise ValueError(f"delay must be 'bulk' or seconds, not {delay!r}")
        t_line = fit.delay
    else:
        t_line = float(delay)
    if not t_line > 0:
        raise ValueError(f"T line delay must be positive, not {t_line}")

    # States are scaled to unity DC gain on 1 pF, so every conductance sits
    # near |p|*1p and the node voltages stay near the input's size.
    cap = 1e-12
    lines = [
        f"* coax channel at {fit.temp_c:g} C, loss {loss_db(fit.temp_c):.3f} dB at 4 GHz",
        f"* vector fit of S21 less {fit.delay * 1e9:.4f} ns bulk delay, order {fit.order}, "
        f"worst deviation {fit.worst_error:.2e} to 20 GHz; T line {t_line * 1e9:.4f} ns",
        ".subckt coax_channel near far",
        "Rnear near 0 50",
    ]
    outputs = []
    for k, (pole, residue) in enumerate(zip(fit.poles, fit.residues), start=1):
        radius = abs(pole)
        if pole.imag == 0:
            node = f"x{k}"
            lines += [
                f"Gin{k} 0 {node} near 0 {_num(radius * cap)}",
                f"C{k} {node} 0 1p",
                f"R{k} {node} 0 {_num(1 / (radius * cap))}",
            ]
            outputs.append((node, residue.real / radius))
        else:
            # z = re + j*im obeys z' = p*z + |p|*u, split into two real states
            real, imag = f"x{k}r", f"x{k}i"
            sigma, omega = pole.real, pole.imag
            lines += [
                f"Gin{k} 0 {real} near 0 {_num(radius * cap)}",
                f"C{k}r {real} 0 1p",
                f"R{k}r {real} 0 {_num(-1 / (sigma * cap))}",
                f"Gx{k}r {real} 0 {imag} 0 {_num(omega * cap)}",
                f"C{k}i {imag} 0 1p",
                f"R{k}i {imag} 0 {_num(-1 / (sigma * cap))}",
                f"Gx{k}i 0 {imag} {real} 0 {_num(omega * cap)}",
            ]
            outputs.append((real, 2 * residue.real / radius))
            outputs.append((imag, -2 * residue.imag / radius))

    lines.append("* Norton output, 2*H*v(near) behind 50 ohm")
    for index, (node, gain) in enumerate(outputs, start=1):
        lines.append(f"Gout{index} 0 out {node} 0 {_num(2 * gain / Z_REF)}")
    lines += [
        "Rout out 0 50",
        f"Tbulk out 0 far 0 z0=50 td={_num(t_line)} rel=10",
        ".ends coax_channel",
    ]
    return "\n".join(lines) + "\n"


# AC bench

SPICEINIT = (
    "set num_threads=1\n"
    "set ng_nomodcheck\n"
    "osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n"
)


def write_spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = SPICEINIT.replace("/opt/pdk", pdk)
    Path(folder, ".spiceinit").write_text(text)


def ac_deck(temp_c, data_file, extra=""):
    """S21 deck: 1 V AC behind 50 ohm into the channel, 50 ohm load, whole bulk delay."""
    return "\n".join([
        f"coax channel S21 at {float(temp_c):g} C",
        extra,
        spice_channel(temp_c, "bulk"),
        "Vport src 0 dc 0 ac 1",
        "Rport src near 50",
        "Xchannel near far coax_channel",
        "Rload far 0 50",
        ".control",
        "ac lin 81 0 8e9",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} v(far)",
        ".endc",
        ".end",
        "",
    ])


def read_ac_data(path, name="v(far)"):
    """Frequencies and the complex vector name from an ngspice wrdata file."""
    vectors = measure.read_wrdata(path)
    freqs = measure.vector(vectors, "frequency", str(path))
    values = measure.vector(vectors, name, str(path))
    if not np.iscomplexobj(values):
        raise measure.MeasureError(f"{path}: {name} has no imaginary column, so it is not AC data")
    return freqs, values


def loss_from_ac(freqs, v_far, f_hz=4e9):
    """Loss in dB at f_hz from v(far) with 1 V behind 50 ohm at the near end."""
    hits = np.flatnonzero(np.isclose(freqs, f_hz, rtol=1e-9, atol=0))
    if hits.size == 0:
        raise measure.MeasureError(f"no AC point at {f_hz:g} Hz")
    gain = abs(2 * v_far[hits[0]])
    if not np.isfinite(gain) or gain <= 0:
        raise measure.MeasureError(f"S21 at {f_hz:g} Hz is {gain}")
    return float(-20 * np.log10(gain))


def run_ngspice(deck_text, folder, name="channel"):
    """Run a deck in batch in folder; raise RuntimeError with the log's tail on failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.is_file() else ""
    failed = result.returncode != 0 or any(
        marker in text.lower() for marker in ("error:", "simulation(s) aborted", "doanalyses: "))
    if failed:
        tail = "\n".join((text + result.stderr).splitlines()[-15:])
        raise RuntimeError(f"ngspice failed on {deck} (exit {result.returncode}):\n{tail}")
    return log


def spice_loss_db(temp_c, folder, extra=""):
    """Loss of the SPICE channel at 4 GHz from an ngspice AC run in folder."""
    data = Path(folder) / "s21.dat"
    if data.exists():
        data.unlink()
    run_ngspice(ac_deck(temp_c, data.name, extra), folder)
    return loss_from_ac(*read_ac_data(data))


# time domain reference

def far_end_waveform(temp_c, v_open, dt, delay=LANE_DELAY):
    """Far-end voltage into 50 ohm for a driver with open-circuit samples v_open behind 50 ohm.

    Uses S21 of the RLGC model by FFT, with the bulk delay replaced by delay.
    v_open must start and end at the same level, with enough settled time after
    the last edge for the channel's tail to decay."""
    v_open = np.asarray(v_open, dtype=float)
    n = len(v_open)
    base = v_open[0]
    freqs = np.fft.rfftfreq(n, dt)
    h = s21(temp_c, freqs) * np.exp(2j * np.pi * _eval_freqs(freqs) * (bulk_delay_s(temp_c) - delay))
    dc_gain = float(s21(temp_c, [0.0])[0].real)
    h[0] = dc_gain
    spectrum = np.fft.rfft((v_open - base) / 2)
    return np.fft.irfft(spectrum * h, n) + base / 2 * dc_gain


# plot

GENERATOR = "generated by python -m model.channel --plot doc/plots/channel_loss.png"


def plot_loss(path):
    """Write |S21| at -40 C and 105 C from 10 MHz to 10 GHz to path (generated file)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freqs = np.geomspace(10e6, 10e9, 400)
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for temp_c, color in ((TEMP_MIN, "tab:blue"), (TEMP_MAX, "tab:red")):
        ax.semilogx(freqs, 20 * np.log10(np.abs(s21(temp_c, freqs))), color=color, label=f"{temp_c:g} C")
        loss = loss_db(temp_c)
        ax.plot([4e9], [-loss], "o", color=color)
        ax.annotate(f"{loss:.2f} dB loss", (4e9, -loss), textcoords="offset points", xytext=(-80, -4),
                    color=color, fontsize=8)
    ax.axvline(4e9, color="grey", linewidth=0.6, linestyle=":")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|S21| (dB)")
    ax.set_title("10 m coax with two connectors, scikit-rf model", fontsize=9)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=8)
    fig.text(0.99, 0.01, GENERATOR, ha="right", va="bottom", fontsize=6, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, metadata={"Description": f"Generated file: {GENERATOR}"})
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="coax test channel")
    parser.add_argument("--plot", metavar="PATH", help="write the loss plot (doc/plots/channel_loss.png)")
    parser.add_argument("--spice", metavar="TEMP", type=float, help="print the SPICE channel at TEMP C")
    parser.add_argument("--delay", default="bulk", help="T line delay in seconds, or bulk")
    args = parser.parse_args(argv)
    if args.plot:
        plot_loss(args.plot)
    if args.spice is not None:
        delay = args.delay if args.delay == "bulk" else float(args.delay)
        print(spice_channel(args.spice, delay), end="")
    if not args.plot and args.spice is None:
        for temp_c in (TEMP_MIN, 25.0, TEMP_MAX):
            fit = fit_s21(temp_c)
            print(f"{temp_c:6.1f} C  loss {loss_db(temp_c):.3f} dB  bulk delay {bulk_delay_s(temp_c) * 1e9:.4f} ns"
                  f"  fit order {fit.order}  worst error {fit.worst_error:.2e}")


if __name__ == "__main__":
    main()
