"""Ring-down model of DAERC: resonator, integrator, release, comparator and sequencer."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from daerc import reduction

F_CLK = 50e6
DRIVE_HIGH = 0.1
R_EXCITE = 1.5e3
C_P = 3.2e-12
C_UNIT = 0.15e-12
HOLDOFF_CLOCKS = 100
AZ_CLOCKS = 128
TAP_RATIO = 4.0

# swing rule at the worst corner, and the smallest amplitude a count relies on
VDDA_MIN = 1.62
COUNT_FLOOR = 0.02
SWING_MARGIN = 0.25
RELEASE_LEVEL_MAX = 0.14

# Q rule: the second period against T200 at the highest supply and MIM capacitance
VDDA_MAX = 1.98
OTA_MARGIN = 0.10
# T200 - VMID, worst of 20 fixed-seed samples of the taps bench at ff_hot. The string's
# ratio alone gives VDDA_MAX / 9 = 220.0 mV, and mismatch adds up to 2.6 mV.
TAP_200_HIGHEST = 0.2226
# sky130 cap_mim_m3_1 is sw_cap_mim_ca (w + dw)(l + dw). parameters_cap_high.spice raises ca
# from 2.0 to 2.23 fF/um2 and dw from 0.15 to 0.245 um, so the 8.51 um unit goes from 150.0 to
# 170.9 fF, +14.0%, of which the edge growth is 2.2% beside the area's 11.5%.
CINT_HIGH_FACTOR = 2.23 * (8.51 + 0.245) ** 2 / (2.0 * (8.51 + 0.15) ** 2)

# ranges the IP reads
F_RANGE = (0.1e6, 2e6)
Q_RANGE = (50, 600)
RM_RANGE = (50e3, 500e3)


class ModelError(ValueError):
    """A case the model cannot run, or block-run data it cannot use."""


# Resonator

@dataclass(frozen=True)
class Resonator:
    rm: float
    lm: float
    cm: float
    cp: float = C_P

    @classmethod
    def from_fq(cls, f0, q, rm, cp=C_P):
        """R_m fixed, L_m and C_m from f0 = 1/(2 pi sqrt(L C)) and Q = omega0 L / R_m."""
        w0 = 2 * math.pi * f0
        lm = q * rm / w0
        return cls(rm=rm, lm=lm, cm=1 / (w0 * w0 * lm), cp=cp)

    @property
    def w0(self):
        return 1 / math.sqrt(self.lm * self.cm)

    @property
    def f0(self):
        return self.w0 / (2 * math.pi)

    @property
    def q(self):
        return self.w0 * self.lm / self.rm


# Pins

@dataclass(frozen=True)
class Pins:
    div: int = 50
    nsel: int = 0
    exc_len: int = 0
    settle_len: int = 4
    cint: int = 2
    qen: int = 1

    @property
    def n(self):
        return 64 if self.nsel else 16

    @property
    def code(self):
        return max(self.cint, 1)

    def drive_periods(self, length):
        return 16 * 2 ** length


# Block-run parameters at one corner

@dataclass
class Blocks:
    """What the block runs give the model at one corner.

    freq: frequencies of the AC data (Hz); z_in[code] and h_out[code]: the integrator's
    input impedance at VG and its transimpedance from the current into it to VOUT
    (complex, same length as freq); slope, delay_rise, delay_fall: comparator delay
    against input slope (V/s, s); the rest are scalars or per-code dicts.
    """
    freq: np.ndarray
    z_in: dict
    h_out: dict
    slope: np.ndarray
    delay_rise: np.ndarray
    delay_fall: np.ndarray
    residual: float = 0.0
    droop: float = 0.0
    drift: dict = field(default_factory=dict)
    release_level: dict = field(default_factory=dict)
    tap_50: float = 0.05
    tap_200: float = 0.2
    noise_comparator: float = 0.0
    noise_integrator: dict = field(default_factory=dict)
    vdd: float = 1.8

    def check(self):
        if len(self.freq) < 2:
            raise ModelError("no AC data from the integrator run")
        for code in range(1, 8):
            for table in (self.z_in, self.h_out):
                if code not in table or len(table[code]) != len(self.freq):
                    raise ModelError(f"integrator AC data missing at code {code}")
        if len(self.slope) < 2 or not (len(self.slope) == len(self.delay_rise) == len(self.delay_fall)):
            raise ModelError("comparator delay table is empty or ragged")
        if not 0 < self.tap_50 < self.tap_200:
            raise ModelError(f"taps out of order: T50 {self.tap_50}, T200 {self.tap_200}")
        values = [self.residual, self.droop, self.noise_comparator, *self.drift.values(),
                  *self.noise_integrator.values(), *self.delay_rise, *self.delay_fall]
        if not all(np.isfinite(values)):
            raise ModelError("a block-run figure is not a number")
        return self

    def at(self, table, code, w):
        """Complex table entry at angular frequency w, interpolated in log f."""
        f = w / (2 * math.pi)
        if not self.freq[0] * 0.999 <= f <= self.freq[-1] * 1.001:
            raise ModelError(f"{f:.4g} Hz is outside the AC data, {self.freq[0]:.4g} to {self.freq[-1]:.4g} Hz")
        x = np.log(self.freq)
        values = table[code]
        return complex(np.interp(math.log(f), x, values.real), np.interp(math.log(f), x, values.imag))

    def delay(self, slope, rising):
        """Comparator delay at an input slope (V/s), linear in log slope, held at the ends."""
        table = self.delay_rise if rising else self.delay_fall
        order = np.argsort(self.slope)
        return np.interp(np.log(np.abs(slope)), np.log(self.slope[order]), table[order])


def ideal_blocks(freq=None, vdd=1.8):
    """An integrator with infinite gain and a comparator with no delay, residual or noise."""
    freq = np.geomspace(0.09e6, 2.2e6, 29) if freq is None else np.asarray(freq)
    w = 2 * math.pi * freq
    z_in = {code: np.zeros(len(freq), complex) for code in range(1, 8)}
    h_out = {code: -1 / (1j * w * code * C_UNIT) for code in range(1, 8)}
    return Blocks(freq=freq, z_in=z_in, h_out=h_out, slope=np.array([1e3, 1e7]),
                  delay_rise=np.zeros(2), delay_fall=np.zeros(2),
                  drift={code: 0.0 for code in range(1, 8)},
                  release_level={code: 0.0 for code in range(1, 8)},
                  tap_50=vdd / 36, tap_200=vdd / 9,
                  noise_integrator={code: 0.0 for code in range(1, 8)}, vdd=vdd)


# Excitation: the resonator driven from rest by the square wave, exact between edges

def propagator(res, r_loop, duration, drive):
    """Affine map of the state (q on C_m, i in L_m) over `duration` at a constant drive.

    L di/dt + R i + q/C = v, so about the rest point q = C v the state decays by exp(A t).
    """
    a = np.array([[0.0, 1.0], [-1 / (res.lm * res.cm), -r_loop / res.lm]])
    rest = np.array([res.cm * drive, 0.0])
    values, vectors = np.linalg.eig(a)
    step = (vectors @ np.diag(np.exp(values * duration)) @ np.linalg.inv(vectors)).real
    return step, rest - step @ rest


def excite(res, pins, start=None):
    """State at the release: excitation of 16 * 2^EXC_LEN drive periods from `start` (rest by
    default), then the hold until PHI1D falls (5 DIV + 2) / 4 clocks after PHI1."""
    high = (pins.div // 2) / F_CLK
    low = (pins.div - pins.div // 2) / F_CLK
    r_loop = res.rm + R_EXCITE
    step_high, shift_high = propagator(res, r_loop, high, DRIVE_HIGH)
    step_low, shift_low = propagator(res, r_loop, low, 0.0)
    state = np.zeros(2) if start is None else np.asarray(start, float)
    for _ in range(pins.drive_periods(pins.exc_len)):
        state = step_low @ (step_high @ state + shift_high) + shift_low
    hold = ((5 * pins.div + 2) // 4) / F_CLK
    step_hold, shift_hold = propagator(res, r_loop, hold, 0.0)
    return step_hold @ state + shift_hold


def state_after_done(res, pins, quiet=None):
    """Resonator state when the next prime may start, for a START straight after DONE.

    The last ring-down of a measurement (Q2, or the frequency count with QEN low) was excited
    from a quiet resonator. DONE comes without a settle, and the sequencer holds the next
    excitation until 16 * 2^SETTLE_LEN drive periods after that release (or `quiet` seconds),
    with the analog off: RES_P held at VSSA and VG clamped, so the resonator rings down
    through R_m alone.
    """
    if quiet is None:
        quiet = pins.drive_periods(pins.settle_len) * pins.div / F_CLK
    step, shift = propagator(res, res.rm, quiet, 0.0)
    return step @ excite(res, pins) + shift


# Ring-down: the motional branch closed by the virtual ground

def pulled_root(res, z):
    """Natural frequency s = -sigma + j omega of L s^2 + (R_m + Z) s + 1/C = 0 for a
    constant termination Z."""
    b = res.rm + z
    disc = np.sqrt(complex(b * b - 4 * res.lm / res.cm))
    roots = [(-b + disc) / (2 * res.lm), (-b - disc) / (2 * res.lm)]
    return max(roots, key=lambda s: s.imag)


def pulling_closed_form(res, z):
    """First-order shift of the ring-down frequency, d omega / omega0 = -Im(Z) / (2 omega0 L)."""
    return -z.imag / (2 * res.w0 * res.lm)


def termination(res, blocks, code, w):
    """Z_VG: the integrator's input impedance in parallel with C_p."""
    z_in = blocks.at(blocks.z_in, code, w)
    z_cp = 1 / (1j * w * res.cp)
    return z_in * z_cp / (z_in + z_cp) if z_in != 0 else 0j


