"""Large-signal pattern response of the lane, its eyes, and the statistical eye."""

import numpy as np
from scipy.special import erfcinv

from model import channel, driver, pulse
from model.measure import MeasureError, conditional_eye

# np.interp's own checks cost several times its work on the stage model's few points a step,
# so the time loop calls its compiled core, which gives the same numbers
try:
    from numpy._core.multiarray import interp as _interp
except ImportError:
    _interp = np.interp

UI = 125e-12
N_BITS = 127
SAMPLES_PER_UI = 64
LANE_DELAY = 0.5e-9            # the lane deck's T line
Z_LINE = 50.0
BER_TARGET = 1e-12
NOISE_V_RMS = 0.8e-3
JITTER_S_RMS = 1e-12


class ModelError(MeasureError):
    pass


# Channel

def lane_channel(freq, temp_c, delay=LANE_DELAY):
    """Open-circuit driver voltage to the Thevenin voltage behind 50 ohm at the line's far end.

    This is the SPICE view of model/channel.py, the fit less its bulk delay and a
    T line of delay, exactly as the lane deck has it.
    """
    fit = channel.fit_s21(float(temp_c))
    # the near end's 50 ohm halves the driver; the Norton source doubles it back
    return fit.response(freq) * np.exp(-2j * np.pi * np.asarray(freq) * delay)


def long_cable_scale(loss_db, temp_c=channel.TEMP_MAX, f_hz=4e9):
    """Length factor of the same cable and connectors that loses loss_db at f_hz."""
    low, high = 0.5, 4.0
    for _ in range(60):
        mid = 0.5 * (low + high)
        if scaled_loss_db(mid, temp_c, f_hz) < loss_db:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def _scaled_s21(scale, temp_c, freq):
    f = np.maximum(np.asarray(freq, dtype=float), 1.0)
    total = np.broadcast_to(np.eye(2, dtype=complex), (f.size, 2, 2))
    for section in channel.SECTIONS:
        length, z0, eps_r, rdc, rskin, tan_delta = channel._section_args(section, temp_c)
        # only the coax stretches; the connectors stay 15 mm
        if section[3]:
            length *= scale
        total = total @ channel.line_abcd(f, length, z0, eps_r, rdc, rskin, tan_delta)
    a, b, c, d = total[:, 0, 0], total[:, 0, 1], total[:, 1, 0], total[:, 1, 1]
    return 2.0 / (a + b / Z_LINE + c * Z_LINE + d)


def scaled_loss_db(scale, temp_c, f_hz=4e9):
    return float(-20 * np.log10(abs(_scaled_s21(scale, temp_c, [f_hz])[0])))


def _scaled_delay(scale, temp_c):
    omega = 2 * np.pi * channel.F_DELAY
    delay = 0.0
    for section in channel.SECTIONS:
        length, z0, eps_r, rdc, rskin, tan_delta = channel._section_args(section, temp_c)
        if section[3]:
            length *= scale
        z, y = channel.line_params([channel.F_DELAY], z0, eps_r, rdc, rskin, tan_delta)
        delay += length * np.sqrt(z * y)[0].imag / omega
    return float(delay)


def long_channel(freq, temp_c, loss_db=19.0, delay=LANE_DELAY):
    """Driver to far-end Thevenin transfer of a longer cable of the same kind, lengthened so that
    it loses loss_db at 4 GHz at 105 C, from the RLGC model with its bulk delay replaced by delay."""
    scale = long_cable_scale(loss_db)
    s = _scaled_s21(scale, temp_c, freq)
    return s * np.exp(2j * np.pi * np.asarray(freq) * (_scaled_delay(scale, temp_c) - delay))


# Periodic filtering

def harmonic_index(freq, n_samples, period):
    f0 = 1.0 / period
    k = np.rint(np.asarray(freq) / f0).astype(int)
    if k.size == 0 or np.any(np.abs(freq - k * f0) > 1e-6 * f0) or k[0] != 1 or np.any(np.diff(k) != 1):
        raise ModelError("transfers must be given at the pattern harmonics 1, 2, 3, ...")
    if k[-1] >= n_samples // 2 + 1:
        raise ModelError("more harmonics than the time grid holds")
    return k


def periodic_filter(v, freq, h, period, dc_gain=0.0):
    """One period of the steady-state response of h to the periodic signal v.

    h is given at the harmonics k f0 (k = 1..K); harmonics above K are dropped
    and the mean goes through dc_gain.
    """
    v = np.asarray(v, dtype=float)
    k = harmonic_index(freq, v.size, period)
    spectrum = np.fft.rfft(v)
    out = np.zeros_like(spectrum)
    out[0] = spectrum[0] * dc_gain
    out[k] = spectrum[k] * np.asarray(h)
    return np.fft.irfft(out, n=v.size)


# Static nonlinearity

