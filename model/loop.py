"""Spremo loop model"""

from dataclasses import dataclass, replace

import numpy as np
from scipy import signal
from scipy.optimize import brentq

REFERENCE_HZ = 240e6


@dataclass(frozen=True)
class Filter:
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float


@dataclass(frozen=True)
class Tuning:
    """Oscillator frequency as a cubic in d = vctrl - v0."""
    v0: float
    f0: float
    k1: float
    k2: float
    k3: float

    @classmethod
    def fit(cls, vctrl, frequency, v0=None):
        """Least-squares cubic through measured points, centred on the middle of the swept range."""
        vctrl = np.asarray(vctrl, dtype=float)
        frequency = np.asarray(frequency, dtype=float)
        if vctrl.shape != frequency.shape or vctrl.ndim != 1:
            raise ValueError("control and frequency vectors differ in shape")
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
            raise ValueError("value that is not finite")
        if len(np.unique(vctrl)) < 4:
            raise ValueError("a cubic fit needs four distinct control voltages")
        if v0 is None:
            v0 = 0.5 * (vctrl.min() + vctrl.max())
        k3, k2, k1, f0 = np.polyfit(vctrl - v0, frequency, 3)
        return cls(v0=float(v0), f0=float(f0), k1=float(k1), k2=float(k2), k3=float(k3))

    def frequency(self, vctrl):
        d = np.asarray(vctrl, dtype=float) - self.v0
        return self.f0 + self.k1 * d + self.k2 * d**2 + self.k3 * d**3

    def gain(self, vctrl):
        d = np.asarray(vctrl, dtype=float) - self.v0
        return self.k1 + 2 * self.k2 * d + 3 * self.k3 * d**2

    def voltage_for(self, frequency):
        roots = np.roots([self.k3, self.k2, self.k1, self.f0 - frequency])
        real = roots[np.abs(roots.imag) < 1e-9 * (1 + np.abs(roots.real))].real
        if real.size == 0:
            raise ValueError(f"the tuning fit never reaches {frequency:.6g} Hz")
        return self.v0 + real[np.argmin(np.abs(real))]

    def scaled(self, factor):
        """The same curve with every frequency multiplied by factor."""
        return replace(self, f0=self.f0 * factor, k1=self.k1 * factor, k2=self.k2 * factor, k3=self.k3 * factor)

    def shifted(self, offset):
        """The same curve moved by offset in frequency."""
        return replace(self, f0=self.f0 + offset)

    def gain_scaled(self, factor, vctrl):
        """The curve with its gain multiplied by factor everywhere and its frequency at vctrl kept."""
        held = float(self.frequency(vctrl))
        return replace(self, f0=held + factor * (self.f0 - held), k1=self.k1 * factor, k2=self.k2 * factor,
                       k3=self.k3 * factor)


@dataclass(frozen=True)
class PumpCompliance:
    """Up and down pump currents against the pump node's voltage, held at the end values outside the table."""
    volts: tuple
    up: tuple
    down: tuple

    def __post_init__(self):
        volts, up, down = (np.asarray(values, dtype=float) for values in (self.volts, self.up, self.down))
        if volts.ndim != 1 or volts.size < 2 or up.shape != volts.shape or down.shape != volts.shape:
            raise ValueError("the pump table needs equal up and down currents at two voltages or more")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
            raise ValueError("the pump table holds a value that is not finite")
        if np.any(np.diff(volts) <= 0) or np.any(up < 0) or np.any(down < 0):
            raise ValueError("the pump table needs rising voltages and currents of zero or more")

    def currents(self, voltage):
        return float(np.interp(voltage, self.volts, self.up)), float(np.interp(voltage, self.volts, self.down))

    def scaled(self, factor):
        return replace(self, up=tuple(factor * value for value in self.up),
                       down=tuple(factor * value for value in self.down))


@dataclass(frozen=True)
class Loop:
    """One mode's loop. leak is the constant current into vctrl, positive when it charges the node.

    Without a compliance table the pump gives icp_up and icp_down at every voltage. With one, the currents
    follow the pump node and stay fixed over each span between events, which is at most a reference period.
    An edge of one input that comes within blind after the other input's edge has started a reset is lost, as
    the transistor detector loses it while its armed node still recovers; zero loses only edges inside the reset.
    """
    n: int
    icp_up: float
    icp_down: float
    reset: float
    leak: float
    filter: Filter
    tuning: Tuning
    fref: float = REFERENCE_HZ
    charge_errors: tuple = ()
    charges: tuple = ()
    compliance: PumpCompliance | None = None
    blind: float = 0.0

    @property
    def period(self):
        return 1.0 / self.fref

    @property
    def icp(self):
        return 0.5 * (self.icp_up + self.icp_down)

    def lock_voltage(self):
        return self.tuning.voltage_for(self.n * self.fref)

    def pump_scaled(self, factor):
        """The same loop with both pump currents and the measured charges multiplied by factor."""
        compliance = self.compliance.scaled(factor) if self.compliance else None
        return replace(self, icp_up=self.icp_up * factor, icp_down=self.icp_down * factor,
                       charges=tuple(factor * charge for charge in self.charges), compliance=compliance)