def ring_root(res, blocks, code):
    """Natural frequency with Z_VG taken at the ring-down's own frequency."""
    s = complex(-res.w0 / (2 * res.q), res.w0)
    for _ in range(6):
        s = pulled_root(res, termination(res, blocks, code, s.imag))
    return s


@dataclass
class RingDown:
    """VOUT(t) = level + drift t + Re{V exp(s t)} after the release at t = 0."""
    s: complex
    v: complex
    level: float
    drift: float

    @property
    def sigma(self):
        return -self.s.real

    @property
    def w(self):
        return self.s.imag

    @property
    def amplitude(self):
        return abs(self.v)

    def value(self, t):
        return self.level + self.drift * t + (self.v * np.exp(self.s * np.asarray(t))).real

    def slope(self, t):
        return self.drift + (self.s * self.v * np.exp(self.s * np.asarray(t))).real


def ring_down(res, pins, blocks, start=None):
    """Integrated ring-down current at VOUT, from the state at the release of an excitation
    that began at `start` (rest by default)."""
    code = pins.code
    q0, i0 = excite(res, pins, start)
    s = ring_root(res, blocks, code)
    w = s.imag

    # motional current Re{I exp(s t)} with the initial current and its slope
    z = termination(res, blocks, code, w)
    di0 = -((res.rm + z.real) * i0 + q0 / res.cm) / res.lm
    current = complex(i0, -(di0 - s.real * i0) / w)

    # share of it into the integrator, and the integrator's transimpedance
    z_in = blocks.at(blocks.z_in, code, w)
    split = 1 / (1 + z_in * 1j * w * res.cp)
    h = blocks.at(blocks.h_out, code, w) * (1j * w / s)
    v = h * split * current

    # VOUT starts at the release level, so the centre sits Re{V} away from it
    start = blocks.release_level.get(code, 0.0)
    return RingDown(s=s, v=v, level=start - v.real, drift=blocks.drift.get(code, 0.0))


