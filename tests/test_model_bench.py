# ==============================================================================
# test_model_bench.py
# The model bench's readers and point placement
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model as model_bench  # noqa: E402
from figring import bench  # noqa: E402

RAW = """Title: * figring model noise
Date: Fri Dec 25 03:10:41  2026
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tcurrent-density
\t2\tonoise_n.x1.nsg13_lv_pmos_flicker\tvoltage-density
\t3\tonoise_n.x1.nsg13_lv_pmos_flicker\tvoltage-density
Values:
 0\t1.0e+06
\t2.0e-11
\t3.0e-07
\t4.0e-07

 1\t1.0e+07
\t1.0e-11
\t1.0e-07
\t0.0e+00
"""


def test_ascii_raw_keeps_both_generators_of_one_name(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    listed = model_bench.read_ascii_raw(path)
    assert [name for name, _ in listed] == ["frequency", "inoise_spectrum", "onoise_n.x1.nsg13_lv_pmos_flicker",
                                            "onoise_n.x1.nsg13_lv_pmos_flicker"]
    assert list(listed[3][1]) == [4.0e-07, 0.0]


@pytest.mark.parametrize("change", [("No. Points: 2", "No. Points: 3"), ("\t4.0e-07", "\tfour"),
                                    ("Values:", "Numbers:"), ("No. Variables: 4", "No. Variables: 5")])
def test_ascii_raw_refuses_a_broken_file(tmp_path, change):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace(*change))
    with pytest.raises(bench.BenchError):
        model_bench.read_ascii_raw(path)


def test_ascii_raw_refuses_a_missing_file(tmp_path):
    with pytest.raises(bench.BenchError, match="does not exist"):
        model_bench.read_ascii_raw(tmp_path / "noise.raw")


def test_dc_columns_allow_a_restarting_scale(tmp_path):
    path = tmp_path / "control.txt"
    path.write_text(" 0.5 0.7\n 0.6 0.69\n 0.5 0.68\n 0.6 0.67\n")
    scale, value = model_bench.read_columns(path)
    assert list(scale) == [0.5, 0.6, 0.5, 0.6]
    path.write_text(" 0.5 0.7\n 0.6 x\n")
    with pytest.raises(bench.BenchError, match="not numbers"):
        model_bench.read_columns(path)


def test_header_copy_reads_the_core_schematic():
    assert model_bench.header_copy() == "w=120u l=0.3u ng=24"


def test_points_crowd_where_the_law_bends():
    # f rises as I^0.6 up to 100 uA and is flat above. By hand, 10 to 40 uA spreads 0.83 in
    # log f and splits at 20 uA, 40 to 160 uA spreads 0.55 and splits at 80 uA, and of the two
    # halves of 0.42 the lower one splits at 14.1 uA.
    law = {current: (min(current, 100e-6) / 1e-5) ** 0.6 for current in (10e-6, 40e-6, 160e-6, 640e-6)}
    added = model_bench.split_points(law, 3)
    assert len(added) == 3
    assert all(one < 100e-6 for one in added)
    assert added == sorted(added)
    assert added == pytest.approx([math.sqrt(10e-6 * 20e-6), 20e-6, 80e-6])


def test_points_in_either_order_of_the_input():
    law = {10e-6: 1.0, 40e-6: 2.0, 160e-6: 2.2}
    reversed_law = dict(reversed(list(law.items())))
    assert model_bench.split_points(law, 2) == model_bench.split_points(reversed_law, 2)


def test_points_refuse_too_few_measurements():
    with pytest.raises(bench.BenchError):
        model_bench.split_points({10e-6: 1.0}, 2)
