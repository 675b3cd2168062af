# ==============================================================================
# tests/test_spice.py
# Corner cards from the locked limits file
# ==============================================================================

import dataclasses
import tomllib

import pytest

from figring import spice

# Crossings as the plan states them, written out here and not taken from figring.spice.
CROSSINGS = {
    "ss_hot":        ("ss_cold", {"temp": 105}),
    "ff_cold":       ("ff_hot",  {"temp": -40}),
    "ff_hot_low":    ("ff_hot",  {"vdd": 1.14}),
    "ss_cold_high":  ("ss_cold", {"vdd": 1.26}),
    "ss_bcs":        ("ss_cold", {"res": "bcs", "cap": "bcs"}),
    "ff_wcs":        ("ff_hot",  {"res": "wcs", "cap": "wcs"}),
}

TT       = 'name = "tt"\nprocess = "tt"\nvdd = 1.20\ntemp = 25\n'
SS_COLD  = 'name = "ss_cold"\nprocess = "ss"\nvdd = 1.14\ntemp = -40\nres = "wcs"\ncap = "wcs"\nhbt = "wcs"\n'
FF_HOT   = 'name = "ff_hot"\nprocess = "ff"\nvdd = 1.26\ntemp = 105\nres = "bcs"\ncap = "bcs"\nhbt = "bcs"\n'


def limits(tmp_path, *corners):
    path = tmp_path / "limits.toml"
    path.write_text("".join(f"[[corner]]\n{corner}\n" for corner in corners))
    return path


# Locked corners

def test_locked_corners_come_from_the_limits_file():
    with open(spice.LIMITS, "rb") as stream:
        entries = tomllib.load(stream)["corner"]
    assert {entry["name"] for entry in entries} >= {"tt", "ss_cold", "ff_hot"}
    for entry in entries:
        corner = spice.CORNERS[entry["name"]]
        assert (corner.process, corner.vdd, corner.temp) == (entry["process"], entry["vdd"], entry["temp"])
        assert (corner.res, corner.cap, corner.hbt) == tuple(entry.get(key, "typ") for key in ("res", "cap", "hbt"))


def test_an_edited_limits_file_moves_the_corners(tmp_path):
    path = limits(tmp_path, TT, SS_COLD.replace("vdd = 1.14", "vdd = 1.10"), FF_HOT)
    corners = spice.corners(path)
    assert corners["ss_cold"].vdd == 1.10
    assert corners["ss_hot"].vdd == 1.10
    assert corners["ss_bcs"].vdd == 1.10


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(spice.CornerError, match="can't be read"):
        spice.corners(tmp_path / "nothing.toml")


@pytest.mark.parametrize("key", ["name", "process", "vdd", "temp"])
def test_corner_missing_a_key_fails(tmp_path, key):
    broken = "".join(line + "\n" for line in SS_COLD.splitlines() if not line.startswith(f"{key} "))
    with pytest.raises(spice.CornerError, match=f"has no {key}"):
        spice.corners(limits(tmp_path, TT, broken, FF_HOT))


@pytest.mark.parametrize("corners, words", [
    ((TT, SS_COLD), "has no corner ff_hot"),
    ((TT, SS_COLD, FF_HOT, TT), "given twice"),
    ((TT, SS_COLD.replace('"wcs"\nhbt', '"nokit"\nhbt'), FF_HOT), "cap 'nokit'"),
    ((TT, SS_COLD.replace('"ss"', '"slow"'), FF_HOT), "process 'slow'"),
    ((TT, SS_COLD.replace("1.14", '"low"'), FF_HOT), "vdd 'low' is not a number"),
    ((TT + "params = {vddio = 3.0}\n", SS_COLD, FF_HOT), "sets params"),
])
def test_garbled_corners_fail(tmp_path, corners, words):
    with pytest.raises(spice.CornerError, match=words):
        spice.corners(limits(tmp_path, *corners))


def test_limits_file_that_is_not_toml_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = tt\n")
    with pytest.raises(spice.CornerError, match="not TOML"):
        spice.corners(path)


# Crossings

def test_crossings_are_the_planned_set():
    assert set(spice.CORNERS) == {"tt", "ss_cold", "ff_hot"} | set(CROSSINGS)


@pytest.mark.parametrize("name", sorted(CROSSINGS))
def test_crossing_differs_only_in_its_changes(name):
    base, changes = CROSSINGS[name]
    crossing, locked = dataclasses.asdict(spice.CORNERS[name]), dataclasses.asdict(spice.CORNERS[base])
    differing = {key for key in crossing if crossing[key] != locked[key]}
    assert differing == set(changes)
    assert {key: crossing[key] for key in changes} == changes


# Headers