# Comparator: crossings of the stored threshold, delay against slope, noise as jitter

def crossings(ring, threshold, t_start, t_stop, points_per_period=32):
    """Rising and falling times where VOUT crosses `threshold(t)`, refined by Newton steps."""
    period = 2 * math.pi / ring.w
    t = np.arange(t_start, t_stop, period / points_per_period)
    d = ring.value(t) - threshold(t)
    up = np.nonzero((d[:-1] <= 0) & (d[1:] > 0))[0]
    down = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]

    def refine(index):
        x = t[index] + (t[index + 1] - t[index]) * d[index] / (d[index] - d[index + 1])
        for _ in range(4):
            h = 1e-12
            f = ring.value(x) - threshold(x)
            df = (ring.value(x + h) - threshold(x + h) - f) / h
            x = x - f / df
        return x

    return refine(up), refine(down)


def comparator_edges(ring, blocks, threshold, t_stop, code, rng=None):
    """COMP rising and falling edge times: each crossing plus the delay at its slope, plus
    the noise at the comparator turned into time by that slope."""
    rising, falling = crossings(ring, threshold, 0.0, t_stop)
    edges = []
    sigma_v = math.hypot(blocks.noise_comparator, blocks.noise_integrator.get(code, 0.0))
    for times, is_rise in ((rising, True), (falling, False)):
        slope = np.abs(ring.slope(times))
        delayed = times + blocks.delay(slope, is_rise)
        if rng is not None and sigma_v > 0:
            delayed = delayed + rng.normal(0.0, 1.0, len(times)) * sigma_v / slope
        edges.append(np.sort(delayed))
    return edges[0], edges[1]


# One measurement

@dataclass
class Measurement:
    m: int
    mf: int
    n1: int
    n2: int
    f: float
    q: float
    f_error_ppm: float
    q_error_pct: float
    amplitude: float
    centre: float
    peak: float


