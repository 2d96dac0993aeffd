# ------------------------------------------------------------------------------
#  test_kit.py    kit paths, corners and Liberty header tests
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from iffy import kit

FIXTURE = Path(__file__).parent / "fixtures" / "tiny_tt.lib"
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"


@pytest.fixture
def fixture_kit(tmp_path, monkeypatch):
    """A kit folder whose tt Liberty is the two-cell fixture."""
    folder = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder.mkdir(parents=True)
    shutil.copy(FIXTURE, folder / "sky130_fd_sc_hd__tt_025C_1v80.lib")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path


def exactly(value):
    # pytest.approx alone takes any two values within 1e-12 as equal, which is
    # every load in farads and every slew under a picosecond
    return pytest.approx(value, rel=1e-9, abs=0)


def header_variant(tmp_path, old, new):
    text = FIXTURE.read_text()
    assert old in text
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------------------
#  Kits and corners
# ------------------------------------------------------------------------------

def test_corner_table():
    assert kit.corner("tt").reference == "tt_025C_1v80"
    assert kit.corner("ss").vdd < kit.corner("tt").vdd < kit.corner("ff").vdd
    assert kit.corner("ss").temp > kit.corner("tt").temp > kit.corner("ff").temp


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="unknown corner 'nokit'"):
        kit.corner("nokit")
    # fs is a section of the model library, but not a corner of this project
    with pytest.raises(kit.KitError, match="unknown corner"):
        kit.shipped_liberty("fs")


@pytest.mark.parametrize("view", [
    lambda: kit.kit_dir("nokit"),
    lambda: kit.model_library("nokit"),
    lambda: kit.model_init("nokit"),
    lambda: kit.shipped_liberty("tt", "nokit"),
    lambda: kit.cell_spice("nokit"),
    lambda: kit.cell_area(CELL, "nokit"),
], ids=["kit_dir", "model_library", "model_init", "shipped_liberty", "cell_spice", "cell_area"])
def test_unknown_kit_fails_on_every_path(view):
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        view()


def test_kit_folder_or_file_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not found"):
        kit.model_library()

    (tmp_path / "sky130A").mkdir()
    with pytest.raises(kit.KitError, match="kit file missing"):
        kit.model_library()
    with pytest.raises(kit.KitError, match="kit file missing"):
        kit.shipped_liberty("tt")


def test_installed_kit_files():
    assert kit.model_library().name == "sky130.lib.spice"
    assert kit.model_init().is_file()
    assert kit.cell_spice().name == "sky130_fd_sc_hd.spice"
    assert kit.cell_area(CELL) == pytest.approx(3.7536)


# ------------------------------------------------------------------------------
#  Model section
# ------------------------------------------------------------------------------

def test_model_section_holds_the_named_section_alone():
    text = kit.model_section("ss")
    lines = text.splitlines()
    assert lines[0] == f"* section ss of {kit.model_library()}"
    includes = [line for line in lines if line.startswith(".include")]
    folder = kit.model_library().parent
    assert f'.include "{folder / "continuous" / "parameters_fet_ss.spice"}"' in includes
    assert f'.include "{folder / "corners" / "ss.spice"}"' in includes
    assert not any("_tt" in line or "/tt" in line for line in includes)
    assert ".param mismatch_factor=1" in lines
    assert all(line.startswith((".param", ".include", "*")) for line in lines)


def test_model_section_simulates_as_the_lib_line(tmp_path):
    from iffy import netlist, ngspice, raw

    name = "sky130_fd_sc_hd__inv_1"
    path = netlist.write([name], tmp_path / "netlists")[name]
    ports = " ".join({"A": "a", "Y": "y"}.get(port, port.lower()) for port in netlist.extract(name).ports)
    circuit = (f'.include "{path.resolve()}"\n.temp -40\nvpwr vpwr 0 1.6\nvpb vpb 0 1.6\nvgnd vgnd 0 0\n'
               f"vnb vnb 0 0\nva a 0 0.65\nxinv {ports} {name}\n.options gmin=1e-15\n.control\nop\n"
               f"write op.raw\nquit\n.endc\n.end\n")
    found = {}
    for form, models in (("lib", f'.lib "{kit.model_library()}" ss'), ("section", kit.model_section("ss"))):
        traces = raw.read(ngspice.run(f"* inv_1 at ss, models by {form}\n{models}\n{circuit}",
                                      tmp_path / form, [("op.raw", None)])[0])
        found[form] = (float(traces["i(vpwr)"][0]), float(traces["v(y)"][0]))
    # the same model cards give the same operating point to the last bit, mid-rail
    # where the current depends on every device
    assert found["section"] == found["lib"]
    assert 0.5 < found["lib"][1] < 1.5 and found["lib"][0] < -1e-8


