import numpy as np
import pytest

from model import regulator
from model.measure import MeasureError, rejection_db

FREQ = np.logspace(1, 8, 141)
C, ESR = 1e-6, 0.05


def blocks(**change):
    s = 2j * np.pi * FREQ
    values = dict(
        freq=FREQ,
        amplifier_gm=1.3e-4 / (1 + s / (2 * np.pi * 30e6)),
        amplifier_supply=2e-8 + s * 1e-15,
        amplifier_output=2.4e-8 + s * 0.3e-12,
        track=1 / (6e4 + 1 / (s * 25e-12)) + s * 0.3e-12,
        track_supply=1 / (6e4 + 1 / (s * 25e-12)) + s * 0.3e-12,
        soft_start=s * 30e-15,
        soft_start_supply=s * 1e-15,
        follower_input=s * 2e-15,
        follower=0.69 / (1 + s / (2 * np.pi * 10e6)),
        follower_supply=0.30 + 0 * s,
        pass_gm=0.30 + 0 * s,
        pass_gds=0.0076 + s * 2e-12,
        pass_supply=0.3057 + 0 * s,
        amplifier_input=s * 0.2e-12,
        amplifier_input_supply=s * 0.01e-12,
        divider=0.667 / (1 + s / (2 * np.pi * 50e6)),
        divider_supply=s * 2e-8 / (1 + s * 1e-7),
        divider_output=1 / (1 / 30e3 + s * 2.7e-12),
        divider_load=2e-6 + 0 * s)
    values.update(change)
    return regulator.Blocks(**values)


def nodal(b, capacitance, esr):
    """VOUT / VIN from the node equations of the same blocks, solved at each frequency."""
    out = []
    for i, f in enumerate(b.freq):
        cap = 1 / (esr + 1 / (2j * np.pi * f * capacitance))
        # unknowns: vout, vg, vea, fb; VIN = 1
        a = np.zeros((4, 4), complex)
        rhs = np.zeros(4, complex)
        # VOUT: pass current = load admittances
        a[0] = [b.pass_gds[i] + b.divider_load[i] + cap, b.pass_gm[i], 0, 0]
        rhs[0] = b.pass_supply[i]
        # vg = follower vea + follower_supply VIN
        a[1] = [0, 1, -b.follower[i], 0]
        rhs[1] = b.follower_supply[i]
        # vea: currents in = currents out
        a[2] = [0, 0, b.amplifier_output[i] + b.track[i] + b.soft_start[i] + b.follower_input[i],
                -b.amplifier_gm[i]]
        rhs[2] = b.amplifier_supply[i] + b.track_supply[i] + b.soft_start_supply[i]
        # fb: the divider's open-circuit voltage through its output impedance, into the amplifier
        z = b.divider_output[i]
        a[3] = [-b.divider[i], 0, 0, 1 + z * b.amplifier_input[i]]
        rhs[3] = b.divider_supply[i] + z * b.amplifier_input_supply[i]
        out.append(np.linalg.solve(a, rhs)[0])
    return np.array(out)


def test_supply_transfer_matches_the_node_equations():
    b = blocks()
    np.testing.assert_allclose(regulator.supply_transfer(b, C, ESR), nodal(b, C, ESR), rtol=1e-9)


def test_rejection_known_at_low_frequency():
    # at 10 Hz: L = beta Av H gm Z_o with Av = gm_a / g_vea
    b = blocks()
    g_vea = 2.4e-8
    z_out = 1 / (0.0076 + 2e-6)
    loop = 0.667 * 1.3e-4 / g_vea * 0.69 * 0.30 * z_out
    k = 0.30 + 0.69 * 2e-8 / g_vea
    expected = z_out * (0.3057 - 0.30 * k) / (1 + loop)
    got = regulator.supply_transfer(b, C, ESR)[0]
    assert abs(got / expected - 1) < 0.02


def test_sign_swapped_amplifier_is_refused():
    b = blocks(amplifier_gm=-blocks().amplifier_gm)
    with pytest.raises(MeasureError):
        rejection_db(FREQ, regulator.supply_transfer(b, C, ESR), 10e3)


def test_noise_gain_is_one_over_beta_inside_the_loop():
    b = blocks()
    assert abs(abs(regulator.noise_gain(b, C, ESR)[0]) - 1 / 0.667) < 0.01


def test_trim_picks_the_nearest_code():
    ratios = 1.2 / (1.8 * (1 + 0.004 * (np.arange(16) - 8)) + 0.005)
    t = regulator.trim(1.2, 0.0, ratios)
    assert t["code"] == 7
    assert t["step_pct"] == pytest.approx(0.4, rel=0.02)
    assert t["span_pct"] == pytest.approx(6.0, rel=0.02)


def test_trim_refuses_a_code_order_that_falls():
    ratios = 1.2 / (1.8 * (1 + 0.004 * (np.arange(16) - 8)))
    ratios[[3, 4]] = ratios[[4, 3]]
    with pytest.raises(MeasureError):
        regulator.trim(1.2, 0.0, ratios)


@pytest.mark.parametrize("direction", [1, -1])
def test_offset_from_a_rising_or_falling_current(direction):
    fb = np.linspace(1.196, 1.204, 81)
    current = direction * 1.3e-4 * (fb - 1.2007)
    assert regulator.offset_from_sweep(fb, current, 1.2) == pytest.approx(0.7e-3, abs=1e-9)


def test_offset_without_a_crossing_is_refused():
    fb = np.linspace(1.196, 1.204, 81)
    with pytest.raises(MeasureError):
        regulator.offset_from_sweep(fb, 1e-6 + 0 * fb, 1.2)
