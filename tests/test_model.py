import math
import os
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from daerc import blocks, model, reduction

REFERENCE = model.Resonator(rm=100e3, lm=1.59, cm=15.9e-15)
SHORT = model.Resonator(rm=400e3, lm=1.59, cm=15.9e-15)
SHORT_PINS = model.Pins(div=50, nsel=0, exc_len=1, settle_len=2, cint=1, qen=0)


def constant_termination(z):
    """Ideal blocks whose integrator input is a constant impedance z."""
    ideal = model.ideal_blocks()
    return replace(ideal, z_in={code: np.full(len(ideal.freq), z, complex) for code in range(1, 8)})


# Resonator and ring-down

def test_reference_values():
    assert REFERENCE.f0 == pytest.approx(1.000974e6, rel=1e-6)
    assert REFERENCE.q == pytest.approx(100.0, rel=1e-3)
    built = model.Resonator.from_fq(1e6, 250, 200e3)
    assert built.f0 == pytest.approx(1e6) and built.q == pytest.approx(250) and built.rm == 200e3


def test_infinite_gain_rings_at_series_resonance():
    for res in (REFERENCE, model.Resonator.from_fq(1e6, 600, 100e3)):
        s = model.ring_root(res, model.ideal_blocks(), 1)
        assert s.imag == pytest.approx(res.w0 * math.sqrt(1 - 1 / (4 * res.q ** 2)), rel=1e-12)
        assert -s.real == pytest.approx(res.w0 / (2 * res.q), rel=1e-9)
    high_q = model.ring_root(model.Resonator.from_fq(1e6, 600, 100e3), model.ideal_blocks(), 1)
    assert high_q.imag / (2 * math.pi * 1e6) - 1 == pytest.approx(0, abs=1e-6)


def test_short_case_with_ideal_blocks_is_damping_alone():
    damping = (1 / math.sqrt(1 - 1 / (4 * SHORT.q ** 2)) - 1) * 1e6
    assert model.short_period_error(SHORT, SHORT_PINS, model.ideal_blocks()) == pytest.approx(damping, abs=3)


@pytest.mark.parametrize("reactance", [2e3, -2e3])
def test_pulling_against_closed_form(reactance):
    z = complex(0, reactance)
    s_pulled = model.pulled_root(REFERENCE, z)
    s_free = model.pulled_root(REFERENCE, 0j)
    shift = (s_pulled.imag - s_free.imag) / REFERENCE.w0
    assert shift == pytest.approx(model.pulling_closed_form(REFERENCE, z), rel=0.01)
    # an inductive termination lowers the frequency, a capacitive one raises it
    assert math.copysign(1, shift) == -math.copysign(1, reactance)


def test_resistive_termination_adds_damping():
    s = model.pulled_root(REFERENCE, complex(5e3, 0))
    assert -s.real == pytest.approx((REFERENCE.rm + 5e3) / (2 * REFERENCE.lm), rel=1e-6)


def test_ring_down_uses_the_termination_at_its_frequency():
    blocks_free = model.ideal_blocks()
    blocks_pulled = constant_termination(complex(0, 20e3))
    free = model.ring_root(REFERENCE, blocks_free, 2)
    pulled = model.ring_root(REFERENCE, blocks_pulled, 2)
    # C_p sits across the termination: j20 kOhm against -j50 kOhm is j33 kOhm
    z_cp = 1 / (1j * REFERENCE.w0 * REFERENCE.cp)
    z_vg = 20e3j * z_cp / (20e3j + z_cp)
    assert z_vg.imag == pytest.approx(33.4e3, rel=0.01)
    shift = (pulled.imag - free.imag) / REFERENCE.w0
    assert shift == pytest.approx(model.pulling_closed_form(REFERENCE, z_vg), rel=0.02)


# Measurement

def test_reference_measurement_with_ideal_blocks():
    pins = model.choose_pins(REFERENCE)
    assert (pins.div, pins.n) == (50, 64)
    result = model.measure(REFERENCE, pins, model.ideal_blocks())
    # one clock count of 6400 for the two edges is 156 ppm
    assert abs(result.f_error_ppm) < 160
    assert result.f == pytest.approx(REFERENCE.f0, rel=200e-6)
    assert abs(result.q_error_pct) < 2.5
    assert result.n2 >= 2 and result.n1 > result.n2