def stored_level(ring, pins, blocks):
    """Level of VOUT that auto-zero stores at the end of the prime's settle."""
    t_az = pins.drive_periods(pins.settle_len) * pins.div / F_CLK
    return ring.value(t_az), t_az


def threshold_after_release(prime, pins, blocks, step):
    """Comparator threshold during a count, as a function of the time since its release,
    from the level of the prime's ring-down that auto-zero stored.

    step 0 is the frequency count and steps 1 and 2 the Q counts at T50 and T200, each one
    settle and one excitation later than the one before. The comparator's residual is part
    of its delay table, which is measured after the same auto-zero, so it is added to the
    threshold of the Q counts alone.
    """
    stored, _ = stored_level(prime, pins, blocks)
    period = pins.div / F_CLK
    excitation = pins.drive_periods(pins.exc_len) * period
    settle = pins.drive_periods(pins.settle_len) * period
    since_az = (step + 1) * excitation + step * settle
    level = stored + (0.0, blocks.tap_50 + blocks.residual, blocks.tap_200 + blocks.residual)[step]
    return lambda t: level + blocks.droop * (since_az + np.asarray(t))


def peak_excursion(ring):
    """Largest |VOUT - VMID| over the ring-down."""
    return abs(ring.level) + ring.amplitude


def measure(res, pins, blocks, seed=None, after_done=False, quiet=None):
    """M, MF, N1, N2 as the sequencer counts them, and f and Q as the user reduces them.

    With after_done the measurement starts straight after the DONE of an equal one, so the
    prime, whose settled level auto-zero stores, is excited on what is left of the last
    ring-down. Every later ring-down starts from a quiet resonator after a settle.
    """
    rng = None if seed is None else np.random.default_rng(seed)
    ring = ring_down(res, pins, blocks)
    prime = ring_down(res, pins, blocks, state_after_done(res, pins, quiet)) if after_done else ring
    code = pins.code
    period = pins.div / F_CLK

    # frequency count
    t_stop = 2 * (pins.n + 4) * period + period
    rising, falling = comparator_edges(ring, blocks, threshold_after_release(prime, pins, blocks, 0),
                                       t_stop, code, rng)
    m, mf = reduction.count_frequency(rising, falling, F_CLK, pins.div, pins.n, HOLDOFF_CLOCKS)
    f = reduction.frequency(m, mf, pins.n, F_CLK)

    # Q counts, each on its own ring-down
    n1 = n2 = 0
    q = float("nan")
    if pins.qen:
        t_q = pins.drive_periods(pins.settle_len) * period
        counts = []
        for tap in (1, 2):
            rise, _ = comparator_edges(ring, blocks, threshold_after_release(prime, pins, blocks, tap),
                                       t_q, code, rng)
            counts.append(reduction.count_rising(rise, F_CLK, pins.div))
        n1, n2 = counts
        if n2 >= 2:
            q = reduction.quality_factor(n1, n2, 1.0, TAP_RATIO)

    return Measurement(m=m, mf=mf, n1=n1, n2=n2, f=f, q=q,
                       f_error_ppm=(f / res.f0 - 1) * 1e6,
                       q_error_pct=(q / res.q - 1) * 100 if pins.qen else float("nan"),
                       amplitude=ring.amplitude, centre=ring.level, peak=peak_excursion(ring))


def largest_error(values):
    """The value of largest magnitude, with its sign; None if any value is missing."""
    values = list(values)
    if not values or any(value is None or value != value for value in values):
        return None
    return max(values, key=abs)


# Short case: period of the comparator's own edges over 16 periods

def short_period_error(res, pins, blocks):
    """As the short bench reads it: 16 rising and 16 falling periods, each from its first
    edge 2 us after the release, against the series resonance."""
    ring = ring_down(res, pins, blocks)
    period = pins.div / F_CLK
    rising, falling = comparator_edges(ring, blocks, threshold_after_release(ring, pins, blocks, 0),
                                       24 * period, pins.code)
    rising = rising[rising >= 2e-6]
    if len(rising) < 17:
        raise ModelError(f"only {len(rising)} rising edges after 2 us")
    falling = falling[falling >= 2e-6]
    if len(falling) < 17:
        raise ModelError(f"only {len(falling)} falling edges after 2 us")
    mean = ((rising[16] - rising[0]) + (falling[16] - falling[0])) / 32
    return (mean * res.f0 - 1) * 1e6


# Pin rules of the datasheet