class Static:
    """A stage's DC transfer, taken about its balanced point and scaled to unit small-signal gain.

    N(w) = F(w / g) - F(0), with g = F'(0), so that small signals pass through
    unchanged and the offset at zero input (what the trims remove) is left out.
    Inputs past the sweep hold the end values.
    """

    def __init__(self, x, y, span=0.01):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape or x.size < 5:
            raise ModelError("DC transfer needs matching sweeps of at least five points")
        if not np.all(np.isfinite(y)) or np.any(np.diff(x) <= 0):
            raise ModelError("DC transfer must be finite and swept upwards")
        if x[0] >= 0 or x[-1] <= 0:
            raise ModelError("DC sweep must cross zero input")
        near = np.abs(x) <= span + 1e-12
        if np.count_nonzero(near) < 3:
            raise ModelError("DC sweep has too few points around zero")
        self.gain = float(np.polyfit(x[near], y[near], 1)[0])
        if not self.gain > 0:
            raise ModelError(f"DC transfer has no positive gain at zero ({self.gain:g})")
        self.x = x
        self.y = y - float(np.interp(0.0, x, y))

    def __call__(self, w):
        return np.interp(np.asarray(w, dtype=float) / self.gain, self.x, self.y)


class Linear:
    gain = 1.0

    def __call__(self, w):
        return np.asarray(w, dtype=float)


# Stage model

class CmlStage:
    """One CTLE stage as four nodes (two sources, two drains) around the kit's devices, tabulated
    from this run's DC sweeps. c_source, c_out and the input device's c_gs and c_gd stand for the
    parasitics and are fitted to the AC run."""

    def __init__(self, stage, c_source, c_out, c_gs=0.0, c_gd=0.0):
        self.vdd = float(stage["vdd"])
        self.vbn = float(stage["vbn"])
        self.r_load = float(stage["r_load"])
        self.r_source = float(stage["r_source"])
        self.c_units = np.asarray(stage["c_units"], dtype=float)
        self.grid = np.asarray(stage["device_grid"], dtype=float)
        self.table = np.asarray(stage["device_table"], dtype=float)
        self.tail_v = np.asarray(stage["tail_v"], dtype=float)
        self.tail_i = np.asarray(stage["tail_i"], dtype=float)
        self.c_source = float(c_source)
        self.c_out = float(c_out)
        self.c_gs = float(c_gs)
        self.c_gd = float(c_gd)
        self.step = self.grid[1] - self.grid[0]

    def source_cap(self, codes):
        """Source capacitance a side: thermometer line i switches unit i in when i < code."""
        codes = np.atleast_1d(codes)
        if np.any((codes < 0) | (codes > self.c_units.size)):
            raise ModelError(f"CTLE code outside 0..{self.c_units.size}")
        on = np.arange(self.c_units.size)[None, :] < codes[:, None]
        return on @ self.c_units + self.c_source

    def device(self, vgs, vds):
        x = np.clip((vgs - self.grid[0]) / self.step, 0, self.grid.size - 1.000001)
        y = np.clip((vds - self.grid[0]) / self.step, 0, self.grid.size - 1.000001)
        i, j = x.astype(int), y.astype(int)
        fx, fy = x - i, y - j
        t = self.table
        return ((t[i, j] * (1 - fx) + t[i + 1, j] * fx) * (1 - fy)
                + (t[i, j + 1] * (1 - fx) + t[i + 1, j + 1] * fx) * fy)

    def tail(self, v):
        return np.interp(v, self.tail_v, self.tail_i)

    def currents(self, state, gp, gn):
        """Current into each node (sp, sn, outn, outp) from the devices and resistors."""
        sp, sn, on, op = state
        both = self.device(np.concatenate((gp - sp, gn - sn)), np.concatenate((on - sp, op - sn)))
        tails = np.interp(np.concatenate((sp, sn)), self.tail_v, self.tail_i)
        n = sp.shape[0]
        ia, ib = both[:n], both[n:]
        across = (sp - sn) / self.r_source
        return np.array([ia - tails[:n] - across, ib - tails[n:] + across,
                         (self.vdd - on) / self.r_load - ia, (self.vdd - op) / self.r_load - ib])

    def derivative(self, state, gp, gn, c_src, dgp=0.0, dgn=0.0):
        """Node slopes; the gates couple into the sources through c_gs and into the drains through c_gd."""
        i = self.currents(state, gp, gn)
        c_s = c_src + self.c_gs
        c_d = self.c_out + self.c_gd
        return np.array([(i[0] + self.c_gs * dgp) / c_s, (i[1] + self.c_gs * dgn) / c_s,
                         (i[2] + self.c_gd * dgp) / c_d, (i[3] + self.c_gd * dgn) / c_d])

    def operating_point(self, gp, gn):
        """Node voltages with gp and gn held (1-D arrays of equal length), by Newton's method."""
        gp, gn = np.broadcast_arrays(np.atleast_1d(np.asarray(gp, dtype=float)),
                                     np.atleast_1d(np.asarray(gn, dtype=float)))
        state = np.array([0.25 + 0 * gp, 0.25 + 0 * gp, 0.5 + 0 * gp, 0.5 + 0 * gp])
        for _ in range(80):
            f = self.currents(state, gp, gn)
            jac = np.empty((gp.size, 4, 4))
            for k in range(4):
                bumped = state.copy()
                bumped[k] += 1e-6
                jac[:, :, k] = ((self.currents(bumped, gp, gn) - f) / 1e-6).T
            move = np.linalg.solve(jac, -f.T[..., None])[..., 0].T
            state = state + np.clip(move, -0.05, 0.05)
            if np.max(np.abs(move)) < 1e-10:
                return state
        raise ModelError("stage model found no operating point")

    def linearised(self, gp0, gn0):
        """Conductances at the operating point with gp0 and gn0 held: node to node (a) and
        gate to node (b). They hold no capacitance, so a fit of the capacitances reuses them."""
        gp0 = np.atleast_1d(np.asarray(gp0, dtype=float))
        gn0 = np.atleast_1d(np.asarray(gn0, dtype=float))
        x0 = self.operating_point(gp0, gn0)
        f0 = self.currents(x0, gp0, gn0)[:, 0]
        a = np.empty((4, 4))
        for k in range(4):
            bumped = x0.copy()
            bumped[k] += 1e-6
            a[:, k] = (self.currents(bumped, gp0, gn0)[:, 0] - f0) / 1e-6
        b = np.stack([(self.currents(x0, gp0 + 1e-6, gn0)[:, 0] - f0) / 1e-6,
                      (self.currents(x0, gp0, gn0 + 1e-6)[:, 0] - f0) / 1e-6], axis=1)
        return a, b

    def transfer(self, freq, codes, gp0, gn0, linear=None):
        """Small-signal transfers from gp and from gn to outp - outn, shape (codes, freq).

        linear is what linearised(gp0, gn0) gives, when it is already known.
        """
        codes = np.atleast_1d(codes)
        a, b = self.linearised(gp0, gn0) if linear is None else linear
        s = 2j * np.pi * np.asarray(freq)
        out = np.empty((2, codes.size, np.size(freq)), dtype=complex)
        feed = np.array([[self.c_gs, 0.0], [0.0, self.c_gs], [self.c_gd, 0.0], [0.0, self.c_gd]])
        matrices, drives = [], []
        for c in self.source_cap(codes):
            caps = np.array([c + self.c_gs, c + self.c_gs, self.c_out + self.c_gd, self.c_out + self.c_gd])
            matrices.append(s[:, None, None] * np.eye(4) - a / caps[:, None])
            drives.append((b / caps[:, None])[None] + s[:, None, None] * (feed / caps[:, None])[None])
        # one inversion for every code; each matrix is solved on its own as before
        resolvents = np.linalg.inv(np.stack(matrices))
        for index, (resolvent, drive) in enumerate(zip(resolvents, drives)):
            out[:, index] = np.einsum("j,fjk,fkl->lf", np.array([0.0, 0.0, -1.0, 1.0]), resolvent, drive)
        return out[0], out[1]

    def simulate(self, gp, gn, codes, dt):
        """Drain voltages for input waveforms gp, gn (shape (codes, n) or (n,)) at step dt, Heun's method.

        The run starts at the operating point of the first input sample.
        """
        return simulate_stages([self], [gp], [gn], [codes], dt)[0]


