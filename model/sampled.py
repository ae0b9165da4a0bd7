"""Sampled loop model of the MDLL."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

N_MULT = 8
BANDS = 16
ICP_CODES = 8
TRIM_MIN, TRIM_MAX = -16, 15
COUNT_PERIODS = 64
HLEV_INDEX = {0: 0, 1: 1, 2: 2, 3: 1}
SLOPE_SPAN_S = 10e-12


def _number(data, key, where, positive=False, nonnegative=False):
    if key not in data:
        raise ValueError(f"{where}: '{key}' is missing")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where}: '{key}' is not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{where}: '{key}' is not finite")
    if positive and value <= 0:
        raise ValueError(f"{where}: '{key}' must be > 0, got {value}")
    if nonnegative and value < 0:
        raise ValueError(f"{where}: '{key}' must be >= 0, got {value}")
    return value


def _table(data, key, where, shape, positive=False):
    if key not in data:
        raise ValueError(f"{where}: '{key}' is missing")
    try:
        array = np.asarray(data[key], dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{where}: '{key}' is not a numeric table") from None
    if array.shape != shape:
        raise ValueError(f"{where}: '{key}' has shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{where}: '{key}' holds a value that is not finite")
    if positive and np.any(array <= 0):
        raise ValueError(f"{where}: '{key}' holds a value that is not > 0")
    return array


@dataclass
class LoopParams:
    """Block parameters of one corner, SI units, the unit in each name."""

    corner: str
    generated_by: str
    vdd_v: float
    ring_vc_v: np.ndarray          # control points of the ring table
    ring_hz: np.ndarray            # (16, points): free-running f of each band
    hold_v: np.ndarray             # hold level at HLEV 0, 1, 2
    pump_vc_v: np.ndarray          # control points of the pump table
    pump_up_a: np.ndarray          # (8, points): UP current of each ICP code
    pump_dn_a: np.ndarray          # (8, points): DN current of each ICP code
    pump_gain_up: float            # charge slope over Iup, zero to the farthest REF lead
    pump_gain_dn: float            # charge slope over Idn, zero to the farthest FB lead
    pump_q0_c: float               # charge of one comparison at zero offset, ICP 3, TRIM 0
    pump_q0_vc_v: float            # control voltage of that measurement
    up_on_s: float                 # UP width at zero offset
    dn_on_s: float                 # DN width at zero offset
    trim_c_per_code: float         # charge per TRIM code at zero offset, ICP 3
    window_lead_s: float           # window opening ahead of the natural edge
    window_close_s: float          # late error at which the window cuts the comparison
    wide_s: float                  # WIDE threshold on the pulse difference
    early_flip_s: float            # offset at which EARLY flips (REF leading: positive)
    timeout_s: float               # select time-out in a stall
    c1_f: float
    c2_f: float
    r_ohm: float
    icp_thresh: list = field(default_factory=list)
    inject_offset_s: float = 0.0   # FB after an injection minus eight ring periods after REF
    pump_offsets_s: np.ndarray = None   # REF leads of the measured charges, zero among them
    pump_charges_c: np.ndarray = None   # charge of one comparison at each, ICP 3, TRIM 0
    extra: dict = field(default_factory=dict)

    # reading and writing
    @classmethod
    def from_dict(cls, data, where="parameters"):
        if not isinstance(data, dict):
            raise ValueError(f"{where}: not a JSON object")
        for key in ("corner", "generated_by"):
            if not isinstance(data.get(key), str) or not data[key]:
                raise ValueError(f"{where}: '{key}' is missing or not a string")
        vc = _table(data, "ring_vc_v", where, (len(data.get("ring_vc_v", [])),))
        if vc.size < 2 or np.any(np.diff(vc) <= 0):
            raise ValueError(f"{where}: 'ring_vc_v' needs two or more rising points")
        pvc = _table(data, "pump_vc_v", where, (len(data.get("pump_vc_v", [])),))
        if pvc.size < 2 or np.any(np.diff(pvc) <= 0):
            raise ValueError(f"{where}: 'pump_vc_v' needs two or more rising points")
        ring = _table(data, "ring_hz", where, (BANDS, vc.size), positive=True)
        if np.any(np.diff(ring, axis=1) <= 0):
            raise ValueError(f"{where}: 'ring_hz' does not rise with VC in every band")
        hold = _table(data, "hold_v", where, (3,), positive=True)
        if np.any(np.diff(hold) <= 0):
            raise ValueError(f"{where}: 'hold_v' must rise from HLEV 0 to 2")
        thresh = data.get("icp_thresh")
        if (not isinstance(thresh, list) or len(thresh) != ICP_CODES - 1
                or not all(isinstance(x, int) and not isinstance(x, bool) for x in thresh)
                or any(a < b for a, b in zip(thresh, thresh[1:]))):
            raise ValueError(f"{where}: 'icp_thresh' must be seven descending integers")
        numbers = {key: _number(data, key, where, positive=True) for key in (
            "vdd_v", "pump_gain_up", "pump_gain_dn", "up_on_s", "dn_on_s", "window_lead_s",
            "window_close_s", "wide_s", "timeout_s", "c1_f", "c2_f", "r_ohm", "pump_q0_vc_v")}
        for key in ("pump_q0_c", "trim_c_per_code", "early_flip_s"):
            numbers[key] = _number(data, key, where)
        if "inject_offset_s" in data:
            numbers["inject_offset_s"] = _number(data, "inject_offset_s", where)
        numbers.update(_charge_table(data, where))
        known = set(cls.__dataclass_fields__) - {"extra"}
        return cls(
            corner=data["corner"], generated_by=data["generated_by"],
            ring_vc_v=vc, ring_hz=ring, hold_v=hold, pump_vc_v=pvc,
            pump_up_a=_table(data, "pump_up_a", where, (ICP_CODES, pvc.size), positive=True),
            pump_dn_a=_table(data, "pump_dn_a", where, (ICP_CODES, pvc.size), positive=True),
            icp_thresh=list(thresh),
            extra={k: v for k, v in data.items() if k not in known},
            **numbers)

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise ValueError(f"{path}: no such parameter file") from None
        except json.JSONDecodeError as err:
            raise ValueError(f"{path}: not valid JSON ({err})") from None
        return cls.from_dict(data, str(path))

    def to_dict(self):
        out = {}
        for key in self.__dataclass_fields__:
            if key == "extra":
                continue
            value = getattr(self, key)
            if value is None:
                continue
            out[key] = value.tolist() if isinstance(value, np.ndarray) else value
        out.update(self.extra)
        return out

    # derived block figures
    @property
    def c_total_f(self):
        return self.c1_f + self.c2_f

    @property
    def tau_s(self):
        """Ripple pole time constant: R with C1 and C2 in series."""
        return self.r_ohm * self.c1_f * self.c2_f / self.c_total_f

    def ring_f(self, band, vc_v):
        """Free-running ring frequency, linear between table points and beyond them."""
        row = self.ring_hz[_band(band)]
        vc = self.ring_vc_v
        k = int(np.clip(np.searchsorted(vc, vc_v) - 1, 0, vc.size - 2))
        slope = (row[k + 1] - row[k]) / (vc[k + 1] - vc[k])
        return max(row[k] + slope * (vc_v - vc[k]), 0.02 * row[0])

    def kv(self, band, vc_v):
        row = self.ring_hz[_band(band)]
        vc = self.ring_vc_v
        k = int(np.clip(np.searchsorted(vc, vc_v) - 1, 0, vc.size - 2))
        return (row[k + 1] - row[k]) / (vc[k + 1] - vc[k])

    def pump_currents(self, icp, vc_v):
        icp = _code(icp, 0, ICP_CODES - 1, "ICP")
        vc = np.clip(vc_v, self.pump_vc_v[0], self.pump_vc_v[-1])
        return (float(np.interp(vc, self.pump_vc_v, self.pump_up_a[icp])),
                float(np.interp(vc, self.pump_vc_v, self.pump_dn_a[icp])))

    def charge(self, err_s, vc_v, icp, trim):
        """Charge of one comparison into VCP (C), positive for UP, REF leading by err_s."""
        trim = _code(trim, TRIM_MIN, TRIM_MAX, "TRIM")
        i_up, i_dn = self.pump_currents(icp, vc_v)
        up3, dn3 = self.pump_currents(3, self.pump_q0_vc_v)

        # Offset at zero phase: widths times the currents, plus what the widths miss at ICP 3
        steering = self.pump_q0_c - (up3 * self.up_on_s - dn3 * self.dn_on_s)
        q0 = i_up * self.up_on_s - i_dn * self.dn_on_s + steering * i_up / up3
        q_trim = trim * self.trim_c_per_code * i_up / up3

        err = min(err_s, self.window_lead_s)
        err = max(err, -self.window_close_s)
        if self.pump_offsets_s is not None:
            q_phase = self._measured_phase_charge(err, i_up, i_dn)
        elif err >= 0:
            q_phase = self.pump_gain_up * i_up * err
        else:
            q_phase = self.pump_gain_dn * i_dn * err
        return q_phase + q0 + q_trim

    def _measured_phase_charge(self, err_s, i_up, i_dn):
        # Interpolate the measured charges, past the ends along their last segments, and
        # scale them from ICP 3 to the currents given
        up3, dn3 = self.pump_currents(3, self.pump_q0_vc_v)
        scale = i_up / up3 if err_s >= 0 else i_dn / dn3
        x, q = self.pump_offsets_s, self.pump_charges_c
        q0 = float(np.interp(0.0, x, q))
        k = int(np.clip(np.searchsorted(x, err_s) - 1, 0, x.size - 2))
        slope = (q[k + 1] - q[k]) / (x[k + 1] - x[k])
        return (float(q[k] + slope * (err_s - x[k])) - q0) * scale

    def charge_slope(self, err_s, vc_v, icp):
        i_up, i_dn = self.pump_currents(icp, vc_v)
        if self.pump_offsets_s is None:
            return self.pump_gain_up * i_up if err_s >= 0 else self.pump_gain_dn * i_dn

        # Average over SLOPE_SPAN_S either side. A one-sided slope at the copy at zero, where
        # the loop locks, flips with the sign of a 0.1 ps error.
        upper = self._measured_phase_charge(err_s + SLOPE_SPAN_S, i_up, i_dn)
        lower = self._measured_phase_charge(err_s - SLOPE_SPAN_S, i_up, i_dn)
        return (upper - lower) / (2 * SLOPE_SPAN_S)


def _charge_table(data, where):
    """The measured charges against REF's lead, or nothing when the file has none."""
    if data.get("pump_offsets_s") is None and data.get("pump_charges_c") is None:
        return {}
    offsets = _table(data, "pump_offsets_s", where, (len(data.get("pump_offsets_s") or []),))
    charges = _table(data, "pump_charges_c", where, offsets.shape)
    if offsets.size < 3 or np.any(np.diff(offsets) <= 0):
        raise ValueError(f"{where}: 'pump_offsets_s' needs three or more rising points")
    if not offsets[0] < 0 < offsets[-1] or 0.0 not in offsets:
        raise ValueError(f"{where}: 'pump_offsets_s' must hold zero and a point either side")
    return {"pump_offsets_s": offsets, "pump_charges_c": charges}


