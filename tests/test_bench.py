# ==============================================================================
# test_bench.py
# Grouping and rerun of whole-macro settings
# ==============================================================================

import numpy as np
import pytest

from figring import bench, measure

VDD = 1.2
STEP = 2e-12


def waveform(stop, drift_hz_per_s):
    """A ring near 4 GHz whose frequency rises linearly in time."""
    time = np.arange(0, stop + STEP / 2, STEP)
    frequency = 4.0e9 + drift_hz_per_s * time
    phase = 2 * np.pi * np.cumsum(frequency) * STEP
    return time, VDD / 2 * (1 - np.cos(phase))


class Fake:
    """Stands in for ngspice: each setting's drift, and every process that was asked for."""

    def __init__(self, drift):
        self.drift = drift
        self.calls = []

    def __call__(self, settings, temp, vdd, stop, name, step, settle):
        self.calls.append(([(one.code, one.vctl) for one in settings], stop, settle))
        runs = []
        for one in settings:
            time, ring = waveform(stop, self.drift(one.vctl, stop))
            flat = np.full_like(time, VDD)
            runs.append(bench.Run(one, time, ring, ring, flat, flat, settle))
        return runs


def macro(fake):
    made = bench.Macro.__new__(bench.Macro)
    made.temp, made.vdd, made.count = 25.0, VDD, 0
    made._process = fake
    return made


def test_unsettled_lower_setting_runs_again_as_a_top_setting(capsys):
    # 1 GHz/us drifts 3 MHz over the short window's 6 ns, and nothing over the long one's.
    fake = Fake(lambda vctl, stop: 1e15 if (vctl == 0.95 and stop < bench.TOP_STOP) else 0.0)
    settings = [bench.Setting(40, vctl) for vctl in (0.8, 0.95, 1.1)]
    runs = macro(fake).run(settings, name="sweep")

    assert fake.calls[0] == ([(40, 0.8), (40, 0.95)], bench.STOP, bench.SETTLE)
    assert fake.calls[1] == ([(40, 1.1), (40, 0.95)], bench.TOP_STOP, bench.TOP_SETTLE)
    assert [one.setting.vctl for one in runs] == [0.8, 0.95, 1.1]
    assert [one.settle for one in runs] == [bench.SETTLE, bench.TOP_SETTLE, bench.TOP_SETTLE]
    assert bench.window(runs[1]).ghz == pytest.approx(4.0, abs=1e-4)
    assert "V_CTL 0.95 V" in capsys.readouterr().out


def test_settled_lower_settings_run_once():
    fake = Fake(lambda vctl, stop: 0.0)
    runs = macro(fake).run([bench.Setting(20, 0.5), bench.Setting(20, 0.8)], name="ends")
    assert len(fake.calls) == 1
    assert all(one.settle == bench.SETTLE for one in runs)


def test_setting_still_unsettled_after_its_rerun_fails_when_read():
    fake = Fake(lambda vctl, stop: 1e15)
    runs = macro(fake).run([bench.Setting(63, 0.9)], name="case")
    assert len(fake.calls) == 2
    with pytest.raises(measure.Unsettled, match="not settled"):
        bench.window(runs[0])


def test_power_run_stop_longer_than_the_top_stop_is_kept():
    fake = Fake(lambda vctl, stop: 0.0)
    macro(fake).run([bench.Setting(10, 1.1)], stop=80e-9, name="power")
    assert fake.calls == [([(10, 1.1)], 80e-9, bench.TOP_SETTLE)]


# The run's copy of the netlist

NETLIST = "\n".join([
    ".subckt core VDD A B",
    "X0 VDD VDD VDD VDD sg13_lv_pmos w=1u l=4u",
    "X1 A B VDD VDD sg13_lv_pmos w=1u l=4u",
    "X2 A B VDD VDD sg13_lv_pmos w=1u l=4u",
    ".ends core",
])


def test_corner_run_merges_units_and_drops_dummies(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST)
    path = bench.active_netlist(source, tmp_path / "run", ".lib /kit/cornerMOSlv.lib mos_tt\n")
    devices = [line for line in path.read_text().split("\n") if line.startswith("X")]
    assert devices == ["X1 A B VDD VDD sg13_lv_pmos w=1u l=4u m=2"]


def test_mismatch_run_keeps_every_unit(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST)
    path = bench.active_netlist(source, tmp_path / "run", ".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n")
    devices = [line for line in path.read_text().split("\n") if line.startswith("X")]
    assert devices == ["X1 A B VDD VDD sg13_lv_pmos w=1u l=4u", "X2 A B VDD VDD sg13_lv_pmos w=1u l=4u"]
