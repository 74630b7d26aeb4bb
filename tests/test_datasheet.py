import pytest

from soplar import area, measure, plots


def test_values_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nutp_pin,tt,15.4,mV,schematic\n"
                    "utp_pin,ss_cold,16.7,mV,schematic\nber,tt,,log10,schematic\n")
    rows = plots.read_values(path)
    assert rows == {"utp_pin": {"tt": 15.4, "ss_cold": 16.7}}
    with pytest.raises(plots.PlotError, match="ss_hot"):
        plots.per_corner(rows, "utp_pin")


@pytest.mark.parametrize("text", ["row,corner,value\nutp_pin,tt,15.4\n", "row,where,value\nutp_pin,tt,fifteen\n", ""])
def test_bad_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_values(tmp_path / "values.csv")


def test_pulse_waves_need_every_corner(tmp_path):
    folder = tmp_path / "delay" / "tt"
    folder.mkdir(parents=True)
    (folder / "delay.dat").write_text("time pin diff rx_out\n3.0e-7 1.2 0.0 0.0\n3.1e-7 1.16 0.1 1.2\n")
    with pytest.raises(measure.WaveformError, match="no such waveform file"):
        plots.pulse_waves(tmp_path, tmp_path / "pulse.png")


def test_pulse_waves_outside_the_view_fail(tmp_path):
    for corner in plots.CORNERS:
        folder = tmp_path / "delay" / corner
        folder.mkdir(parents=True)
        (folder / "delay.dat").write_text("time pin diff rx_out\n1.0e-7 1.2 0.0 0.0\n2.0e-7 1.2 0.0 0.0\n")
    with pytest.raises(plots.PlotError, match="holds nothing"):
        plots.pulse_waves(tmp_path, tmp_path / "pulse.png")


def test_device_areas():
    mos = "xm1 d g s b sg13_lv_nmos w=10u l=1u ng=2 as=1p"
    assert area.device_area_um2(mos) == pytest.approx(10 * (1 + 0.6 * 1.5))
    assert area.device_area_um2("xc a b cap_cmim w=10u l=20u") == pytest.approx(200)
    assert area.device_area_um2("xr a b vss rhigh w=0.5u l=20u") == pytest.approx(10)
    assert area.device_area_um2("cw a 0 5f") is None


def test_block_area_doubles_devices(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt c a b\n* note w=99u l=99u cap_cmim\nxc a b cap_cmim w=10u l=10u\n.ends\n")
    assert area.block_area_um2(path) == (pytest.approx(100), pytest.approx(200))


@pytest.mark.parametrize("text", [".subckt c a\n.ends\n", "xc a b cap_cmim w=10u\n", "xu a b vdd vss soplar_ext_unit\n"])
def test_bad_cells_fail(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(area.AreaError):
        area.block_area_um2(path)


def test_generated_files_name_their_source_from_build():
    assert plots.project_path("/work/clone/build/signoff/soplar/spec/values.csv") == "build/signoff/soplar/spec/values.csv"
    assert plots.project_path("elsewhere/values.csv") == "elsewhere/values.csv"