def _band(band):
    return _code(band, 0, BANDS - 1, "BAND")


def _code(value, low, high, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} {value} is outside {low}..{high}")
    return int(value)


@dataclass
class Period:
    ring_hz: float
    ckd_times_s: list
    early: int
    wide_toggled: bool
    slip_toggled: bool
    err_s: object
    vc_v: float


def _time_for(cycles, f_start, f_end, span_s):
    """Time to count `cycles` with the frequency ramping from f_start to f_end over span_s."""
    slope = (f_end - f_start) / span_s
    if abs(slope) * span_s < 1e-9 * f_start:
        return cycles / f_start
    root = f_start * f_start + 2.0 * slope * cycles
    return (math.sqrt(max(root, 0.0)) - f_start) / slope


class SampledLoop:
    """The loop one reference period at a time, with the ring's phase as a state."""

    STEPS = 32

    def __init__(self, params, fref_hz=100e6, vc_v=0.85):
        self.p = params
        self.fref_hz = float(fref_hz)
        self.vcp = float(vc_v)
        self.vc = float(vc_v)
        self.t = 0.0
        self.next_ref = 0.0
        self.cycles = 0.0
        self.target = float(N_MULT)
        self.stalled = False
        self.stall_from = None
        self.t_fb = None
        self.timed_out = False
        self.restart_next = False
        self.early = 0

    def ring_hz(self, band, vc_v):
        return self.p.ring_f(band, vc_v)

    def step_phase(self, dt_s):
        self.next_ref += float(dt_s)

    # filter and ring from self.t to t_to
    def _advance(self, t_to, band, hold, hlev, inj, ckd):
        p = self.p
        span = t_to - self.t
        if span <= 0:
            return []
        self._next_window()
        times = np.linspace(self.t, t_to, self.STEPS + 1)
        rel = times - self.t

        # Relax the filter: HOLD drives VCP, else C1 and C2 share their charge through R
        if hold:
            level = float(p.hold_v[HLEV_INDEX[_code(hlev, 0, 3, "HLEV")]])
            vcps = np.full_like(times, level)
            vcs = level + (self.vc - level) * np.exp(-rel / (p.r_ohm * p.c2_f))
        else:
            level = (p.c1_f * self.vcp + p.c2_f * self.vc) / p.c_total_f
            decay = np.exp(-rel / p.tau_s)
            vcps = level + (self.vcp - level) * decay
            vcs = level + (self.vc - level) * decay
        freqs = np.array([p.ring_f(band, v) for v in vcs])

        # Count ring cycles, stopping at the natural edge while the window waits for REF
        for k in range(self.STEPS):
            ta, tb = times[k], times[k + 1]
            fa, fb = freqs[k], freqs[k + 1]
            if self.stalled:
                if self.stall_from is None or tb - self.stall_from < p.timeout_s:
                    continue
                self.timed_out = True
                self.stalled = False
                start = max(ta, self.stall_from + p.timeout_s)
                fa = float(np.interp(start, [ta, tb], [fa, fb]))
                ta = start
            gain = 0.5 * (fa + fb) * (tb - ta)
            if inj and not self.timed_out and self.cycles + gain >= self.target:
                need = self.target - self.cycles
                t_edge = ta + _time_for(need, fa, fb, tb - ta)
                self._ckd(self.cycles, self.target, ta, fa, fb, tb - ta, ckd)
                self.cycles = self.target
                self.t_fb = t_edge
                self.stalled = True
                self.stall_from = t_edge
                continue
            self._ckd(self.cycles, self.cycles + gain, ta, fa, fb, tb - ta, ckd)
            self.cycles += gain

        self.vcp = float(vcps[-1])
        self.vc = float(vcs[-1])
        self.t = t_to
        return list(freqs)

    def _next_window(self):
        # A free-running counter opens its window at the next multiple of 8
        if not self.stalled and self.target <= self.cycles:
            self.target = N_MULT * (math.floor(self.cycles / N_MULT) + 1)

    def _ckd(self, c_from, c_to, ta, fa, fb, span, ckd):
        # CKD rises as the count passes 8m + 4, mid-way between injections
        m = math.floor((c_from - 4) / N_MULT) + 1
        while N_MULT * m + 4 <= c_to:
            ckd.append(ta + _time_for(N_MULT * m + 4 - c_from, fa, fb, span))
            m += 1

    def _inject(self, t_ref, band):
        """The multiplexer passes the REF edge: the ring's phase restarts from it."""
        lost = self.t - t_ref
        # The natural edge after an injection comes inject_offset_s late of eight cycles
        self.cycles = self.target - self.p.inject_offset_s * self.p.ring_f(band, self.vc)
        self.target += N_MULT
        self.stalled = False
        self.stall_from = None
        self.t_fb = None
        if lost > 0:
            # REF came earlier than the time already modelled (a step ahead): count the
            # cycles run since, at the present rate
            self.cycles += self.p.ring_f(band, self.vc) * lost

    def period(self, band=7, icp=3, trim=0, hlev=1, hold=True, inj=False, align=False):
        """One reference period, from its REF edge to the next."""
        p = self.p
        _band(band)
        _code(icp, 0, ICP_CODES - 1, "ICP")
        _code(trim, TRIM_MIN, TRIM_MAX, "TRIM")
        t_ref = self.next_ref
        self.next_ref = t_ref + 1.0 / self.fref_hz
        ckd = []
        freqs = []
        if t_ref > self.t:
            freqs += self._advance(t_ref, band, hold, hlev, inj, ckd)

        # Clear the time-out as the logic restarts
        if align or not inj:
            self.timed_out = False

        err = None
        wide = slip = False
        self._next_window()
        if align:
            # The ring follows REF and waits for the next edge
            self._inject(t_ref, band)
            self.stalled = True
            self.stall_from = None
            self.restart_next = True
        elif not inj or self.timed_out:
            self.stalled = False
            self.stall_from = None
            self.restart_next = False
        elif self.restart_next:
            # The REF edge that ends a stall only restarts the ring, with no comparison
            self._inject(t_ref, band)
            self.restart_next = False
        else:
            if self.stalled and self.t_fb <= t_ref:
                err = self.t_fb - t_ref
            elif self.stalled:
                err = self.t_fb - t_ref
            else:
                rate = p.ring_f(band, self.vc)
                err = max(self.t, t_ref) - t_ref + (self.target - self.cycles) / rate
            if err <= p.window_lead_s:
                pulse = max(err, -p.window_close_s)
                self._inject(t_ref, band)
            elif err <= p.window_lead_s + 0.5 / self.fref_hz:
                # REF already high as the window opens: UP from the window's opening, the ring
                # stalls at its natural edge and the next REF edge restarts it
                pulse = p.window_lead_s
                slip = True
                self.restart_next = True
            else:
                # REF low again at the window's opening: the next REF edge is the late one
                pulse = None
                err = None
            if pulse is not None:
                if not hold:
                    self.vcp += p.charge(pulse, self.vc, icp, trim) / p.c1_f
                self.early = int(pulse > p.early_flip_s)
                wide = abs(pulse) > p.wide_s

        freqs += self._advance(self.next_ref, band, hold, hlev, inj, ckd)
        rate = float(np.mean(freqs)) if freqs else p.ring_f(band, self.vc)
        return Period(ring_hz=rate, ckd_times_s=[t - t_ref for t in ckd], early=self.early,
                      wide_toggled=bool(wide), slip_toggled=bool(slip), err_s=err,
                      vc_v=self.vc)

    def idle(self, duration_s, band=7, icp=3, trim=0, hlev=1, hold=True, inj=True,
             align=False):
        """REF stopped for duration_s. Returns the CKD rising edges from the call's start."""
        _band(band)
        _code(icp, 0, ICP_CODES - 1, "ICP")
        _code(trim, TRIM_MIN, TRIM_MAX, "TRIM")
        start = self.t
        if align:
            self.stalled = True
            self.stall_from = None
            self.timed_out = False
        elif not inj:
            self.timed_out = False
            self.stalled = False
        ckd = []
        self._advance(start + float(duration_s), band, hold, hlev, inj and not align, ckd)
        self.next_ref = max(self.next_ref, self.t)
        return [t - start for t in ckd]


