# ==============================================================================
# test_model.py
# The model on a synthetic ring law
# ==============================================================================

import math

import numpy as np
import pytest

from figring import model

FLOOR      = 4e-6
UNIT       = 0.5e-6
CONTROL    = 40e-6      # I_CTL = CONTROL (V_CTL - 0.4)^2
LAW_HZ     = 1e9        # F = LAW_HZ (I_B / LAW_A)^0.6
LAW_A      = 10e-6
AT         = "25 C, 1.2 V"


def gate_law(current):
    return 1.0 - 0.05 * np.log1p(np.asarray(current) / 1e-6)


def i_ctl(vctl):
    return CONTROL * (vctl - 0.4) ** 2


def ring_law(current):
    return LAW_HZ * (np.asarray(current) / LAW_A) ** 0.6


def tables(folder, at=AT, floor=FLOOR, control_sign=1, law_a=LAW_A, control=CONTROL):
    """Write the four block runs of the synthetic ring into folder."""
    currents = np.concatenate([np.arange(800) * 0.25e-6, 200e-6 + np.arange(560) * 5e-6])
    model.write_block_run(folder / model.FILES["gate"], "gate", at, zip(currents, gate_law(currents)), "test")
    def fed(j, vctl):
        return max(j + control_sign * control / CONTROL * i_ctl(vctl), 0.0)

    rows = [(vctl, j, float(gate_law(fed(j, vctl))))
            for j in np.arange(11) * 5e-6 for vctl in np.round(0.5 + np.arange(61) * 0.01, 4)]
    model.write_block_run(folder / model.FILES["control"], "control", at, rows, "test")
    codes = [0, 1, 2, 4, 8, 16, 32, 63]
    model.write_block_run(folder / model.FILES["dac"], "dac", at, [(code, floor + UNIT * code) for code in codes],
                          "test")
    ring = np.geomspace(3e-6, 2e-3, 14)
    law = [(one, LAW_HZ * (one / law_a) ** 0.6, 0.9) for one in ring]
    model.write_block_run(folder / model.FILES["ring"], "ring", at, law, "test")


@pytest.fixture
def built(tmp_path):
    tables(tmp_path)
    return model.Model.from_folder(tmp_path)


# ------------------------------------------------------------------------------
# The law
# ------------------------------------------------------------------------------

def test_frequency_follows_the_ring_law(built):
    expected = float(ring_law(i_ctl(0.8) + FLOOR + 32 * UNIT))
    assert built.frequency(0.8, 32) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("vctl, code", [(0.5, 0), (0.65, 7), (0.93, 41), (1.1, 63)])
def test_frequency_over_the_range(built, vctl, code):
    expected = float(ring_law(i_ctl(vctl) + FLOOR + code * UNIT))
    assert built.frequency(vctl, code) == pytest.approx(expected, rel=2e-3)


def test_currents_split_as_the_equation(built):
    assert built.i_dac(32) == pytest.approx(FLOOR + 32 * UNIT)
    assert built.i_ctl(0.8, built.i_dac(32)) == pytest.approx(i_ctl(0.8), rel=5e-3)
    assert built.bits == pytest.approx([UNIT * (1 << bit) for bit in range(6)])
    assert built.floor_units() == 8


def test_factor_of_two_in_the_dac_is_seen(tmp_path):
    tables(tmp_path, floor=FLOOR)
    right = model.Model.from_folder(tmp_path).frequency(0.8, 32)
    doubled = tmp_path / "doubled"
    doubled.mkdir()
    tables(doubled)
    text = (doubled / model.FILES["dac"]).read_text().splitlines()
    rows = [line for line in text if not line.startswith("#")]
    head = [line for line in text if line.startswith("#")]
    rows = [f"{line.split()[0]} {2 * float(line.split()[1]):.9g}" for line in rows]
    (doubled / model.FILES["dac"]).write_text("\n".join(head + rows) + "\n")
    wrong = model.Model.from_folder(doubled).frequency(0.8, 32)
    assert wrong / right > 1.2


def test_swapped_sign_of_the_control_current_is_seen(tmp_path):
    tables(tmp_path, control_sign=-1)
    swapped = model.Model.from_folder(tmp_path).frequency(0.8, 32)
    expected = float(ring_law(i_ctl(0.8) + FLOOR + 32 * UNIT))
    assert swapped / expected < 0.85


def test_gain_is_the_law_derivative(built):
    current = 30e-6
    expected = 0.6 * float(ring_law(current)) / current
    assert built.gain(current) == pytest.approx(expected, rel=1e-2)


def test_nearest_code(built):
    target = float(ring_law(i_ctl(0.8) + FLOOR + 20 * UNIT))
    assert built.nearest_code(target, 0.8) == 20


