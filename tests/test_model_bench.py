import math
import pathlib
import shutil

import numpy as np
import pytest

import model

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "model"
FREQUENCY = np.logspace(5, 9.5, 91)


def two_pole(gain, pole1, pole2):
    s = 2j * math.pi * FREQUENCY
    return gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


# block measurements

def test_loop_quantities_known_network():
    gain = two_pole(90.0, 3e6, 300e6)
    feedback = 1 / (1 / 1000 + 2j * math.pi * FREQUENCY * 5e-12)
    node = 1e-6 + 2j * math.pi * FREQUENCY * 35e-12
    bf_1 = 1 / (node + (1 + gain) / feedback)
    bf_2 = np.full_like(bf_1, 0.01)
    out_2 = -bf_2 * (1 + node * feedback)
    found = model.loop_quantities((bf_1, gain * bf_1), (bf_2, out_2))
    for got, want in zip(found, (gain, feedback, node)):
        assert np.allclose(got, want, rtol=1e-9)


def test_fit_ota_known_poles():
    gain, pole1, pole2 = model.fit_ota(FREQUENCY, two_pole(94.0, 3.3e6, 310e6), 1e5, 1e8)
    assert gain == pytest.approx(94.0, rel=1e-6)
    assert pole1 == pytest.approx(3.3e6, rel=1e-6)
    assert pole2 == pytest.approx(310e6, rel=1e-6)


def test_fit_ota_orders_its_poles():
    _, pole1, pole2 = model.fit_ota(FREQUENCY, two_pole(50.0, 400e6, 2e6), 1e5, 1e8)
    assert (pole1, pole2) == (pytest.approx(2e6, rel=1e-6), pytest.approx(400e6, rel=1e-6))


def test_fit_ota_rejects_a_resonance():
    s = 2j * math.pi * FREQUENCY
    omega = 2 * math.pi * 20e6
    resonant = 80.0 / (1 + s / (10 * omega) + (s / omega) ** 2)
    with pytest.raises(model.BenchError):
        model.fit_ota(FREQUENCY, resonant, 1e5, 1e8)


def test_fit_ota_needs_points_in_band():
    with pytest.raises(model.BenchError):
        model.fit_ota(FREQUENCY[:3], two_pole(94.0, 3e6, 300e6)[:3], 1e8, 1e9)


def test_fit_admittance_known_values():
    admittance = 2e-3 + 2j * math.pi * FREQUENCY * 4.9e-12
    conductance, capacitance = model.fit_admittance(FREQUENCY, admittance, 1e5, 1e8)
    assert conductance == pytest.approx(2e-3, rel=1e-9)
    assert capacitance == pytest.approx(4.9e-12, rel=1e-9)


def test_read_ac_known_file(tmp_path):
    path = tmp_path / "ac.txt"
    rows = [[1e6 * k, 1.0 * k, -2.0 * k, 3.0, 0.5] for k in range(1, 5)]
    path.write_text("".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))
    frequency, (first, second) = model.read_ac(path, 2)
    assert frequency[2] == pytest.approx(3e6)
    assert first[2] == pytest.approx(3 - 6j)
    assert second[0] == pytest.approx(3 + 0.5j)


def test_read_ac_wrong_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e6 1 2 3\n2e6 1 2 3\n3e6 1 2 3\n")
    with pytest.raises(model.BenchError):
        model.read_ac(path, 2)


def test_read_ac_missing_and_garbled(tmp_path):
    with pytest.raises(model.BenchError):
        model.read_ac(tmp_path / "none.txt", 1)
    path = tmp_path / "ac.txt"
    path.write_text("1e6 1 2\n2e6 1 x\n3e6 1 2\n")
    with pytest.raises(model.BenchError):
        model.read_ac(path, 1)


def test_steered_errors_takes_the_larger():
    references = {90: {"depth_db": 25.0}, 135: {"depth_db": 24.4}}
    errors, largest = model.steered_errors({"steer_90_depth_db": 25.5, "steer_135_depth_db": 28.4}, references)
    assert errors == {90: pytest.approx(0.5), 135: pytest.approx(4.0)}
    assert largest == pytest.approx(4.0)
    _, largest = model.steered_errors({"steer_90_depth_db": 22.0, "steer_135_depth_db": 24.9}, references)
    assert largest == pytest.approx(3.0)


def test_steered_errors_needs_every_lag():
    with pytest.raises(model.BenchError):
        model.steered_errors({"steer_90_depth_db": 25.0}, {90: {"depth_db": 25.0}, 135: {"depth_db": 24.4}})
    with pytest.raises(model.BenchError):
        model.steered_errors({"steer_90_depth_db": 25.0}, {})


def test_model_figures_garbled():
    assert model.model_figures("gain_db = 26.5\nnoise\n") == {"gain_db": 26.5}
    with pytest.raises(model.BenchError):
        model.model_figures("gain_db = 26.5x\n")


# the model against the hand value: an ideal TIA and no pair common mode, so each element
# is 1.8 Vs behind 8 (Rs + Rsw) into a virtual ground and the output is 2 RF times the sum