# --- closed loop of the sampled model

LOCK_WINDOW_S = 50e-12
# Loop rate Icp kappa / C aimed at by the ICP table. The -3 dB point comes out about 1.2 times
# rate / 2 pi at G near 0.2 (run model, tt), so 3.4 MHz puts it near 4 MHz, the geometric
# middle of the 2-8 MHz the loop must keep.
LOOP_RATE_PER_S = 2 * math.pi * 3.4e6
FREQ_POINTS = 8000


def loop_gain(params, band, icp, vc_v, fref_hz, err_s=0.0):
    """G: the share of an error that one comparison removes, at a lock point."""
    f = params.ring_f(band, vc_v)
    slope = params.charge_slope(err_s, vc_v, icp)
    return slope * N_MULT * params.kv(band, vc_v) / (f * f * params.c_total_f)


def closed_loop(gain, tau_s, tref_s, freq_hz):
    """H(z) = L / (1 + L) with L(z) = G z^-1 [1 / (1 - z^-1) - (tau/T)(1 - a) / (1 - a z^-1)],
    a = exp(-T / tau): a charge at each comparison, VC behind the ripple pole."""
    zinv = np.exp(-2j * np.pi * np.asarray(freq_hz, dtype=float) * tref_s)
    a = math.exp(-tref_s / tau_s) if tau_s > 0 else 0.0
    ripple = (tau_s / tref_s) * (1 - a) if tau_s > 0 else 0.0
    loop = gain * zinv * (1 / (1 - zinv) - ripple / (1 - a * zinv))
    return loop / (1 + loop)


