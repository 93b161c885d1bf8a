# ==============================================================================
# test_candidates.py    Candidate sigmas, moves and run logs
# ==============================================================================

import math
import os

import numpy as np
import pytest

from variation import candidates, runner, screen
from tests.test_spectrum import record

CASES = os.path.join(os.path.dirname(__file__), "cases")
CELLS = [os.path.join(CASES, "candidates_cells.spice")]


def load(name):
    variables, excluded = candidates.load(os.path.join(CASES, name), CELLS)
    return {v.name: v for v in variables}, excluded


# ------------------------------------------------------------------------------
# Sigmas from the kit
# ------------------------------------------------------------------------------

def test_kit_mismatch_values():
    mos, rppd = candidates.kit_mismatch()
    assert mos["sg13_hv_nmos"]["delvto"] == pytest.approx(7e-3)
    assert mos["sg13_hv_pmos"]["delvto"] == pytest.approx(4.5e-3)
    assert rppd == pytest.approx(0.015)


def test_pair_sigma_and_moves():
    variables, excluded = load("candidates_good.toml")
    assert sorted(variables) == ["degeneration_rsh", "input_delvto", "input_factuo",
                                 "load_delvto", "n_input_rsh", "p_input_rsh"]
    assert excluded[0]["reason"]

    # PMOS 20 um^2 a side: 4.5 mV / sqrt(20) per device, times sqrt(2) for the pair
    pair = variables["input_delvto"]
    assert pair.sigma == pytest.approx(4.5e-3 / math.sqrt(20) * math.sqrt(2), rel=1e-9)
    steps = {move.device: move.step for move in pair.moves}
    assert steps == {"@n.xdut.xota.xm1.nsg13_hv_pmos[delvto]": pytest.approx(pair.sigma / 2),
                     "@n.xdut.xota.xm2.nsg13_hv_pmos[delvto]": pytest.approx(-pair.sigma / 2)}
    assert not any(move.relative for move in pair.moves)

    # Two parallel halves make one 4 um^2 side, so both sides match
    load_pair = variables["load_delvto"]
    assert load_pair.sigma == pytest.approx(7e-3 / 2 * math.sqrt(2), rel=1e-9)
    assert [m.step > 0 for m in load_pair.moves] == [True, False, False]


def test_segment_sigma():
    variables, _ = load("candidates_good.toml")
    unit = 0.015 / math.sqrt(24)

    # Two units in series: each carries half the change
    series = variables["p_input_rsh"]
    assert series.sigma == pytest.approx(unit / math.sqrt(2), rel=1e-9)
    assert all(move.relative and move.device.endswith(".nr1[l]") for move in series.moves)

    # Two parallel units (R/2) in series with one (R): shares 1/6, 1/6, 2/3
    mixed = variables["n_input_rsh"]
    assert mixed.sigma == pytest.approx(unit * math.sqrt(2 / 36 + 4 / 9), rel=1e-9)


def test_resistor_pair():
    variables, _ = load("candidates_good.toml")
    pair = variables["degeneration_rsh"]
    assert pair.sigma == pytest.approx(0.015 * math.hypot(1, 1 / 2), rel=1e-9)
    assert [(m.device, m.step, m.relative) for m in pair.moves] == [
        ("@n.xdut.xota.xr9.nr1[l]", pytest.approx(pair.sigma / 2), True),
        ("@n.xdut.xota.xr10.nr1[l]", pytest.approx(-pair.sigma / 2), True)]


def test_segment_found_from_its_ends():
    variables, _ = load("candidates_good.toml")
    found, listed = load("candidates_found.toml")[0]["n_found_rsh"], variables["n_input_rsh"]
    assert [m.device for m in found.moves] == [m.device for m in listed.moves]
    assert found.sigma == pytest.approx(listed.sigma, rel=1e-12)
    cells = candidates.read_subcircuits(CELLS)
    assert candidates.units_between(cells["pga_rnet"], ["inp", "vgp"], "p") == ["xr1", "xr2"]
    with pytest.raises(candidates.CandidateError, match="no rppd units"):
        candidates.units_between(cells["pga_rnet"], ["inp", "vgn"], "x")


def test_repeated_moves_fail():
    with pytest.raises(candidates.CandidateError, match="same moves"):
        load("candidates_repeated.toml")


def test_unknown_device_fails():
    with pytest.raises(candidates.CandidateError, match="no instance xm7"):
        load("candidates_unknown.toml")


def test_unlike_pair_fails():
    with pytest.raises(candidates.CandidateError, match="share one"):
        load("candidates_mixed.toml")


def test_missing_file_fails():
    with pytest.raises(candidates.CandidateError, match="can't read"):
        load("absent.toml")