def swing(vdd=VDDA_MIN):
    """Largest excursion of VOUT about VMID. VMID sits at 0.44 VDDA, where the OTA keeps
    40 dB at 1 MHz over VMID +- 0.56 V at 1.62 V (bench ota_swing checks both edges)."""
    return vdd / 2 - SWING_MARGIN


def ideal_ring(res, pins):
    return ring_down(res, pins, ideal_blocks())


def inside(value, limits):
    """Within the range, with a part in 10^9 for values built from others."""
    return limits[0] * (1 - 1e-9) <= value <= limits[1] * (1 + 1e-9)


def choose_pins(res, f_expected=None, qen=1):
    """DIV, N, EXC_LEN, SETTLE_LEN and the C_int code for a resonator, by the datasheet's rules.

    Raises ModelError naming the limit that a resonator outside the IP's range misses.
    """
    f_expected = res.f0 if f_expected is None else f_expected
    if not inside(f_expected, F_RANGE):
        raise ModelError(f"f = {f_expected / 1e6:.4g} MHz is outside 0.1 to 2 MHz; "
                         "the drive period DIV must lie within 25 to 500 clocks")
    if not inside(res.q, Q_RANGE):
        raise ModelError(f"Q = {res.q:.4g} is outside 50 to 600; below 50 the ring-down is too short "
                         "for N = 16 periods, above 600 the settle no longer fits SETTLE_LEN = 7")
    if not inside(res.rm, RM_RANGE):
        raise ModelError(f"R_m = {res.rm / 1e3:.4g} kOhm is outside 50 to 500 kOhm; the C_int codes "
                         "span the ring-down current of that range only")

    div = round(F_CLK / f_expected)
    periods_tau = res.q / math.pi
    exc_len = min(7, max(0, math.ceil(math.log2(3 * periods_tau / 16))))
    settle_len = min(7, max(0, math.ceil(math.log2(8 * periods_tau / 16))))

    # Largest ring-down inside the swing with the release level at 3 sigma. The ideal
    # integrator's ring-down scales as 1/code, so one ring-down at code 1 serves every code.
    best = None
    for exc in range(exc_len, -1, -1):
        ring = ideal_ring(res, Pins(div=div, exc_len=exc, settle_len=settle_len, cint=1))
        for code in range(1, 8):
            peak = abs(ring.level) / code + ring.amplitude / code
            if RELEASE_LEVEL_MAX + peak <= swing():
                if best is None or ring.amplitude / code > best[2]:
                    best = (exc, code, ring.amplitude / code)
                break
    if best is None:
        raise ModelError(f"the ring-down leaves the OTA's swing at every code, even after 16 drive "
                         "periods of excitation; use a resonator with a larger R_m")
    exc_len, code, amplitude = best
    pins = Pins(div=div, nsel=1, exc_len=exc_len, settle_len=settle_len, cint=code, qen=qen)
    ring = ideal_ring(res, pins)

    # N = 64 when the hold-off and 64 periods fit above the count floor, else 16
    usable = periods_tau * math.log(ring.amplitude / COUNT_FLOOR)
    if usable >= 64 + 4:
        nsel = 1
    elif usable >= 16 + 4:
        nsel = 0
    else:
        raise ModelError(f"the ring-down stays above {COUNT_FLOOR * 1e3:.0f} mV for {usable:.0f} periods "
                         "only, fewer than the 20 that N = 16 needs; a larger Q or a smaller R_m is needed")
    if qen and not q_readable(ring, res):
        raise ModelError(f"at the kit's high MIM capacitance the ring-down's second period is "
                         f"{second_period_high_mim(ring, res) * 1e3:.0f} mV, below {q_rule_level() * 1e3:.0f} mV "
                         f"(the 200 mV tap at {VDDA_MAX} V, {TAP_200_HIGHEST * 1e3:.1f} mV, with "
                         f"{OTA_MARGIN:.0%} for the OTA), so Q cannot be read; set QEN low to read the frequency alone")
    return replace(pins, nsel=nsel)


def second_period_high_mim(ring, res):
    """Ring-down amplitude one period after the release, with C_int at the high cap corner."""
    return ring.amplitude * math.exp(-2 * math.pi / res.q) / CINT_HIGH_FACTOR


def q_rule_level():
    return (1 + OTA_MARGIN) * TAP_200_HIGHEST


def q_readable(ring, res):
    """Two periods above T200 at the highest supply and MIM capacitance, with 10% for the OTA.

    `ring` is the ideal integrator's ring-down at nominal C_int, which scales as 1 / C_int.
    """
    return second_period_high_mim(ring, res) >= q_rule_level()
