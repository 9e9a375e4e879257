# ==============================================================================
# test_loop.py  -  detector curve, FLL legs and loop filter fit
# ==============================================================================

import numpy as np
import pytest

from incleva import loop

ENV = {"SIGNOFF_HEADER": "/corner/header.spice", "SIGNOFF_NETLIST": "/corner/cells.spice", "SIGNOFF_VDD": "1.8"}


# ------------------------------------------------------------------------------
# Detector and pump
# ------------------------------------------------------------------------------

def test_charge_is_current_over_one_transition_interval():
    # 10 uA over a 6.4 ns pattern with four transitions is 16 fC each
    assert loop.charge_per_transition([10.0, -5.0]) == pytest.approx([16e-15, -8e-15])


# ------------------------------------------------------------------------------
# FLL legs and leakage
# ------------------------------------------------------------------------------

def test_fll_legs_are_magnitudes():
    assert loop.fll_legs({"fll_up": 16e-6, "fll_dn": -15e-6, "idle": 1e-11}) == pytest.approx((16e-6, 15e-6))
    assert loop.fll_legs({"fll_up": 15e-6, "fll_dn": -16e-6, "idle": 1e-11}) == pytest.approx((15e-6, 16e-6))


def test_fll_leg_driving_the_wrong_way_fails():
    with pytest.raises(loop.LoopError):
        loop.fll_legs({"fll_up": -16e-6, "fll_dn": -16e-6, "idle": 0.0})
    with pytest.raises(loop.LoopError):
        loop.fll_legs({"fll_up": 16e-6, "fll_dn": 16e-6, "idle": 0.0})


def test_vctrl_deck_alters_every_switch_per_condition():
    text = loop.vctrl_deck(ENV)
    assert text.count("\nop\n") == 3
    assert "alter @vfup[dc] = 0\nalter @vfdn[dc] = 1.8" in text
    assert "Vhold  vctrl  0 0.8500" in text


def test_currents_table_of_another_length_fails(tmp_path):
    path = tmp_path / "vctrl.txt"
    path.write_text("condition currents\n0 1e-5\n1 -1e-5\n")
    with pytest.raises(loop.LoopError):
        loop.read_currents(path)
    path.write_text("condition currents\n0 1e-5\n1 -1e-5\n2 -6e-11\n")
    assert loop.read_currents(path) == {"fll_up": 1e-5, "fll_dn": -1e-5, "idle": -6e-11}


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

FREQUENCY = np.logspace(3, 8, 51)


def test_filter_fit_recovers_its_values():
    admittance = loop.series_rc_shunt_c(2 * np.pi * FREQUENCY, 4000.0, 100e-12, 2e-12)
    r, c1, c2 = loop.fit_filter(FREQUENCY, admittance)
    assert r == pytest.approx(4000.0, rel=1e-6)
    assert c1 == pytest.approx(100e-12, rel=1e-6)
    assert c2 == pytest.approx(2e-12, rel=1e-6)


def test_filter_fit_tells_c1_from_c2():
    admittance = loop.series_rc_shunt_c(2 * np.pi * FREQUENCY, 2000.0, 50e-12, 4e-12)
    assert loop.fit_filter(FREQUENCY, admittance) == pytest.approx((2000.0, 50e-12, 4e-12), rel=1e-6)


def test_filter_fit_fails_on_another_network_or_bad_data():
    admittance = loop.series_rc_shunt_c(2 * np.pi * FREQUENCY, 4000.0, 100e-12, 2e-12)
    # conductance and susceptance swapped
    with pytest.raises(loop.LoopError):
        loop.fit_filter(FREQUENCY, admittance.imag + 1j * admittance.real)
    # a plain capacitor has no series branch
    with pytest.raises(loop.LoopError):
        loop.fit_filter(FREQUENCY, 1j * 2 * np.pi * FREQUENCY * 1e-10)
    broken = admittance.copy()
    broken[10] = np.nan
    with pytest.raises(loop.LoopError):
        loop.fit_filter(FREQUENCY, broken)
    with pytest.raises(loop.LoopError):
        loop.fit_filter(FREQUENCY[:3], admittance[:3])


# ------------------------------------------------------------------------------
# Jitter transfer
# ------------------------------------------------------------------------------

def second_order(r, c1, kvco, kpd=loop.KPD):
    """Bandwidth, peaking and margin of the loop without C2, in closed form."""
    k = 2 * kpd * kvco
    wn = np.sqrt(k / c1)
    zeta = k * r / (2 * wn)
    a = 1 + 2 * zeta ** 2
    bandwidth = wn * np.sqrt(a + np.sqrt(a ** 2 + 1)) / (2 * np.pi)
    wp2 = wn ** 2 * (np.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    peak2 = (wn ** 4 + 4 * zeta ** 2 * wn ** 2 * wp2) / ((wn ** 2 - wp2) ** 2 + 4 * zeta ** 2 * wn ** 2 * wp2)
    b = (k * r) ** 2
    wc = np.sqrt((b + np.sqrt(b ** 2 + 4 * k ** 2 / c1 ** 2)) / 2)
    return bandwidth, 10 * np.log10(peak2), np.degrees(np.arctan(wc * r * c1))


@pytest.mark.parametrize("r, c1, kvco", [(2400.0, 167e-12, 150e6), (800.0, 167e-12, 200e6), (4000.0, 100e-12, 60e6)])
def test_jitter_transfer_matches_the_second_order_loop(r, c1, kvco):
    bandwidth, peaking, margin = second_order(r, c1, kvco)
    found = loop.jitter_transfer(r, c1, 0.0, kvco)
    assert found.bandwidth_hz == pytest.approx(bandwidth, rel=2e-3)
    assert found.peaking_db == pytest.approx(peaking, abs=2e-3)
    assert found.margin_deg == pytest.approx(margin, abs=0.05)


def test_jitter_transfer_follows_kpd_times_kvco():
    halved = loop.jitter_transfer(2400.0, 167e-12, 3.3e-12, 75e6, kpd=100e-6)
    assert tuple(loop.jitter_transfer(2400.0, 167e-12, 3.3e-12, 150e6)) == pytest.approx(tuple(halved))
    # one UI a cycle would be the loop at half the gain
    one_ui, _, _ = second_order(2400.0, 167e-12, 75e6)
    assert loop.jitter_transfer(2400.0, 167e-12, 0.0, 150e6).bandwidth_hz > 1.3 * one_ui


def test_shunt_capacitor_takes_phase_margin():
    without = loop.jitter_transfer(2400.0, 167e-12, 0.0, 200e6)
    with_c2 = loop.jitter_transfer(2400.0, 167e-12, 3.3e-12, 200e6)
    assert with_c2.margin_deg < without.margin_deg - 5


def test_jitter_transfer_of_no_loop_fails():
    with pytest.raises(loop.LoopError):
        loop.jitter_transfer(-2400.0, 167e-12, 3.3e-12, 150e6)
    with pytest.raises(loop.LoopError):
        loop.jitter_transfer(2400.0, float("nan"), 3.3e-12, 150e6)
    with pytest.raises(loop.LoopError):
        loop.jitter_transfer(2400.0, 167e-12, 3.3e-12, 150e6, frequency=np.logspace(4, 6, 50))