def test_project_file_parses():
    path = os.path.join(os.path.dirname(CASES), "..", "variation", "candidates.toml")
    with open(path, "rb") as handle:
        import tomllib
        table = tomllib.load(handle)
    assert table["excluded"]


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

def canned_log(back="1.5e-03", temp=27.0):
    return "\n".join([
        f"Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000",
        "base_0 = 0.000000000000000e+00",
        f"back_0 = {back}",
        "out_high = 9.6e-01", "in_high = 6.0e-02", "out_low = -9.6e-01", "in_low = -6.0e-02",
        "out_zero = 1.2e-03",
        "run_complete",
    ])


def point():
    variable = candidates.Variable("input_delvto", "delvto", 3e-3,
                                   [candidates.Move("@n.xdut.xota.xm1.nsg13_hv_pmos[delvto]",
                                                    "delvto", 1.5e-3, False)])
    return runner.Point("test", 3.3, 27.0, {variable: 1.0})


def test_log_gives_figures(tmp_path):
    record(tmp_path / "thd.dat")
    figures = runner.parse_log(canned_log(), point(), str(tmp_path))
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(1.2)
    assert figures["hd3_dbc"] == pytest.approx(-70.0, abs=0.05)


@pytest.mark.parametrize("text, message", [
    (canned_log(back="0.000000000000000e+00"), "expected"),
    (canned_log().replace("back_0 = 1.5e-03\n", ""), "not in the circuit"),
    (canned_log(temp=85.0), "not 27"),
    (canned_log().replace("run_complete", ""), "stopped"),
    (canned_log().replace("out_zero = 1.2e-03\n", ""), "out_zero"),
    (canned_log() + "\nError: no such device or model name n.xdut.xota.xm9", "reported"),
    (canned_log() + "\ndoAnalyses: TRAN:  Timestep too small", "reported"),
])
def test_bad_log_fails(tmp_path, text, message):
    record(tmp_path / "thd.dat")
    with pytest.raises(runner.RunError, match=message):
        runner.parse_log(text, point(), str(tmp_path))


def test_recovered_warning_passes(tmp_path):
    # ngspice warns of a singular matrix during gmin stepping and goes on
    record(tmp_path / "thd.dat")
    text = "Warning: singular matrix:  check node xdut.xrnet.p6_0\n" + canned_log()
    assert runner.parse_log(text, point(), str(tmp_path))["offset_mv"] == pytest.approx(1.2)


def test_missing_record_fails(tmp_path):
    with pytest.raises(runner.RunError, match="can't read"):
        runner.parse_log(canned_log(), point(), str(tmp_path))


# ------------------------------------------------------------------------------
# Screening
# ------------------------------------------------------------------------------

def test_each_figure_keeps_its_own_variable():
    # a..f dominate THD; g is small in absolute terms but the largest on offset
    effects = {name: {"thd": 3.0 - 0.1 * k, "gain": 0.0, "offset": 0.0}
               for k, name in enumerate("abcdef")}
    effects["g"] = {"thd": 0.0, "gain": 0.0, "offset": 0.5}
    effects["h"] = {"thd": 0.0, "gain": 0.02, "offset": 0.0}
    scales = {"thd": 5.0, "gain": 1.5, "offset": 10.0}
    kept, left = screen.select(effects, scales)
    assert len(kept) == 6
    assert "g" in kept and "h" in kept and "a" in kept
    assert left["offset"] == pytest.approx(0.0)
    dropped = [name for name in "abcdef" if name not in kept]
    total = sum((3.0 - 0.1 * k) ** 2 for k in range(6))
    assert left["thd"] == pytest.approx(sum(effects[n]["thd"] ** 2 for n in dropped) / total)


def test_screen_sign_does_not_matter():
    effects = {"a": {"thd": -2.0}, "b": {"thd": 1.0}}
    assert screen.select(effects, {"thd": 1.0}, keep=1)[0] == ["a"]
    effects = {"a": {"thd": 1.0}, "b": {"thd": -2.0}}
    assert screen.select(effects, {"thd": 1.0}, keep=1)[0] == ["b"]


# ------------------------------------------------------------------------------
# Common parts and unpaired devices
# ------------------------------------------------------------------------------

def test_common_part_of_a_pair():
    variables, _ = load("candidates_single.toml")
    difference, common = variables["input_delvto"], variables["input_delvto_common"]
    side = 4.5e-3 / math.sqrt(20)
    assert difference.sigma == pytest.approx(side * math.sqrt(2), rel=1e-9)
    assert common.sigma == pytest.approx(side / math.sqrt(2), rel=1e-9)
    assert [m.step for m in common.moves] == [pytest.approx(common.sigma)] * 2

    # Together they give each side its own variance back
    assert (difference.sigma / 2) ** 2 + common.sigma ** 2 == pytest.approx(side ** 2)


