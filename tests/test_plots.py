# ==============================================================================
# tests/test_plots.py
# Datasheet curves read from the benches' logs
# ==============================================================================

import pytest

from figring import plots


def test_lsb_curve_is_read_from_the_command_log(tmp_path):
    lines = [f"code {code}: {3 + 0.03 * code:.5f} GHz" + (", from 10 ns of a longer run" if code == 30 else "")
             for code in range(64)]
    (tmp_path / "lsb" / "tt").mkdir(parents=True)
    (tmp_path / "lsb" / "tt" / "command.log").write_text("cells.spice: 52 idle\n" + "\n".join(lines) + "\n")
    curves = plots.lsb_curves(tmp_path)
    assert list(curves) == ["tt"]
    assert curves["tt"][30] == pytest.approx(3.9)


def test_lsb_curve_without_any_log_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError, match="no lsb log"):
        plots.lsb_curves(tmp_path)