def test_q_follows_the_taps():
    pins = model.choose_pins(model.Resonator.from_fq(1e6, 200, 100e3))
    res = model.Resonator.from_fq(1e6, 200, 100e3)
    good = model.measure(res, pins, model.ideal_blocks())
    # a T200 tap at twice T50 halves ln(V2 / V1) and N1 - N2 with it, against the formula's ln 4
    ideal = model.ideal_blocks()
    wrong = model.measure(res, pins, replace(ideal, tap_200=2 * ideal.tap_50))
    assert abs(good.q_error_pct) < 2
    assert wrong.q / good.q == pytest.approx(0.5, rel=0.05)


def test_growing_delay_lengthens_the_period():
    ideal = model.ideal_blocks()
    slope = np.geomspace(1e4, 1e7, 8)
    delayed = replace(ideal, slope=slope, delay_rise=1e-3 / slope, delay_fall=1e-3 / slope)
    base = model.short_period_error(SHORT, SHORT_PINS, ideal)
    assert model.short_period_error(SHORT, SHORT_PINS, delayed) - base > 100


def test_absent_resonator_ends_with_err():
    # Q of 2: the ring-down is gone long before N periods
    faint = model.Resonator(rm=5e6, lm=1.59, cm=15.9e-15)
    with pytest.raises(reduction.CountError):
        model.measure(faint, model.Pins(div=50, nsel=0, exc_len=0, settle_len=0, cint=7, qen=0),
                      model.ideal_blocks())


# Worst case

@pytest.mark.parametrize("values, expected", [
    ([-300.0, 200.0], -300.0), ([200.0, -300.0], -300.0),
    ([120.0, -50.0], 120.0), ([-50.0, 120.0], 120.0)])
def test_largest_error_in_both_orders(values, expected):
    assert model.largest_error(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, None], [float("nan"), 2.0]])
def test_largest_error_needs_every_value(values):
    assert model.largest_error(values) is None


# Pin rules

@pytest.mark.parametrize("f0, q, rm, limit", [
    (0.05e6, 100, 100e3, "0.1 to 2 MHz"), (3e6, 100, 100e3, "0.1 to 2 MHz"),
    (1e6, 20, 100e3, "50 to 600"), (1e6, 900, 100e3, "50 to 600"),
    (1e6, 100, 20e3, "50 to 500 kOhm"), (1e6, 100, 900e3, "50 to 500 kOhm")])
def test_out_of_range_resonators_name_their_limit(f0, q, rm, limit):
    with pytest.raises(model.ModelError, match=limit):
        model.choose_pins(model.Resonator.from_fq(f0, q, rm))


def test_chosen_code_keeps_the_swing():
    for rm in (50e3, 100e3, 200e3):
        res = model.Resonator.from_fq(1e6, 100, rm)
        pins = model.choose_pins(res, qen=0)
        ring = model.ring_down(res, pins, model.ideal_blocks())
        assert model.RELEASE_LEVEL_MAX + model.peak_excursion(ring) <= model.swing()
        if pins.code > 1:
            # one code lower would leave the swing, or the excitation was shortened for it
            lower = model.ring_down(res, replace(pins, cint=pins.code - 1), model.ideal_blocks())
            assert model.RELEASE_LEVEL_MAX + model.peak_excursion(lower) > model.swing()


def mim_parameters(corner):
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
            / f"parameters_cap_{corner}.spice").read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        base, step = re.search(rf"^\.param {name} = \{{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}}", text, re.M).groups()
        values[name] = float(base) + float(step)
    return values


def test_high_mim_factor_is_the_kits():
    unit = 8.51
    capacitance = {}
    for corner in ("nom", "high"):
        values = mim_parameters(corner)
        capacitance[corner] = values["sw_cap_mim_ca"] * (unit + values["sw_cap_mim_dw"] * 1e6) ** 2
    assert capacitance["nom"] == pytest.approx(0.150e-12, rel=1e-3)
    assert capacitance["high"] / capacitance["nom"] == pytest.approx(model.CINT_HIGH_FACTOR, rel=1e-6)


def test_reference_case_keeps_qen():
    pins = model.choose_pins(REFERENCE)
    assert pins.qen == 1
    ring = model.ring_down(REFERENCE, pins, model.ideal_blocks())
    # 288.7 mV nominal and 253.3 mV at high MIM, 13.8% above T200 at 1.98 V
    assert model.second_period_high_mim(ring, REFERENCE) / model.TAP_200_HIGHEST == pytest.approx(1.138, abs=0.002)