def bandwidth_peaking(gain, tau_s, fref_hz):
    """-3 dB frequency (Hz) and peaking (dB) of the closed loop up to fref / 2."""
    if not gain > 0:
        raise ValueError(f"loop gain {gain} is not positive")
    tref = 1.0 / fref_hz
    freq = np.linspace(fref_hz * 1e-6, fref_hz / 2, FREQ_POINTS)
    mag = np.abs(closed_loop(gain, tau_s, tref, freq))
    low = abs(closed_loop(gain, tau_s, tref, [fref_hz * 1e-9])[0])
    if abs(low - 1) > 1e-3:
        raise ValueError(f"|H| at low frequency is {low}, not 1")
    peak = int(np.argmax(mag))
    below = np.flatnonzero(mag[peak:] < 2 ** -0.5)
    if below.size == 0:
        raise ValueError(f"G {gain:.3f}: |H| stays above -3 dB up to fref/2")
    k = peak + int(below[0])
    f0, f1, m0, m1 = freq[k - 1], freq[k], mag[k - 1], mag[k]
    bw = f0 + (2 ** -0.5 - m0) * (f1 - f0) / (m1 - m0)
    return float(bw), float(20 * math.log10(max(mag.max(), 1.0)))


def icp_thresholds(params, rate_per_s=LOOP_RATE_PER_S):
    """Descending CKD-count thresholds: ICP is the number of them that d is below.

    d = n_high - n_low over 64 reference periods is 64 kappa (VH - VL) with the ring at
    8 fref, so the boundary between codes i and i + 1 is where kappa times the geometric
    mean of their charge slopes meets rate_per_s C."""
    span = params.hold_v[2] - params.hold_v[0]
    vm = float(params.hold_v[1])
    slopes = []
    # Use both sides of zero error, where the loop sits once locked
    for icp in range(ICP_CODES):
        slopes.append(0.5 * (params.charge_slope(1e-15, vm, icp)
                             + params.charge_slope(-1e-15, vm, icp)))
    out = []
    for i in range(ICP_CODES - 1):
        kappa = rate_per_s * params.c_total_f / math.sqrt(slopes[i] * slopes[i + 1])
        out.append(int(math.ceil(COUNT_PERIODS * kappa * span)))
    return out