# Linear loop

def filter_impedance(lf, s):
    """Transimpedance from pump current into `in` to the voltage on `vctrl`."""
    z_series = lf.r1 + 1 / (s * lf.c1)
    z_output = lf.r3 + 1 / (s * lf.c3)
    z_in = 1 / (s * lf.c2 + 1 / z_series + 1 / z_output)
    return z_in * (1 / (s * lf.c3)) / z_output


def open_loop_gain(loop, s, kvco=None):
    """T(s) = Icp/(2 pi) Z(s) 2 pi Kvco/(N s) exp(-s T/2)."""
    if kvco is None:
        kvco = loop.tuning.gain(loop.lock_voltage())
    s = np.asarray(s, dtype=complex)
    sampling = np.exp(-s * loop.period / 2)
    return (loop.icp / (2 * np.pi) * filter_impedance(loop.filter, s)
            * 2 * np.pi * kvco / (loop.n * s) * sampling)


def crossover(loop, kvco=None):
    frequencies = np.logspace(3, np.log10(loop.fref / 2), 2000)
    magnitude = np.abs(open_loop_gain(loop, 2j * np.pi * frequencies, kvco))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("loop gain does not cross unity in the searched band")
    low, high = frequencies[below[0] - 1], frequencies[below[0]]

    def excess(log_frequency):
        s = 2j * np.pi * 10**log_frequency
        return np.log(np.abs(open_loop_gain(loop, s, kvco)))

    return 10 ** brentq(excess, np.log10(low), np.log10(high), xtol=1e-12)


def phase_margin(loop, kvco=None):
    """180 degrees plus the phase of T at crossover, read as the angle of -T."""
    if kvco is not None and kvco <= 0:
        raise ValueError(f"oscillator gain {kvco} Hz/V gives no negative feedback")
    frequency = crossover(loop, kvco)
    gain = open_loop_gain(loop, 2j * np.pi * frequency, kvco)
    return np.degrees(np.angle(-gain))


def worst_phase_margin(loop, vctrl):
    """Least phase margin over control voltages, with Kvco from the tuning fit at each."""
    margins = [phase_margin(loop, kvco=loop.tuning.gain(v)) for v in np.atleast_1d(vctrl)]
    return float(np.min(margins))


def open_loop_rational(loop, kvco=None, pade_order=3):
    """Numerator and denominator of T(s), the sampling delay by its Pade approximant."""
    if kvco is None:
        kvco = loop.tuning.gain(loop.lock_voltage())
    lf = loop.filter

    # filter admittance terms as polynomials in s
    series_num, series_den = [lf.c1, 0.0], [lf.r1 * lf.c1, 1.0]
    output_num, output_den = [lf.c3, 0.0], [lf.r3 * lf.c3, 1.0]
    admittance_den = np.polymul(series_den, output_den)
    admittance_num = np.polyadd(
        np.polyadd(np.polymul([lf.c2, 0.0], admittance_den), np.polymul(series_num, output_den)),
        np.polymul(output_num, series_den))

    # Z = (1/Y) * 1/(1 + s R3 C3)
    impedance_num = admittance_den
    impedance_den = np.polymul(admittance_num, output_den)

    # pump, oscillator integrator and divider
    gain = loop.icp * kvco / loop.n
    delay_num, delay_den = pade(loop.period / 2, pade_order)
    numerator = gain * np.polymul(impedance_num, delay_num)
    denominator = np.polymul(np.polymul(impedance_den, [1.0, 0.0]), delay_den)
    return np.trim_zeros(numerator, "f"), np.trim_zeros(denominator, "f")


def pade(delay, order):
    coefficients = [1.0]
    for k in range(1, order + 1):
        coefficients.append(coefficients[-1] * (order - k + 1) / (k * (2 * order - k + 1)))
    coefficients = np.array(coefficients) * delay ** np.arange(order + 1)
    signs = (-1.0) ** np.arange(order + 1)
    return (coefficients * signs)[::-1], coefficients[::-1]


def closed_loop_poles(loop, kvco=None):
    numerator, denominator = open_loop_rational(loop, kvco)
    return np.roots(np.polyadd(denominator, numerator))


def dominant_pole(loop, kvco=None):
    """The closed-loop pole that decays slowest, ignoring the Pade poles beyond fref."""
    poles = closed_loop_poles(loop, kvco)
    poles = poles[np.abs(poles) < 2 * np.pi * loop.fref]
    return poles[np.argmax(poles.real)]


