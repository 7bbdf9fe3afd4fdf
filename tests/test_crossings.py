import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOADER = importlib.util.spec_from_file_location("crossings", ROOT / "scripts/crossings.py")
crossings = importlib.util.module_from_spec(LOADER)
LOADER.loader.exec_module(crossings)

STARTUP = """startup slow_hot: startup_us=1.2158, bias_ua=1.7009
row bias_startup, met on the schematic: 1.21583 us (at most 5) at slow_hot
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, bias; runs in build/signoff/crossings/startup/slow_hot/spec
exit 0 after 3 s
"""


def write(folder, bench, crossing, text):
    path = folder / bench / f"{crossing}.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_known_run(tmp_path):
    path = write(tmp_path, "startup", "slow_hot", STARTUP)
    assert crossings.read_run(path) == ("startup", "slow_hot", {"startup_us": 1.2158, "bias_ua": 1.7009}, 3, [])
    assert crossings.main([str(path)]) == 0


def test_missed_row_keeps_its_figures(tmp_path):
    text = STARTUP.replace("1.2158,", "20,").replace("met on", "missed on").replace("exit 0", "exit 1")
    _, _, figures, _, missed = crossings.read_run(write(tmp_path, "startup", "slow_hot", text))
    assert figures["startup_us"] == 20 and missed == ["bias_startup"]


def test_a_figure_printed_twice_is_kept_apart(tmp_path):
    text = ("ends sf_high: node_min=-0.0019531..0.069945, dac_node_min_v=-0.0019531, code_error_lsb=0\n"
            "exit 1 after 138 s\n").replace("exit 1", "row dac_nodes_above_ground, missed on the schematic\nexit 1")
    _, _, figures, _, missed = crossings.read_run(write(tmp_path, "ends", "sf_high", text))
    assert figures == {"code_error_lsb": 0, "dac_node_min_v": -0.0019531} and missed == ["dac_nodes_above_ground"]
    spread = text.replace("code_error_lsb=0", "code_error_lsb=0..1")
    with pytest.raises(crossings.LogError, match="more than once"):
        crossings.read_run(write(tmp_path / "spread", "ends", "sf_high", spread))


def test_missing_log_fails(tmp_path, capsys):
    assert crossings.main([str(tmp_path / "startup" / "fs_low.log")]) == 1
    assert "fs_low.log: no log" in capsys.readouterr().err


@pytest.mark.parametrize("text", [
    STARTUP.replace("exit 0 after 3 s\n", ""),
    STARTUP.replace("startup_us=1.2158", "startup_us=none"),
    STARTUP.replace("startup_us=1.2158, ", ""),
    "startup slow_hot: ngspice error; see run.log\nexit 1 after 2 s\n",
    STARTUP.replace("exit 0", "exit 1"),
    "",
])
def test_garbled_log_fails(tmp_path, capsys, text):
    path = write(tmp_path, "startup", "slow_hot", text)
    with pytest.raises(crossings.LogError):
        crossings.read_run(path)
    assert crossings.main([str(path)]) == 1
    output = capsys.readouterr()
    assert "FAILED" in output.out and "error:" in output.err
