# ==================================================================================================
# test_twopath.py
# The sizing equations against the hand figures
# ==================================================================================================
import math

import pytest

from buswell.sizing import network, twopath
from buswell.sizing.twopath import SizingError

RS      = 50 * (1 + 23 / 16) ** 2
RSW_MIN = (1 - 4 * 0.203) * RS


# Hand figures -------------------------------------------------------------------------------------
def test_front_end_network():
    assert network.boosted_resistance() == pytest.approx(297.07, abs=0.005)
    assert network.series_capacitance() == pytest.approx(9.436e-12, abs=0.0005e-12)
    assert network.resonance() == pytest.approx(423.0e6, abs=0.05e6)


def test_network_compared_with_the_paper_not_judged():
    rows = {name: (ours, theirs) for name, ours, theirs, _ in network.comparisons()}
    (ours, theirs), = [value for name, value in rows.items() if name.startswith("resonance")]
    assert (ours, theirs) == (pytest.approx(423.04, abs=0.01), 433.0)
    (ours, theirs), = [value for name, value in rows.items() if name.startswith("R_sw,min")]
    assert (ours, theirs) == (pytest.approx(9.40, abs=0.005), 9.5)


def test_least_switch_resistance():
    assert twopath.rsw_min(RS) == pytest.approx(55.85, abs=0.005)
    assert twopath.rsw_min(50) == pytest.approx(9.40, abs=0.005)


def test_input_matches_the_source_at_the_least_switch_with_r_if_open():
    z_in = twopath.input_impedance(RS, twopath.rsw_min(RS), 100e-12, 0.0)
    assert z_in.real == pytest.approx(297.07, abs=0.005)
    assert z_in.imag == 0
    assert abs(twopath.input_gain(RS, RSW_MIN, 100e-12, 0.0)) == pytest.approx(0.5)


def test_dc_gain_with_r_if_open():
    gain = twopath.dc_gain(RS, RSW_MIN)
    assert gain == pytest.approx(2.546, abs=0.0005)
    assert 20 * math.log10(gain) == pytest.approx(8.119, abs=0.0005)


def test_noise_figure():
    assert twopath.noise_figure(RS, 0.0) == pytest.approx(3.92, abs=0.005)
    # 5.575 dB; the hand figure 5.57 is truncated
    assert twopath.noise_figure(RS, 55.85) == pytest.approx(5.57, abs=0.01)


def test_bandwidth_for_exactly_10_db():
    f_bw = twopath.bandwidth_for_attenuation(10, 0.5e6, 10e6)
    assert f_bw == pytest.approx(3.29e6, abs=0.005e6)
    assert twopath.attenuation_db(0.5e6, 10e6, f_bw) == pytest.approx(10, abs=1e-9)


# Equation 4 ---------------------------------------------------------------------------------------
def test_bandwidth_and_its_r_if_term():
    c_if = 90e-12
    open_bw = twopath.bandwidth(RS, RSW_MIN, c_if)
    assert open_bw == pytest.approx(1 / (2 * math.pi * 2 * (RS + RSW_MIN) * c_if))
    # a finite R_IF widens the band by (2 (Rs + Rsw) + R_IF) / R_IF
    assert twopath.bandwidth(RS, RSW_MIN, c_if, 20e3) == pytest.approx(open_bw * (2 * (RS + RSW_MIN) + 20e3) / 20e3)
    assert twopath.dc_gain(RS, RSW_MIN, 20e3) == pytest.approx(8 / math.pi * 20e3 / (2 * (RS + RSW_MIN) + 20e3))


def test_roll_off_is_3_db_at_the_bandwidth():
    c_if = 90e-12
    f_bw = twopath.bandwidth(RS, RSW_MIN, c_if)
    ratio = twopath.output_gain(f_bw, RS, RSW_MIN, c_if) / twopath.dc_gain(RS, RSW_MIN)
    assert 20 * math.log10(ratio) == pytest.approx(-3.0103, abs=1e-4)


def test_capacitance_for_bandwidth_inverts_the_bandwidth():
    for r_if in (math.inf, 50e3):
        c_if = twopath.capacitance_for_bandwidth(2.9e6, RS, 30.0, r_if)
        assert twopath.bandwidth(RS, 30.0, c_if, r_if) == pytest.approx(2.9e6)


