# ==============================================================================
# figring/datasheet.py
# Characteristics table from two sign-off runs
# ==============================================================================

"""python3 -m figring.datasheet EXTRACTED.csv SCHEMATIC.csv LABEL_EXTRACTED LABEL_SCHEMATIC

Writes doc/characteristics.rst, the datasheet's table of every row at each locked corner,
with the extracted core's figure and the all-schematic macro's side by side. Each CSV is
the values.csv that signoff writes beside a run's table.
"""

import csv
import sys
import tomllib
from pathlib import Path

from .spice import ROOT

CORNERS  = ("tt", "ss_cold", "ff_hot")
OUT      = ROOT / "doc" / "characteristics.rst"
LIMITS   = [ROOT / "signoff" / "figring.limits.toml", ROOT / "signoff" / "figring.toml"]

# row, label and number format, in the datasheet's order
ROWS = [
    ("osc_typical",            "Frequency at code 32, V_CTL 0.8 V",                  "{:.3f}"),
    ("range_low",              "Lowest setting, code 0, V_CTL 0.5 V",                "{:.3f}"),
    ("range_high",             "Highest setting, code 63, V_CTL 1.1 V",              "{:.3f}"),
    ("band_low",               "Highest f at V_CTL 0.5 V after trim, four points",   "{:.3f}"),
    ("band_high",              "Lowest f at V_CTL 1.1 V after trim, four points",    "{:.3f}"),
    ("trim_centre",            "Trimmed centre frequency",                           "{:.3f}"),
    ("lsb_step",               "Largest step between codes, V_CTL 0.8 V",           "{:.1f}"),
    ("lsb_monotonic",          "Smallest step between codes, V_CTL 0.8 V",          "{:.1f}"),
    ("lsb_step_mismatch",      "Largest step, ten mismatch samples, V_CTL 0.8 V",   "{:.1f}"),
    ("lsb_monotonic_mismatch", "Smallest step, ten mismatch samples, V_CTL 0.8 V",  "{:.1f}"),
    ("pout_min",               "Lowest output power across the band",                "{:.2f}"),
    ("pout_max",               "Highest output power across the band",               "{:.2f}"),
    ("pout_max_ff_cold",       "Highest output power, ff at -40 C, 1.26 V",          "{:.2f}"),
    ("pout_min_ff_cold",       "Lowest output power, ff at -40 C, 1.26 V",           "{:.2f}"),
    ("pout_max_ss_hot",        "Highest output power, ss at 105 C, 1.14 V",          "{:.2f}"),
    ("pout_min_ss_hot",        "Lowest output power, ss at 105 C, 1.14 V",           "{:.2f}"),
    ("h2_rejection",           "Second harmonic below the fundamental",              "{:.1f}"),
    ("h3_rejection",           "Third harmonic below the fundamental",               "{:.1f}"),
    ("settle",                 "Enable to 1% of final frequency, code 32",           "{:.1f}"),
    ("settle_pull_onset",      "Enable to 1%, code 50, V_CTL 1.09 V, -40 C, 1.26 V", "{:.1f}"),
    ("dc_power",               "DC power at 4.25 GHz",                               "{:.3f}"),
    ("model_agreement",        "Model against transistors, code 32, V_CTL 0.8 V",    "{:.2f}"),
    ("phase_noise",            "Phase noise at 1 MHz, estimate (stretch)",           "{:.1f}"),
    ("supply_pushing",         "Supply pushing after trim (stretch)",                "{:.2f}"),
    ("tuning_gain_band",       "Largest local gain within 3.6 to 4.4 GHz",           "{:.1f}"),
    ("tuning_gain_outside",    "Largest local gain elsewhere",                       "{:.1f}"),
    ("tuning_monotonic",       "Smallest local gain",                                "{:.2f}"),
    ("standby_current",        "Supply current with EN low (design budget)",         "{:.1f}"),
    ("noref_swing",            "Ring swing with IREF open",                          "{:.1e}"),
]


def limits():
    """{row: (min, max, unit)} of every [[spec]] entry."""
    found = {}
    for path in LIMITS:
        with open(path, "rb") as stream:
            for entry in tomllib.load(stream).get("spec", []):
                found[entry["name"]] = (entry.get("min"), entry.get("max"), entry.get("unit", ""))
    return found


def read(path):
    """{(row, corner): [values]} of a values.csv; the corner is the first word of 'where'."""
    values = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].split()[0]
            try:
                number = float(record["value"])
            except ValueError:
                raise ValueError(f"{path}: row {record['row']} at {record['where']} has value {record['value']!r}")
            values.setdefault((record["row"], corner), []).append(number)
    if not values:
        raise ValueError(f"{path} holds no values")
    return values


def worst(numbers, low, high):
    """The figure nearest its limit: the largest under a maximum, the smallest over a minimum.

    Between two limits it is the one nearest either, and a tie goes to the lower figure.
    """
    if high is not None and low is None:
        return max(numbers)
    if low is not None and high is None:
        return min(numbers)
    return min(numbers, key=lambda value: (min(value - low, high - value), value))


def limit_text(low, high, unit):
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    return f"at most {high:g} {unit}" if high is not None else f"at least {low:g} {unit}"


def table(extracted, schematic, label_extracted, label_schematic):
    bounds = limits()
    lines = [f".. generated by figring/datasheet.py from the values of {label_extracted} and {label_schematic}", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for row, label, form in ROWS:
        low, high, unit = bounds[row]
        lines += [f"   * - {label}", f"     - {limit_text(low, high, unit)}"]
        for corner in CORNERS:
            cells = []
            for values in (extracted, schematic):
                numbers = values.get((row, corner))
                cells.append(form.format(worst(numbers, low, high)) if numbers else "-")
            lines.append("     -" if cells == ["-", "-"] else f"     - {cells[0]} / {cells[1]}")
    return lines


def main(argv):
    if len(argv) != 4:
        print(__doc__)
        return 2
    lines = table(read(argv[0]), read(argv[1]), argv[2], argv[3])
    OUT.write_text("\n".join(lines) + "\n")
    print(f"written {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