def test_outside_the_runs_is_refused(built):
    with pytest.raises(model.ModelError, match="V_CTL"):
        built.frequency(1.2, 32)
    with pytest.raises(model.ModelError, match="code"):
        built.frequency(0.8, 64)
    with pytest.raises(model.ModelError, match="code"):
        built.frequency(0.8, 2.5)
    with pytest.raises(model.ModelError, match="I_B"):
        built.f_ring(1e-6)


def test_mismatch_draw_sums_each_bits_units(built):
    floor, bits = built.draw(0.0, np.random.default_rng(1))
    assert floor == pytest.approx(FLOOR)
    assert bits == pytest.approx(built.bits)
    spread = [built.draw(0.01, np.random.default_rng(seed))[1][5] / built.bits[5] - 1 for seed in range(400)]
    assert np.std(spread) == pytest.approx(0.01 / math.sqrt(32), rel=0.15)
    assert built.draw(0.01, np.random.default_rng(7))[1] == pytest.approx(built.draw(0.01, np.random.default_rng(7))[1])


# ------------------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------------------

def test_phase_noise_by_hand():
    # (1e14 Hz/A * 1e-11 A/rtHz)^2 = 1e6 Hz^2/Hz; over 2 (1 MHz)^2 gives 5e-7, -63.01 dBc/Hz
    assert model.phase_noise_dbc(1e6, 1e14, 1e-11) == pytest.approx(10 * math.log10(5e-7))


def test_phase_noise_refuses_silence():
    with pytest.raises(model.ModelError):
        model.phase_noise_dbc(1e6, 1e14, 0.0)


# ------------------------------------------------------------------------------
# Worst picks, unequal values in both orders
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert model.worst({3: 1.0, 5: 2.0}) == (5, 2.0)
    assert model.worst({5: 2.0, 3: 1.0}) == (5, 2.0)
    assert model.worst({5: 2.0, 3: 2.0}) == (3, 2.0)
    assert model.worst({3: 2.0, 5: 2.0}) == (3, 2.0)


def test_pchip_is_monotone_and_exact_on_lines():
    x = np.array([0.0, 1.0, 2.0, 5.0])
    assert model.pchip(x, 2 * x + 1, [0.5, 3.0]) == pytest.approx([2.0, 7.0])
    steps = np.array([0.0, 0.0, 1.0, 1.0])
    values = model.pchip(x, steps, np.linspace(0, 5, 101))
    assert np.all(np.diff(values) >= -1e-12)
    with pytest.raises(model.ModelError):
        model.pchip(x, steps, [5.5])


# ------------------------------------------------------------------------------
# Block-run files refused
# ------------------------------------------------------------------------------

def test_missing_file_is_refused(tmp_path):
    tables(tmp_path)
    (tmp_path / model.FILES["ring"]).unlink()
    with pytest.raises(model.ModelError, match="does not exist"):
        model.Model.from_folder(tmp_path)


def test_short_file_is_refused(tmp_path):
    tables(tmp_path)
    path = tmp_path / model.FILES["dac"]
    path.write_text("\n".join(path.read_text().splitlines()[:8]) + "\n")
    with pytest.raises(model.ModelError, match="short"):
        model.Model.from_folder(tmp_path)


def test_garbled_row_is_refused(tmp_path):
    tables(tmp_path)
    path = tmp_path / model.FILES["gate"]
    lines = path.read_text().splitlines()
    lines[10] = "0.0001 nan?"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError, match="garbled"):
        model.Model.from_folder(tmp_path)


def test_wrong_kind_and_columns_are_refused(tmp_path):
    tables(tmp_path)
    path = tmp_path / model.FILES["ring"]
    path.write_text(path.read_text().replace("block run: ring", "block run: gate"))
    with pytest.raises(model.ModelError, match="not a ring block run"):
        model.Model.from_folder(tmp_path)
    tables(tmp_path)
    path.write_text(path.read_text().replace("j_a freq_hz rail_v", "j_a freq_ghz rail_v"))
    with pytest.raises(model.ModelError, match="columns"):
        model.Model.from_folder(tmp_path)


def test_runs_at_different_points_are_refused(tmp_path):
    tables(tmp_path)
    path = tmp_path / model.FILES["ring"]
    path.write_text(path.read_text().replace(AT, "105 C, 1.14 V"))
    with pytest.raises(model.ModelError, match="ran at"):
        model.Model.from_folder(tmp_path)


def test_dac_without_a_bit_is_refused(tmp_path):
    tables(tmp_path)
    path = tmp_path / model.FILES["dac"]
    lines = [line for line in path.read_text().splitlines() if not line.startswith("16 ")]
    lines.append("40 2.4e-05")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError, match="lacks codes"):
        model.Model.from_folder(tmp_path)


def test_incomplete_grid_is_refused(tmp_path):
    tables(tmp_path)
    path = tmp_path / model.FILES["control"]
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(model.ModelError, match="full grid"):
        model.Model.from_folder(tmp_path)