def continuous_phase_step(loop, e0, cycles, kvco=None):
    """Phase error at each reference edge for a step of e0, from E = e0/(1 + T) in continuous time."""
    numerator, denominator = open_loop_rational(loop, kvco)
    error_system = signal.lti(denominator, np.polyadd(denominator, numerator))
    times = np.arange(cycles) * loop.period
    _, response = signal.step(error_system, T=times)
    return e0 * response


# Filter state equations

class FilterDynamics:
    """dz/dt = A z + B i + L i_leak for z = (v_c1, v_in, v_ctrl), solved exactly through the eigenvectors of A.

    i_leak is a constant current into vctrl, such as the oscillator's varactors draw or give.
    """

    def __init__(self, lf, leak=0.0):
        self.a = np.array([
            [-1 / (lf.r1 * lf.c1), 1 / (lf.r1 * lf.c1), 0.0],
            [1 / (lf.r1 * lf.c2), -(1 / lf.r1 + 1 / lf.r3) / lf.c2, 1 / (lf.r3 * lf.c2)],
            [0.0, 1 / (lf.r3 * lf.c3), -1 / (lf.r3 * lf.c3)],
        ])
        self.b = np.array([0.0, 1 / lf.c2, 0.0])
        self.leak = np.array([0.0, 0.0, leak / lf.c3])
        self.eigenvalues, self.vectors = np.linalg.eig(self.a)
        self.eigenvalues = self.eigenvalues.real
        self.vectors = self.vectors.real
        self.inverse = np.linalg.inv(self.vectors)

        # The zero eigenvalue (charge held when no current flows) is pinned so that phi1 stays exact.
        self.eigenvalues[np.abs(self.eigenvalues) < 1e-6 * np.max(np.abs(self.eigenvalues))] = 0.0

    def state(self, z, current, dt):
        """z(t + dt) for every dt in the array, with constant pump current."""
        dt = np.atleast_1d(np.asarray(dt, dtype=float))
        modal_state = self.inverse @ z
        modal_input = self.inverse @ (self.b * current + self.leak)
        lam_t = np.outer(dt, self.eigenvalues)
        decay = np.exp(lam_t)
        with np.errstate(invalid="ignore", divide="ignore"):
            phi1 = np.where(lam_t == 0.0, dt[:, None],
                            np.expm1(lam_t) / np.where(self.eigenvalues == 0.0, 1.0, self.eigenvalues))
        modal = decay * modal_state + phi1 * modal_input
        return modal @ self.vectors.T


# Cycle-by-cycle loop

GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(16)


@dataclass
class LoopState:
    time: float
    z: np.ndarray
    cycles: float
    up: bool = False
    down: bool = False
    reset_end: float = np.inf
    ref_blind_end: float = -np.inf
    fb_blind_end: float = -np.inf


@dataclass
class Trajectory:
    ref_edges: np.ndarray
    fb_edges: np.ndarray
    vctrl_at_ref: np.ndarray
    final: LoopState

    @property
    def errors(self):
        count = min(len(self.ref_edges), len(self.fb_edges))
        return self.fb_edges[:count] - self.ref_edges[:count]


def oscillator_cycles(loop, dynamics, z, current, dt):
    """Integral of f(vctrl) over dt, by 16-point Gauss-Legendre on the exact filter trajectory."""
    if dt <= 0.0:
        return 0.0
    nodes = 0.5 * dt * (GAUSS_NODES + 1)
    vctrl = dynamics.state(z, current, nodes)[:, 2]
    return 0.5 * dt * np.dot(GAUSS_WEIGHTS, loop.tuning.frequency(vctrl))


def pump_current(loop, state):
    if loop.compliance is None:
        return loop.icp_up * state.up - loop.icp_down * state.down
    up, down = loop.compliance.currents(state.z[1])
    return up * state.up - down * state.down


def pulse_charge(loop, error):
    """Net charge of the ideal pulses for one cycle: up from ref to the reset, down from fb to the reset."""
    up_time = loop.reset + max(error, 0.0)
    down_time = loop.reset + max(-error, 0.0)
    return loop.icp_up * up_time - loop.icp_down * down_time


def charge_correction(loop, error):
    """Measured charge per cycle less the ideal pulses' charge, zero where no curve was measured.

    Beyond the measured range the correction at the nearest end holds, because the pulses are then long
    and the pump's own behaviour no longer changes with the error.
    """
    if not loop.charges:
        return 0.0
    inside = float(np.clip(error, loop.charge_errors[0], loop.charge_errors[-1]))
    return float(np.interp(inside, loop.charge_errors, loop.charges) - pulse_charge(loop, inside))


def inject(loop, state, charge):
    """Put a charge on the pump node at once, as a short pulse does on the filter's time scale."""
    state.z[1] += charge / loop.filter.c2