def test_more_attenuation_needs_a_narrower_band():
    assert twopath.bandwidth_for_attenuation(11, 0.5e6, 10e6) < twopath.bandwidth_for_attenuation(10, 0.5e6, 10e6)


# Split banks --------------------------------------------------------------------------------------
def test_split_banks_count_the_cap_between_twice():
    assert twopath.effective_capacitance(31.3e-12, 31.3e-12) == pytest.approx(93.9e-12)
    assert twopath.effective_capacitance(94e-12) == pytest.approx(94e-12)


@pytest.mark.parametrize("c_g,c_d", [(40e-12, 20e-12), (20e-12, 40e-12)])
def test_unequal_banks_in_both_orders(c_g, c_d):
    assert twopath.effective_capacitance(c_g, c_d) == pytest.approx(c_g + 2 * c_d)
    assert twopath.ripple_factor(c_g, c_d) == pytest.approx((c_g + c_d) / c_g)


def test_ground_bank_at_half_the_bank_between_passes_and_just_under_raises():
    twopath.effective_capacitance(10e-12, 20e-12)
    with pytest.raises(SizingError, match="c_d / 2"):
        twopath.effective_capacitance(9.999e-12, 20e-12)


# Overlap ------------------------------------------------------------------------------------------
def test_overlap_shunt():
    # 5 ps a cycle at 433 MHz across a 30 ohm switch
    assert twopath.overlap_shunt(30.0, 433e6, 5e-12) == pytest.approx(30 / (433e6 * 5e-12))
    assert twopath.overlap_shunt(30.0, 433e6, 0.0) == math.inf
    # twice the overlap halves it
    assert twopath.overlap_shunt(30.0, 433e6, 10e-12) == pytest.approx(twopath.overlap_shunt(30.0, 433e6, 5e-12) / 2)


# Bad inputs ---------------------------------------------------------------------------------------
TINY = 1e-12


@pytest.mark.parametrize("call", [
    lambda: twopath.dc_gain(0.0, 10.0),
    lambda: twopath.dc_gain(-TINY, 10.0),
    lambda: twopath.dc_gain(RS, -TINY),
    lambda: twopath.dc_gain(RS, 10.0, 0.0),
    lambda: twopath.dc_gain(RS, 10.0, -TINY),
    lambda: twopath.bandwidth(RS, 10.0, 0.0),
    lambda: twopath.bandwidth(RS, 10.0, -TINY),
    lambda: twopath.input_impedance(RS, 10.0, 0.0, 1e6),
    lambda: twopath.rsw_min(0.0),
    lambda: twopath.effective_capacitance(0.0),
    lambda: twopath.effective_capacitance(-TINY),
    lambda: twopath.effective_capacitance(10e-12, -TINY),
    lambda: twopath.noise_figure(RS, RS),
    lambda: twopath.overlap_shunt(0.0, 433e6, 1e-12),
    lambda: twopath.shunt_resistance(RS, 10.0, n=2),
    lambda: twopath.bandwidth_for_attenuation(27, 0.5e6, 10e6),
], ids=["rs zero", "rs below", "rsw below", "r_if zero", "r_if below", "c_if zero", "c_if below",
        "c_if zero in z_in", "rs zero in eq. 6", "c_g zero", "c_g below", "c_d below", "rsw at rs",
        "overlap on an ideal switch", "even harmonic", "more than first order gives"])
def test_bad_inputs_raise(call):
    with pytest.raises(SizingError):
        call()


def test_gamma_just_under_a_quarter_passes_and_at_a_quarter_raises():
    assert twopath.rsw_min(RS, 0.25 - 1e-9) > 0
    with pytest.raises(SizingError, match="1/4"):
        twopath.rsw_min(RS, 0.25)
    with pytest.raises(SizingError, match="1/4"):
        twopath.shunt_resistance(RS, 10.0, gamma=0.25)


def test_least_values_just_above_zero_pass():
    assert twopath.dc_gain(TINY, 0.0, TINY) > 0
    assert twopath.bandwidth(RS, 0.0, TINY) > 0
    assert twopath.noise_figure(RS, RS - 1e-6) > 40
