"""Word-level model of the lane behind rx_ctrl: slicer inputs from a parameter file, the DFE, the error slicer."""

import json
import math
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

PERIOD = 127
WORD = 16
THR_LIMIT = 127
TRIM_LIMIT = 31
SLICERS = ("p", "m", "e")
CODE_NAMES = ("ctle", "thr_p", "thr_m", "thr_e", "trim_p", "trim_m", "trim_e")


class ParamError(ValueError):
    pass


# Parameter file

@dataclass
class Params:
    corner: str
    ui: float
    bits: np.ndarray            # (127,) int8
    temps: np.ndarray           # (T,)
    y: np.ndarray               # (T, 16, 127) volts
    dydt: np.ndarray            # (T, 16, 127) V/s
    thr_v: np.ndarray           # (T, 255) for codes -127..127
    trim_v: np.ndarray          # (T, 63) for codes -31..31
    offsets: dict
    noise: float
    jitter: float
    latency: int
    source: str = ""
    path: str = ""


def _array(data, key, shape):
    if key not in data:
        raise ParamError(f"parameter file has no '{key}'")
    try:
        value = np.asarray(data[key], dtype=float)
    except (TypeError, ValueError) as err:
        raise ParamError(f"'{key}' is not a numeric array: {err}") from None
    if value.shape != shape:
        raise ParamError(f"'{key}' has shape {value.shape}, expected {shape}")
    if not np.all(np.isfinite(value)):
        raise ParamError(f"'{key}' holds a value that is not finite")
    return value


def _number(data, key, low=0.0):
    if key not in data:
        raise ParamError(f"parameter file has no '{key}'")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < low:
        raise ParamError(f"'{key}' must be a number >= {low}, not {value!r}")
    return value


