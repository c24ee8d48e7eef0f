# ==============================================================================
# test_model_bench.py                   decks and printed values of the bench
# ==============================================================================

import numpy as np
import pytest

from model import bench

BODY = """title of the deck
.param level=1
Vx a 0 {level}
.control
tran 1n 1u
.endc
.end
"""


def test_compose_puts_corner_cells_and_values_in_order():
    deck = bench.compose(BODY, "/run/header.spice", "/run/cells.spice",
                         numbers={"level": np.float64(0.5)}, words={"node": "xcore.decision"}).split("\n")
    assert deck[0] == "title of the deck"
    assert deck[1] == '.include "/run/header.spice"'
    assert deck[2] == '.include "/run/cells.spice"'
    # the bench's value comes after the body's default, and reaches the control block
    assert deck.index(".param level=0.5") > deck.index(".param level=1")
    assert deck[deck.index(".control") + 1] == "let level = 0.5"
    assert "set node = xcore.decision" in deck


def test_compose_without_control_fails():
    with pytest.raises(bench.SimulationError):
        bench.compose("title\nVx a 0 1\n.end\n", "h", "n")


def test_values_read_and_missing():
    text = "Doing analysis\ntracking = 2.81644E-08\ncint_0_1 = 2.5e-13\n"
    found = bench.values(text, ["tracking", "cint_0_1"])
    assert found["tracking"] == pytest.approx(2.81644e-8)
    with pytest.raises(bench.SimulationError):
        bench.values(text, ["tracking", "summing_total"])


def test_values_garbled_fails():
    with pytest.raises(bench.SimulationError):
        bench.values("switch_noise = \nresistor_noise = nan\n", ["resistor_noise"])


@pytest.mark.parametrize("line", [
    "Error: RHS \"onoise_spectrum[0]\" invalid",
    "doAnalyses: TRAN:  Timestep too small; initial timepoint: time = 1.7e-06",
    "ERROR: no such vector v(xcore.decision)",
])
def test_faults_are_seen(line):
    assert bench.FAULT.search(line)


def test_operating_point_fallback_is_seen():
    assert bench.FALLBACK.search("Note: Transient op started")
    assert not bench.FAULT.search("Note: Transient op started")


def test_warnings_are_not_faults():
    line = "OSDI(debug) n.xbias.xr1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax"
    assert not bench.FAULT.search(line)


def test_open_cells_bring_out_inner_nodes(tmp_path):
    bench.open_cell(str(tmp_path), "ctia", "inn")
    bench.open_cell(str(tmp_path), "pixel", "out")
    text = (tmp_path / "ctia_open.spice").read_text()
    assert ".subckt ctia_open VDD VSS IIN VREF OUT RANGE RST RSTB ISO ISOB BOOST NB PB NC PC inn" in text
    assert ".ends ctia_open" in text
    assert ".subckt pixel_open VDD VSS IIN VREF VTH RANGE SPIKE out" in (tmp_path / "pixel_open.spice").read_text()


def test_open_cell_without_node_fails(tmp_path):
    with pytest.raises(bench.SimulationError):
        bench.open_cell(str(tmp_path), "ctia", "nowhere")


def test_first_stage_names(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt core VDD\nX0 xcomparator_out1 a VDD VDD sg13_lv_pmos\n.ends core\n")
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(".subckt comparator VDD VSS INP INN OUT NB\n.ends comparator\n")
    neither = tmp_path / "neither.spice"
    neither.write_text(".subckt bias VDD\n.ends bias\n")
    assert bench.first_stage(str(extracted)) == "xcore.xcomparator_out1"
    assert bench.first_stage(str(drawn)) == "xcore.xcomparator.out1"
    with pytest.raises(bench.SimulationError):
        bench.first_stage(str(neither))


def comparator_spectrum(gain):
    frequency = np.logspace(0, 9, 181)
    density_in = np.full(frequency.size, 20e-9)
    return np.column_stack([frequency, gain * density_in, density_in])


def test_noise_estimate_from_flat_spectra(tmp_path):
    frequency = np.logspace(0, 9, 181)
    for name, level in (("noise_out.txt", 1e-6), ("noise_summing.txt", 50e-9)):
        with open(tmp_path / name, "w") as handle:
            for point in frequency:
                handle.write(f"{point:.9e} {level:.6e}\n")
    estimate = bench.noise_estimate(str(tmp_path), comparator_spectrum(30.0), 250e-15, 62.5e-15)
    assert estimate["gain"] == pytest.approx(30.0)
    assert estimate["out_white"] == pytest.approx(1e-6 * np.sqrt(1e9 - 1e3), rel=1e-3)
    assert estimate["comparator_white"] == pytest.approx(20e-9 * np.sqrt(1e9 - 1e3), rel=1e-3)
    # a frame's mean of white noise: S / (2 T), summing node with 1 + Cn/Cint
    assert estimate["summing_frame"] == pytest.approx(1.25 * 50e-9 / np.sqrt(2e-3), rel=0.03)
    assert estimate["total"] == pytest.approx(np.hypot(estimate["white_lsb"], estimate["flicker_lsb"]))


def test_noise_estimate_without_gain_fails(tmp_path):
    with pytest.raises(bench.SimulationError):
        bench.noise_estimate(str(tmp_path), comparator_spectrum(0.5), 250e-15, 62.5e-15)