def icp_choice(d, thresh):
    return sum(1 for t in thresh if d < t)


class CalibrationError(ValueError):
    pass


def ckd_count(loop, band, hlev, periods=COUNT_PERIODS, settle=4):
    for _ in range(settle):
        loop.period(band=band, hlev=hlev, hold=True, inj=False)
    return sum(len(loop.period(band=band, hlev=hlev, hold=True, inj=False).ckd_times_s)
               for _ in range(periods))


def search_band(params, fref_hz, loop=None):
    """Successive approximation at HLEV 1: the slowest band whose count reaches 64."""
    if loop is None:
        loop = SampledLoop(params, fref_hz=fref_hz, vc_v=float(params.hold_v[1]))
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        if ckd_count(loop, trial, 1) >= COUNT_PERIODS:
            band = trial
    return band


def calibrate(params, fref_hz, thresh=None):
    """Band search and ICP choice as the logic makes them, by CKD counts on the model."""
    thresh = params.icp_thresh if thresh is None else thresh
    loop = SampledLoop(params, fref_hz=fref_hz, vc_v=float(params.hold_v[1]))
    target = COUNT_PERIODS
    band = search_band(params, fref_hz, loop)
    counts = {hlev: ckd_count(loop, band, hlev) for hlev in (0, 1, 2)}
    if not counts[0] <= target <= counts[2]:
        raise CalibrationError(f"{fref_hz / 1e6:g} MHz: band {band} counts {counts[0]} to "
                               f"{counts[2]} between the hold levels, {target} not contained")
    d = counts[2] - counts[0]
    hlev = min(counts, key=lambda h: abs(counts[h] - target))
    return {"band": band, "icp": icp_choice(d, thresh), "d": d, "counts": counts,
            "hlev": hlev}


