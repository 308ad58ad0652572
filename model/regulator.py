import math
from dataclasses import dataclass

import numpy as np

from model.measure import MeasureError, integrated_noise


@dataclass
class Blocks:
    """Small-signal blocks at one operating point, each a complex array over freq.

    Currents are into the node named; admittances in siemens, transfers in volts per volt."""
    freq: np.ndarray
    amplifier_gm: np.ndarray          # into vea per volt at fb, vea held
    amplifier_supply: np.ndarray      # into vea per volt at VIN, vea held
    amplifier_output: np.ndarray      # out of vea per volt at vea: 1 / R_o and the output capacitance
    track: np.ndarray                 # out of vea per volt at vea, VIN held: C_z with M_z || R_p, C_vea
    track_supply: np.ndarray          # into vea per volt at VIN, vea held
    soft_start: np.ndarray            # out of vea into the soft-start per volt at vea, VIN held
    soft_start_supply: np.ndarray     # into vea per volt at VIN, vea held: the soft-start's wiring
    follower_input: np.ndarray        # out of vea into the follower's gate per volt at vea
    follower: np.ndarray              # vg / vea, VIN held, the pass gate as load
    follower_supply: np.ndarray       # vg / VIN, vea held: the follower's own share of the ripple
    pass_gm: np.ndarray               # out of the pass drain per volt at vg
    pass_gds: np.ndarray              # out of the pass drain per volt at VOUT
    pass_supply: np.ndarray           # out of the pass drain per volt at VIN
    amplifier_input: np.ndarray       # out of fb into the amplifier's input per volt at fb
    amplifier_input_supply: np.ndarray  # into fb per volt at VIN, fb held: the input pair's wells
    divider: np.ndarray               # fb / VOUT
    divider_supply: np.ndarray        # fb / VIN, VOUT held: the tree's wells and switches
    divider_output: np.ndarray        # fb per ampere into fb, VOUT and VIN held
    divider_load: np.ndarray          # into the divider per volt at VOUT


def vea_impedance(b):
    return 1 / (b.amplifier_output + b.track + b.soft_start + b.follower_input)


def input_loading(b):
    """fb as a share of the divider's open-circuit voltage, the amplifier's input in place."""
    return 1 / (1 + b.divider_output * b.amplifier_input)


def feedback(b):
    """beta: fb / VOUT with the amplifier's input on fb."""
    return b.divider * input_loading(b)


def feedback_supply(b):
    """fb / VIN with VOUT still: the tree's coupling and the current the input pair drives into fb."""
    return (b.divider_supply + b.divider_output * b.amplifier_input_supply) * input_loading(b)


def ripple_share(b):
    """k: the share of the VIN ripple that vg carries with the loop open (VOUT still)."""
    into_vea = (b.amplifier_supply + b.track_supply + b.soft_start_supply
                + b.amplifier_gm * feedback_supply(b))
    vea_share = into_vea * vea_impedance(b)
    return b.follower_supply + b.follower * vea_share


def output_impedance(b, capacitance, esr):
    omega = 2 * np.pi * b.freq
    capacitor = 1 / (esr + 1 / (1j * omega * capacitance))
    return 1 / (b.pass_gds + b.divider_load + capacitor)


def loop_gain(b, capacitance, esr):
    """L = beta A_v H_f gm Z_out, around fb -> vea -> vg -> VOUT -> fb."""
    gain_to_vea = b.amplifier_gm * vea_impedance(b)
    return feedback(b) * gain_to_vea * b.follower * b.pass_gm * output_impedance(b, capacitance, esr)


def supply_transfer(b, capacitance, esr):
    """VOUT / VIN = Z_out (g_in - gm k) / (1 + L), g_in ~ gm + gds (R7)."""
    drive = b.pass_supply - b.pass_gm * ripple_share(b)
    return output_impedance(b, capacitance, esr) * drive / (1 + loop_gain(b, capacitance, esr))


def noise_gain(b, capacitance, esr):
    """VOUT per volt of noise in series with fb: L / (beta (1 + L))."""
    loop = loop_gain(b, capacitance, esr)
    return loop / (feedback(b) * (1 + loop))


def output_noise_density(b, capacitance, esr, amplifier_density, divider_density):
    """The amplifier's input noise and the divider's noise at fb add in power at fb."""
    at_fb = np.sqrt(amplifier_density ** 2 + divider_density ** 2)
    return at_fb * np.abs(noise_gain(b, capacitance, esr))


def output_noise_rms(freq, density, f_low=10.0, f_high=100e3):
    return integrated_noise(freq, density, f_low, f_high)


def output_voltage(reference, offset, ratios):
    """VOUT for each trim code: (VREF + V_os) / beta(code)."""
    return (reference + offset) / np.asarray(ratios)


def trim(reference, offset, ratios, target=1.8):
    """The code nearest the target, its residual error and the steps, all in % of the target."""
    vout = output_voltage(reference, offset, ratios)
    if np.any(np.diff(vout) <= 0):
        raise MeasureError(f"VOUT does not rise with the code: {np.round(vout, 5)}")
    code = int(np.argmin(np.abs(vout - target)))
    steps = np.diff(vout) / target * 100
    return {"code": code,
            "error_pct": float(abs(vout[code] - target) / target * 100),
            "untrimmed_error_pct": float(abs(vout[8] - target) / target * 100),
            "span_pct": float((vout[-1] - vout[0]) / target * 100),
            "step_pct": float(steps.max()),
            "step_min_pct": float(steps.min())}


def offset_from_sweep(fb, current, reference):
    """V_os = fb - VREF where the amplifier's output current crosses zero (vea held)."""
    fb, current = np.asarray(fb, float), np.asarray(current, float)
    sign = np.sign(current)
    crossings = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    if crossings.size != 1:
        raise MeasureError(f"the amplifier's output current crosses zero {crossings.size} times "
                           f"between {fb[0]:.4f} and {fb[-1]:.4f} V, once expected")
    i = crossings[0]
    zero = fb[i] - current[i] * (fb[i + 1] - fb[i]) / (current[i + 1] - current[i])
    return float(zero - reference)


def db(x):
    return 20 * np.log10(np.abs(x))


def interpolate_db(freq, values, at):
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:.4g} Hz is outside the data")
    return float(np.interp(math.log10(at), np.log10(freq), db(values)))
