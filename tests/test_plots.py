import pytest

from model import bitstream, plots


def dc_run(tmp_path, vin, ones, printed=None, bits=None):
    folder = tmp_path / "run" / "spec" / "dc" / f"tt_vin_{vin}"
    folder.mkdir(parents=True)
    (folder / "bits.txt").write_text(bits if bits is not None else "1" * ones + "0" * (256 - ones) + "\n")
    (folder / "run.log").write_text("ngspice log\n")
    error = abs(ones / 256 - bitstream.ideal_density(vin)) * 100
    (folder / "post.log").write_text(f"ones = {ones}\ndensity_error_pct = {printed if printed is not None else error:.4f}\n")
    return tmp_path / "run"


# DENSITY ERROR
@pytest.mark.parametrize("vin, ones, expected", [(0.25, 200, 3.125), (-0.25, 56, -3.125), (0.25, 184, -3.125)])
def test_transistor_density_keeps_its_sign(tmp_path, vin, ones, expected):
    found_vin, error, _, corner = plots.transistor_density(dc_run(tmp_path, vin, ones))
    assert found_vin == vin
    assert error == pytest.approx(expected, abs=1e-9)
    assert corner == "tt"


def test_transistor_density_that_disagrees_with_the_run_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="printed by the run"):
        plots.transistor_density(dc_run(tmp_path, 0.25, 200, printed=1.5625))


def test_truncated_or_garbled_bits_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="255 bits"):
        plots.transistor_density(dc_run(tmp_path / "short", 0.25, 200, bits="1" * 200 + "0" * 55))
    with pytest.raises(bitstream.BitstreamError, match="non-binary"):
        plots.transistor_density(dc_run(tmp_path / "garbled", 0.25, 200, bits="1" * 200 + "x" * 56))


# RUN FOLDERS
def test_a_missing_or_doubled_bench_folder_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="0 folders"):
        plots.bench_folder(tmp_path, "wake")
    for corner in ("tt", "ff_hot"):
        (tmp_path / "spec" / "wake" / corner).mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="2 folders"):
        plots.bench_folder(tmp_path, "wake")


def test_a_figure_not_printed_fails(tmp_path):
    (tmp_path / "command.log").write_text("sndr_db = 73.9250\n")
    assert plots.printed(tmp_path, "sndr_db") == 73.925
    with pytest.raises(plots.PlotError, match="dr_db was not printed"):
        plots.printed(tmp_path, "dr_db")
