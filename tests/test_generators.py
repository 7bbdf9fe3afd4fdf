import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("cell", ["cdac", "dac_driver", "sample_switch"])
def test_generated_schematic_is_current(tmp_path, cell):
    out = tmp_path / f"{cell}.sch"
    subprocess.run([sys.executable, str(ROOT / f"scripts/gen_{cell}_sch.py"), str(out)], check=True)
    assert out.read_text() == (ROOT / f"xschem/{cell}.sch").read_text()
    assert out.with_suffix(".sym").read_text() == (ROOT / f"xschem/{cell}.sym").read_text()


def test_cdac_has_one_instance_per_unit():
    import json
    array = json.loads((ROOT / "menkap/weights.json").read_text())
    rows, msb = array["bridge"], sum(array["msb_units"])
    fillers = -msb % rows
    units = msb + sum(array["lsb_units"]) + array["dummy"] + array["bridge"]
    text = (ROOT / "xschem/cdac.sch").read_text()
    assert text.count("cap_mim_m3_1.sym") == 2 * (units + fillers)
    # the pin, the fillers' plates and the bodies of the four reset switches
    assert text.count("lab=VSS}") == 1 + 2 * fillers + 4
    assert text.count("nfet_01v8.sym") == 2 and text.count("nfet_01v8_lvt.sym") == 2
    side = array["unit_um"]
    assert "MF=1" in text and f"W={side} L={side}" in text
    assert "MF=2" not in text and " m=" not in text