def simulate_stages(stages, gps, gns, codes, dt):
    """CmlStage.simulate of several stage models in one time loop, an (op, on) pair each.

    Every stage keeps its own tables, operating point and arithmetic, so each result is
    exactly what it would be alone; the loop's overhead is shared.
    """
    columns, parts = [], []
    width = 0
    for stage, gp, gn, stage_codes in zip(stages, gps, gns, codes, strict=True):
        stage_codes = np.atleast_1d(stage_codes)
        gp = np.broadcast_to(gp, (stage_codes.size, np.shape(gp)[-1]))
        gn = np.broadcast_to(gn, (stage_codes.size, np.shape(gn)[-1]))
        columns.append(slice(width, width + stage_codes.size))
        width += stage_codes.size
        parts.append((stage, stage_codes, gp, gn))
    n = parts[0][2].shape[1]
    if any(gp.shape[1] != n for _, _, gp, _ in parts):
        raise ModelError("stage inputs must have the same number of steps")

    # per-column constants, each the value the stage alone would use, on both rows
    def each(value_of):
        row = np.concatenate([np.broadcast_to(np.asarray(value_of(stage, c), dtype=float), (c.size,))
                              for stage, c, _, _ in parts])
        return np.stack([row, row])

    first = each(lambda stage, c: stage.grid[0])
    step = each(lambda stage, c: stage.step)
    top = each(lambda stage, c: stage.grid.size - 1.000001)
    size = each(lambda stage, c: stage.grid.size).astype(int)
    # every stage's device table in one flat array, each from its own offset
    flat = np.concatenate([stage.table.ravel() for stage, _, _, _ in parts])
    starts = np.cumsum([0] + [stage.table.size for stage, _, _, _ in parts[:-1]])
    offset = np.concatenate([np.full(c.size, at) for (_, c, _, _), at in zip(parts, starts)])
    offset = np.stack([offset, offset])
    r_source = each(lambda stage, c: stage.r_source)[0]
    r_load = each(lambda stage, c: stage.r_load)
    vdd = each(lambda stage, c: stage.vdd)
    c_s = np.concatenate([stage.source_cap(c) + stage.c_gs for stage, c, _, _ in parts])
    c_d = each(lambda stage, c: stage.c_out + stage.c_gd)[0]
    caps = np.stack([c_s, c_s, c_d, c_d])

    # inputs and gate coupling, one (rows, columns) block a time step
    gate = np.concatenate([np.stack([gp, gn]) for _, _, gp, gn in parts], axis=1).transpose(2, 0, 1).copy()
    coupling = []
    for stage, _, gp, gn in parts:
        dgp = np.gradient(gp, dt, axis=1)
        dgn = np.gradient(gn, dt, axis=1)
        coupling.append(np.stack([stage.c_gs * dgp, stage.c_gs * dgn, stage.c_gd * dgp, stage.c_gd * dgn]))
    coupling = np.concatenate(coupling, axis=1).transpose(2, 0, 1).copy()
    state = np.concatenate([stage.operating_point(gp[:, 0], gn[:, 0]) for stage, _, gp, gn in parts], axis=1)
    tails = [(column, stage.tail_v, stage.tail_i) for column, (stage, _, _, _) in zip(columns, parts)]

    # scratch arrays of the loop
    x, y, fx, fy, gx, a, b = (np.empty((2, width)) for _ in range(7))
    i, j, index = (np.empty((2, width), dtype=int) for _ in range(3))
    tail = np.empty((2, width))
    out_step = np.empty((4, width))

    def slope(state, k):
        sources, drains = state[:2], state[2:]
        np.subtract(gate[k], sources, out=x)
        np.subtract(x, first, out=x)
        np.divide(x, step, out=x)
        np.minimum(np.maximum(x, 0, out=x), top, out=x)
        np.subtract(drains, sources, out=y)
        np.subtract(y, first, out=y)
        np.divide(y, step, out=y)
        np.minimum(np.maximum(y, 0, out=y), top, out=y)
        i[...] = x
        j[...] = y
        np.subtract(x, i, out=fx)
        np.subtract(y, j, out=fy)
        np.subtract(1, fx, out=gx)
        np.multiply(i, size, out=index)
        np.add(index, offset, out=index)
        np.add(index, j, out=index)
        # (t[i, j] (1 - fx) + t[i + 1, j] fx) (1 - fy) + (t[i, j + 1] (1 - fx) + t[i + 1, j + 1] fx) fy
        np.multiply(flat[index], gx, out=a)
        np.add(a, flat[index + size] * fx, out=a)
        np.multiply(a, 1 - fy, out=a)
        np.add(index, 1, out=index)
        np.multiply(flat[index], gx, out=b)
        np.add(b, flat[index + size] * fx, out=b)
        np.multiply(b, fy, out=b)
        np.add(a, b, out=a)
        for column, tail_v, tail_i in tails:
            tail[:, column] = _interp(sources[:, column], tail_v, tail_i)
        across = (sources[0] - sources[1]) / r_source
        upper, lower = out_step[:2], out_step[2:]
        np.subtract(a, tail, out=upper)
        np.subtract(upper[0], across, out=upper[0])
        np.add(upper[1], across, out=upper[1])
        np.subtract(vdd, drains, out=lower)
        np.divide(lower, r_load, out=lower)
        np.subtract(lower, a, out=lower)
        out = out_step + coupling[k]
        out /= caps
        return out

    out = np.empty((n, 2, width))
    out[0] = state[2:]
    half = 0.5 * dt
    for k in range(1, n):
        early = slope(state, k - 1)
        late = slope(state + dt * early, k)
        state = state + half * (early + late)
        out[k] = state[2:]
    results = []
    for column in columns:
        on, op = out[:, 0, column].T.copy(), out[:, 1, column].T.copy()
        if not np.all(np.isfinite(op)) or not np.all(np.isfinite(on)):
            raise ModelError("stage model diverged; the time step is too long for its nodes")
        results.append((op, on))
    return results


