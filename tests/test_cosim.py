"""Search logic through d_cosim, and the log lines that void a run"""

import pytest

from winxo import circuit, measure, spice, wake


@pytest.mark.parametrize(
    "line",
    [
        "Unable to open input file 'xo_logic.vvp'",
        "Warning: mismatched XSPICE/co-simulator input counts: 11/12.",
        "Warning: mismatched XSPICE/co-simulator output counts: 12/11.",
        "Error: no such vector v(xi)",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
    ],
)
def test_log_line_voids_the_run(line):
    with pytest.raises(spice.SpiceError):
        spice.check_log(f"Circuit: * wake\n{line}\nNo. of Data Rows : 10\n")


def test_clean_log_passes():
    spice.check_log("Circuit: * wake\nNote: Simulation executed from .control section\n")


@pytest.mark.parametrize("held", [False, True])
def test_logic_loads_from_folder_with_capitals(tmp_path, held):
    # Start the logic in HOLD at code 13, or load it from reset in HPM, from a run folder with capitals
    folder = tmp_path / "Wake_Run_In_Capitals"
    context = spice.Context("tt", folder)
    image = wake.compile_logic(context, hold_code=13 if held else None)
    outputs = [f"v({wake.output_net(name)})" for name in ("hold", "hpe", "code4", "code3", "code2", "code1", "code0")]
    hp = "dc 0" if held else f"dc {context.vdd}"
    body = circuit.supplies() + wake.logic_lines(image, 13, context.vdd, hp=hp, held=held) + [
        "vdet det 0 dc 0",
        "vpre pre 0 pulse(0 1.2 0 1n 1n 249n 500n)",
        ".options method=gear",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 2n 4u",
        f"wrdata logic.txt {' '.join(outputs)}",
        ".endc",
    ]
    print(f"running the logic load in {folder}")
    context.run("logic_load", "\n".join(body))
    table = measure.read_table(folder / "logic.txt", ["time"] + outputs)
    levels = [int(table[name][-1] > context.vdd / 2) for name in outputs]
    print(f"HOLD, HPE and code at 4 us: {levels}")
    assert levels == ([1, 0] if held else [0, 1]) + [0, 1, 1, 0, 1]