def trim_preset(params, vc_v, icp):
    """The code the sign-sign trim settles on: charge nearest zero where EARLY flips."""
    return min(range(TRIM_MIN, TRIM_MAX + 1),
               key=lambda c: abs(params.charge(params.early_flip_s, vc_v, icp, c)))


def start(params, fref_hz, cal, trim, step_s=0.0):
    """The logic's start: HOLD at the preset level, ALIGN for two periods, then INJ with the
    pump on. A reference step step_s comes at the first injected edge."""
    loop = SampledLoop(params, fref_hz=fref_hz, vc_v=float(params.hold_v[cal["hlev"]]))
    for _ in range(2):
        loop.period(band=cal["band"], icp=cal["icp"], trim=trim, hlev=cal["hlev"], hold=True,
                    inj=False)
    for _ in range(2):
        loop.period(band=cal["band"], icp=cal["icp"], trim=trim, hlev=cal["hlev"], hold=True,
                    inj=True, align=True)
    loop.step_phase(step_s)
    return loop


def run_locked(loop, cal, trim, periods):
    out = []
    for _ in range(periods):
        out.append(loop.period(band=cal["band"], icp=cal["icp"], trim=trim, hlev=cal["hlev"],
                               hold=False, inj=True))
    return out


def lock_index(errors, window_s=LOCK_WINDOW_S, hold_periods=100):
    """First period from which every error is inside the window; None if that never holds
    for hold_periods before the end."""
    bad = [k for k, e in enumerate(errors) if e is None or abs(e) > window_s]
    first = bad[-1] + 1 if bad else 0
    if len(errors) - first < hold_periods:
        return None
    return first