# c_source, c_out, c_gs, c_gd
FIT_START = (20e-15, 15e-15, 10e-15, 2e-15)
FIT_LOW = (3e-15, 3e-15, 1e-17, 1e-17)
FIT_HIGH = (2e-12, 300e-15, 300e-15, 100e-15)


def fit_stage(stage, freq, codes, drive_p, drive_n, measured, gp0, gn0, f_fit=12e9):
    """Stage model whose two capacitances best match the AC run, and its correction filter.

    drive_p and drive_n are the AC voltages on the stage's two inputs in the chain
    run (per code), measured the differential output over the differential input
    there. The correction is measured over model, per code and harmonic.
    """
    from scipy.optimize import least_squares

    band = freq <= f_fit
    drive_diff = drive_p - drive_n
    linear = CmlStage(stage, *FIT_START).linearised(gp0, gn0)

    def model_ratio(params, use):
        stage_model = CmlStage(stage, *np.exp(params))
        hp, hn = stage_model.transfer(freq[use], codes, gp0, gn0, linear)
        return (hp * drive_p[:, use] + hn * drive_n[:, use]) / drive_diff[:, use], stage_model

    def residual(params):
        ratio, _ = model_ratio(params, band)
        error = (ratio - measured[:, band]) / np.abs(measured[:, band])
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    start = np.log(FIT_START)
    bounds = (np.log(FIT_LOW), np.log(FIT_HIGH))
    result = least_squares(residual, start, bounds=bounds, x_scale=1.0)
    ratio, stage_model = model_ratio(result.x, np.ones(freq.size, dtype=bool))
    return stage_model, measured / ratio