def parse_params(data, path=""):
    if not isinstance(data, dict):
        raise ParamError("parameter file must hold a JSON object")
    temps = _array(data, "temps_c", (len(data.get("temps_c", [])),))
    n_temps = temps.size
    if n_temps == 0 or np.any(np.diff(temps) <= 0):
        raise ParamError("'temps_c' must be a non-empty increasing list")
    bits = _array(data, "bits", (PERIOD,))
    if not np.all((bits == 0) | (bits == 1)):
        raise ParamError("'bits' must be 0 or 1")
    bits = bits.astype(np.int8)
    if not np.all(bits[7:] == bits[:-7] ^ bits[1:-6]) or bits.sum() != 64:
        raise ParamError("'bits' is not one period of PRBS7 (x^7 + x^6 + 1)")
    y = _array(data, "y_v", (n_temps, 16, PERIOD))
    dydt = _array(data, "dydt_v_per_s", (n_temps, 16, PERIOD))
    _array(data, "centre_s", (n_temps, 16))
    thr_v = _array(data, "thr_v", (n_temps, 2 * THR_LIMIT + 1))
    trim_v = _array(data, "trim_v", (n_temps, 2 * TRIM_LIMIT + 1))
    offsets = data.get("offset_v")
    if not isinstance(offsets, dict) or set(offsets) != set(SLICERS):
        raise ParamError("'offset_v' must give exactly p, m and e")
    offsets = {s: float(_number(offsets, s, low=-math.inf)) for s in SLICERS}
    latency = _number(data, "latency_words")
    if int(latency) != latency:
        raise ParamError("'latency_words' must be a whole number")
    for key in ("generated_by", "corner"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise ParamError(f"parameter file has no '{key}' text")
    return Params(corner=data["corner"], ui=float(_number(data, "ui_s")), bits=bits, temps=temps,
                  y=y, dydt=dydt, thr_v=thr_v, trim_v=trim_v, offsets=offsets,
                  noise=float(_number(data, "noise_v_rms")), jitter=float(_number(data, "jitter_s_rms")),
                  latency=int(latency), source=str(data.get("source", "")), path=str(path))


def load_params(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise ParamError(f"cannot read parameter file {path}: {err}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise ParamError(f"{path} is not JSON: {err}") from None
    return parse_params(data, path)


# One temperature

@dataclass
class Slice:
    """The parameter set at one temperature, with model overrides applied."""
    bits: np.ndarray
    y: np.ndarray
    dydt: np.ndarray
    thr_v: np.ndarray
    trim_v: np.ndarray
    offsets: dict
    noise: float
    jitter: float

    def threshold(self, slicer, thr, trim):
        """Input-referred threshold in volts: the slicer decides 1 when y exceeds it."""
        return self.thr_v[thr + THR_LIMIT] + self.trim_v[trim + TRIM_LIMIT] - self.offsets[slicer]


def cursor_pattern(bits, cursors):
    """y over one period for a fixed pulse: cursors[0] is h0, cursors[1] h1, ..."""
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    y = np.zeros(PERIOD)
    for j, h in enumerate(cursors):
        y = y + h * np.roll(symbols, j)
    return y


def at_temperature(params, temp_c, overrides=None):
    """Slice at temp_c, linear between the file's temperatures.

    overrides may hold offsets ({"p", "m", "e"} in volts, any subset), noise, jitter,
    y_gain (scales every slicer input), cursors ([h0, h1, ...] in volts at every CTLE
    code, with no slope) and dac_scale (scales both DACs' thresholds)."""
    overrides = dict(overrides or {})
    temps = params.temps
    temp_c = float(temp_c)
    if not temps[0] - 1e-9 <= temp_c <= temps[-1] + 1e-9:
        raise ParamError(f"temperature {temp_c} C lies outside the file's {temps[0]} to {temps[-1]} C")
    if temps.size == 1:
        low, high, weight = 0, 0, 0.0
    else:
        high = int(np.clip(np.searchsorted(temps, temp_c), 1, temps.size - 1))
        low = high - 1
        weight = (temp_c - temps[low]) / (temps[high] - temps[low])

    def mix(array):
        return (1.0 - weight) * array[low] + weight * array[high]

    if "cursors" in overrides:
        y = np.tile(cursor_pattern(params.bits, overrides["cursors"]), (16, 1))
        dydt = np.zeros_like(y)
    else:
        y, dydt = mix(params.y), mix(params.dydt)
    gain = float(overrides.get("y_gain", 1.0))
    scale = float(overrides.get("dac_scale", 1.0))
    offsets = dict(params.offsets)
    offsets.update(overrides.get("offsets", {}))
    return Slice(bits=params.bits, y=gain * y, dydt=gain * dydt,
                 thr_v=scale * mix(params.thr_v), trim_v=scale * mix(params.trim_v), offsets=offsets,
                 noise=float(overrides.get("noise", params.noise)),
                 jitter=float(overrides.get("jitter", params.jitter)))


# Code lines

class PinError(ValueError):
    """Enable lines that stand for no code."""


def thermometer_code(units):
    """CTLE code of its thermometer lines, bit i for unit i."""
    count = bin(units).count("1")
    if units != (1 << count) - 1:
        raise PinError(f"CTLE lines {units:015b} are not a thermometer code")
    return count


def steered_code(enp, enn):
    """Signed DAC code of its steering enables: enn carries a positive code, enp a negative one."""
    if enp and enn:
        raise PinError(f"enp {enp:b} and enn {enn:b} are both on")
    return enn - enp


@dataclass
class Codes:
    ctle: int = 0
    thr_p: int = 0
    thr_m: int = 0
    thr_e: int = 0
    trim_p: int = 0
    trim_m: int = 0
    trim_e: int = 0

    @classmethod
    def from_lines(cls, ctle_units, enables):
        """Codes of rx_ctrl's lines; enables maps each DAC (thr_p .. trim_e) to its (enp, enn)."""
        return cls(ctle=thermometer_code(ctle_units),
                   **{key: steered_code(*enables[key]) for key in ("thr_p", "thr_m", "thr_e",
                                                                   "trim_p", "trim_m", "trim_e")})


@dataclass
class Analog:
    """What the slicers see for one word: the loaded codes and the direct controls."""
    codes: Codes = field(default_factory=Codes)
    mute: int = 0
    sel_mode: int = 0


# The lane

class BitModel:
    """Makes the data and error words of a PRBS7 stream, one word per call of step()."""

    NOISE_BLOCK = 4096

    def __init__(self, params, temp_c=25.0, seed=1, overrides=None, latency_words=None, phase=None):
        self.params = params
        self.overrides = dict(overrides or {})
        self.latency = params.latency if latency_words is None else int(latency_words)
        if self.latency < 0:
            raise ParamError("latency_words must not be negative")
        self.rng = np.random.default_rng(seed)
        self.phase = int(self.rng.integers(PERIOD)) if phase is None else int(phase) % PERIOD
        self.loaded = Codes()
        self.last_load = None
        self.history = deque([Analog()] * (self.latency + 1), maxlen=self.latency + 1)
        self.previous = 0
        self.errors = None
        self._noise = np.empty((0, 2 * WORD))
        self._noise_at = 0
        self.temp = None
        self.slice = None
        self.set_conditions(temp_c)

    def set_conditions(self, temp_c, **overrides):
        """Moves the lane to temp_c; extra overrides (dac_scale, y_gain, ...) join the model's own."""
        merged = dict(self.overrides)
        merged.update(overrides)
        self.temp = float(temp_c)
        self.slice = at_temperature(self.params, self.temp, merged)
        ext = np.concatenate([self.slice.y, self.slice.y[:, :WORD]], axis=1)
        slope = np.concatenate([self.slice.dydt, self.slice.dydt[:, :WORD]], axis=1)
        self._y_ext, self._dydt_ext = ext, slope
        self._bits_ext = np.concatenate([self.params.bits, self.params.bits[:WORD]])

    def _draw(self):
        if self._noise_at >= self._noise.shape[0]:
            self._noise = self.rng.standard_normal((self.NOISE_BLOCK, 2 * WORD))
            self._noise_at = 0
        row = self._noise[self._noise_at]
        self._noise_at += 1
        return row

    def sent(self, count=WORD):
        """The next count bits that the driver sends, without moving the stream."""
        index = (self.phase + np.arange(count)) % PERIOD
        return self.params.bits[index]

    def inputs(self, analog):
        """Slicer inputs for the next word under analog, with noise and jitter."""
        noise = self._draw()
        s = self.slice
        if analog.mute:
            return s.noise * noise[:WORD]
        start = self.phase
        y = self._y_ext[analog.codes.ctle, start:start + WORD]
        slope = self._dydt_ext[analog.codes.ctle, start:start + WORD]
        return y + s.noise * noise[:WORD] + s.jitter * slope * noise[WORD:]

    def decide(self, y, analog):
        """Data and error bits (int8 arrays) of one word; carries d[k-1] over words."""
        s, c = self.slice, analog.codes
        qp = y > s.threshold("p", c.thr_p, c.trim_p)
        qm = y > s.threshold("m", c.thr_m, c.trim_m)
        e = (y > s.threshold("e", c.thr_e, c.trim_e)).astype(np.int8)

        # sel_mode 11 selects as 00 does, like dfe_sel
        if analog.sel_mode == 1:
            d = qp.astype(np.int8)
        elif analog.sel_mode == 2:
            d = qm.astype(np.int8)
        else:
            # the +h1 slicer's decision follows a 1, the -h1 slicer's a 0; only bits on
            # which the two slicers disagree need the previous decision
            d = qm.astype(np.int8)
            split = np.flatnonzero(qp != qm)
            for k in split:
                previous = int(d[k - 1]) if k else self.previous
                d[k] = qp[k] if previous else qm[k]
        self.previous = int(d[-1])
        return d, e

    def step(self, codes, code_load, mute=0, sel_mode=0):
        """One word: codes as Codes, code_load the pin's present level. Returns (dout word, eout word).

        Afterwards errors holds the word's data bits that differ from the bits sent, or None
        when the word was muted or decided by one forced slicer."""
        if self.last_load is not None and code_load != self.last_load:
            self.loaded = Codes(**vars(codes))
        self.last_load = code_load
        self.history.append(Analog(codes=self.loaded, mute=int(mute), sel_mode=int(sel_mode)))
        analog = self.history[0]
        y = self.inputs(analog)
        d, e = self.decide(y, analog)
        if analog.mute or analog.sel_mode in (1, 2):
            self.errors = None
        else:
            self.errors = int(np.count_nonzero(d != self._bits_ext[self.phase:self.phase + WORD]))
        self.phase = (self.phase + WORD) % PERIOD
        return pack(d), pack(e)


def pack(bits):
    return int.from_bytes(np.packbits(bits, bitorder="little").tobytes(), "little")


def unpack(word, count=WORD):
    return ((int(word) >> np.arange(count)) & 1).astype(np.int8)


# Optimum and margins

def _sigma(s, ctle):
    return np.sqrt(s.noise ** 2 + (s.jitter * s.dydt[ctle]) ** 2 + 1e-12)


def _balance(y, sigma):
    """Threshold where a sign-sign loop settles on samples y: as many expected ones as zeros.

    With Gaussian noise this is the noise-smoothed median of y."""
    from scipy.special import erf

    low, high = float(np.min(y)) - 1.0, float(np.max(y)) + 1.0
    for _ in range(80):
        mid = 0.5 * (low + high)
        if np.sum(erf((y - mid) / (math.sqrt(2.0) * sigma))) > 0:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def watched(bits):
    """Masks of the samples that the loops watch: block A (11) and block B (10)."""
    previous = np.roll(bits, 1)
    return (bits == 1) & (previous == 1), (bits == 1) & (previous == 0)


def levels(s, ctle):
    """Settling points of the 11 and 10 levels in volts, and the CTLE loop's mean vote.

    The loops settle where e is as often 1 as 0 on their watched samples, which is the
    median of the level under the input noise and jitter (not its mean). The CTLE vote is
    the mean of E[sgn e] * d[k-2] over both sets, each at its own settled threshold."""
    from scipy.special import erf

    bits, y, sigma = s.bits, s.y[ctle], _sigma(s, ctle)
    d2 = 2.0 * np.roll(bits, 2) - 1.0
    set_a, set_b = watched(bits)
    level_a = _balance(y[set_a], sigma[set_a])
    level_b = _balance(y[set_b], sigma[set_b])
    vote = 0.0
    for mask, level in ((set_a, level_a), (set_b, level_b)):
        expected = erf((y[mask] - level) / (math.sqrt(2.0) * sigma[mask]))
        vote += float(np.sum(expected * d2[mask]))
    vote /= int(set_a.sum() + set_b.sum())
    return level_a, level_b, vote


def volts_to_code(s, volts):
    """Fractional thr code whose DAC threshold is volts."""
    table = s.thr_v
    if np.any(np.diff(table) <= 0):
        order = np.argsort(table)
        return float(np.interp(volts, table[order], np.arange(-THR_LIMIT, THR_LIMIT + 1)[order]))
    return float(np.interp(volts, table, np.arange(-THR_LIMIT, THR_LIMIT + 1)))


def best_trims(s):
    """Trim per slicer that best cancels its offset with every thr code at 0."""
    trims = {}
    for slicer in SLICERS:
        residual = s.thr_v[THR_LIMIT] + s.trim_v - s.offsets[slicer]
        trims[slicer] = int(np.argmin(np.abs(residual))) - TRIM_LIMIT
    return trims


def ctle_optimum(s):
    """Fractional CTLE code where the loop's mean vote on e d[k-2] crosses from + to -.

    A positive vote steps the code up, so the loop rests at a falling crossing. Returns
    (code, votes); code is 0 or 15 when the vote keeps one sign, and the falling
    crossing nearest the middle when there are several."""
    votes = np.array([levels(s, ctle)[2] for ctle in range(16)])
    crossings = []
    for c in range(15):
        if votes[c] > 0 >= votes[c + 1]:
            crossings.append(c + votes[c] / (votes[c] - votes[c + 1]))
    if crossings:
        return min(crossings, key=lambda x: abs(x - 7.5)), votes
    return (15.0 if votes[-1] > 0 else 0.0), votes


def best_codes(s, ctle=None, trims=None):
    """The model's own optimum at one slice.

    ctle defaults to the nearest code to the loop's crossing; trims default to best_trims().
    h1 and dlev are fractional codes: thr_e in block A settles on the 11 level and in block B
    on the 10 level (their noise-smoothed medians), with h1 = (A - B) / 2, dlev = (A + B) / 2."""
    ctle_float, votes = ctle_optimum(s)
    code = int(round(ctle_float)) if ctle is None else int(ctle)
    trims = best_trims(s) if trims is None else dict(trims)
    level_a, level_b, _ = levels(s, code)
    trim_e_v = s.trim_v[trims["e"] + TRIM_LIMIT] - s.offsets["e"]
    code_a = volts_to_code(s, level_a - trim_e_v)
    code_b = volts_to_code(s, level_b - trim_e_v)
    return {"ctle": ctle_float, "ctle_code": code, "ctle_votes": votes.tolist(),
            "h1": 0.5 * (code_a - code_b), "dlev": 0.5 * (code_a + code_b),
            "thr_e_a": code_a, "thr_e_b": code_b, "level_11_v": level_a, "level_10_v": level_b,
            "trim_p": trims["p"], "trim_m": trims["m"], "trim_e": trims["e"]}


def conditional_margins(s, ctle, theta_p, theta_m):
    """2 min(min(y|1) - theta, theta - max(y|0)) for the +h1 and -h1 slicers, noise-free."""
    bits, y = s.bits, s.y[ctle]
    previous = np.roll(bits, 1)
    result = {}
    for name, theta, after in (("p", theta_p, 1), ("m", theta_m, 0)):
        ones = y[(previous == after) & (bits == 1)]
        zeros = y[(previous == after) & (bits == 0)]
        result[name] = float(2.0 * min(float(ones.min()) - theta, theta - float(zeros.max())))
    return result


def margin(s, codes):
    """Margin to the thresholds that codes set, worst of the two DFE slicers, in volts.

    codes is a Codes or a dict with ctle, thr_p, thr_m, trim_p and trim_m."""
    c = codes if isinstance(codes, Codes) else Codes(**{k: codes[k] for k in CODE_NAMES if k in codes})
    both = conditional_margins(s, c.ctle, s.threshold("p", c.thr_p, c.trim_p),
                               s.threshold("m", c.thr_m, c.trim_m))
    return min(both.values()), both