def lock_point(params, fref_hz, cal, trim, periods=300):
    loop = start(params, fref_hz, cal, trim)
    record = run_locked(loop, cal, trim, periods)
    errors = [r.err_s for r in record]
    if lock_index(errors) is None:
        raise CalibrationError(f"{fref_hz / 1e6:g} MHz: the model does not lock from the "
                               "preset")
    return record[-1].vc_v, record[-1].err_s


def lock_time(params, fref_hz, cal, trim, step_s, periods=500):
    """Time from the first injected edge, with REF moved by step_s, until the error stays in
    the lock window (s); None when it never does."""
    loop = start(params, fref_hz, cal, trim, step_s)
    errors = [r.err_s for r in run_locked(loop, cal, trim, periods)]
    k = lock_index(errors)
    return None if k is None else k / fref_hz


def figures_at(params, fref_hz, thresh=None):
    """Calibration, lock point, G, bandwidth, peaking and lock time at one reference."""
    cal = calibrate(params, fref_hz, thresh)
    vc_guess = float(params.hold_v[cal["hlev"]])
    trim = trim_preset(params, vc_guess, cal["icp"])
    vc_lock, err_lock = lock_point(params, fref_hz, cal, trim)
    trim = trim_preset(params, vc_lock, cal["icp"])
    vc_lock, err_lock = lock_point(params, fref_hz, cal, trim)
    gain = loop_gain(params, cal["band"], cal["icp"], vc_lock, fref_hz, err_lock)
    bw, peak = bandwidth_peaking(gain, params.tau_s, fref_hz)
    quarter = 0.25 / fref_hz
    times = [lock_time(params, fref_hz, cal, trim, s) for s in (quarter, -quarter)]
    f = params.ring_f(cal["band"], vc_lock)
    return {"fref_hz": fref_hz, **cal, "trim": trim, "vc_lock_v": vc_lock,
            "err_lock_s": err_lock, "kappa_per_v": params.kv(cal["band"], vc_lock) / f,
            "gain": gain, "bw_hz": bw, "peaking_db": peak, "lock_late_s": times[0],
            "lock_early_s": times[1]}