def test_single_device():
    variables, _ = load("candidates_single.toml")
    assert variables["tail_delvto"].sigma == pytest.approx(4.5e-3 / 2, rel=1e-9)
    assert variables["tail_factuo"].sigma == pytest.approx(4e-3 / 2, rel=1e-9)
    assert [m.device for m in variables["tail_factuo"].moves] == [
        "@n.xdut.xota.xmt.nsg13_hv_pmos[factuo]"]
    resistor = variables["degeneration_rsh"]
    assert resistor.sigma == pytest.approx(0.015 / 2, rel=1e-9)
    assert [(m.device, m.relative) for m in resistor.moves] == [("@n.xdut.xota.xr10.nr1[l]", True)]


# ------------------------------------------------------------------------------
# Extracted cells
# ------------------------------------------------------------------------------

def extracted(tmp_path, drop=()):
    """Simulated netlists with the OTA from its extraction, less the lines in drop."""
    schematic = open(CELLS[0]).read()
    start, end = schematic.index(".subckt pga_ota"), schematic.index(".ends pga_ota")
    rest = tmp_path / "rest.spice"
    rest.write_text(schematic[:start] + schematic[end + len(".ends pga_ota"):])
    lines = open(os.path.join(CASES, "candidates_extracted.spice")).read().splitlines()
    ota = tmp_path / "ota.spice"
    ota.write_text("\n".join(line for line in lines if line.split()[:1] not in [[d] for d in drop]))
    return [str(ota), str(rest)]


def load_extracted(tmp_path, name, drop=()):
    variables, _ = candidates.load(os.path.join(CASES, name), extracted(tmp_path, drop),
                                   schematics=CELLS)
    return {v.name: v for v in variables}


def test_fingers_found_by_their_nets(tmp_path):
    variables = load_extracted(tmp_path, "candidates_good.toml")
    moves = {m.device: m.step for m in variables["input_delvto"].moves}
    sigma = variables["input_delvto"].sigma
    assert moves == {f"@n.xdut.xota.x{k}.nsg13_hv_pmos[delvto]": pytest.approx(step)
                     for k, step in ((0, sigma / 2), (2, sigma / 2), (1, -sigma / 2),
                                     (3, -sigma / 2))}

    # Sigmas stay those of the schematic devices
    schematic, _ = load("candidates_good.toml")
    assert sigma == pytest.approx(schematic["input_delvto"].sigma, rel=1e-12)

    # Swapped source and drain, and two schematic halves on one side
    assert [m.device for m in variables["load_delvto"].moves] == [
        "@n.xdut.xota.x4.nsg13_hv_nmos[delvto]", "@n.xdut.xota.x5.nsg13_hv_nmos[delvto]",
        "@n.xdut.xota.x6.nsg13_hv_nmos[delvto]"]
    assert [m.device for m in variables["degeneration_rsh"].moves] == [
        "@n.xdut.xota.x7.nr1[l]", "@n.xdut.xota.x8.nr1[l]", "@n.xdut.xota.x11.nr1[l]"]

    # The string is not drawn and keeps its instance names
    assert variables["p_input_rsh"].moves[0].device == "@n.xdut.xrnet.xr1.nr1[l]"


def test_dummy_is_never_moved(tmp_path):
    variables = load_extracted(tmp_path, "candidates_single.toml")
    devices = [m.device for v in variables.values() for m in v.moves]
    assert not any(".x9." in device for device in devices)
    assert [m.device for m in variables["tail_delvto"].moves] == [
        "@n.xdut.xota.x10.nsg13_hv_pmos[delvto]"]


def test_chain_found_between_its_outer_nets(tmp_path):
    variables = load_extracted(tmp_path, "candidates_single.toml")
    assert [m.device for m in variables["chain_rsh"].moves] == [
        "@n.xdut.xota.x12.nr1[l]", "@n.xdut.xota.x13.nr1[l]"]
    schematic, _ = load("candidates_single.toml")
    assert variables["chain_rsh"].sigma == pytest.approx(0.015 / 2, rel=1e-9)
    assert schematic["chain_rsh"].sigma == variables["chain_rsh"].sigma


def test_half_of_a_chain_fails(tmp_path):
    with pytest.raises(candidates.CandidateError, match="no extracted device"):
        load_extracted(tmp_path, "candidates_half_chain.toml")


def test_half_of_shared_nets_fails(tmp_path):
    with pytest.raises(candidates.CandidateError, match="can't be told apart"):
        load_extracted(tmp_path, "candidates_half_load.toml")