def upsample(v, factor):
    """Periodic band-limited interpolation of v by an integer factor."""
    spectrum = np.fft.rfft(v)
    n = v.size * factor
    padded = np.zeros(n // 2 + 1, dtype=complex)
    padded[:spectrum.size] = spectrum
    return np.fft.irfft(padded, n=n) * factor


# Pattern response

def driver_period(bits, samples_per_ui=SAMPLES_PER_UI):
    """Open-circuit driver voltage over one period, edges centred on the bit boundaries."""
    return pulse.nrz_waveform(bits, UI, samples_per_ui, swing=driver.V_HIGH - driver.V_LOW,
                              edge_1090=driver.EDGE * 0.8)


def front_end(blocks, line, bits, samples_per_ui=SAMPLES_PER_UI):
    """inp - inn over one period: driver, line, pad loading and front end, all linear."""
    period = bits.size * UI
    t, v = driver_period(bits, samples_per_ui)
    z = np.asarray(blocks.z_pad)
    pad = np.asarray(line) * z / (z + Z_LINE)
    return t, periodic_filter(v, blocks.freq, pad * blocks.fe, period)


def response(blocks, code, line, nonlinear=True, bits=None, samples_per_ui=SAMPLES_PER_UI):
    """Slicer input y(t) over one period for CTLE code, each stage its AC transfer followed by its
    DC transfer (a Wiener block), or by nothing when nonlinear is False.

    Returns t, y and the stage signals (inp - inn, stage 1 output).
    """
    bits = driver.prbs7(N_BITS) if bits is None else np.asarray(bits)
    period = bits.size * UI
    if not 0 <= code < len(blocks.stage1):
        raise ModelError(f"no CTLE code {code} in the block parameters")
    t, x_in = front_end(blocks, line, bits, samples_per_ui)
    first = Static(blocks.dc1_in, blocks.dc1_out) if nonlinear else Linear()
    second = Static(blocks.dc2_in, blocks.dc2_out) if nonlinear else Linear()
    mid = first(periodic_filter(x_in, blocks.freq, blocks.stage1[code], period, first.gain))
    y = second(periodic_filter(mid, blocks.freq, blocks.stage2[code], period, second.gain))
    return t, y, {"in": x_in, "mid": mid}


STAGE_OVERSAMPLE = 2      # stage model steps per sample of the 64-a-UI grid
LEAD_BITS = 12            # settling of the stage model before the period that is kept


class CircuitChain:
    """Both CTLE stages as stage models, fitted to one temperature's block runs."""

    def __init__(self, blocks, correct=False):
        stage = blocks.stage
        self.blocks = blocks
        self.codes = np.arange(len(blocks.stage1))
        ac = blocks.ac
        vcm = stage["vcm"]
        self.vcm = vcm
        self.first, self.correct1 = fit_stage(stage, blocks.freq, self.codes, ac["inp"], ac["inn"],
                                              blocks.stage1, vcm, vcm)
        balanced = self.first.operating_point(np.array([vcm]), np.array([vcm]))[:, 0]
        self.mid0 = (balanced[3], balanced[2])
        self.second, self.correct2 = fit_stage(stage, blocks.freq, self.codes, ac["midp"], ac["midn"],
                                               blocks.stage2, self.mid0[0], self.mid0[1])
        out0 = self.second.operating_point(np.array([self.mid0[0]]), np.array([self.mid0[1]]))[:, 0]
        self.y0 = out0[3] - out0[2]
        band = blocks.freq <= 8e9
        # small-signal misfit of each stage against the AC run up to 8 GHz, as a fraction
        self.misfit = (float(np.max(np.abs(self.correct1[:, band] - 1))),
                       float(np.max(np.abs(self.correct2[:, band] - 1))))
        if not correct:
            self.correct1 = np.ones_like(self.correct1)
            self.correct2 = np.ones_like(self.correct2)

    def run(self, x_in, codes=None, samples_per_ui=SAMPLES_PER_UI):
        """Slicer input over one period for each code, from inp - inn over one period."""
        return run_chains([self], [x_in], [codes], samples_per_ui)[0]

    def _correct(self, v, correction, period):
        freq = self.blocks.freq
        spectrum = np.fft.rfft(v, axis=1)
        k = harmonic_index(freq, v.shape[1], period)
        spectrum[:, k] = spectrum[:, k] * correction
        return np.fft.irfft(spectrum, n=v.shape[1], axis=1)


def run_chains(chains, x_ins, codes=None, samples_per_ui=SAMPLES_PER_UI):
    """CircuitChain.run of several chains, each stage of them all in one time loop; a (y, diff) each."""
    codes = [None] * len(chains) if codes is None else list(codes)
    codes = [chain.codes if c is None else np.atleast_1d(c) for chain, c in zip(chains, codes, strict=True)]
    sizes = {np.size(x_in) for x_in in x_ins}
    if len(sizes) != 1 or len(x_ins) != len(chains):
        raise ModelError("each chain needs one input period of the same length")
    n = sizes.pop()
    period = n / samples_per_ui * UI
    lead = LEAD_BITS * samples_per_ui * STAGE_OVERSAMPLE
    gps = []
    for chain, x_in in zip(chains, x_ins):
        fine = upsample(x_in, STAGE_OVERSAMPLE)
        gps.append(chain.vcm + np.concatenate((fine[-lead:], fine)))
    dt = period / fine.size
    firsts = simulate_stages([chain.first for chain in chains], gps,
                             [np.full_like(gp, chain.vcm) for chain, gp in zip(chains, gps)], codes, dt)
    mids = []
    for chain, chain_codes, (op, on) in zip(chains, codes, firsts):
        mid_p, mid_n = op[:, lead:], on[:, lead:]
        common = 0.5 * (mid_p + mid_n)
        diff = chain._correct(mid_p - mid_n, chain.correct1[chain_codes], period)
        mids.append((common + diff / 2, common - diff / 2, diff))
    seconds = simulate_stages([chain.second for chain in chains],
                              [np.concatenate((mid_p[:, -lead:], mid_p), axis=1) for mid_p, _, _ in mids],
                              [np.concatenate((mid_n[:, -lead:], mid_n), axis=1) for _, mid_n, _ in mids],
                              codes, dt)
    keep = slice(None, None, STAGE_OVERSAMPLE)
    out = []
    for chain, chain_codes, (op, on), (_, _, diff) in zip(chains, codes, seconds, mids):
        y = chain._correct(op[:, lead:] - on[:, lead:] - chain.y0, chain.correct2[chain_codes], period)
        out.append((y[:, keep], diff[:, keep]))
    return out


def eye_centre(t, y, bits=None):
    """Sampling instant of bit 0 (from its start at the driver) and the conditional eyes there."""
    bits = driver.prbs7(N_BITS) if bits is None else np.asarray(bits)
    return pulse.eye_centre(t, y, bits, UI)


def samples(t, y, centre, n_bits=N_BITS):
    """y and dy/dt at centre + k UI for k = 0..n_bits-1."""
    period = n_bits * UI
    ts = (centre + np.arange(n_bits) * UI) % period
    dt = t[1] - t[0]
    slope = np.gradient(np.concatenate((y[-2:], y, y[:2])), dt)[2:-2]
    return np.interp(ts, t, y, period=period), np.interp(ts, t, slope, period=period)


def pattern_eyes(blocks, code, line, nonlinear=True):
    """Eye centre, conditional eyes, samples and slopes of one CTLE code with Wiener or linear stages."""
    bits = driver.prbs7(N_BITS)
    t, y, _ = response(blocks, code, line, nonlinear, bits)
    return _eyes_of(t, y, bits)


def _eyes_of(t, y, bits):
    centre, plus, minus = eye_centre(t, y, bits)
    ys, slopes = samples(t, y, centre)
    return {"t": t, "y": y, "centre": centre, "eye_plus": plus, "eye_minus": minus,
            "y_samples": ys, "dydt": slopes, "bits": bits}


def code_eyes(blocks, line, codes=None, chain=None):
    """Eyes of every CTLE code with the stage models (the lane's model), one dict per code."""
    return code_eyes_many([blocks], [line], [codes], None if chain is None else [chain])[0]


def code_eyes_many(runs, lines, codes=None, chains=None):
    """code_eyes of several temperatures' blocks with their own lines, run side by side."""
    bits = driver.prbs7(N_BITS)
    chains = [CircuitChain(blocks) for blocks in runs] if chains is None else chains
    fronts = [front_end(blocks, line, bits) for blocks, line in zip(runs, lines, strict=True)]
    results = run_chains(chains, [x_in for _, x_in in fronts], codes)
    return [[_eyes_of(t, row, bits) for row in y] for (t, _), (y, _) in zip(fronts, results)]


# Statistical eye

def q_of_ber(ber=BER_TARGET):
    """Gaussian tail Q with P(n > Q sigma) = ber."""
    if not 0 < ber < 0.5:
        raise ModelError(f"error rate {ber} must lie between 0 and 0.5")
    return float(np.sqrt(2) * erfcinv(2 * ber))


def sigma_per_bit(dydt, noise_v_rms=NOISE_V_RMS, jitter_s_rms=JITTER_S_RMS):
    """Gaussian sigma of each sample: input noise and clock jitter through the slope."""
    dydt = np.asarray(dydt, dtype=float)
    if noise_v_rms < 0 or jitter_s_rms < 0:
        raise ModelError("noise and jitter must not be negative")
    return np.sqrt(noise_v_rms ** 2 + (dydt * jitter_s_rms) ** 2)


def _check_samples(y, bits, dydt=None):
    y = np.asarray(y, dtype=float)
    bits = np.asarray(bits)
    if y.ndim != 1 or y.shape != bits.shape or y.size < 3:
        raise ModelError("samples and bits must be matching one-dimensional arrays")
    if not np.all(np.isfinite(y)):
        raise ModelError("samples hold non-finite values")
    if not np.all((bits == 0) | (bits == 1)):
        raise ModelError("bits must be 0 or 1")
    if dydt is not None:
        dydt = np.asarray(dydt, dtype=float)
        if dydt.shape != y.shape or not np.all(np.isfinite(dydt)):
            raise ModelError("slopes must match the samples and be finite")
    return y, bits, dydt


def _follows(bits, previous_bit):
    """Bits of a periodic pattern that follow previous_bit (bit 0 follows the last)."""
    return np.roll(bits, 1) == previous_bit


def conditional_eyes(y, bits):
    """Conditional eyes of the +h1 (after a 1) and -h1 (after a 0) slicers on a periodic pattern."""
    y, bits, _ = _check_samples(y, bits)
    wrapped_y = np.concatenate((y[-1:], y))
    wrapped_bits = np.concatenate((bits[-1:], bits))
    return conditional_eye(wrapped_y, wrapped_bits, 1), conditional_eye(wrapped_y, wrapped_bits, 0)


def statistical_eye(y, dydt, bits, noise_v_rms=NOISE_V_RMS, jitter_s_rms=JITTER_S_RMS, ber=BER_TARGET,
                    thresholds=None):
    """Vertical opening at ber of each DFE slicer, an estimate under Gaussian noise and jitter.

    Each bit's sample is widened by Q(ber) times its own sigma, so every bit keeps
    its own error probability under ber. Without thresholds the figure is the eye
    height min(y - Q s | 1) - max(y + Q s | 0); with thresholds {"plus": v, "minus": v}
    it is the margin to them, 2 min(min(y - Q s | 1) - v, v - max(y + Q s | 0)).
    Returns {"plus": ..., "minus": ..., "worst": ...} in volts.
    """
    y, bits, dydt = _check_samples(y, bits, dydt)
    sigma = sigma_per_bit(dydt, noise_v_rms, jitter_s_rms)
    q = q_of_ber(ber)
    out = {}
    for name, previous in (("plus", 1), ("minus", 0)):
        follows = _follows(bits, previous)
        ones = follows & (bits == 1)
        zeros = follows & (bits == 0)
        if not ones.any() or not zeros.any():
            raise ModelError(f"no 1 or no 0 follows a {previous}")
        low_one = float(np.min(y[ones] - q * sigma[ones]))
        high_zero = float(np.max(y[zeros] + q * sigma[zeros]))
        if thresholds is None:
            out[name] = low_one - high_zero
        else:
            theta = float(thresholds[name])
            out[name] = 2 * min(low_one - theta, theta - high_zero)
    out["worst"] = min(out["plus"], out["minus"])
    return out


def dfe_errors(y, bits, theta_plus, theta_minus, offset_plus=0.0, offset_minus=0.0, periods=2):
    """Decision errors of the loop-unrolled DFE on a periodic pattern, noise-free.

    d[k] comes from the +h1 slicer after d[k-1] = 1 and from the -h1 slicer
    otherwise, with the lane's own decisions fed back, so one error can propagate.
    The first period settles the feedback and the next periods are counted.
    """
    y, bits, _ = _check_samples(y, bits)
    n = y.size
    previous = int(bits[-1])
    errors = 0
    for period in range(periods + 1):
        for k in range(n):
            if previous:
                decision = int(y[k] + offset_plus > theta_plus)
            else:
                decision = int(y[k] + offset_minus > theta_minus)
            if period > 0 and decision != bits[k]:
                errors += 1
            previous = decision
    return errors, periods * n


# Parameter sets

def at_temperature(params, temp_c):
    """Samples, slopes, centres and DAC tables of a parameter set at temp_c, linear between its temperatures."""
    temps = np.asarray(params["temps_c"], dtype=float)
    temp_c = float(temp_c)
    if temps.size == 0 or not temps[0] <= temp_c <= temps[-1]:
        raise ModelError(f"temperature {temp_c} C lies outside the parameter set's {temps.tolist()}")
    if temps.size == 1:
        low = high = 0
        weight = 0.0
    else:
        high = int(np.clip(np.searchsorted(temps, temp_c), 1, temps.size - 1))
        low = high - 1
        weight = (temp_c - temps[low]) / (temps[high] - temps[low])
    out = {}
    for key in ("y_v", "dydt_v_per_s", "centre_s", "thr_v", "trim_v"):
        table = np.asarray(params[key], dtype=float)
        out[key] = (1 - weight) * table[low] + weight * table[high]
    out["bits"] = np.asarray(params["bits"], dtype=int)
    out["offset_v"] = dict(params["offset_v"])
    return out


def thresholds(state, codes):
    """Threshold on y of each slicer, V_thr(code) + V_trim(trim) - offset, from a state of at_temperature."""
    out = {}
    for slicer, name in (("p", "plus"), ("m", "minus"), ("e", "error")):
        thr = int(codes[f"thr_{slicer}"])
        trim = int(codes.get(f"trim_{slicer}", 0))
        if not -127 <= thr <= 127 or not -31 <= trim <= 31:
            raise ModelError(f"code thr_{slicer} = {thr} or trim_{slicer} = {trim} is out of range")
        out[name] = state["thr_v"][thr + 127] + state["trim_v"][trim + 31] - state["offset_v"][slicer]
    return out


def eye_report(params, codes, temp_c, noise_v_rms=NOISE_V_RMS, jitter_s_rms=JITTER_S_RMS, ber=BER_TARGET):
    """Eyes of a parameter set at temp_c with the given codes (ctle, thr_*, trim_*).

    Gives the conditional eyes of the two DFE slicers, their margins to the thresholds
    that the codes set, the 1e-12 estimates (statistical_eye) of both, the eye centre,
    and the noise-free DFE errors over the period.
    """
    state = at_temperature(params, temp_c)
    code = int(codes["ctle"])
    if not 0 <= code < state["y_v"].shape[0]:
        raise ModelError(f"no CTLE code {code} in the parameter set")
    y, slope, bits = state["y_v"][code], state["dydt_v_per_s"][code], state["bits"]
    theta = thresholds(state, codes)
    plus, minus = conditional_eyes(y, bits)
    margins = {}
    for name, previous in (("plus", 1), ("minus", 0)):
        follows = _follows(bits, previous)
        low_one = float(np.min(y[follows & (bits == 1)]))
        high_zero = float(np.max(y[follows & (bits == 0)]))
        margins[name] = 2 * min(low_one - theta[name], theta[name] - high_zero)
    errors, counted = dfe_errors(y, bits, theta["plus"], theta["minus"])
    return {
        "centre_s": float(state["centre_s"][code]),
        "eye_plus_v": plus, "eye_minus_v": minus,
        "margin_plus_v": margins["plus"], "margin_minus_v": margins["minus"],
        "stat_eye": statistical_eye(y, slope, bits, noise_v_rms, jitter_s_rms, ber),
        "stat_margin": statistical_eye(y, slope, bits, noise_v_rms, jitter_s_rms, ber, thresholds=theta),
        "errors": errors, "bits_counted": counted,
        "estimated_ber": estimated_ber(y, slope, bits, theta["plus"], theta["minus"], noise_v_rms, jitter_s_rms),
        "noise_v_rms": noise_v_rms, "jitter_s_rms": jitter_s_rms, "ber": ber,
    }


def estimated_ber(y, dydt, bits, theta_plus, theta_minus, noise_v_rms=NOISE_V_RMS, jitter_s_rms=JITTER_S_RMS):
    """Mean Gaussian error probability per bit of the DFE slicers, with the right previous decision."""
    from scipy.special import erfc

    y, bits, dydt = _check_samples(y, bits, dydt)
    sigma = sigma_per_bit(dydt, noise_v_rms, jitter_s_rms)
    theta = np.where(np.roll(bits, 1) == 1, theta_plus, theta_minus)
    distance = np.where(bits == 1, y - theta, theta - y)
    return float(np.mean(0.5 * erfc(distance / (sigma * np.sqrt(2)))))


def margin_text(report, source="model"):
    """One line for a report: the 1e-12 margin as the estimate it is, with what it assumes."""
    eye = report["stat_eye"]["worst"] * 1e3
    margin = report["stat_margin"]["worst"] * 1e3
    return (f"estimated vertical margin at {report['ber']:.0e} ({source}, Gaussian "
            f"{report['noise_v_rms'] * 1e3:.1f} mV rms "
            f"input noise and {report['jitter_s_rms'] * 1e12:.1f} ps rms clock jitter through the slope): "
            f"{margin:.1f} mV to the code thresholds, {eye:.1f} mV eye height")


def centred_codes(params, temp_c, ctle):
    """thr_p and thr_m nearest the middle of each conditional eye of one CTLE code, trims at 0.

    A reference for checks; the lane's own codes come from the logic trained on the model.
    """
    state = at_temperature(params, temp_c)
    y, bits = state["y_v"][ctle], state["bits"]
    codes = {"ctle": int(ctle), "thr_e": 0, "trim_p": 0, "trim_m": 0, "trim_e": 0}
    for slicer, previous in (("p", 1), ("m", 0)):
        follows = _follows(bits, previous)
        middle = 0.5 * (np.min(y[follows & (bits == 1)]) + np.max(y[follows & (bits == 0)]))
        codes[f"thr_{slicer}"] = int(np.argmin(np.abs(state["thr_v"] - middle)) - 127)
    return codes