def start_reset(loop, state):
    if loop.reset > 0.0:
        state.reset_end = state.time + loop.reset
    else:
        state.up = state.down = False


def simulate(loop, z_start, e0, cycles):
    """Run the tristate PFD, pump, filter and oscillator for `cycles` reference periods.

    Reference edges fall at k T from k = 0. The oscillator starts so that, at the start
    frequency f(vctrl), its first fb edge would fall at e0 (positive when fb lags).
    """
    dynamics = FilterDynamics(loop.filter, loop.leak)
    z_start = np.asarray(z_start, dtype=float)
    start_time = min(0.0, e0)
    start_frequency = float(loop.tuning.frequency(z_start[2]))
    state = LoopState(time=start_time, z=z_start.copy(),
                      cycles=loop.n - start_frequency * (e0 - start_time))
    if not 0.0 <= state.cycles <= loop.n:
        raise ValueError("initial phase error must be shorter than one feedback period")

    ref_edges, fb_edges, vctrl_at_ref = [], [], []
    next_ref = 0
    end_time = cycles * loop.period

    while True:
        ref_time = next_ref * loop.period if next_ref < cycles else np.inf
        fixed_time = min(ref_time, state.reset_end, end_time)
        current = pump_current(loop, state)
        remaining = loop.n - state.cycles
        span = fixed_time - state.time
        gained = oscillator_cycles(loop, dynamics, state.z, current, span)

        # take the fb edge first when the oscillator reaches N cycles inside this span
        if remaining <= 0.0 or gained >= remaining:
            dt = 0.0
            if remaining > 0.0:
                dt = brentq(lambda step: oscillator_cycles(loop, dynamics, state.z, current, step) - remaining,
                            0.0, span, xtol=1e-18, rtol=1e-15)
            state.z = dynamics.state(state.z, current, dt)[0]
            state.time += dt
            state.cycles = 0.0
            fb_edges.append(state.time)
            if state.time < state.fb_blind_end:
                continue
            state.down = True
            if state.up:
                inject(loop, state, charge_correction(loop, state.time - ref_edges[-1]))
                start_reset(loop, state)
                state.ref_blind_end = state.time + loop.blind
            continue

        # advance to the next fixed event
        state.z = dynamics.state(state.z, current, span)[0]
        state.cycles += gained
        state.time = fixed_time

        # end the reset pulse on both outputs
        if fixed_time == state.reset_end:
            state.up = state.down = False
            state.reset_end = np.inf
            continue

        # take the reference edge
        if fixed_time == ref_time:
            ref_edges.append(state.time)
            vctrl_at_ref.append(state.z[2])
            next_ref += 1
            if state.time < state.ref_blind_end:
                continue
            state.up = True
            if state.down:
                inject(loop, state, charge_correction(loop, fb_edges[-1] - state.time))
                start_reset(loop, state)
                state.fb_blind_end = state.time + loop.blind
            continue

        break

    return Trajectory(np.array(ref_edges), np.array(fb_edges), np.array(vctrl_at_ref), state)


def sampled_phase_step(loop, e0, cycles, kvco=None):
    """Small-error limit of the cycle model: each error e_j is a charge Icp e_j at j T.

    e_k = e0 - Kvco Icp / (N fref) * sum over j < k of e_j G((k - j) T),
    with G(t) the vctrl response to a unit current step, so that Kvco Icp e_j G is cycles gained.
    """
    if kvco is None:
        kvco = loop.tuning.gain(loop.lock_voltage())
    dynamics = FilterDynamics(loop.filter)
    lags = np.arange(1, cycles) * loop.period
    step_response = dynamics.state(np.zeros(3), 1.0, lags)[:, 2]
    scale = kvco * loop.icp / (loop.n * loop.fref)
    errors = np.empty(cycles)
    errors[0] = e0
    for k in range(1, cycles):
        errors[k] = e0 - scale * np.dot(errors[:k], step_response[:k][::-1])
    return errors


def phase_step_response(loop, e0, cycles, v_start=None):
    """Per-cycle phase errors and vctrl for a loop in lock at v_start, stepped by e0 seconds."""
    if v_start is None:
        v_start = loop.lock_voltage()
    trajectory = simulate(loop, np.full(3, v_start), e0, cycles + 1)
    errors = trajectory.errors[:cycles]
    return errors, trajectory.vctrl_at_ref[:len(errors)]


@dataclass(frozen=True)
class Start:
    v_c1: float
    v_in: float
    v_ctrl: float
    error: float


def ten_cycle_correction(loop, start, cycles=10):
    """Change of vctrl over `cycles` reference periods from the given filter nodes and phase error."""
    z_start = np.array([start.v_c1, start.v_in, start.v_ctrl])
    trajectory = simulate(loop, z_start, start.error, cycles)
    return trajectory.final.z[2] - start.v_ctrl