@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is missing")
    return model.build_model(tmp_path_factory.mktemp("model"))


def run(binary, tmp_path, params, *arguments):
    shutil.copy(CASES / params, tmp_path / "model_params.txt")
    code, text = model.run_model(tmp_path, binary, *arguments)
    return code, text


def test_model_hand_value(binary, tmp_path):
    code, text = run(binary, tmp_path, "hand.txt", f"+sweep={tmp_path / 'sweep.txt'}")
    assert code == 0, text
    figures = model.model_figures(text)
    ohms = 50 + 27.5
    assert figures["gain_db"] == pytest.approx(20 * math.log10(1.8 * 1000 / ohms), abs=0.01)
    assert figures["joined_endfire_gain_db"] == pytest.approx(20 * math.log10(3.6 * 1000 / ohms), abs=0.01)
    assert figures["s11_db"] == pytest.approx(20 * math.log10((50 - 27.5) / (50 + 27.5)), abs=0.01)
    assert figures["steer_90_gain_db"] == pytest.approx(figures["gain_db"], abs=0.01)
    for lag in (45, 90, 135):
        assert figures[f"steer_{lag}_gain_db"] == pytest.approx(figures["gain_db"], abs=0.01)
        assert figures[f"steer_{lag}_depth_db"] > 100
    assert figures["handoff_change_db"] == pytest.approx(0, abs=1e-6)


def test_model_sweep_nulls(binary, tmp_path):
    code, text = run(binary, tmp_path, "hand.txt", f"+sweep={tmp_path / 'sweep.txt'}")
    assert code == 0, text
    sweep = np.genfromtxt(tmp_path / "sweep.txt", names=True)
    by_angle = {int(row["angle_deg"]): row for row in sweep}
    endfire = by_angle[90]["single_db"]
    assert by_angle[-90]["single_db"] == pytest.approx(endfire, abs=1e-6)
    assert by_angle[0]["single_db"] < endfire - 100
    # the joined group is four elements of alternating sign, null at 30 degrees too
    assert by_angle[30]["joined_db"] < by_angle[90]["joined_db"] - 100
    assert by_angle[30]["single_db"] == pytest.approx(endfire - 20 * math.log10(math.sqrt(2)), abs=0.01)
    # element 2's LO 90 degrees late moves the null to where pi sin(theta) = -pi/2
    assert by_angle[-30]["steered_db"] < endfire - 100
    assert by_angle[30]["steered_db"] == pytest.approx(endfire, abs=0.01)


def test_model_stops_on_two_enabled(binary, tmp_path):
    code, text = run(binary, tmp_path, "hand.txt", "+both_enabled")
    assert code != 0
    assert model.BOTH_ENABLED_MESSAGE in text


@pytest.mark.parametrize("params", ["missing.txt", "garbled.txt"])
def test_model_rejects_bad_parameters(binary, tmp_path, params):
    code, text = run(binary, tmp_path, params)
    assert code != 0
    assert "gain_db" not in text


# the elements' coupling with offset LOs, through each pair's common mode and through its
# difference at the LO's harmonics

def common_mode_depth(lag_deg, lo_hz=400e6, ohms=77.5, cm_farads=66e-12, steps=400, periods=80, window=40):
    """Steered depth of one slice with an ideal TIA (the pairs' difference held at zero) and each
    pair's common mode a capacitor, by explicit time steps of the switched network: each element's
    open switch passes (Vs - v) / (Rs + Rsw) into its node, and the pair's common mode integrates
    the sum. Depth is the peak state's output over the null state's, as the benches read it."""
    rf_hz = lo_hz + 10e6
    step = 1 / lo_hz / steps
    time = (np.arange(periods * steps) + 0.5) * step
    outputs = []
    for second in (np.exp(1j * math.radians(180 - lag_deg)), np.exp(-1j * math.radians(lag_deg))):
        sources = [np.cos(2 * math.pi * rf_hz * time), np.real(second * np.exp(2j * math.pi * rf_hz * time))]
        # each element's open switch (d = 0.25): its pair (I 0, Q 1) and its node's sign there,
        # element 2 swapped
        phases = [np.floor(np.mod(time * lo_hz - lag / 360, 1.0) * 4).astype(int) for lag in (0.0, lag_deg)]
        pairs = [phase % 2 for phase in phases]
        signs = [np.where(phase < 2, 1.0, -1.0) * (1 - 2 * k) for k, phase in enumerate(phases)]
        common = [0.0, 0.0]
        difference = np.zeros((2, len(time)))
        for index in range(len(time)):
            total = [0.0, 0.0]
            for k in range(2):
                pair = pairs[k][index]
                current = (sources[k][index] - common[pair]) / ohms
                total[pair] += current
                difference[pair, index] += signs[k][index] * current
            common[0] += total[0] * step / cm_farads
            common[1] += total[1] * step / cm_farads
        keep = slice(len(time) - window * steps, len(time))
        basis = np.exp(-2j * math.pi * (rf_hz - lo_hz) * time[keep])
        outputs.append(math.hypot(*(abs(np.mean(difference[pair, keep] * basis)) for pair in range(2))))
    return 20 * math.log10(outputs[0] / outputs[1])