def section_library(tmp_path, monkeypatch, body):
    """A kit whose model library holds sections a and b, a with the given body."""
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    (folder / "models.spice").write_text("* models\n")
    (folder / "sky130.lib.spice").write_text(f".lib a\n{body}\n.endl a\n\n.lib b\n.param b=1\n.endl b\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder


def test_model_section_makes_each_include_absolute(tmp_path, monkeypatch):
    folder = section_library(tmp_path, monkeypatch, "* a comment\n.param a=2\n.include 'models.spice'")
    assert kit.model_section("a").splitlines()[1:] == [".param a=2", f'.include "{folder / "models.spice"}"']
    assert kit.model_section("b").splitlines()[1:] == [".param b=1"]


@pytest.mark.parametrize("body, message", [
    (".lib 'other.spice' x", "neither .param nor .include"),
    ("+ a=3", "neither .param nor .include"),
    (".include missing.spice", "which is not a file"),
])
def test_model_section_refuses_what_it_cannot_place(tmp_path, monkeypatch, body, message):
    section_library(tmp_path, monkeypatch, body)
    with pytest.raises(kit.KitError, match=message):
        kit.model_section("a")


def test_model_section_missing_or_open(tmp_path, monkeypatch):
    folder = section_library(tmp_path, monkeypatch, ".param a=2")
    with pytest.raises(kit.KitError, match="has no section 'nokit'"):
        kit.model_section("nokit")
    (folder / "sky130.lib.spice").write_text(".lib a\n.param a=2\n")
    with pytest.raises(kit.KitError, match="section a has no .endl"):
        kit.model_section("a")


# ------------------------------------------------------------------------------
#  Liberty header
# ------------------------------------------------------------------------------

def test_shipped_tt_thresholds():
    found = kit.thresholds(kit.shipped_liberty("tt"))
    assert (found.input_rise, found.input_fall, found.output_rise, found.output_fall) == (0.5, 0.5, 0.5, 0.5)
    assert (found.slew_low_rise, found.slew_high_rise) == (0.2, 0.8)
    assert (found.slew_low_fall, found.slew_high_fall) == (0.2, 0.8)
    assert found.slew_derate == 1.0
    assert found.full_ramp(0.6e-9) == pytest.approx(1e-9)
    assert kit.units(kit.shipped_liberty("tt")) == (exactly(1e-9), exactly(1e-12))


def test_fixture_header_reads():
    found = kit.thresholds(FIXTURE)
    assert found.output_fall == 0.5
    assert found.slew_high_fall == 0.8
    assert kit.units(FIXTURE) == (exactly(1e-9), exactly(1e-12))


def test_liberty_file_missing(tmp_path):
    with pytest.raises(kit.KitError, match="Liberty file missing"):
        kit.thresholds(tmp_path / "absent.lib")


def test_header_missing_a_threshold(tmp_path):
    path = header_variant(tmp_path, "    output_threshold_pct_rise : 50.000000000;\n", "")
    with pytest.raises(kit.KitError, match="no output_threshold_pct_rise"):
        kit.thresholds(path)


@pytest.mark.parametrize("value", ["120", "100", "0"])
def test_header_threshold_out_of_range(tmp_path, value):
    path = header_variant(tmp_path, "input_threshold_pct_rise : 50.000000000",
                          f"input_threshold_pct_rise : {value}")
    with pytest.raises(kit.KitError, match="lies outside 0 to 100"):
        kit.thresholds(path)


def test_header_threshold_just_inside_range(tmp_path):
    path = header_variant(tmp_path, "input_threshold_pct_rise : 50.000000000",
                          "input_threshold_pct_rise : 99.9")
    assert kit.thresholds(path).input_rise == pytest.approx(0.999)


def test_header_with_unequal_slew_spans(tmp_path):
    path = header_variant(tmp_path, "slew_upper_threshold_pct_fall :  80.00000000",
                          "slew_upper_threshold_pct_fall :  70.00000000")
    with pytest.raises(kit.KitError, match="spans differ"):
        kit.thresholds(path)


SLEW_BAND = {
    "rise": ("slew_lower_threshold_pct_rise : 20.000000000", "slew_upper_threshold_pct_rise :  80.00000000"),
    "fall": ("slew_lower_threshold_pct_fall : 20.000000000", "slew_upper_threshold_pct_fall :  80.00000000"),
}


def band_variant(tmp_path, bands):
    """The fixture header with the slew band of each edge set to (lower, upper)."""
    text = FIXTURE.read_text()
    for edge, (lower, upper) in bands.items():
        old_lower, old_upper = SLEW_BAND[edge]
        assert old_lower in text and old_upper in text
        text = text.replace(old_lower, f"slew_lower_threshold_pct_{edge} : {lower}")
        text = text.replace(old_upper, f"slew_upper_threshold_pct_{edge} : {upper}")
    path = tmp_path / "band.lib"
    path.write_text(text)
    return path


@pytest.mark.parametrize("bands, attribute", [
    ({"rise": (80, 20), "fall": (80, 20)}, "slew_lower_threshold_pct_rise"),
    ({"rise": (20, 80), "fall": (80, 20)}, "slew_lower_threshold_pct_fall"),
    ({"rise": (80, 20), "fall": (20, 80)}, "slew_lower_threshold_pct_rise"),
    ({"rise": (50, 50), "fall": (50, 50)}, "slew_lower_threshold_pct_rise"),
], ids=["both swapped", "fall swapped", "rise swapped", "no band"])
def test_header_with_the_slew_band_swapped(tmp_path, bands, attribute):
    with pytest.raises(kit.KitError, match=rf"{attribute} = \S+ is not below slew_upper"):
        kit.thresholds(band_variant(tmp_path, bands))


def test_header_with_the_narrowest_slew_band(tmp_path):
    found = kit.thresholds(band_variant(tmp_path, {"rise": (49.9, 50), "fall": (49.9, 50)}))
    assert (found.slew_low_rise, found.slew_high_rise) == (pytest.approx(0.499), 0.5)
    assert (found.slew_low_fall, found.slew_high_fall) == (pytest.approx(0.499), 0.5)


def test_header_that_does_not_parse(tmp_path):
    path = header_variant(tmp_path, 'delay_model : "table_lookup";', 'delay_model : "table_lookup"; {{')
    with pytest.raises(kit.KitError, match="does not parse"):
        kit.thresholds(path)


def test_header_with_no_cell(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library ("x") {\n    time_unit : "1ns";\n}\n')
    with pytest.raises(kit.KitError, match="no cell group"):
        kit.thresholds(path)


def test_garbled_units(tmp_path):
    path = header_variant(tmp_path, 'time_unit : "1ns"', 'time_unit : "1 fortnight"')
    with pytest.raises(kit.KitError, match="time_unit"):
        kit.units(path)
    path = header_variant(tmp_path, 'capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1.0, "pv")')
    with pytest.raises(kit.KitError, match="capacitive_load_unit"):
        kit.units(path)


def test_units_scale_the_index_range(fixture_kit):
    path = kit.shipped_liberty("tt")
    path.write_text(path.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
                    .replace('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1.0, "ff")'))
    (slew_low, slew_high), (load_low, load_high) = kit.index_range("tt", "sky130_fd_sc_hd__ascending", "Y", "A")
    assert (slew_low, slew_high) == (exactly(0.01e-12), exactly(1.5e-12))
    assert (load_low, load_high) == (exactly(0.0005e-15), exactly(0.19e-15))


# ------------------------------------------------------------------------------
#  Index ranges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__ascending", "sky130_fd_sc_hd__descending"])
def test_index_range_picks_least_and_greatest(fixture_kit, cell):
    (slew_low, slew_high), (load_low, load_high) = kit.index_range("tt", cell, "Y", "A")
    assert (slew_low, slew_high) == (exactly(0.01e-9), exactly(1.5e-9))
    assert (load_low, load_high) == (exactly(0.0005e-12), exactly(0.19e-12))


def test_index_range_of_the_shipped_cell():
    (slew_low, slew_high), (load_low, load_high) = kit.index_range("tt", CELL, "Y", "A")
    assert (slew_low, slew_high) == (exactly(0.01e-9), exactly(1.5e-9))
    assert (load_low, load_high) == (exactly(0.0005e-12), exactly(0.191355e-12))


def test_index_range_of_a_missing_cell_or_arc(fixture_kit):
    with pytest.raises(kit.KitError, match="no cell"):
        kit.index_range("tt", "sky130_fd_sc_hd__absent", "Y", "A")
    with pytest.raises(kit.KitError, match="no kit arc B to Y"):
        kit.index_range("tt", "sky130_fd_sc_hd__ascending", "Y", "B")