# --- phase step for the transistor comparison

def step_response(params, band, icp, trim, vc_v, fref_hz, step_s, periods=40, settle=60):
    """Phase error at the PFD each reference period after REF moves by step_s (late: > 0),
    from a locked state; the first entry is the period of the step."""
    cal = {"band": band, "icp": icp, "hlev": 1}
    loop = SampledLoop(params, fref_hz=fref_hz, vc_v=vc_v)
    loop.period(band=band, icp=icp, trim=trim, hold=False, inj=True, align=True)
    run_locked(loop, cal, trim, settle)
    loop.step_phase(step_s)
    errors = [r.err_s for r in run_locked(loop, cal, trim, periods)]
    if any(e is None for e in errors):
        k = errors.index(None)
        raise ValueError(f"period {k} after the step has no comparison (slip or restart)")
    return errors


def fit_gain(errors_s, step_s, settled_s=None):
    """G fitted to the errors after the first: e[k] - e_lock = step G (1 - G)^(k - 1).

    The first error equals the step whatever the gain, because injection resets the ring's
    phase, so it is left out. e_lock is settled_s, or the mean of the last five errors."""
    e = np.asarray([float(x) for x in errors_s], dtype=float)
    if e.size < 4 or not np.all(np.isfinite(e)):
        raise ValueError("fit_gain: needs four or more finite errors")
    if step_s == 0:
        raise ValueError("fit_gain: step_s must not be 0")
    base = float(np.mean(e[-5:])) if settled_s is None else float(settled_s)
    later = (e[1:] - base) / step_s
    k = np.arange(later.size)
    grid = np.linspace(0.001, 1.999, 19981)
    model = grid[:, None] * (1 - grid[:, None]) ** k[None, :]
    cost = np.sum((model - later[None, :]) ** 2, axis=1)
    best = int(np.argmin(cost))
    if best in (0, grid.size - 1):
        raise ValueError(f"fit_gain: no gain fits (best at the search edge, {grid[best]:.3f})")
    return float(grid[best])


def model_error_pct(model_err_s, tran_err_s, step_s):
    """Largest |model - transistor| over the periods, as % of the step."""
    from model import measure
    return measure.step_response_error(model_err_s, tran_err_s, step_s)