def test_model_common_mode_against_time_steps(binary, tmp_path):
    code, text = run(binary, tmp_path, "coupled_cm.txt", f"+sweep={tmp_path / 'sweep.txt'}")
    assert code == 0, text
    figures = model.model_figures(text)
    for lag in (90, 135):
        assert figures[f"steer_{lag}_depth_db"] == pytest.approx(common_mode_depth(lag), abs=0.1)
    # aligned LOs leave the pairs' common mode alone: the end-fire gain is the hand value's and
    # broadside is still a null
    assert figures["gain_db"] == pytest.approx(20 * math.log10(1.8 * 1000 / 77.5), abs=0.01)
    sweep = np.genfromtxt(tmp_path / "sweep.txt", names=True)
    by_angle = {int(row["angle_deg"]): row for row in sweep}
    assert by_angle[0]["single_db"] < by_angle[90]["single_db"] - 100


def test_model_difference_at_lo_harmonics_couples(binary, tmp_path):
    # the pairs' common mode a short and a TIA of finite bandwidth: each node's 34 pF carries
    # the difference at rf + lo and 3 lo - rf, which the elements' currents no longer cancel
    # with LOs 45 or 135 degrees apart (at 90 degrees it cancels again)
    code, text = run(binary, tmp_path, "coupled_dm.txt", f"+sweep={tmp_path / 'sweep.txt'}")
    assert code == 0, text
    figures = model.model_figures(text)
    assert 25 < figures["steer_45_depth_db"] < 50
    assert figures["steer_135_depth_db"] == pytest.approx(figures["steer_45_depth_db"], abs=0.1)
    assert figures["steer_90_depth_db"] > 100
    sweep = np.genfromtxt(tmp_path / "sweep.txt", names=True)
    by_angle = {int(row["angle_deg"]): row for row in sweep}
    assert by_angle[0]["single_db"] < by_angle[90]["single_db"] - 100


def node_depth(lag_deg, lo_hz=400e6, ohms=77.5, node_farads=34e-12, node_siemens=1e-4, across_ohms=50.0,
               steps=400, periods=80, window=40):
    """Steered depth with each BF node a capacitor and a conductance to ground and a resistor
    across each pair, by explicit time steps of the switched network. The pairs' difference and
    common mode both move, so the paths at the LO's harmonics and through the common mode meet."""
    rf_hz = lo_hz + 10e6
    step = 1 / lo_hz / steps
    time = (np.arange(periods * steps) + 0.5) * step
    outputs = []
    for second in (np.exp(1j * math.radians(180 - lag_deg)), np.exp(-1j * math.radians(lag_deg))):
        sources = [np.cos(2 * math.pi * rf_hz * time).tolist(),
                   np.real(second * np.exp(2j * math.pi * rf_hz * time)).tolist()]
        # each element's open switch: nodes I+ 0, I- 1, Q+ 2, Q- 3, element 2 swapped
        nodes = []
        for k, lag in enumerate((0.0, lag_deg)):
            phase = np.floor(np.mod(time * lo_hz - lag / 360, 1.0) * 4).astype(int)
            nodes.append((2 * (phase % 2) + ((phase // 2) ^ k)).tolist())
        volts = [0.0, 0.0, 0.0, 0.0]
        difference = np.zeros((2, len(time)))
        for index in range(len(time)):
            current = [-node_siemens * volt for volt in volts]
            for pair in range(2):
                across = (volts[2 * pair] - volts[2 * pair + 1]) / across_ohms
                current[2 * pair] -= across
                current[2 * pair + 1] += across
            for k in range(2):
                node = nodes[k][index]
                current[node] += (sources[k][index] - volts[node]) / ohms
            volts = [volt + flow * step / node_farads for volt, flow in zip(volts, current)]
            difference[0, index] = volts[0] - volts[1]
            difference[1, index] = volts[2] - volts[3]
        keep = slice(len(time) - window * steps, len(time))
        basis = np.exp(-2j * math.pi * (rf_hz - lo_hz) * time[keep])
        outputs.append(math.hypot(*(abs(np.mean(difference[pair, keep] * basis)) for pair in range(2))))
    return 20 * math.log10(outputs[0] / outputs[1])


def test_model_both_paths_against_time_steps(binary, tmp_path):
    # 45 and 135 degrees differ by about 6 dB here, so a wrong sign between the two paths or a
    # factor of 2 in either shows
    code, text = run(binary, tmp_path, "coupled_nodes.txt", f"+sweep={tmp_path / 'sweep.txt'}")
    assert code == 0, text
    figures = model.model_figures(text)
    for lag in (45, 90, 135):
        assert figures[f"steer_{lag}_depth_db"] == pytest.approx(node_depth(lag), abs=0.1)
