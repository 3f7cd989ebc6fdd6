"""Model equations and block measurements against networks with known answers"""

import math
import subprocess

import numpy as np
import pytest

from winxo import crystal, decks, measure, model, modes, search, spice

OMEGA = 2 * math.pi * crystal.FS
QUENCH, DWELL = search.QUENCH_TIME, search.DWELL_TIME

# Three ideal stages in the hierarchy of the top, so that the inner nodes keep their names
FAKE_CORE = """
.subckt fake_lpm XI XO
g1 drain1 source1 XI source1 15u
cs1 source1 0 1.5p
rl1 drain1 0 120k
cn1 drain1 0 8f
g2 drain2 source2 drain1 source2 15u
cs2 source2 0 1.5p
rl2 drain2 0 100k
cn2 drain2 0 20f
cc drain2 gate3 200f
rb XI gate3 590k
cg3 gate3 0 18f
g3 XO source3 gate3 source3 40u
cs3 source3 0 3p
.ends
.subckt fake_top xi xo
xlpm xi xo fake_lpm
cxi xi 0 180f
rxi xi 0 2meg
cxo xo 0 110f
rxo xo 0 100k
cxx xi xo 10f
rxx xi xo 3meg
.ends
xdut xi xo fake_top
""".strip().splitlines() + [f"vcode{bit}_s code{bit} 0 dc 0" for bit in range(5)]