def test_missing_finger_fails(tmp_path):
    with pytest.raises(candidates.CandidateError, match="add up to 10 um2, the schematic to 20"):
        load_extracted(tmp_path, "candidates_good.toml", drop=["X2"])


def test_resistor_half_missing_fails(tmp_path):
    with pytest.raises(candidates.CandidateError, match="no extracted device of pga_ota on the nets of xr10"):
        load_extracted(tmp_path, "candidates_good.toml", drop=["X11"])


def test_unmapped_device_fails(tmp_path):
    with pytest.raises(candidates.CandidateError, match="no extracted device"):
        load_extracted(tmp_path, "candidates_good.toml", drop=["X4"])


# ------------------------------------------------------------------------------
# Statistical header
# ------------------------------------------------------------------------------

KIT = os.path.join(CASES, "kit")


def header(*lines):
    return "\n".join(["* tt", f".lib {KIT}/cornerMOShv.lib mos_tt",
                      f".lib {KIT}/cornerRES.lib res_typ", *lines, ".temp 27"]) + "\n"


def test_statistical_header():
    text = runner.statistical_header(header(".option seed=1 method=gear"), 104)
    assert f".lib {KIT}/cornerMOShv.lib mos_tt_mismatch" in text.splitlines()
    assert f".lib {KIT}/cornerRES.lib res_typ_mismatch" in text.splitlines()
    assert ".option seed=104 method=gear" in text.splitlines()
    assert "seed=1 " not in text


def test_statistical_header_adds_a_seed():
    text = runner.statistical_header(header(), 7)
    assert text.splitlines()[-1] == ".option seed=7"


@pytest.mark.parametrize("text, message", [
    (header().replace("mos_tt", "mos_ss"), "no section mos_ss_mismatch"),
    ("\n".join(header().splitlines()[:2]), "no cornerRES.lib"),
    (header().replace(KIT, "/nonexistent"), "can't read"),
])
def test_bad_statistical_header_fails(text, message):
    with pytest.raises(runner.RunError, match=message):
        runner.statistical_header(text, 3)


def test_input_amplitude_makes_up_the_source_drop():
    # 2 Vpp at gain 8 is 62.5 mV a side, and 50 Ohm against 4 kOhm adds 1.25 %
    assert runner.INPUT_AMPLITUDE == pytest.approx(0.0625 * 1.0125, rel=1e-9)


def test_amplitude_off_by_more_than_a_percent_fails(tmp_path):
    record(tmp_path / "thd.dat", vpp=1.97)
    with pytest.raises(runner.RunError, match="not 2 Vpp"):
        runner.parse_log(canned_log(), point(), str(tmp_path))


def test_amplitude_within_a_percent_passes(tmp_path):
    record(tmp_path / "thd.dat", vpp=2.015)
    assert runner.parse_log(canned_log(), point(), str(tmp_path))["fund_vpp"] == pytest.approx(
        2.015, rel=1e-3)


def test_spread_figure_gets_the_free_places():
    # Offset is 96 % explained by o1, so o2 loses to THD's second and third
    # variables although its effect is the larger one against its limit
    effects = {"o1": {"thd": 0.0, "gain": 0.0, "offset": 5.0},
               "o2": {"thd": 0.0, "gain": 0.0, "offset": 1.0},
               "g1": {"thd": 0.0, "gain": 0.1, "offset": 0.0}}
    for name, value in (("t1", 1.0), ("t2", 0.9), ("t3", 0.8), ("t4", 0.7)):
        effects[name] = {"thd": value, "gain": 0.0, "offset": 0.0}
    scales = {"thd": 14.0, "gain": 1.5, "offset": 10.0}
    kept, left = screen.select(effects, scales, keep=5)
    assert kept == ["t1", "g1", "o1", "t2", "t3"]
    assert left["thd"] == pytest.approx(0.49 / (1 + 0.81 + 0.64 + 0.49))
    assert left["offset"] == pytest.approx(1 / 26)


def test_unequal_sides_fail():
    with pytest.raises(candidates.CandidateError, match="unequal area"):
        load("candidates_unequal.toml")


def test_devices_in_no_entry_are_listed():
    missing = candidates.uncovered(os.path.join(CASES, "candidates_good.toml"), CELLS,
                                   cells={"pga_ota": "xota"})
    assert missing == ["xota.xr11", "xota.xr12"]
    assert candidates.uncovered(os.path.join(CASES, "candidates_single.toml"), CELLS,
                                cells={"pga_ota": "xota"}) == ["xota.xm3", "xota.xm4a",
                                                               "xota.xm4b", "xota.xr9"]
    with pytest.raises(candidates.CandidateError, match="not in the schematics"):
        candidates.uncovered(os.path.join(CASES, "candidates_good.toml"), CELLS,
                             cells={"pga_cmfb": "xcmfb"})