def test_header_writes_each_corner_hbt():
    tt = spice.header(spice.CORNERS["tt"])
    assert "cornerHBT.lib hbt_typ\n" in tt
    assert ".temp 25\n" in tt and ".param vdd=1.2\n" in tt
    assert "cornerHBT.lib hbt_wcs\n" in spice.header(spice.CORNERS["ss_cold"])
    assert "cornerHBT.lib hbt_bcs_mismatch\n" in spice.header(spice.CORNERS["ff_hot"], seed=2)
    ss_bcs = spice.header(spice.CORNERS["ss_bcs"])
    assert "mos_ss\n" in ss_bcs and "res_bcs\n" in ss_bcs and "cap_bcs\n" in ss_bcs and "hbt_wcs\n" in ss_bcs


# Idle transistors of an extracted netlist

def test_idle_transistors_are_dropped_and_others_kept():
    netlist = "\n".join([
        ".subckt core VDD VSS A",
        "X0 VDD VDD VDD VDD sg13_lv_pmos w=1u l=4u",
        "X1 A VDD VDD VDD sg13_lv_pmos w=1u l=4u",
        "X2 VSS VSS VSS vss sg13_lv_nmos w=1u",
        "+ l=0.13u",
        "X3 A A A A rppd w=1u l=1u",
        "X4 A VSS A A sg13_lv_nmos w=1u l=1u",
        "C0 A A 1f",
        ".ends core",
    ])
    text, count = spice.without_idle(netlist)
    assert count == 2
    assert text.split("\n") == [".subckt core VDD VSS A", "X1 A VDD VDD VDD sg13_lv_pmos w=1u l=4u",
                                "X3 A A A A rppd w=1u l=1u", "X4 A VSS A A sg13_lv_nmos w=1u l=1u", "C0 A A 1f",
                                ".ends core"]


def test_netlist_without_idle_transistors_is_unchanged():
    netlist = "X1 A B C D sg13_lv_nmos w=1u\n+ l=1u\nX2 D C B A sg13_hv_pmos w=2u"
    assert spice.without_idle(netlist) == (netlist, 0)


# Identical parallel transistors of a run without mismatch

def test_identical_parallel_transistors_merge_into_one_device():
    netlist = "\n".join([
        ".subckt core VDD VSS A B",
        "X1 A B VDD VDD sg13_lv_pmos w=1u l=4u",
        "X2 A B VDD VDD sg13_lv_pmos l=4u w=1u",
        "X3 A B VDD VDD sg13_lv_pmos w=1u l=4u",
        "X4 A B VDD VDD sg13_lv_pmos w=2u l=4u",
        "X5 VDD B A VDD sg13_lv_pmos w=1u l=4u",
        "X6 A B VDD VDD sg13_lv_nmos w=1u l=4u",
        "X7 A B VDD VDD sg13_lv_pmos w=1u l=4u m=2",
        "X8 A B VDD VDD rppd w=1u l=4u",
        "X9 A B VDD VDD rppd w=1u l=4u",
        ".ends core",
        ".subckt other A B VDD",
        "X1 A B VDD VDD sg13_lv_pmos w=1u l=4u",
        ".ends other",
    ])
    text, count = spice.merged_parallel(netlist)
    assert count == 2
    assert text.split("\n") == [
        ".subckt core VDD VSS A B",
        "X1 A B VDD VDD sg13_lv_pmos w=1u l=4u m=3",
        "X4 A B VDD VDD sg13_lv_pmos w=2u l=4u",
        "X5 VDD B A VDD sg13_lv_pmos w=1u l=4u",
        "X6 A B VDD VDD sg13_lv_nmos w=1u l=4u",
        "X7 A B VDD VDD sg13_lv_pmos w=1u l=4u m=2",
        "X8 A B VDD VDD rppd w=1u l=4u",
        "X9 A B VDD VDD rppd w=1u l=4u",
        ".ends core",
        ".subckt other A B VDD",
        "X1 A B VDD VDD sg13_lv_pmos w=1u l=4u",
        ".ends other",
    ]


def test_devices_with_continuations_or_comments_are_kept_apart():
    netlist = "\n".join([
        "X1 A B C D sg13_lv_nmos w=1u",
        "+ l=1u",
        "X2 A B C D sg13_lv_nmos w=1u",
        "+ l=1u",
        "X3 A B C D sg13_lv_nmos w=1u l=1u $ unit",
        "X4 A B C D sg13_lv_nmos w=1u l=1u $ unit",
    ])
    assert spice.merged_parallel(netlist) == (netlist, 0)


def test_mismatch_headers_are_told_from_corner_headers():
    corner = ".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerRES.lib res_typ\n"
    sample = ".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerRES.lib res_typ_mismatch\n"
    assert not spice.has_mismatch(corner)
    assert spice.has_mismatch(sample)
    assert spice.has_mismatch(".LIB /kit/cornerMOSlv.lib MOS_SS_MISMATCH")