def test_q_rule_takes_high_mim_at_the_highest_supply():
    # 1 MHz, Q 100, 257 kOhm: the second period is 230 mV at nominal C_int, which a rule
    # taken at 1.62 V (225 mV with 25%) passes, and 202 mV at high MIM, below T200 at 1.98 V
    res = model.Resonator.from_fq(1e6, 100, 257e3)
    pins = model.choose_pins(res, qen=0)
    ring = model.ring_down(res, pins, model.ideal_blocks())
    assert ring.amplitude * math.exp(-2 * math.pi / res.q) == pytest.approx(0.230, abs=0.5e-3)
    assert model.second_period_high_mim(ring, res) < model.TAP_200_HIGHEST
    with pytest.raises(model.ModelError, match="set QEN low"):
        model.choose_pins(res)


# Block-run output

def good_outputs():
    lines = ["integrator runs end"]
    for code in range(1, 8):
        for f in (1e5, 1e6, 2e6):
            lines.append(f"ac {code} {f} 1000 10 1e5 {1 / (2 * math.pi * f * code * 0.15e-12)}")
        lines.append(f"noise {code} 0.001")
    comparator = ["comparator runs end"] + [f"delay {a} {2 * math.pi * 1e6 * a} 1e-8 1.2e-8"
                                            for a in (0.32, 0.08, 0.02, 0.005)]
    drift = [f"case code {code} drift_uv_per_us 1.0 level_mv 2.0" for code in range(1, 8)]
    drift.append("drift_uv_per_us = 1.0")
    return {
        "model_integrator": "\n".join(lines),
        "model_comparator": "\n".join(comparator),
        "offset": "residual_up_mv = -0.1\nresidual_down_mv = -0.3\ndroop_mv = 0.01",
        "drift": "\n".join(drift),
        "taps": "t50_mv = 50\nt200_mv = 200",
        "model_noise": "comparator_noise_v = 0.0007",
    }


def test_block_outputs_are_read():
    params = blocks.read_outputs(good_outputs(), 1.8)
    assert params.residual == pytest.approx(-0.2e-3)
    assert params.tap_200 / params.tap_50 == pytest.approx(4.0)
    assert params.at(params.z_in, 3, 2 * math.pi * 1e6) == pytest.approx(complex(1000, 10))
    assert params.delay(2 * math.pi * 1e6 * 0.08, rising=False) == pytest.approx(1.2e-8)


@pytest.mark.parametrize("deck, change", [
    ("model_noise", lambda text: ""),
    ("taps", lambda text: text.replace("t200_mv = 200", "t200_mv = nan")),
    ("taps", lambda text: text.replace("t200_mv = 200", "t200_mv = 20")),
    ("model_integrator", lambda text: text.replace("noise 7 0.001", "")),
    ("model_integrator", lambda text: text.replace("ac 4 1000000.0 1000 10", "ac 4 1000000.0 1000")),
    ("model_integrator", lambda text: text.replace("integrator runs end", "")),
    ("model_comparator", lambda text: text.replace("comparator runs end", "")),
    ("drift", lambda text: text.replace("case code 5", "case kode 5")),
    ("offset", lambda text: text.replace("residual_up_mv = -0.1", "residual_up_mv = x")),
])
def test_missing_or_garbled_block_output_fails(deck, change):
    outputs = good_outputs()
    outputs[deck] = change(outputs[deck])
    with pytest.raises(model.ModelError):
        blocks.read_outputs(outputs, 1.8)


def test_missing_deck_fails():
    outputs = good_outputs()
    del outputs["drift"]
    with pytest.raises(model.ModelError):
        blocks.read_outputs(outputs, 1.8)


def test_swing_bench_checks_the_rule_edge():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "ota_swing.sp").read_text()
    allowed = float(re.search(r"^\.csparam allowed = ([0-9.]+)$", deck, re.M).group(1))
    assert allowed == pytest.approx(model.swing())


def test_quiet_count_keeps_q_after_done():
    res = model.Resonator.from_fq(1e6, 100, 75e3)
    pins = model.choose_pins(res)
    quiet = model.measure(res, pins, model.ideal_blocks())
    after = model.measure(res, pins, model.ideal_blocks(), after_done=True)
    assert after.q_error_pct == pytest.approx(quiet.q_error_pct, abs=0.5)

    # a prime 30 us after the last release starts on 5% of that ring-down
    rushed = model.measure(res, pins, model.ideal_blocks(), after_done=True, quiet=30e-6)
    assert abs(rushed.q_error_pct) > 8