def run_deck(folder, lines):
    spice.write_spiceinit(folder)
    deck = folder / "net.sp"
    deck.write_text("\n".join(["* model test network"] + lines + [".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    spice.check_log(result.stdout + result.stderr)
    return result.stdout


def hand_code(gains=(2.0, 2.0), gm3=40e-6, nodes=None, sign=1.0):
    """A code with grounded sources and poles far above fs, so gm_eff = gm1 R1 gm2 R2 gm3."""
    stages = [model.Stage(model.Transconductor(sign * gain / 100e3, math.inf), 100e3, 1e-21) for gain in gains]
    return model.Code(stages[0], stages[1], 1.0, model.Transconductor(gm3, math.inf),
                      nodes or model.Nodes(0.2e-12, 0.0, 0.1e-12, 0.0))


# Pierce impedance
def test_pierce_matches_the_small_gm_formula():
    gm, c1, c2 = 1e-6, 4.4e-12, 6.6e-12
    y1, y2, y3 = 1j * OMEGA * c1, 1j * OMEGA * c2, 1j * OMEGA * crystal.C0
    rn = -model.pierce_impedance(gm, y1, y2, y3).real
    expected = decks.pierce_rn(gm, c1, c2, crystal.C0)
    print(f"Rn {rn:.5f} ohm, small-gm formula {expected:.5f} ohm")
    assert rn == pytest.approx(expected, rel=1e-3)


def test_node_conductance_costs_g_over_wc_squared():
    # Without C0, a conductance G on XO costs G / (w C2)^2 of Rn
    c1 = c2 = 4.4e-12
    without = -model.pierce_impedance(0.0, 1j * OMEGA * c1, 1j * OMEGA * c2, 0.0).real
    lossy = -model.pierce_impedance(0.0, 1j * OMEGA * c1, 10e-6 + 1j * OMEGA * c2, 0.0).real
    assert without == pytest.approx(0.0, abs=1e-9)
    assert lossy == pytest.approx(-10e-6 / (OMEGA * c2) ** 2, rel=1e-3)


def test_three_stage_gm_and_rn_of_a_hand_code():
    code = hand_code()
    assert code.gm() == pytest.approx(2.0 * 2.0 * 40e-6, rel=1e-6)
    core = model.Core({5: code})
    expected = decks.pierce_rn(160e-6, 4.2e-12, 4.1e-12, crystal.C0)
    print(f"hand code Rn {core.rn(5):.2f} ohm, small-gm formula {expected:.2f} ohm")
    assert core.rn(5) == pytest.approx(expected, rel=0.03)
    # One non-inverting stage turns the loop into loss
    assert model.Core({5: hand_code(sign=-1.0)}).rn(5) == pytest.approx(core.rn(5), rel=1e-9)
    flipped = model.Code(code.stage1, hand_code(sign=-1.0).stage2, 1.0, code.stage3, code.nodes)
    assert model.Core({5: flipped}).rn(5) < 0


def test_stage_pole_and_bypass():
    stage = model.Stage(model.Transconductor(10e-6, 1.5e-12), 120e3, 8e-15)
    assert stage.pole() == pytest.approx(1 / (2 * math.pi * 120e3 * 8e-15))
    gain = stage.gain(crystal.FS)
    lag = math.atan(crystal.FS / stage.pole())
    lead = math.atan(10e-6 / (OMEGA * 1.5e-12))
    assert abs(gain) == pytest.approx(1.2 * math.cos(lead) / math.hypot(1, crystal.FS / stage.pole()), rel=1e-9)
    assert math.degrees(np.angle(-gain)) == pytest.approx(math.degrees(lead - lag), abs=1e-6)
    again = model.Transconductor.from_measured(stage.device.at(crystal.FS), crystal.FS)
    assert again.gm == pytest.approx(10e-6) and again.source_c == pytest.approx(1.5e-12)


# Stage sweep and Rn on an ideal three-stage Pierce
def test_stage_sweep_of_an_ideal_core(tmp_path):
    codes = (0, 1)
    lines = FAKE_CORE + decks.opened_loop_lines([(name, search.INNER_NODES[name]) for name in ("drain1", "drain2")])
    run_deck(tmp_path, lines + search.stage_lines(1.2, codes, codes))
    found = search.stage_parameters(tmp_path, codes, codes)[1]

    # Stage 1 and 3 as drawn
    assert found.stage1.device.gm == pytest.approx(15e-6, rel=1e-3)
    assert found.stage1.device.source_c == pytest.approx(1.5e-12, rel=1e-3)
    assert found.stage1.load == pytest.approx(120e3, rel=1e-3)
    assert found.stage1.node_c == pytest.approx(8e-15, rel=1e-3)
    assert found.stage3.gm == pytest.approx(40e-6, rel=1e-3)
    assert found.stage3.source_c == pytest.approx(3e-12, rel=1e-3)
    assert found.nodes.c12 == pytest.approx(10e-15, rel=1e-3)
    assert found.nodes.g12 == pytest.approx(1 / 3e6, rel=1e-3)
    assert found.nodes.g2 == pytest.approx(1 / 100e3, rel=1e-3)
    assert found.nodes.c2 == pytest.approx(110e-15, rel=1e-3)

    # Rn of the model against ngspice with the crystal's pads and C0
    folder = tmp_path / "rn"
    folder.mkdir()
    run_deck(folder, FAKE_CORE + crystal.crystal_lines(arm=False) + decks.rn_sweep_lines("rn.txt"))
    table = measure.read_table(folder / "rn.txt", ["frequency", "zr"])
    simulated = measure.negative_resistance(table["frequency"], table["zr"], crystal.FS)
    predicted = model.Core({1: found}).rn(1)
    print(f"ideal core: Rn {simulated:.2f} ohm in ngspice, {predicted:.2f} ohm in the model")
    assert simulated > 100
    assert predicted == pytest.approx(simulated, rel=2e-3)


def test_admittances_of_a_capacitor_network(tmp_path):
    lines = ["cxi xi 0 150f", "rxi xi 0 1meg", "cxo xo 0 90f", "cxx xi xo 10f", "gfwd xo 0 xi 0 30u"]
    lines += [f"vcode{bit}_s code{bit} 0 dc 0" for bit in range(5)]
    run_deck(tmp_path, lines + decks.opened_loop_lines() + modes.admittance_lines(1.2, [3], "net"))
    nodes, gm = modes.read_admittances(tmp_path, "net", 3)
    assert nodes.c1 == pytest.approx(150e-15, rel=1e-6)
    assert nodes.g1 == pytest.approx(1e-6, rel=1e-6)
    assert nodes.c2 == pytest.approx(90e-15, rel=1e-6)
    assert nodes.c12 == pytest.approx(10e-15, rel=1e-6)
    assert gm == pytest.approx(30e-6, rel=1e-6)
    assert nodes.load_capacitance(pad=0.0) == pytest.approx(150 * 90 / 240 * 1e-15 + 10e-15, rel=1e-6)


@pytest.mark.parametrize("modelled, simulated", [(230.0, 200.0), (170.0, 200.0)])
def test_error_pct_either_side(modelled, simulated):
    assert model.error_pct(modelled, simulated) == pytest.approx(15.0)


def test_error_pct_needs_a_transistor_figure():
    with pytest.raises(model.ModelError):
        model.error_pct(200.0, 0.0)
    with pytest.raises(model.ModelError):
        model.error_pct(float("nan"), 200.0)


# Compression
def test_compression_between_and_beyond_the_drives():
    compression = model.Compression([0.2, 0.02, 0.06], [0.2, 0.9, 0.5])
    assert compression(0.0) == pytest.approx(1.0)
    assert compression(0.01) == pytest.approx(1 - 0.1 * 0.25)
    assert compression(math.sqrt(0.02 * 0.06)) == pytest.approx(0.7)
    assert compression(0.4) == pytest.approx(0.1)


def test_compression_follows_large_signal_rn():
    core = model.Core({9: hand_code(gains=(1.8, 1.6))})
    small = core.rn(9)
    compressed = core.with_compression(9, {0.01: 0.9 * small, 0.1: 0.3 * small})
    assert compressed.rn(9, 0.01) == pytest.approx(0.9 * small, rel=1e-6)
    assert compressed.rn(9, 0.1) == pytest.approx(0.3 * small, rel=1e-6)
    assert compressed.rn(9) == pytest.approx(small)
    # Rn of a held output current falls as 1 / A, so the swing settles where it meets Rm
    swing = compressed.steady_swing(9)
    assert compressed.rn(9, swing) == pytest.approx(crystal.RM, rel=1e-6)
    assert 0.1 < swing < 1.0


def test_compression_out_of_reach_fails():
    core = model.Core({9: hand_code()})
    with pytest.raises(model.ModelError):
        core.with_compression(9, {0.01: 100 * core.rn(9)})
    with pytest.raises(model.ModelError):
        core.with_compression(9, {})


# Envelope search against a known exponential
def linear_rates(per_code):
    return lambda code, amplitude: model.growth_rate(per_code * code)


def boundary(trip, start_level):
    """Rm + 2 Lm ln(trip / start) / T_dwell, the pass boundary without compression."""
    return crystal.RM + 2 * crystal.LM * math.log(trip / start_level) / DWELL


def first_failing(per_code, rb):
    return max(code for code in range(32) if per_code * code < rb)


def flat_start(code):
    return 1e-6


def search_with(per_code, trip=0.05, quench_rate=-3e4, start=flat_start):
    return model.envelope_search(linear_rates(per_code), start, trip, quench_rate, QUENCH, DWELL)


def test_grow_is_exponential():
    assert model.grow(1e-6, lambda amplitude: 1000.0, 5e-3) == pytest.approx(1e-6 * math.exp(5.0), rel=1e-9)
    assert model.grow(1e-6, lambda amplitude: 1000.0, 5e-3, ceiling=1e-4) == pytest.approx(1e-4)


def test_search_holds_first_failing_code_plus_two():
    failing = first_failing(20.0, boundary(0.05, 1e-6))
    result = search_with(20.0)
    print(f"boundary {boundary(0.05, 1e-6):.1f} ohm, held code {result['code']}")
    assert not result["fault"]
    assert result["code"] == failing + 2
    assert result["first_failing"] == failing
    assert [step.code for step in result["record"] if not step.detected] == [failing]


def test_search_boundary_moves_with_threshold():
    high = search_with(20.0, trip=0.05)
    low = search_with(20.0, trip=0.005)
    assert low["code"] == first_failing(20.0, boundary(0.005, 1e-6)) + 2
    assert low["code"] < high["code"]


def test_search_start_level_by_code():
    raised = search_with(20.0, start=lambda code: 1e-5 if code < 12 else 1e-6)
    assert raised["code"] == first_failing(20.0, boundary(0.05, 1e-5)) + 2


def test_search_faults():
    dead = search_with(1.0)
    assert dead["fault"] and dead["code"] == 31 and len(dead["record"]) == 1
    stuck = model.envelope_search(linear_rates(20.0), flat_start, 1e-9, -3e4, QUENCH, DWELL)
    assert stuck["fault"] and stuck["code"] == 31 and len(stuck["record"]) == 32
    assert stuck["first_failing"] is None


def test_weak_quench_carries_the_swing_over():
    # A quench that leaves more than the trip lets every step pass until the crystal decays
    # through the trip within one dwell, below Rm here
    weak = model.envelope_search(linear_rates(20.0), flat_start, 0.05, -1.0, QUENCH, DWELL,
                                 ceiling=lambda code: 0.2)
    assert not weak["fault"] and 20.0 * weak["first_failing"] < crystal.RM
    assert search_with(20.0)["code"] > 8


def test_pass_boundary_without_compression():
    found = model.pass_boundary(0.04, lambda rn: 4e-6, lambda amplitude: 1.0, DWELL)
    print(f"pass boundary {found:.2f} ohm, formula {boundary(0.04, 4e-6):.2f} ohm")
    assert found == pytest.approx(boundary(0.04, 4e-6), abs=0.2)


def test_pass_boundary_rises_with_compression():
    flat = model.pass_boundary(0.04, lambda rn: 4e-6, lambda amplitude: 1.0, DWELL)
    halved = model.pass_boundary(0.04, lambda rn: 4e-6, lambda amplitude: 0.5 if amplitude > 0.01 else 1.0, DWELL)
    assert halved > flat + 1.0


def test_table_search_matches_the_envelope_search():
    growth = {code: model.growth_rate(20.0 * code) for code in range(32)}
    start = {code: 1e-6 for code in range(32)}
    ceiling = {code: 0.24 for code in range(32)}
    table = model.table_search(0.05, -3e4, growth, start, ceiling, QUENCH, DWELL)
    assert table["code"] == search_with(20.0)["code"]


def test_noise_start_against_a_simulated_resonator():
    # A scaled series resonator (50 Hz, L = 1 H) with negative net resistance, driven by seeded
    # white noise of one-sided density S, grows to amplitudes whose mean square at the start is
    # S / (4 L^2 a), the square of the rms start level
    rng = np.random.default_rng(7)
    inductance, frequency, rate, density_squared = 1.0, 50.0, 2.0, 1e-6
    omega = 2 * math.pi * frequency
    capacitance = 1 / (omega**2 * inductance)
    step = 1 / (frequency * 200)
    charge = np.zeros(400)
    current = np.zeros(400)
    for _ in range(int(2.0 / step)):
        noise = rng.normal(0, math.sqrt(density_squared / 2 / step), current.size)
        current += step * (noise + 2 * inductance * rate * current - charge / capacitance) / inductance
        charge += step * current
    amplitude = np.hypot(current, charge * omega) * math.exp(-rate * 2.0)
    expected = model.noise_start(density_squared, rate, inductance)
    print(f"simulated rms start {math.sqrt(np.mean(amplitude**2)):.4g} A, formula {expected:.4g} A")
    assert math.sqrt(np.mean(amplitude**2)) == pytest.approx(expected, rel=0.1)
    assert model.noise_start(density_squared, -rate, inductance) == 0.0


# Pulling
def test_pulling_of_a_capacitor_pair():
    # 4.4 pF and 10.3 pF on each node give 146 ppm
    lpm = model.load_capacitance(4.4e-12, 4.4e-12)
    hpm = model.load_capacitance(10.3e-12, 10.3e-12)
    assert lpm == pytest.approx(2.2e-12) and hpm == pytest.approx(5.15e-12)
    expected = 1e6 * crystal.CM / 2 * (1 / (crystal.C0 + lpm) - 1 / (crystal.C0 + hpm))
    assert model.pulling_ppm(lpm, hpm) == pytest.approx(expected, rel=1e-9)
    assert model.pulling_ppm(hpm, lpm) == pytest.approx(expected, rel=1e-9)
    assert model.pulling_ppm(lpm, hpm) == pytest.approx(146.2, abs=0.1)
    assert model.load_capacitance(4.4e-12, 4.4e-12, 0.1e-12) == pytest.approx(2.3e-12)


def test_pulled_frequency_against_ngspice(tmp_path):
    # The arm's current peaks where its reactance cancels that of C0 with the pair across it
    c1, c2 = 6e-12, 3e-12
    lines = crystal.crystal_lines(series_ohm=1e-3) + [
        f"cload_i xi 0 {c1 - crystal.CPAD + 1e-15}", f"cload_o xo 0 {c2 - crystal.CPAD + 1e-15}",
        "vkick kick 0 dc 0 ac 1", "rkick kick xi 1e12",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"ac lin 4001 {crystal.FS * (1 + 50e-6):.9g} {crystal.FS * (1 + 450e-6):.9g}",
        f"let arm = mag({crystal.MOTIONAL})", "wrdata arm.txt arm", ".endc",
    ]
    run_deck(tmp_path, lines)
    table = measure.read_table(tmp_path / "arm.txt", ["frequency", "arm"])
    peak = table["frequency"][np.argmax(table["arm"])]
    expected = model.pulled_frequency(model.load_capacitance(c1 + 1e-15, c2 + 1e-15))
    print(f"peak {1e6 * (peak / crystal.FS - 1):.2f} ppm, formula {1e6 * (expected / crystal.FS - 1):.2f} ppm")
    assert peak == pytest.approx(expected, abs=crystal.FS * 0.2e-6)


@pytest.mark.parametrize("order", [(0, 31), (31, 0)])
def test_worst_pulling_in_both_orders(order):
    loads = {0: 2.0e-12, 31: 2.1e-12}
    code, ppm = modes.worst_pulling(5e-12, {key: loads[key] for key in order})
    assert code == 0
    assert ppm == pytest.approx(model.pulling_ppm(2.0e-12, 5e-12))


# HPM swing
@pytest.mark.parametrize("reverse", [False, True])
def test_steady_swing_of_a_power_law(reverse):
    # Rn = 100 ohm (0.3 V / A)^2 meets Rm at 0.3 sqrt(100 / Rm)
    points = [(amplitude / 800, amplitude, 100 * (0.3 / amplitude) ** 2) for amplitude in (0.3, 0.45, 0.675)]
    current, swing = modes.steady_swing(points[::-1] if reverse else points)
    assert swing == pytest.approx(0.3 * math.sqrt(100 / crystal.RM), rel=1e-9)
    assert current == pytest.approx(swing / 800, rel=1e-9)


def test_steady_swing_needs_a_bracket():
    with pytest.raises(measure.MeasureError):
        modes.steady_swing([(1e-4, 0.1, 300.0), (2e-4, 0.2, 100.0)])


# Phase noise
def test_phase_noise_of_a_known_density():
    # 4kT of 100 ohm in the loop, 0.5 mA in the arm, 80 ohm of loss
    density = 4 * model.BOLTZMANN * 300 * 100
    floor = density / (0.5e-3 * 80) ** 2
    close = density / (0.5e-3 * 4 * math.pi * crystal.LM * 1e3) ** 2
    found = model.phase_noise(density, 0.5e-3, 80.0, 1e3)
    print(f"phase noise {found:.2f} dBc/Hz")
    assert found == pytest.approx(10 * math.log10(floor + close), abs=1e-6)
    assert model.phase_noise(density, 1e-3, 80.0, 1e3) == pytest.approx(found - 20 * math.log10(2), abs=1e-6)
    assert model.phase_noise(density, 0.5e-3, 80.0, 10.0) > found + 20
    assert model.loaded_q(80.0) == pytest.approx(OMEGA * crystal.LM / 80.0)


def test_kit_resistors_make_thermal_noise(tmp_path):
    # rhigh and rppd are Verilog-A (r3_cmc) devices, whose noise .noise must see
    header = spice.header_text({"name": "tt", "process": "tt"}, 27, 1.2)
    lines = header.splitlines() + [
        "i1 0 a dc 3.8u ac 1", "xhigh a 0 0 rhigh w=0.5u l=40u",
        "i2 0 b dc 200u ac 1", "xppd b 0 0 rppd w=1u l=9u",
        ".control",
        "ac lin 1 16meg 16meg", "let high_ohm = mag(v(a))", "let ppd_ohm = mag(v(b))", "print high_ohm ppd_ohm",
        "noise v(a) i1 lin 1 16meg 16meg", "let high_noise = onoise_spectrum", "print high_noise",
        "noise v(b) i2 lin 1 16meg 16meg", "let ppd_noise = onoise_spectrum", "print ppd_noise",
        ".endc",
    ]
    figures = spice.parse_figures(run_deck(tmp_path, lines))
    thermal = 4 * model.BOLTZMANN * 300.15
    for name in ("high", "ppd"):
        print(f"{name}: {figures[name + '_ohm']:.0f} ohm, {figures[name + '_noise'] * 1e9:.3f} nV/rtHz")
        assert figures[name + "_noise"] == pytest.approx(math.sqrt(thermal * figures[name + "_ohm"]), rel=0.02)


# Missing and garbled inputs
def test_missing_phasor_table(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_phasors(tmp_path / "absent.txt", ["v(xi)"])


@pytest.mark.parametrize("text", [
    " frequency v(xi) v(xi)\n 1.6e7 1.0 garbage\n",
    " frequency v(xi)\n 1.6e7 1.0\n",
    " frequency v(xi) v(xi)\n 1.6e7 1.0 0.0\n 1.7e7 1.0 0.0\n",
    " frequency v(xi) v(xi)\n 1.6e7 1.0\n",
    " frequency v(xo) v(xo)\n 1.6e7 1.0 0.0\n",
])
def test_garbled_phasor_table(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_phasors(path, ["v(xi)"])


def test_phasor_table_reads_real_and_imaginary(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" frequency v(xi) v(xi) i(v1) i(v1)\n 1.6e7 1.0 -2.0 3e-6 4e-6\n")
    found = measure.read_phasors(path, ["v(xi)", "i(v1)"])
    assert found["v(xi)"] == complex(1.0, -2.0) and found["i(v1)"] == complex(3e-6, 4e-6)


def test_missing_stage_table(tmp_path):
    with pytest.raises(measure.MeasureError):
        search.stage_parameters(tmp_path, [0], [0])


@pytest.mark.parametrize("call", [
    lambda: model.Transconductor.from_measured(complex(0.0, 1e-6), crystal.FS),
    lambda: model.Transconductor.from_measured(float("nan"), crystal.FS),
    lambda: model.Stage.from_measured(-2.0, complex(-1e-6, 1e-8), crystal.FS),
    lambda: model.Core({}),
    lambda: model.Core({1: hand_code()}).rn(2),
    lambda: model.Compression([0.01, 0.1], [1.0]),
    lambda: model.Compression([-0.01], [1.0]),
    lambda: model.load_capacitance(-1e-12, 1e-12),
    lambda: model.pulled_frequency(0.0),
    lambda: model.phase_noise(1e-17, 0.0, 80.0, 1e3),
    lambda: model.phase_noise(float("nan"), 1e-3, 80.0, 1e3),
    lambda: model.envelope_search(linear_rates(20.0), flat_start, 0.0, -3e4, QUENCH, DWELL),
    lambda: model.envelope_search(linear_rates(20.0), flat_start, 0.05, 10.0, QUENCH, DWELL),
    lambda: modes.worst_pulling(5e-12, {}),
])
def test_bad_model_input_fails(call):
    with pytest.raises((model.ModelError, measure.MeasureError)):
        call()


def table_inputs():
    growth = {code: model.growth_rate(20.0 * code) for code in range(32)}
    start = {code: 4e-6 for code in range(32)}
    return growth, start


def test_table_lines():
    growth, start = table_inputs()
    lines = model.table_lines(0.0355, -1.6e4, growth, start, 12, False, ["Generated by a test"])
    assert lines[0] == "# Generated by a test"
    assert lines[1:3] == ["trip 0.0355", "quench_rate -16000"]
    assert lines[3] == f"code 0 growth {growth[0]:.6g} start 4e-06"
    assert len([line for line in lines if line.startswith("code ")]) == 32
    assert lines[-2:] == ["expect_code 12", "expect_fault 0"]


@pytest.mark.parametrize("change", ["missing code", "nan growth", "zero start", "positive quench"])
def test_garbled_table_input_fails(change):
    growth, start = table_inputs()
    quench = -1.6e4
    if change == "missing code":
        del growth[7]
    elif change == "nan growth":
        growth[7] = float("nan")
    elif change == "zero start":
        start[7] = 0.0
    else:
        quench = 1.0
    with pytest.raises(model.ModelError):
        model.table_lines(0.0355, quench, growth, start, 12, False)
