"""Spremo loop fits from the block benches"""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import loop as loopmodel  # noqa: E402
from scripts.spice import SimulationFailed, figure  # noqa: E402

REFERENCE_HZ = loopmodel.REFERENCE_HZ
CONTROL_WINDOW = (0.30, 0.80)

# The block benches that the fits read, longest first so that the worker pool ends them together.
FIT_BENCHES = ("vco_tune", "cp", "pfd", "div_chain", "bias", "vco_cin", "lf_ac")

# The fits read only the target code's window of the tuning sweep, the pump's currents, the charge per
# cycle around lock and the chain's delay at nominal supply.
FIT_OVERRIDES = {"vco_tune": {"vco_scope": 0}, "cp": {"cp_scope": 0}, "pfd": {"pfd_scope": 0},
                 "div_chain": {"chain_scope": 0}}


def searched_overrides(codes):
    """The fits' overrides with the tuning window at each mode's searched code."""
    return FIT_OVERRIDES | {"vco_tune": FIT_OVERRIDES["vco_tune"] | codes}


@dataclass(frozen=True)
class Mode:
    name: str
    even: int
    ratio: int
    icp_even: int
    div_sel_8: int


MODES = (Mode("odd", 0, 24, 0, 0), Mode("even", 1, 32, 1, 1))


def label_volts(label):
    return int(label) / 100


# Tuning

WINDOW_LABELS = ("030", "035", "040", "045", "050", "055", "060", "065", "070", "075", "080")


def tuning_points(tune, mode):
    """The control sweep at the bank code that holds the mode's target, from the tuning bench."""
    code = int(figure(tune, f"{mode.name}_target_code"))
    volts = np.array([label_volts(label) for label in WINDOW_LABELS])
    hertz = np.array([1e9 * figure(tune, f"{mode.name}_window_v{label}_freq_ghz") for label in WINDOW_LABELS])
    if np.any(hertz <= 0):
        raise SimulationFailed(f"the tuning bench found no oscillation in {mode.name} mode at code {code}")
    return code, volts, hertz


def lock_voltage(tuning, mode):
    """Control voltage of the target frequency, which must lie inside the control window."""
    try:
        voltage = float(tuning.voltage_for(mode.ratio * REFERENCE_HZ))
    except ValueError as error:
        raise SimulationFailed(f"{mode.name} mode: {error}") from None
    low, high = CONTROL_WINDOW
    if not low <= voltage <= high:
        raise SimulationFailed(f"{mode.name} mode locks at {voltage:.3f} V, outside the {low:.2f} to {high:.2f} V window")
    return voltage


# Pump and phase detector

PUMP_LABELS = ("030", "055", "080")


def pump_current(cp, mode, side, vctrl):
    """Pump current of one side at vctrl, interpolated over the pump bench's control points."""
    volts = [label_volts(label) for label in PUMP_LABELS]
    amps = [1e-6 * figure(cp, f"cp_{side}_ua_{mode.name}_{label}") for label in PUMP_LABELS]
    return float(np.interp(vctrl, volts, amps))


CHARGE_ERRORS_PS = (-400, -200, -100, -50, -20, -10, -5, 0, 5, 10, 20, 50, 100, 200, 400)


def charge_label(error):
    return f"m{-error}" if error < 0 else f"p{error}" if error > 0 else "0"


def charge_curve(blocks, mode):
    """Net pump charge per reference cycle against phase error, from the PFD and pump benches."""
    printed = blocks["pfd"] | blocks["cp"]
    charges = [1e-15 * figure(printed, f"cp_charge_fc_{mode.name}_{charge_label(error)}") for error in CHARGE_ERRORS_PS]
    return tuple(1e-12 * error for error in CHARGE_ERRORS_PS), tuple(charges)


# The pump and PFD benches feed the pump's bias diode from an ideal 25 uA, while in the loop the bias
# block's constant-gm sink feeds it. That sink gives 26 uA at slow and 34 uA at ff, 1.14 V, 125 C, and the
# pump's currents and charges follow their bias nearly in proportion, so the fit scales them by the ratio.
PUMP_BENCH_BIAS = 25e-6


def pump_bias_scale(blocks):
    """The bias block's current into the pump over the pump benches' own bias current."""
    if "bias" not in blocks:
        raise SimulationFailed("the loop fit needs the bias bench for the pump's bias current")
    current = 1e-6 * figure(blocks["bias"], "isnk_cp_ua")
    if current <= 0:
        raise SimulationFailed(f"the bias bench gives the pump {1e6 * current:.3g} uA")
    return current / PUMP_BENCH_BIAS


# Loop

def loop_parameters(blocks, mode):
    """The loop model of one mode from the measured pump, filter, PFD and oscillator."""
    code, volts, hertz = tuning_points(blocks["vco_tune"], mode)
    tuning = loopmodel.Tuning.fit(volts, hertz)
    lock = lock_voltage(tuning, mode)
    lf = blocks["lf_ac"]
    errors, charges = charge_curve(blocks, mode)
    leak = 1e-6 * np.interp(lock, volts, [figure(blocks["vco_tune"], f"{mode.name}_window_v{label}_leak_ua")
                                          for label in WINDOW_LABELS])
    cin = 1e-12 * np.interp(lock, [label_volts(label) for label in PUMP_LABELS],
                            [figure(blocks["vco_cin"], f"{mode.name}_cin_v{label}_pf") for label in PUMP_LABELS])

    # The varactor gates sit on vctrl beside the filter's C3.
    loop = loopmodel.Loop(
        n=mode.ratio,
        icp_up=pump_current(blocks["cp"], mode, "up", lock),
        icp_down=pump_current(blocks["cp"], mode, "dn", lock),
        reset=1e-12 * figure(blocks["pfd"], "pfd_reset_ps"),
        leak=float(leak),
        filter=loopmodel.Filter(r1=figure(lf, "lf_r1_ohm"), c1=1e-12 * figure(lf, "lf_c1_pf"),
                                c2=1e-12 * figure(lf, "lf_c2_pf"), r3=figure(lf, "lf_r3_ohm"),
                                c3=1e-12 * figure(lf, "lf_c3_pf") + float(cin)),
        tuning=tuning,
        charge_errors=errors,
        charges=charges,
    ).pump_scaled(pump_bias_scale(blocks))
    return code, loop, float(cin)


def chain_delay(blocks, mode):
    return 1e-12 * figure(blocks["div_chain"], f"chain_delay_{mode.name}_ps")


@dataclass(frozen=True)
class Fitted:
    """One mode's loop as the block benches measured it."""
    code: int
    loop: loopmodel.Loop
    delay: float
    cin: float


def fit_modes(blocks):
    """Each mode's loop from the block figures, by mode name."""
    fitted = {}
    for mode in MODES:
        code, loop, cin = loop_parameters(blocks, mode)
        fitted[mode.name] = Fitted(code, loop, chain_delay(blocks, mode), cin)
    return fitted


def fit_figures(fitted):
    """The printed figures of one mode's fit."""
    loop = fitted.loop
    lock = float(loop.lock_voltage())
    return {"band_code": fitted.code, "kvco_mhz_per_v": 1e-6 * float(loop.tuning.gain(lock)),
            "vctrl_lock_v": lock, "icp_ua": 1e6 * loop.icp, "leak_ua": 1e6 * loop.leak, "cin_pf": 1e12 * fitted.cin,
            "crossover_mhz": 1e-6 * loopmodel.crossover(loop), "phase_margin_deg": loopmodel.phase_margin(loop),
            "chain_delay_ps": 1e12 * fitted.delay}
